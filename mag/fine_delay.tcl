# ------------------------------------------------------------------
# fine_delay.tcl : Magic layout of the fine delay section
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# device sizes, um
# ------------------------------------------------------------------

# transmission gate halves and discharge, one strip a slice
set tg_n_width      0.7
set tg_p_width      0.42
set tg_flavour      ""
set discharge_width 0.42

# gate capacitor of one fine LSB
set cap_width       1.07
set cap_length      0.43
set cap_fingers     1

# node driver: pull-down on in, its foot held on by vdd
set stack_in_width  2.0
set stack_foot      6.0
set pullup_width    9.0
set pullup_fingers  2
set tie_width       1.26

# node buffer and output stage, nmos and pmos
set buffer_a        {0.50 1.60}
set buffer_b        {1.00 2.00}
set buffer_out      {1.00 2.60}

# ------------------------------------------------------------------
# drawing helpers, um
# ------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc fmt {value} {
    return [format %.3f $value]
}

# contact of 0.17 um centred at x, y
proc cut {type x y} {
    rect $type [fmt [expr {$x - 0.085}]] [fmt [expr {$y - 0.085}]] \
               [fmt [expr {$x + 0.085}]] [fmt [expr {$y + 0.085}]]
}

# li to metal1, with metal1 wider along x
proc mcon_at {x y} {
    cut mcon $x $y
    rect metal1 [fmt [expr {$x - 0.145}]] [fmt [expr {$y - 0.115}]] \
                [fmt [expr {$x + 0.145}]] [fmt [expr {$y + 0.115}]]
}

# metal1 to metal2, drawn as Magic's 0.26 um via with both metals
# 0.03 um longer along x
proc via_at {x y} {
    rect metal1 [fmt [expr {$x - 0.16}]] [fmt [expr {$y - 0.13}]] \
                [fmt [expr {$x + 0.16}]] [fmt [expr {$y + 0.13}]]
    rect metal2 [fmt [expr {$x - 0.16}]] [fmt [expr {$y - 0.13}]] \
                [fmt [expr {$x + 0.16}]] [fmt [expr {$y + 0.13}]]
    rect via1 [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.13}]] \
              [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.13}]]
}

# poly contact with its poly pad, li left to the caller
proc polycut {x y} {
    rect poly [fmt [expr {$x - 0.165}]] [fmt [expr {$y - 0.135}]] \
              [fmt [expr {$x + 0.165}]] [fmt [expr {$y + 0.135}]]
    cut pc $x $y
}

# row of diffusion contacts inside x0 to x1 at height y, li bar over them
# running 0.08 um past the end contacts
proc contact_row {type x0 x1 y} {
    set count [expr {int(floor(($x1 - $x0 - 0.25) / 0.34)) + 1}]
    set first [expr {($x0 + $x1) / 2.0 - ($count - 1) * 0.17}]
    for {set i 0} {$i < $count} {incr i} {
        cut $type [fmt [expr {$first + $i * 0.34}]] $y
    }
    set left  [expr {$first - 0.165}]
    set right [expr {$first + ($count - 1) * 0.34 + 0.165}]
    rect locali [fmt $left] [fmt [expr {$y - 0.085}]] [fmt $right] [fmt [expr {$y + 0.085}]]
    return [list $left $right]
}

# column of diffusion contacts inside y0 to y1 at x, li over them
# running 0.08 um past the end contacts; returns the li's ends
proc contact_column {type x y0 y1} {
    set count [expr {int(floor(($y1 - $y0 - 0.29) / 0.34)) + 1}]
    set first [expr {($y0 + $y1) / 2.0 - ($count - 1) * 0.17}]
    for {set i 0} {$i < $count} {incr i} {
        cut $type $x [fmt [expr {$first + $i * 0.34}]]
    }
    set low  [expr {$first - 0.165}]
    set high [expr {$first + ($count - 1) * 0.34 + 0.165}]
    rect locali [fmt [expr {$x - 0.085}]] [fmt $low] [fmt [expr {$x + 0.085}]] [fmt $high]
    return [list $low $high]
}

