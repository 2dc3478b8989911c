# ----------------------------------------------------------------------------
# dac_array.tcl  common-centroid DAC unit array in Magic
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Sites are 13 um wide. A row holds, from the bottom: the substrate tap and
# the vss strip, the source contacts, the 5 um gate, the drain contacts and
# a channel of metal2 bit lines.
set columns   18
set rows      20
set pitch_x   13.0
set line_w    0.32
set line_p    0.9
set channel_y 7.2

set diff_x0   1.5
set diff_x1   11.5

# port order of the schematic, the bit lines from the bottom of a channel
# and the metal3 spines at the right
set ports      {vss gate b7 b6 b5 b4 b3 b2 b1 b0 bref bh}
set line_nets  {b7 b6 b5 b4 b3 b2 b1 b0 bh bref}
set spine_nets {b7 b6 b5 b4 b3 b2 b1 b0 bh}
set spine_x0   [expr {$columns * $pitch_x + 2.0}]
set spine_p    2.0
set spine_w    0.6

# The bref lines stop at the reference block and meet a spine of their own
# between columns 8 and 9. They stay short because the bref node sets a pole
# of the reference loop in dac_steer.
set centre_x   [expr {9 * $pitch_x - 0.3}]

# ----------------------------------------------------------------------------
# Unit assignment
# ----------------------------------------------------------------------------
# Inner sites (i 0..15, j 0..17) sit inside the dummy ring. Each lower-half
# site (j < 9) is paired with its image through the array centre,
# (15 - i, 17 - j), which carries the same bit, so every bit but b0 and bh
# has its centroid at the centre:
#   centre block, i 5..10, j 6..8   bref, with b0 at (7,8) and b1 at (8,8)
#   image of b0                     bh at (8,9), the half-LSB unit
#   other lower-half sites          serpentine over j, bit 7 - v2(k) for the
#                                   k-th site, k = 1..127 without 64 (b1)
# v2 is the number of trailing zero bits, so the bits interleave as a ruler
# (b7 every other site, b6 every fourth, ...).
proc trailing_zeros {k} {
    set count 0
    while {($k & 1) == 0} {
        set k [expr {$k >> 1}]
        incr count
    }
    return $count
}

