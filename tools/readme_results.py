#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readme_results.py  writes README.md's results table from a whole sign-off run
# ----------------------------------------------------------------------------
# Usage: python3 tools/readme_results.py CLONE COMMIT
# CLONE is a clone in which `make check` ran; the figures are read from its
# build/signoff/rangecdc and build/signoff/dac_array folders. The script fills
# section 2 and the figures of the open items in this repository's README.md,
# and can run again on its own output.
import collections
import glob
import csv
import json
import os
import re
import sys

root=sys.argv[1]; commit=sys.argv[2]
S=f"{root}/build/signoff/rangecdc/spec"
v=collections.defaultdict(dict); samples=collections.defaultdict(list)
for r in csv.DictReader(open(f"{S}/values.csv")):
    w=r["where"].split()
    if len(w)>1: samples[(r["row"],w[0])].append(float(r["value"]))
    else: v[r["row"]][w[0]]=r["value"]
def g(row,c,fmt="{:.2f}"):
    x=v[row].get(c); return "" if x is None else fmt.format(float(x))
def req(row,c,fmt):
    if c not in v[row]: sys.exit(f"no figure of row {row} at {c}")
    return g(row,c,fmt)
def logv(bench,c,key,log="command.log"):
    """A printed figure of a bench: command.log of the project's commands,
    run.log of the benches that signoff simulates itself."""
    t=open(f"{S}/{bench}/{c}/{log}").read()
    m=re.search(r"^%s = (\S+)"%re.escape(key),t,re.M)
    if not m: sys.exit(f"no {key} in {bench} at {c}")
    return m.group(1)
codes={}; eq={}
for c in ("tt","slow","fast"):
    codes[c]=", ".join(f"{logv('convert',c,'code_%s_1'%k)} {logv('convert',c,'code_%s_2'%k)}" for k in ("1p5","5p","20p","short"))
    eq[c]=", ".join(f"{float(logv('convert',c,'ideal_%s'%k)):.1f}" for k in ("1p5","5p","20p"))
res={c:max(float(logv('comparator',c,'resolve_us_plus')),float(logv('comparator',c,'resolve_us_minus'))) for c in ("tt","slow","fast")}
D=f"{root}/build/signoff/dac_array"
dv=collections.defaultdict(list)
for r in csv.DictReader(open(f"{D}/spec/values.csv")): dv[r["where"].split()[0]].append(float(r["value"]))
area=json.load(open(f"{D}/report.json"))["figures"]["dac_array.area_um2"]
sm=lambda row,c: "{:.2f}".format(max(samples[(row,c)])) if samples[(row,c)] else ""
smin=lambda row,c: "{:.2f}".format(min(samples[(row,c)])) if samples[(row,c)] else ""
def drawn(bench,c,key):
    """Magnitudes of a printed figure in every draw of a corner."""
    values=[abs(float(logv(bench,os.path.basename(f),key))) for f in glob.glob(f"{S}/{bench}/{c}_sample_*")]
    if not values: sys.exit(f"no draws of {bench} at {c}")
    return values