# li to metal1 along a li bar from x0 to x1, metal1 bar over it
proc mcon_row {x0 x1 y} {
    set count [expr {int(floor(($x1 - $x0 - 0.29) / 0.36)) + 1}]
    set first [expr {($x0 + $x1) / 2.0 - ($count - 1) * 0.18}]
    for {set i 0} {$i < $count} {incr i} {
        cut mcon [fmt [expr {$first + $i * 0.36}]] $y
    }
    rect metal1 [fmt $x0] [fmt [expr {$y - 0.115}]] [fmt $x1] [fmt [expr {$y + 0.115}]]
}

# ------------------------------------------------------------------
# heights, um
# ------------------------------------------------------------------

set rail        0.48

# The gate capacitor is turned so that its W runs up the row below the
# slice's strip, and the row grows with the height of one finger.
set cap_height  [expr {$cap_width / $cap_fingers}]
set cap_top     [expr {0.70 + $cap_height}]
set dy          [expr {max(0.0, $cap_height - 0.375)}]
# A strip that widens between the discharge and the nmos half needs
# 0.25 um of diffusion below the nmos gate, so the rows above move up.
set jog         [expr {abs($tg_n_width - $discharge_width) > 0.001 ? 0.045 : 0.0}]
set dz          [expr {$dy + $jog}]
set height      [expr {5.00 + $dz}]

# nmos region
set n_bottom    0.70
set n_cut_a     0.845
set n_cut_b     [expr {1.555 + $dy}]
set n_fn_0      [expr {1.695 + $dy}]
set n_fn_1      [expr {1.845 + $dy}]
set n_load      [expr {1.985 + $dy}]
set n_f_0       [expr {2.125 + $dz}]
set n_f_1       [expr {2.275 + $dz}]
set n_node      [expr {2.415 + $dz}]
set n_top       [expr {2.56 + $dz}]

# pmos region
set well_bottom [expr {2.90 + $dz}]
set p_bottom    [expr {3.08 + $dz}]
set p_cut_a     [expr {3.225 + $dz}]
set p_gate_a0   [expr {3.365 + $dz}]
set p_gate_a1   [expr {3.515 + $dz}]
set p_cut_b     [expr {3.655 + $dz}]
set p_gate_b0   [expr {3.795 + $dz}]
set p_gate_b1   [expr {3.945 + $dz}]
set p_cut_c     [expr {4.085 + $dz}]
set p_top       [expr {4.23 + $dz}]
set p_short     [expr {3.80 + $dz}]

# node wire, narrower than its contacts' metal1
set node_0      [expr {2.675 + $dz}]
set node_1      [expr {2.815 + $dz}]

# code tracks on metal2, f0 to f3
set track       {0.82 1.26 1.70 2.14}

# ------------------------------------------------------------------
# slice widths, um
# ------------------------------------------------------------------

set strip_width [expr {max($tg_n_width, $tg_p_width, $discharge_width)}]
set cap_span    [expr {$cap_fingers * ($cap_length + 0.28) + 0.25}]
set cap_reach   [expr {$cap_span - $cap_length / 2.0 + 0.01}]
set pitch       [expr {max(1.25, $cap_span + 0.29, $strip_width + 0.69)}]

# ------------------------------------------------------------------
# placement helpers
# ------------------------------------------------------------------

# li from (x, y_from) to a via stack on the code track at (x, y_track)
proc drop_to_track {x y_from y_track} {
    set low  [expr {min($y_from, $y_track) - 0.165}]
    set high [expr {max($y_from, $y_track) + 0.165}]
    rect locali [fmt [expr {$x - 0.085}]] [fmt $low] [fmt [expr {$x + 0.085}]] [fmt $high]
    cut mcon $x $y_track
    via_at $x $y_track
}

# vertical li of 0.17 um at x from y0 to y1
proc li_up {x y0 y1} {
    rect locali [fmt [expr {$x - 0.085}]] [fmt $y0] [fmt [expr {$x + 0.085}]] [fmt $y1]
}