proc assign_units {} {
    set site [dict create]
    for {set j 0} {$j < 9} {incr j} {
        for {set i 0} {$i < 16} {incr i} {
            if {$i >= 5 && $i <= 10 && $j >= 6} {
                dict set site $i,$j bref
            }
        }
    }
    dict set site 7,8 b0
    dict set site 8,8 b1

    set k 0
    for {set j 0} {$j < 9} {incr j} {
        if {$j % 2 == 0} {
            set order {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
        } else {
            set order {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
        }
        foreach i $order {
            if {[dict exists $site $i,$j]} continue
            incr k
            if {$k == 64} {incr k}
            dict set site $i,$j b[expr {7 - [trailing_zeros $k]}]
        }
    }

    dict for {key net} $site {
        lassign [split $key ,] i j
        if {$net eq "b0"} {set net bh}
        dict set site [expr {15 - $i}],[expr {17 - $j}] $net
    }
    return $site
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc spine_x {net} {
    global spine_nets spine_x0 spine_p centre_x
    if {$net eq "bref"} {
        return $centre_x
    }
    return [expr {$spine_x0 + [lsearch $spine_nets $net] * $spine_p}]
}

proc rect {layer x0 y0 x1 y1} {
    box {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    paint $layer
}

# Unit body: diffusion with its source and drain contacts. The gate poly is
# drawn by the caller, because the active units share one strip per row.
proc unit_body {x y} {
    global diff_x0 diff_x1
    set a [expr {$x + $diff_x0}]
    set b [expr {$x + $diff_x1}]
    rect ndiff $a [expr {$y + 0.9}] $b [expr {$y + 6.7}]
    rect li    [expr {$a + 0.1}] [expr {$y + 1.0}] [expr {$b - 0.1}] [expr {$y + 1.2}]
    rect ndc   [expr {$a + 0.2}] [expr {$y + 1.0}] [expr {$b - 0.2}] [expr {$y + 1.2}]
    rect mcon  [expr {$a + 0.2}] [expr {$y + 1.0}] [expr {$b - 0.2}] [expr {$y + 1.2}]

    # The drain contact covers only the middle 1 um: a full-width strip
    # doubles the drain-to-gate wiring capacitance, which costs phase margin
    # in the reference loop, and the unit currents are only nanoamperes.
    rect li    [expr {$a + 4.4}] [expr {$y + 6.4}] [expr {$b - 4.4}] [expr {$y + 6.6}]
    rect ndc   [expr {$a + 4.5}] [expr {$y + 6.4}] [expr {$b - 4.5}] [expr {$y + 6.6}]
    rect mcon  [expr {$a + 4.5}] [expr {$y + 6.4}] [expr {$b - 4.5}] [expr {$y + 6.6}]
    rect m1    [expr {$a + 4.4}] [expr {$y + 6.3}] [expr {$b - 4.4}] [expr {$y + 6.7}]
}

# Dummy: its own gate piece, tied with the drain to the vss strip by a
# metal1 jumper on one side of the site.
proc dummy {x y side} {
    global diff_x0 diff_x1
    unit_body $x $y
    if {$side eq "left"} {
        set j0 [expr {$x + 0.2}]
        set p0 [expr {$x + 0.2}]
        set p1 [expr {$x + $diff_x1 + 0.3}]
        rect m1 $j0 [expr {$y + 6.3}] [expr {$x + $diff_x0 + 4.5}] [expr {$y + 6.7}]
    } else {
        set j0 [expr {$x + 12.1}]
        set p0 [expr {$x + $diff_x0 - 0.3}]
        set p1 [expr {$x + 12.8}]
        rect m1 [expr {$x + $diff_x1 - 4.5}] [expr {$y + 6.3}] [expr {$j0 + 0.7}] [expr {$y + 6.7}]
    }
    set j1 [expr {$j0 + 0.7}]
    rect poly $p0 [expr {$y + 1.3}] $p1 [expr {$y + 6.3}]
    rect li   [expr {$j0 + 0.1}] [expr {$y + 3.4}] [expr {$j1 - 0.1}] [expr {$y + 4.2}]
    rect pc   [expr {$j0 + 0.15}] [expr {$y + 3.55}] [expr {$j1 - 0.15}] [expr {$y + 4.05}]
    rect mcon [expr {$j0 + 0.15}] [expr {$y + 3.55}] [expr {$j1 - 0.15}] [expr {$y + 4.05}]
    rect m1   $j0 [expr {$y + 1.0}] $j1 [expr {$y + 6.7}]
}

# Drain riser from the drain strip to the unit's bit line in the channel.
proc riser {x y slot} {
    global channel_y line_p line_w
    set line_y [expr {$y + $channel_y + $slot * $line_p}]
    rect m1 [expr {$x + 6.0}] [expr {$y + 6.3}] [expr {$x + 7.0}] [expr {$line_y + $line_w + 0.05}]
    rect v1 [expr {$x + 6.36}] [expr {$line_y + 0.03}] [expr {$x + 6.64}] [expr {$line_y + $line_w - 0.03}]
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
set site [assign_units]

# one channel slot for each net that the row carries
set slots [dict create]
set max_slots 0
for {set j 0} {$j < 18} {incr j} {
    set nets {}
    foreach net $line_nets {
        for {set i 0} {$i < 16} {incr i} {
            if {[dict get $site $i,$j] eq $net} {
                lappend nets $net
                break
            }
        }
    }
    dict set slots $j $nets
    set max_slots [expr {max($max_slots, [llength $nets])}]
}
set pitch_y [expr {$channel_y + $max_slots * $line_p + 0.4}]
set width   [expr {$columns * $pitch_x}]
set height  [expr {$rows * $pitch_y}]

load dac_array -silent
snap internal

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]

    # tap and vss strip along the whole row
    rect psd  -0.5 $y [expr {$width + 0.5}] [expr {$y + 0.6}]
    rect li   -0.4 [expr {$y + 0.15}] [expr {$width + 0.4}] [expr {$y + 0.45}]
    rect psc  -0.3 [expr {$y + 0.2}] [expr {$width + 0.3}] [expr {$y + 0.4}]
    rect mcon -0.3 [expr {$y + 0.2}] [expr {$width + 0.3}] [expr {$y + 0.4}]
    rect m1   -3.2 [expr {$y - 0.1}] [expr {$width + 0.5}] [expr {$y + 1.3}]

    # vss strip onto the metal3 spine at the left
    rect v1   -2.8 [expr {$y + 0.3}] -2.2 [expr {$y + 0.9}]
    rect m2   -3.1 [expr {$y + 0.1}] -1.9 [expr {$y + 1.1}]
    rect v2   -2.75 [expr {$y + 0.35}] -2.25 [expr {$y + 0.85}]

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            dummy $x $y [expr {$column == $columns - 1 ? "right" : "left"}]
        } else {
            unit_body $x $y
        }
    }
    if {$row == 0 || $row == $rows - 1} continue

    # gate strip of the active units, with its contact left of column 1
    set j [expr {$row - 1}]
    rect poly [expr {$pitch_x - 0.5}] [expr {$y + 1.3}] \
        [expr {16 * $pitch_x + $diff_x1 + 0.3}] [expr {$y + 6.3}]
    rect li   [expr {$pitch_x - 0.4}] [expr {$y + 3.4}] [expr {$pitch_x + 0.3}] [expr {$y + 4.2}]
    rect pc   [expr {$pitch_x - 0.3}] [expr {$y + 3.55}] [expr {$pitch_x + 0.2}] [expr {$y + 4.05}]
    rect mcon [expr {$pitch_x - 0.3}] [expr {$y + 3.55}] [expr {$pitch_x + 0.2}] [expr {$y + 4.05}]
    rect m1   [expr {$pitch_x - 0.45}] [expr {$y + 3.3}] [expr {$pitch_x + 0.35}] [expr {$y + 4.3}]
    rect v1   [expr {$pitch_x - 0.3}] [expr {$y + 3.55}] [expr {$pitch_x + 0.2}] [expr {$y + 4.05}]
    rect m2   [expr {$pitch_x - 0.45}] [expr {$y + 3.3}] [expr {$pitch_x + 0.35}] [expr {$y + 4.3}]
    rect v2   [expr {$pitch_x - 0.25}] [expr {$y + 3.6}] [expr {$pitch_x + 0.15}] [expr {$y + 4.0}]

    # drains onto the bit lines, each line running to its spine
    set nets [dict get $slots $j]
    for {set i 0} {$i < 16} {incr i} {
        set net [dict get $site $i,$j]
        riser [expr {($i + 1) * $pitch_x}] $y [lsearch $nets $net]
    }
    foreach net $nets {
        set slot [lsearch $nets $net]
        set line_y [expr {$y + $channel_y + $slot * $line_p}]
        for {set first 0} {[dict get $site $first,$j] ne $net} {incr first} {}
        for {set last 15} {[dict get $site $last,$j] ne $net} {incr last -1} {}
        set spine [spine_x $net]
        set end [expr {max($spine + $spine_w + 0.1, ($last + 1) * $pitch_x + 7.1)}]
        rect m2 [expr {($first + 1) * $pitch_x + 5.9}] $line_y $end [expr {$line_y + $line_w}]
        rect v2 [expr {$spine + 0.15}] [expr {$line_y + 0.02}] \
            [expr {$spine + $spine_w - 0.15}] [expr {$line_y + $line_w - 0.02}]
    }
}

# ----------------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------------
set top [expr {$height + 1.0}]
rect m3 -3.1 -0.5 -1.9 $top
rect m3 [expr {$pitch_x - 0.55}] [expr {$pitch_y - 0.5}] [expr {$pitch_x + 0.45}] $top
foreach net $line_nets {
    for {set j 0} {[lsearch [dict get $slots $j] $net] < 0} {incr j} {}
    set bottom [expr {($j + 1) * $pitch_y + $channel_y - 0.5}]
    set spine [spine_x $net]
    rect m3 $spine $bottom [expr {$spine + $spine_w}] $top
}

proc port_label {net x0 x1 y} {
    global ports
    box {*}[lmap v [list $x0 [expr {$y - 0.3}] $x1 $y] {format %.3fum $v}]
    label $net n metal3
    port make [expr {[lsearch $ports $net] + 1}]
}
port_label vss  -3.1 -1.9 $top
port_label gate [expr {$pitch_x - 0.55}] [expr {$pitch_x + 0.45}] $top
foreach net $line_nets {
    set spine [spine_x $net]
    port_label $net $spine [expr {$spine + $spine_w}] $top
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir build/layout
set map [open build/layout/dac_array.map w]
for {set j 17} {$j >= 0} {incr j -1} {
    set line {}
    for {set i 0} {$i < 16} {incr i} {
        lappend line [format %-4s [dict get $site $i,$j]]
    }
    puts $map [string trimright [join $line " "]]
}

# units and centroid of each net, in sites from the array centre
puts $map ""
foreach net $line_nets {
    set count 0
    set sum_i 0.0
    set sum_j 0.0
    dict for {key name} $site {
        if {$name ne $net} continue
        lassign [split $key ,] i j
        incr count
        set sum_i [expr {$sum_i + $i - 7.5}]
        set sum_j [expr {$sum_j + $j - 8.5}]
    }
    puts $map [format "%-4s %3d units, centroid %+.2f %+.2f" $net $count \
        [expr {$sum_i / $count}] [expr {$sum_j / $count}]]
}
close $map

drc style drc(full)
select top cell
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts [format "dac_array: %.2f x %.2f um, drc errors %d" [expr {$width + 6}] $height $errors]
cd build/layout
save dac_array.mag
gds write dac_array.gds
quit -noprompt
