#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh  block benches at the crossings of the specified ranges
# ----------------------------------------------------------------------------
# Usage: tools/crossings.sh CONFIG BENCH [BENCH ...]
# Prints each bench's figures at every crossing, one line each.
set -euo pipefail
config=$1
shift
name=$(basename "$config" .toml)

# process and temperature or supplies crossed
crossings=(
    "slow --at temp=70"
    "fast --at temp=0"
    "slow --at vdd=1.98 --at vhv=5.5"
    "fast --at vdd=1.62 --at vhv=4.5"
)

for bench in "$@"; do
    for crossing in "${crossings[@]}"; do
        corner=${crossing%% *}
        options=${crossing#"$corner"}
        output=$(signoff sim "$config" "$bench" --corner "$corner" $options --samples 0 2>&1 || true)
        # a deck on the 1.8 V domain alone takes no vhv
        if grep -q 'never uses {vhv}' <<< "$output"; then
            options=${options/ --at vhv=?.?/}
            output=$(signoff sim "$config" "$bench" --corner "$corner" $options --samples 0 2>&1 || true)
        fi
        echo "## signoff sim $config $bench --corner $corner$options --samples 0"
        grep -v '^Not a sign-off' <<< "$output" || true
    done

    # Passives against transistors: the typical deck again with the
    # resistor and capacitor corners swapped, through plain ngspice.
    signoff sim "$config" "$bench" --corner tt --samples 0 > /dev/null 2>&1 || true
    run=$(ls -d build/signoff/$name.sim.$bench/spec/$bench/tt 2>/dev/null || true)
    if [ -z "$run" ] || [ ! -f "$run/run.sp" ]; then
        echo "## $bench: no typical run.sp to vary (a command bench), passives not crossed"
        continue
    fi
    for passives in high low; do
        folder=$run.passives_$passives
        rm -rf "$folder"
        cp -r "$run" "$folder"
        sed -i "s/parameters_res_nom/parameters_res_$passives/; s/parameters_cap_nom/parameters_cap_$passives/" \
            "$folder/run.sp"
        grep -q "parameters_res_$passives" "$folder/run.sp" \
            || { echo "## $bench: resistor corner not found in run.sp"; continue; }
        echo "## ngspice -b $folder/run.sp (tt, res and cap $passives)"
        (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || echo "ngspice failed"
        grep -E '^[a-z_0-9]+ = ' "$folder/run.log" | tr '\n' ' '
        echo
    done
done