# ------------------------------------------------------------------
# one load slice: transmission gate, discharge and gate capacitor
# ------------------------------------------------------------------

proc slice {sx} {
    global n_bottom n_cut_b n_fn_1 n_load n_node n_top n_f_0 n_f_1
    global p_bottom p_cut_a p_cut_b p_gate_a0 p_gate_a1 p_short node_0 node_1
    global tg_n_width tg_p_width tg_flavour discharge_width cap_length cap_fingers cap_top cap_span
    set mid [expr {$sx + 0.21}]

    # strips and their contacts, the nmos strip widening at the load contact
    set widen [expr {$n_fn_1 + 0.075}]
    rect ndiff $sx [fmt [expr {$n_cut_b - 0.145}]] [fmt [expr {$sx + $discharge_width}]] $n_top
    rect ndiff $sx [fmt $widen] [fmt [expr {$sx + $tg_n_width}]] $n_top
    set vss_row [contact_row ndc $sx [expr {$sx + $discharge_width}] $n_cut_b]
    contact_row ndc $sx [expr {$sx + min($tg_n_width, $discharge_width)}] $n_load
    contact_row ndc $sx [expr {$sx + $tg_n_width}] $n_node
    rect pdiff $sx $p_bottom [fmt [expr {$sx + $tg_p_width}]] $p_short
    contact_row pdc $sx [expr {$sx + $tg_p_width}] $p_cut_a
    contact_row pdc $sx [expr {$sx + $tg_p_width}] $p_cut_b
    if {$tg_flavour eq "lvt"} {
        rect nfetlvt $sx $n_f_0 [fmt [expr {$sx + $tg_n_width}]] $n_f_1
        rect pfetlvt $sx $p_gate_a0 [fmt [expr {$sx + $tg_p_width}]] $p_gate_a1
    }

    # gate capacitor below the strip, gates up the row
    set gate_x    [expr {$sx - 0.275}]
    set cap_right [expr {$gate_x + $cap_length / 2.0 + 0.265}]
    set cap_left  [expr {$cap_right - $cap_span}]
    set step      [expr {$cap_length + 0.28}]
    rect ndiff [fmt $cap_left] $n_bottom [fmt $cap_right] [fmt $cap_top]
    for {set k 0} {$k <= $cap_fingers} {incr k} {
        set x [expr {$cap_right - 0.125 - $k * $step}]
        contact_column ndc [fmt $x] $n_bottom $cap_top
        li_up $x 0 [expr {$cap_top - 0.125}]
    }
    for {set k 0} {$k < $cap_fingers} {incr k} {
        set x [expr {$gate_x - $k * $step}]
        rect poly [fmt [expr {$x - $cap_length / 2.0}]] [fmt [expr {$n_bottom - 0.13}]] \
                  [fmt [expr {$x + $cap_length / 2.0}]] [fmt [expr {$cap_top + 0.13}]]
    }
    set pc_y [expr {$cap_top + 0.275}]
    set bar_left [expr {$gate_x - ($cap_fingers - 1) * $step - $cap_length / 2.0}]
    rect poly [fmt $bar_left] [fmt [expr {$cap_top + 0.13}]] \
              [fmt [expr {$sx - 0.11}]] [fmt [expr {$cap_top + 0.28}]]
    rect poly [fmt [expr {$sx - 0.44}]] [fmt $cap_top] [fmt [expr {$sx - 0.11}]] [fmt $pc_y]
    polycut $gate_x $pc_y

    # vss: the capacitor's side nearest the strip runs up to the discharge source
    set side [expr {$cap_right - 0.125}]
    li_up $side 0 [expr {$n_cut_b + 0.085}]
    rect locali [fmt [expr {$side - 0.085}]] [fmt [expr {$n_cut_b - 0.085}]] \
                [fmt [lindex $vss_row 1]] [fmt [expr {$n_cut_b + 0.085}]]

    # node: li bridge between the two strips, up to the node wire
    rect locali [fmt [expr {$sx + 0.125}]] [fmt [expr {$n_node - 0.165}]] \
                [fmt [expr {$sx + 0.295}]] [fmt [expr {$p_cut_a + 0.165}]]
    mcon_at $mid [expr {($node_0 + $node_1) / 2.0}]

    # load: strap on the left from the capacitor contact
    rect locali [fmt [expr {$sx - 0.36}]] [fmt [expr {$pc_y - 0.165}]] [fmt [expr {$sx - 0.19}]] [fmt [expr {$p_cut_b + 0.085}]]
    rect locali [fmt [expr {$sx - 0.36}]] [fmt [expr {$n_load - 0.085}]] \
                [fmt [expr {$sx + 0.375}]] [fmt [expr {$n_load + 0.085}]]
    rect locali [fmt [expr {$sx - 0.36}]] [fmt [expr {$p_cut_b - 0.085}]] \
                [fmt [expr {$sx + 0.375}]] [fmt [expr {$p_cut_b + 0.085}]]
}