untrimmed={c:drawn("linearity",c,"untrimmed_error_lsb") for c in ("slow","fast")}
rows=[
("Conversion error, worst of 1.5, 5 and 20 pF and a short-reset case at 5 pF, two conversions each (LSB)","4",*(g("conversion_error",c) for c in ("tt","slow","fast")),"convert"),
("Codes at 1.5, 5 and 20 pF and after a 200 us reset at 5 pF, first and second conversion","",codes["tt"],codes["slow"],codes["fast"],"convert"),
("Equation (5) with the corner's Cr at 1.5, 5 and 20 pF","",eq["tt"],eq["slow"],eq["fast"],"convert"),
("Conversion error either side of the carries into 64, 128, 160 and 192, both conversions, the second after an electrode step from 1.5 or 20 pF (LSB, project)","0.78",*(g("carries",c) for c in ("tt","slow","fast")),"carries"),
("Sampling edges with comp between 10 and 90 % of vdd (project)","0",*(g("comp_levels",c,"{:.0f}") for c in ("tt","slow","fast")),"convert"),
("Trial-current error in the integrate windows against the settled DAC (LSB, project, unmet)","0.25",*(g("dac_settle",c) for c in ("tt","slow","fast")),"convert"),
("Drift of the held difference, worst of 1.5 and 20 pF (LSB)","2",*(g("hold_drift",c,"{:.3f}") for c in ("tt","slow","fast")),"hold"),
("Lowest sc_interface node from the first conversion on (V, project)","at least -0.2",*(g("plate_reset_undershoot",c,"{:.3f}") for c in ("tt","slow","fast")),"hold"),
("Comparator resolve time at +0.5 and -0.5 LSB, from the start of the bit cycle (us)","100",*("{:.1f}".format(res[c]) for c in ("tt","slow","fast")),"comparator"),
("Comparator block resolve time, worst of 20 mismatch draws (us, project)","100","",sm("comparator_mismatch","slow"),sm("comparator_mismatch","fast"),"comparator_block"),
("Phase margin of the DAC reference loop (deg)","at least 45",*(g("dac_bias_stability",c,"{:.1f}") for c in ("tt","slow","fast")),"dacbias"),
("Total power at Cs = 20 pF, both supplies and the reference branch (uW)","2.0",g("power","tt"),g("power_corners","slow"),g("power_corners","fast"),"power"),
("Power from vdd and from vhv at Cs = 20 pF (uW)","",*("{:.2f}, {:.2f}".format(float(logv("power",c,"vdd_uw","run.log")),float(logv("power",c,"vhv_uw","run.log"))) for c in ("tt","slow","fast")),"power"),
("Bias copies within 1 % after power-up (us, project)","600",*(g("bias_startup",c,"{:.0f}") for c in ("tt","slow","fast")),"startup"),
("Code shift at 5 pF, vhv from 4.5 to 5.5 V (LSB, stretch)","1",*(g("supply_shift",c,"{:.0f}") for c in ("tt","slow","fast")),"supply"),
("Bend from the reference copies, 32 abs(c - d), worst of 20 mismatch draws (LSB, project)","0.6","",sm("copy_bend","slow"),sm("copy_bend","fast"),"mirrors"),
("Held split of the front end at 1.5 and 20 pF (LSB, project)","1.5",*(g("frontend_split",c) for c in ("tt","slow","fast")),"frontend"),
("DAC full-scale error (LSB, project)","1.0",*(g("dac_fullscale",c) for c in ("tt","slow","fast")),"dac"),
("Reference output compliance headroom below vhv (mV, project)","350",*(g("iref_compliance",c,"{:.0f}") for c in ("tt","slow","fast")),"iref"),
("DNL of the extracted DAC array's bit weights, worst of 20 mismatch draws (LSB)","0.75","","{:.3f}".format(max(dv["slow"])),"{:.3f}".format(max(dv["fast"])),"dacweights"),
("DNL, worst of 20 mismatch draws (LSB, model)","0.75","",sm("dnl","slow"),sm("dnl","fast"),"linearity"),
("INL against the best-fit line, worst of 20 mismatch draws (LSB, model)","1","",sm("inl","slow"),sm("inl","fast"),"linearity"),
("INL without mismatch (LSB, model, project)","1",g("inl_typical","tt"),"","","linearity"),
("ENOB with mismatch and the estimated noise, worst of 20 draws (bit, model, stretch)","at least 7.4","",smin("enob","slow"),smin("enob","fast"),"linearity"),
("Untrimmed error of the held code in the DC mirrors bench, front end in track, at 1.5, 5 and 20 pF, worst of 20 mismatch draws (LSB, project)","10","",sm("untrimmed_error","slow"),sm("untrimmed_error","fast"),"mirrors"),
("Untrimmed conversion error with mismatch at 1.5, 5 and 20 pF, worst of 20 draws (LSB, model, no limit)","","","{:.1f}".format(max(untrimmed["slow"])),"{:.1f}".format(max(untrimmed["fast"])),"linearity"),
("Noise at 1.5 pF, comparator and both hold nodes, without mismatch (LSB rms, model, estimate)","","{:.2f}".format(float(logv("linearity","tt","noise_lsb_1p5_estimate"))),"","","linearity"),
("Model code against transistor code at 1.5, 5 and 20 pF (code)","1",*(g("model_agreement",c,"{:.0f}") for c in ("tt","slow","fast")),"agreement"),
("Model code against transistor code at the carries cases (code, project)","1",*(g("carries_model_agreement",c,"{:.0f}") for c in ("tt","slow","fast")),"carries"),
("SAR logic bench, failed checks over every code (cases)","0",req("logic_bench","tt","{:.0f}"),"","","logic"),
("Outputs unknown after reset in Icarus","0",req("logic_reset","tt","{:.0f}"),"","","logic"),
("Worst setup slack of the routed SAR logic, slow and fast Liberty, 5 % derate (ns)","at least 0",req("flow_setup_slack","tt","{:.0f}"),"","","flow"),
("Worst hold slack of the routed SAR logic, slow and fast Liberty, 5 % derate (ns)","at least 0",req("flow_hold_slack","tt","{:.3f}"),"","","flow"),
("Routing DRC violations of the SAR logic after detailed routing","0",req("flow_violations","tt","{:.0f}"),"","","flow"),
]
out=["## 2 Results","",f"The figures below come from one whole `signoff run` of signoff/rangecdc.toml and signoff/dac_array.toml, as `make check` runs them, at commit {commit}, in ngspice 45. Every block is a transistor schematic with estimated wire loads except the DAC unit array, which is the netlist extracted from its drawn layout (parasitic capacitance only). The rows marked model come from the converter model, whose parameters are taken from a simulation of the transistor blocks at the same corner and mismatch draw in the same bench run. The corners are tt (1.8 V, 5.0 V, 27 C), slow (ss, 1.62 V, 4.5 V, 0 C, res and cap high) and fast (ff, 1.98 V, 5.5 V, 70 C, res and cap low). Rows marked project are the project's own. tools/readme_results.py wrote the table from that run's values.","","| Figure | Limit | tt | slow | fast | Bench |","|---|---|---|---|---|---|"]
for r in rows: out.append("| "+" | ".join(r)+" |")
out+=["",f"Power is judged at every corner, by the binding row at typical and a project row at slow and fast, and mismatch rows at slow and fast. The logic and flow rows are judged once, in the tt column; the flow times the cells at their own slow and fast Liberty corners. The comparator bench runs the real front end, DAC and drivers on x at 1.5 pF, sets the trial code to the held value and trims the net current to +0.5 and -0.5 LSB (about 40 pA). The drawn DAC array covers {area:.0f} um2. The block benches were also run at the crossings of the specified ranges (rangecdc Corner Crossings)."]
settle=", ".join(g("dac_settle",c) for c in ("tt","slow","fast"))
conv=max(float(v["conversion_error"][c]) for c in ("tt","slow","fast"))
p=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),"README.md")
t=open(p).read()


def replace_once(text, pattern, value, what):
    """Replace the one match of pattern, so the script can run again."""
    found = re.findall(pattern, text, flags=re.S)
    if len(found) != 1:
        sys.exit(f"README.md: expected one {what}, found {len(found)}")
    return re.sub(pattern, lambda _: value, text, flags=re.S)


t=replace_once(t, r"## 2 Results\n.*?(?=\n## 3 Operation)", "\n".join(out) + "\n", "results section")
t=replace_once(t, r"is [0-9.]+, [0-9.]+, [0-9.]+ LSB \(tt, slow, fast\)", f"is {settle} LSB (tt, slow, fast)", "settling sentence")
t=replace_once(t, r"The conversion error at 1\.5, 5 and 20 pF is at most [0-9.]+ LSB\.", "The conversion error at 1.5, 5 and 20 pF is at most {:.2f} LSB.".format(conv), "conversion sentence")
open(p,"w").write(t)