# ------------------------------------------------------------------
# code inverter: gate poly on the left, output li up the strips
# ------------------------------------------------------------------
# returns the x of its output li

proc code_inverter {ix y_track} {
    global n_bottom n_cut_a p_bottom p_cut_a p_gate_a0 p_gate_a1 p_cut_b p_short height rail

    # nmos W = 0.42, pmos W = 0.84
    rect ndiff $ix $n_bottom [fmt [expr {$ix + 0.42}]] 1.42
    foreach y [list $n_cut_a 1.275] {
        cut ndc [fmt [expr {$ix + 0.21}]] $y
        rect locali [fmt [expr {$ix + 0.045}]] [fmt [expr {$y - 0.085}]] \
                    [fmt [expr {$ix + 0.375}]] [fmt [expr {$y + 0.085}]]
    }
    rect pdiff $ix $p_bottom [fmt [expr {$ix + 0.84}]] $p_short
    contact_row pdc $ix [expr {$ix + 0.84}] $p_cut_a
    set vdd_row [contact_row pdc $ix [expr {$ix + 0.84}] $p_cut_b]

    # gates
    rect poly [fmt [expr {$ix - 0.45}]] 0.985 [fmt [expr {$ix + 0.55}]] 1.135
    rect poly [fmt [expr {$ix - 0.45}]] $p_gate_a0 [fmt [expr {$ix + 0.97}]] $p_gate_a1
    rect poly [fmt [expr {$ix - 0.45}]] 0.985 [fmt [expr {$ix - 0.30}]] $p_gate_a1
    rect poly [fmt [expr {$ix - 0.54}]] 0.985 [fmt [expr {$ix - 0.21}]] [fmt [expr {$y_track + 0.135}]]
    polycut [expr {$ix - 0.375}] $y_track
    drop_to_track [expr {$ix - 0.375}] $y_track $y_track

    # supplies
    li_up [expr {$ix + 0.21}] 0 [expr {$n_cut_a + 0.085}]
    rect locali [fmt [lindex $vdd_row 0]] [fmt [expr {$p_cut_b - 0.085}]] \
                [fmt [lindex $vdd_row 1]] $height

    # output
    set out [expr {$ix + 0.21}]
    li_up $out 1.19 [expr {$p_cut_a + 0.085}]
    return $out
}

# ------------------------------------------------------------------
# binary group: inverter, fn spine, slices, f contact
# ------------------------------------------------------------------
# returns the x where the next group may start

proc group {gx bit count} {
    global track n_fn_0 n_fn_1 n_f_0 n_f_1 p_gate_a0 p_gate_a1 node_0 node_1
    global strip_width cap_reach pitch
    set y_track [lindex $track $bit]

    set ix [expr {$gx + 0.54}]
    set out [code_inverter $ix $y_track]

    # fn spine joins the discharge and pmos gate lines
    set vx  [expr {$ix + 1.30}]
    set sx0 [expr {$vx + 0.045 + $cap_reach}]
    set sxl [expr {$sx0 + ($count - 1) * $pitch}]
    set end [expr {$sxl + $strip_width + 0.13}]
    rect poly [fmt $vx] $n_fn_0 [fmt [expr {$vx + 0.15}]] $p_gate_a1
    rect poly [fmt $vx] $n_fn_0 [fmt $end] $n_fn_1
    rect poly [fmt $vx] $p_gate_a0 [fmt $end] $p_gate_a1
    set y_spine [expr {($node_0 + $node_1) / 2.0}]
    polycut [expr {$vx + 0.075}] $y_spine
    rect locali [fmt [expr {$out - 0.085}]] [fmt [expr {$y_spine - 0.085}]] \
                [fmt [expr {$vx + 0.24}]] [fmt [expr {$y_spine + 0.085}]]

    # slices
    for {set k 0} {$k < $count} {incr k} {
        slice [fmt [expr {$sx0 + $k * $pitch}]]
    }

    # f line, contacted past the last strip
    set fx [expr {$sxl + $strip_width + 0.48}]
    rect poly [fmt [expr {$sx0 - 0.30}]] $n_f_0 [fmt [expr {$fx + 0.165}]] $n_f_1
    polycut $fx [expr {($n_f_0 + $n_f_1) / 2.0}]
    drop_to_track $fx [expr {($n_f_0 + $n_f_1) / 2.0}] $y_track

    return [expr {$sxl + $strip_width + 1.40}]
}

# ------------------------------------------------------------------
# node driver: copy of a coarse unit with a wider pull-up
# ------------------------------------------------------------------
# returns the x where the first group may start

proc driver {} {
    global n_f_0 n_f_1 n_node n_cut_b p_bottom p_cut_a p_gate_a0 p_gate_a1 p_cut_b
    global p_gate_b0 p_gate_b1 p_cut_c p_top p_short height rail node_0 node_1 dy
    global stack_in_width stack_foot pullup_width pullup_fingers tie_width n_top
    set y_in [expr {($n_f_0 + $n_f_1) / 2.0}]
    set pullup_right [expr {0.90 + $pullup_width / $pullup_fingers}]

    # in: spine on the left, contacted beside the stack and between the pull-up gates
    rect poly 0.40 $n_f_0 0.55 $p_gate_b1
    rect poly 0.31 $p_gate_a0 0.64 $p_gate_b1
    foreach y [list $y_in $p_cut_b] {
        polycut 0.475 $y
        li_up 0.475 [expr {$y - 0.165}] [expr {$y + 0.165}]
        cut mcon 0.475 $y
    }
    rect metal1 0.00 [expr {$y_in - 0.115}] 0.62 [expr {$y_in + 0.115}]
    rect metal1 0.33 [expr {$y_in - 0.115}] 0.62 [expr {$p_cut_b + 0.115}]

    # pull-down stack: in over its foot, a gate held at vdd
    set in_right   [expr {0.90 + $stack_in_width}]
    set foot_right [expr {0.90 + $stack_foot}]
    set foot_top   [expr {1.80 + $dy}]
    set y_vss      [expr {1.51 + $dy}]
    rect ndiff 0.90 [expr {1.365 + $dy}] [fmt $in_right] $n_top
    rect ndiff 0.90 [expr {1.365 + $dy}] [fmt $foot_right] [expr {$foot_top + 0.25}]
    rect poly 0.40 $n_f_0 [fmt [expr {$in_right + 0.13}]] $n_f_1
    set node_row [contact_row ndc 0.90 $in_right $n_node]
    set vss_row  [contact_row ndc 0.90 $foot_right $y_vss]

    # source row to the rail along its length, drain row to the node wire
    mcon_row [lindex $vss_row 0] [lindex $vss_row 1] $y_vss
    rect metal1 [fmt [lindex $vss_row 0]] 0 [fmt [lindex $vss_row 1]] $y_vss
    set drains [expr {max(1, round($stack_in_width / 1.1))}]
    for {set k 0} {$k < $drains} {incr k} {
        set x [expr {0.90 + ($k + 0.5) * $stack_in_width / $drains}]
        cut mcon [fmt $x] $n_node
        rect metal1 [fmt [expr {$x - 0.145}]] [expr {$n_node - 0.115}] [fmt [expr {$x + 0.145}]] $node_1
    }

    # The foot's gate is tied to vdd through the row's pull-up li where
    # the foot is short, else through the always-off pull-up's gate.
    set tie_gate [expr {$pullup_right + 0.50 + $tie_width + 0.32}]
    set tie_x [expr {$foot_right + 0.415}]
    set tie_top [expr {$p_cut_a + 0.085}]
    if {$tie_x > $pullup_right - 0.30} {
        if {$tie_x > $tie_gate} {
            puts "fine_delay: the foot reaches past the always-off pull-up's gate"
            quit -noprompt
        }
        set tie_x   $tie_gate
        set tie_top [expr {$p_cut_a + 0.05}]
    }
    rect poly 0.77 [expr {$foot_top - 0.15}] [fmt [expr {$tie_x + 0.165}]] $foot_top
    polycut [fmt $tie_x] [expr {$foot_top - 0.075}]
    li_up $tie_x [expr {$foot_top - 0.24}] $tie_top

    # pull-up as fingers between vdd rows, node row in the middle
    rect pdiff 0.90 $p_bottom [fmt $pullup_right] $p_top
    rect poly 0.40 $p_gate_a0 [fmt [expr {$pullup_right + 0.13}]] $p_gate_a1
    rect poly 0.40 $p_gate_b0 [fmt [expr {$pullup_right + 0.13}]] $p_gate_b1
    set low_row  [contact_row pdc 0.90 $pullup_right $p_cut_a]
    set mid_row  [contact_row pdc 0.90 $pullup_right $p_cut_b]
    set high_row [contact_row pdc 0.90 $pullup_right $p_cut_c]
    set left  [lindex $low_row 0]
    set right [lindex $low_row 1]

    # high vdd row to the rail in metal1
    mcon_row $left $right $p_cut_c
    rect metal1 [fmt $left] $p_cut_c [fmt $right] [expr {$height - $rail}]

    # The node straps cross the low vdd row, so that row is cut into
    # pieces of metal1, each fed from the high row through metal2.
    set straps 3
    set gap    0.51
    set piece  [expr {($right - $left - $straps * $gap) / ($straps + 1)}]
    for {set k 0} {$k <= $straps} {incr k} {
        set x0 [expr {$left + $k * ($piece + $gap)}]
        set x1 [expr {$x0 + $piece}]
        set xc [expr {($x0 + $x1) / 2.0}]
        mcon_row $x0 $x1 $p_cut_a
        via_at [fmt $xc] $p_cut_a
        via_at [fmt $xc] $p_cut_c
        rect metal2 [fmt [expr {$xc - 0.13}]] $p_cut_a [fmt [expr {$xc + 0.13}]] $p_cut_c
        if {$k < $straps} {
            set sx [expr {$x1 + $gap / 2.0}]
            cut mcon [fmt $sx] $p_cut_b
            rect metal1 [fmt [expr {$sx - 0.115}]] $node_0 [fmt [expr {$sx + 0.115}]] [expr {$p_cut_b + 0.145}]
        }
    }

    # always-off pull-up, as in a coarse unit
    set tx [expr {$pullup_right + 0.50}]
    set tie_right [expr {$tx + $tie_width}]
    rect pdiff [fmt $tx] $p_bottom [fmt $tie_right] $p_short
    rect poly [fmt [expr {$tx - 0.13}]] $p_gate_a0 [fmt [expr {$tie_right + 0.485}]] $p_gate_a1
    set node_b [contact_row pdc $tx $tie_right $p_cut_a]
    set vdd_b  [contact_row pdc $tx $tie_right $p_cut_b]
    set gate_b [expr {$tie_right + 0.32}]
    polycut [fmt $gate_b] [expr {($p_gate_a0 + $p_gate_a1) / 2.0}]
    rect locali [fmt [lindex $vdd_b 0]] [expr {$p_cut_b - 0.085}] [fmt [expr {$gate_b + 0.085}]] [expr {$p_cut_b + 0.085}]
    li_up $gate_b [expr {$p_cut_a + 0.05}] $height
    li_up [expr {$tx + 0.63}] [expr {$p_cut_b - 0.085}] $height
    cut mcon [fmt [expr {$tx + 0.63}]] $p_cut_a
    rect metal1 [fmt [expr {$tx + 0.485}]] $node_0 [fmt [expr {$tx + 0.775}]] [expr {$p_cut_a + 0.115}]

    return [expr {$tie_right + 0.74}]
}

# ------------------------------------------------------------------
# output inverter; input at y_in, x of its output metal1 returned
# ------------------------------------------------------------------

proc buffer_stage {bx sizes y_in} {
    global n_bottom n_cut_a p_bottom p_cut_a p_gate_a0 p_gate_a1 p_cut_b p_short height
    lassign $sizes wn wp

    rect ndiff $bx $n_bottom [fmt [expr {$bx + $wn}]] 1.42
    rect pdiff $bx $p_bottom [fmt [expr {$bx + $wp}]] $p_short
    set vss_row [contact_row ndc $bx [expr {$bx + $wn}] $n_cut_a]
    set nout    [contact_row ndc $bx [expr {$bx + $wn}] 1.275]
    set pout    [contact_row pdc $bx [expr {$bx + $wp}] $p_cut_a]
    set vdd_row [contact_row pdc $bx [expr {$bx + $wp}] $p_cut_b]

    # gates
    set spine [expr {$bx - 0.375}]
    rect poly [fmt [expr {$bx - 0.45}]] 0.985 [fmt [expr {$bx + $wn + 0.13}]] 1.135
    rect poly [fmt [expr {$bx - 0.45}]] $p_gate_a0 [fmt [expr {$bx + $wp + 0.13}]] $p_gate_a1
    rect poly [fmt [expr {$bx - 0.45}]] 0.985 [fmt [expr {$bx - 0.30}]] $p_gate_a1
    polycut [fmt $spine] $y_in
    li_up $spine [expr {$y_in - 0.165}] [expr {$y_in + 0.165}]
    mcon_at [fmt $spine] $y_in

    # supplies along the rows
    foreach {row y} [list $vss_row $n_cut_a $vdd_row $p_cut_b] {
        mcon_row [lindex $row 0] [lindex $row 1] $y
    }
    rect locali [fmt [lindex $vss_row 0]] 0 [fmt [lindex $vss_row 1]] [expr {$n_cut_a + 0.085}]
    rect metal1 [fmt [lindex $vss_row 0]] 0 [fmt [lindex $vss_row 1]] $n_cut_a
    rect locali [fmt [lindex $vdd_row 0]] [expr {$p_cut_b - 0.085}] [fmt [lindex $vdd_row 1]] $height
    rect metal1 [fmt [lindex $vdd_row 0]] $p_cut_b [fmt [lindex $vdd_row 1]] $height

    # output rows joined in metal1 on their common left end
    set left [expr {max([lindex $nout 0], [lindex $pout 0])}]
    cut mcon [fmt [expr {$left + 0.115}]] 1.275
    cut mcon [fmt [expr {$left + 0.115}]] $p_cut_a
    rect metal1 [fmt $left] 1.13 [fmt [expr {$left + 0.23}]] [expr {$p_cut_a + 0.145}]
    return [expr {$left + 0.115}]
}

# ------------------------------------------------------------------
# supply rails with their taps
# ------------------------------------------------------------------

proc rails {width} {
    global height rail well_bottom
    set top [expr {$height - $rail}]

    rect nwell -0.20 $well_bottom [fmt [expr {$width + 0.20}]] [expr {$height + 0.18}]
    rect psd 0.10 0.05 [fmt [expr {$width - 0.10}]] 0.43
    rect nsd 0.10 [expr {$top + 0.05}] [fmt [expr {$width - 0.10}]] [expr {$height - 0.05}]
    foreach layer {locali metal1} {
        rect $layer 0 0 [fmt $width] $rail
        rect $layer 0 [fmt $top] [fmt $width] $height
    }
    for {set x 0.34} {$x < $width - 0.30} {set x [expr {$x + 0.68}]} {
        cut psc [fmt $x] 0.24
        cut nsc [fmt $x] [expr {$height - 0.24}]
        cut mcon [fmt $x] 0.24
        cut mcon [fmt $x] [expr {$height - 0.24}]
    }
}

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

proc port_label {name layer x0 y0 x1 y1 index class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------
# fine_delay
# ------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) fine_delay

set x [driver]
set x [group $x 3 8]
set x [group $x 2 4]
set x [group $x 1 2]
set x [group $x 0 1]

# buffer and output stage, linked in metal1
set y_node [expr {($node_0 + $node_1) / 2.0}]
set y_link [expr {($n_f_0 + $n_f_1) / 2.0}]
set bx_a [expr {$x + 0.54}]
set out_a [buffer_stage $bx_a $buffer_a $y_node]
rect metal1 1.00 $node_0 [fmt [expr {$bx_a - 0.23}]] $node_1

set bx_b [expr {$bx_a + [lindex $buffer_a 1] + 1.00}]
set out_b [buffer_stage $bx_b $buffer_b $y_link]
rect metal1 [fmt [expr {$out_a - 0.115}]] [expr {$y_link - 0.115}] [fmt [expr {$bx_b - 0.23}]] [expr {$y_link + 0.115}]

set bx_c [expr {$bx_b + [lindex $buffer_b 1] + 1.00}]
set out_c [buffer_stage $bx_c $buffer_out $y_link]
rect metal1 [fmt [expr {$out_b - 0.115}]] [expr {$y_link - 0.115}] [fmt [expr {$bx_c - 0.23}]] [expr {$y_link + 0.115}]

set width [fmt [expr {$bx_c + [lindex $buffer_out 1] + 0.60}]]
rect metal1 [fmt [expr {$out_c - 0.115}]] [expr {$y_link - 0.115}] $width [expr {$y_link + 0.115}]

# Abutting cells share the rails and the code tracks, so both cross the
# whole row.
rails $width
for {set bit 0} {$bit < 4} {incr bit} {
    set y [lindex $track $bit]
    rect metal2 0 [fmt [expr {$y - 0.13}]] $width [fmt [expr {$y + 0.13}]]
}

# ports, in the schematic's order
port_label in  metal1 0.00 [expr {$y_link - 0.115}] 0.62 [expr {$y_link + 0.115}] 1 input signal
for {set bit 0} {$bit < 4} {incr bit} {
    set y [lindex $track $bit]
    port_label f$bit metal2 0.00 [fmt [expr {$y - 0.13}]] 0.40 [fmt [expr {$y + 0.13}]] [expr {$bit + 2}] input signal
}
port_label out metal1 [fmt [expr {$width - 0.53}]] [expr {$y_link - 0.115}] $width [expr {$y_link + 0.115}] 6 output signal
port_label vdd metal1 0.00 [expr {$height - $rail}] 1.00 $height 7 inout power
port_label vss metal1 0.00 0.00 1.00 $rail 8 inout ground

# ------------------------------------------------------------------
# check and write
# ------------------------------------------------------------------

select top cell
drc on
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts "fine_delay: [drc listall why]"
puts "fine_delay: $errors Magic DRC errors, width $width um, height [fmt $height] um"

set folder build/mag
if {[info exists env(LAYOUT_DIR)]} { set folder $env(LAYOUT_DIR) }
file mkdir $folder
save $folder/fine_delay.mag
gds write $folder/fine_delay.gds
quit -noprompt
