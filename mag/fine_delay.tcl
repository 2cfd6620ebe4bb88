# ------------------------------------------------------------------
# fine_delay.tcl : Magic layout of the fine delay section
# ------------------------------------------------------------------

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

# ------------------------------------------------------------------
# heights, um
# ------------------------------------------------------------------

set rail        0.48

# Each slice's gate capacitor is drawn as fingers of W = 0.42 along its
# strip, and every finger past the first raises the row by 0.71 um.
set cap_fingers 3
set dy          [expr {($cap_fingers - 1) * 0.71}]
set height      [expr {5.00 + $dy}]

# nmos region
set n_bottom    0.70
set n_cut_a     0.845
set n_cap_0     0.985
set n_cap_1     1.415
set n_cut_b     [expr {1.555 + $dy}]
set n_fn_0      [expr {1.695 + $dy}]
set n_fn_1      [expr {1.845 + $dy}]
set n_load      [expr {1.985 + $dy}]
set n_f_0       [expr {2.125 + $dy}]
set n_f_1       [expr {2.275 + $dy}]
set n_node      [expr {2.415 + $dy}]
set n_top       [expr {2.56 + $dy}]

# pmos region
set well_bottom [expr {2.90 + $dy}]
set p_bottom    [expr {3.08 + $dy}]
set p_cut_a     [expr {3.225 + $dy}]
set p_gate_a0   [expr {3.365 + $dy}]
set p_gate_a1   [expr {3.515 + $dy}]
set p_cut_b     [expr {3.655 + $dy}]
set p_gate_b0   [expr {3.795 + $dy}]
set p_gate_b1   [expr {3.945 + $dy}]
set p_cut_c     [expr {4.085 + $dy}]
set p_top       [expr {4.23 + $dy}]
set p_short     [expr {3.80 + $dy}]

# node wire, narrower than its contacts' metal1
set node_0      [expr {2.675 + $dy}]
set node_1      [expr {2.815 + $dy}]

# code tracks on metal2, f0 to f3
set track       {0.82 1.26 1.70 2.14}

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
# strip of 0.42 um from sx, so W = 0.42 for all four devices

proc slice {sx} {
    global n_bottom n_cut_a n_cap_0 n_cap_1 n_cut_b n_load n_node n_top
    global p_bottom p_cut_a p_cut_b p_short node_0 node_1 rail cap_fingers
    set mid [expr {$sx + 0.21}]
    set vss_cuts {}
    for {set k 0} {$k <= $cap_fingers} {incr k} {
        lappend vss_cuts [expr {$n_cut_a + $k * 0.71}]
    }

    # diffusion and contacts
    rect ndiff $sx $n_bottom [fmt [expr {$sx + 0.42}]] $n_top
    foreach y [concat $vss_cuts [list $n_load $n_node]] { cut ndc $mid [fmt $y] }
    rect pdiff $sx $p_bottom [fmt [expr {$sx + 0.42}]] $p_short
    foreach y [list $p_cut_a $p_cut_b] { cut pdc $mid $y }

    # gate capacitor fingers, L = 0.43, contacted beside the strip
    for {set k 0} {$k < $cap_fingers} {incr k} {
        set y0 [expr {$n_cap_0 + $k * 0.71}]
        rect poly [fmt [expr {$sx - 0.44}]] [fmt $y0] [fmt [expr {$sx + 0.55}]] [fmt [expr {$y0 + 0.43}]]
        cut pc [fmt [expr {$sx - 0.275}]] [fmt [expr {$y0 + 0.215}]]
    }

    # node: li bridge between the two strips, up to the node wire
    rect locali [fmt [expr {$sx + 0.125}]] [fmt [expr {$n_node - 0.165}]] \
                [fmt [expr {$sx + 0.295}]] [fmt [expr {$p_cut_a + 0.165}]]
    mcon_at $mid [expr {($node_0 + $node_1) / 2.0}]

    # load: strap on the left, over the capacitor contact
    rect locali [fmt [expr {$sx - 0.36}]] 1.035 [fmt [expr {$sx - 0.19}]] [fmt [expr {$p_cut_b + 0.085}]]
    rect locali [fmt [expr {$sx - 0.36}]] [fmt [expr {$n_load - 0.085}]] \
                [fmt [expr {$sx + 0.375}]] [fmt [expr {$n_load + 0.085}]]
    rect locali [fmt [expr {$sx - 0.36}]] [fmt [expr {$p_cut_b - 0.085}]] \
                [fmt [expr {$sx + 0.375}]] [fmt [expr {$p_cut_b + 0.085}]]

    # vss: every capacitor side, strap on the right down to the rail
    foreach y $vss_cuts {
        rect locali [fmt [expr {$sx + 0.045}]] [fmt [expr {$y - 0.085}]] \
                    [fmt [expr {$sx + 0.635}]] [fmt [expr {$y + 0.085}]]
    }
    rect locali [fmt [expr {$sx + 0.465}]] 0 [fmt [expr {$sx + 0.635}]] [fmt [expr {$n_cut_b + 0.085}]]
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
    set y_track [lindex $track $bit]

    set ix [expr {$gx + 0.54}]
    set out [code_inverter $ix $y_track]

    # fn spine joins the discharge and pmos gate lines
    set vx  [expr {$ix + 1.30}]
    set sx0 [expr {$vx + 0.80}]
    set sxl [expr {$sx0 + ($count - 1) * 1.25}]
    rect poly [fmt $vx] $n_fn_0 [fmt [expr {$vx + 0.15}]] $p_gate_a1
    rect poly [fmt $vx] $n_fn_0 [fmt [expr {$sxl + 0.55}]] $n_fn_1
    rect poly [fmt $vx] $p_gate_a0 [fmt [expr {$sxl + 0.55}]] $p_gate_a1
    set y_spine [expr {($node_0 + $node_1) / 2.0}]
    polycut [expr {$vx + 0.075}] $y_spine
    rect locali [fmt [expr {$out - 0.085}]] [fmt [expr {$y_spine - 0.085}]] \
                [fmt [expr {$vx + 0.24}]] [fmt [expr {$y_spine + 0.085}]]

    # slices
    for {set k 0} {$k < $count} {incr k} {
        slice [fmt [expr {$sx0 + $k * 1.25}]]
    }

    # f line, contacted past the last strip
    set fx [expr {$sxl + 0.90}]
    rect poly [fmt [expr {$sx0 - 0.30}]] $n_f_0 [fmt [expr {$fx + 0.165}]] $n_f_1
    polycut $fx [expr {($n_f_0 + $n_f_1) / 2.0}]
    drop_to_track $fx [expr {($n_f_0 + $n_f_1) / 2.0}] $y_track

    return [expr {$sxl + 1.82}]
}

# ------------------------------------------------------------------
# node driver: copy of a coarse unit with a wider pull-up
# ------------------------------------------------------------------
# returns the x where the first group may start

proc driver {} {
    global n_f_0 n_f_1 n_node p_bottom p_cut_a p_gate_a0 p_gate_a1 p_cut_b
    global p_gate_b0 p_gate_b1 p_cut_c p_top p_short height node_0 node_1 dy
    set y_in [expr {($n_f_0 + $n_f_1) / 2.0}]

    # in: spine from the port up to all three gate lines
    rect poly 0.40 $n_f_0 0.55 $p_gate_b1
    polycut 0.475 $y_in
    li_up 0.475 [expr {$y_in - 0.165}] [expr {$y_in + 0.165}]
    cut mcon 0.475 $y_in
    rect metal1 0.00 [expr {$y_in - 0.115}] 0.62 [expr {$y_in + 0.115}]

    # pull-down stack, W = 2.84: in over a gate held at vdd
    rect ndiff 0.90 [expr {1.44 + $dy}] 3.74 [expr {2.56 + $dy}]
    rect poly 0.40 $n_f_0 3.87 $n_f_1
    rect poly 0.77 [expr {1.725 + $dy}] 4.32 [expr {1.875 + $dy}]
    set node_row [contact_row ndc 0.90 3.74 $n_node]
    set vss_row  [contact_row ndc 0.90 3.74 [expr {1.585 + $dy}]]
    foreach x {1.20 2.30 3.40} {
        li_up $x 0 [expr {1.67 + $dy}]
        cut mcon $x $n_node
        rect metal1 [fmt [expr {$x - 0.145}]] [expr {$n_node - 0.115}] [fmt [expr {$x + 0.145}]] $node_1
    }
    polycut 4.155 [expr {1.80 + $dy}]
    li_up 4.155 [expr {1.635 + $dy}] [expr {$p_cut_a + 0.085}]

    # pull-up, W = 9 as two gates of 4.5 between vdd rows
    rect pdiff 0.90 $p_bottom 5.40 $p_top
    rect poly 0.40 $p_gate_a0 5.53 $p_gate_a1
    rect poly 0.40 $p_gate_b0 5.53 $p_gate_b1
    set low_row  [contact_row pdc 0.90 5.40 $p_cut_a]
    set mid_row  [contact_row pdc 0.90 5.06 $p_cut_b]
    set high_row [contact_row pdc 0.90 5.40 $p_cut_c]
    rect locali 4.07 [expr {$p_cut_a - 0.085}] [lindex $low_row 1] [expr {$p_cut_a + 0.085}]
    rect locali [lindex $low_row 1] [expr {$p_cut_a - 0.085}] 5.62 [expr {$p_cut_a + 0.085}]
    rect locali [lindex $high_row 1] [expr {$p_cut_c - 0.085}] 5.62 [expr {$p_cut_c + 0.085}]
    rect locali 5.45 [expr {$p_cut_a - 0.085}] 5.62 $height
    foreach x {1.40 2.60 3.80 4.80} {
        cut mcon $x $p_cut_b
        rect metal1 [fmt [expr {$x - 0.145}]] $node_0 [fmt [expr {$x + 0.145}]] [expr {$p_cut_b + 0.115}]
    }
    rect locali 1.20 [expr {$p_cut_c - 0.085}] 1.37 $height

    # always-off pull-up, W = 1.26, as in a coarse unit
    rect pdiff 5.90 $p_bottom 7.16 $p_short
    rect poly 5.77 $p_gate_a0 7.645 $p_gate_a1
    set node_b [contact_row pdc 5.90 7.16 $p_cut_a]
    set vdd_b  [contact_row pdc 5.90 7.16 $p_cut_b]
    polycut 7.48 [expr {($p_gate_a0 + $p_gate_a1) / 2.0}]
    rect locali [lindex $vdd_b 0] [expr {$p_cut_b - 0.085}] 7.565 [expr {$p_cut_b + 0.085}]
    li_up 7.48 [expr {$p_cut_a + 0.05}] $height
    li_up 6.53 [expr {$p_cut_b - 0.085}] $height
    cut mcon 6.53 $p_cut_a
    rect metal1 6.385 $node_0 6.675 [expr {$p_cut_a + 0.115}]

    return 7.90
}

# ------------------------------------------------------------------
# output inverter; input contact at y_in, output li returned
# ------------------------------------------------------------------

proc buffer_stage {bx wn wp y_in} {
    global n_bottom n_cut_a p_bottom p_cut_a p_gate_a0 p_gate_a1 p_cut_b p_short height

    rect ndiff $bx $n_bottom [fmt [expr {$bx + $wn}]] 1.42
    rect pdiff $bx $p_bottom [fmt [expr {$bx + $wp}]] $p_short
    set vss_row [contact_row ndc $bx [expr {$bx + $wn}] $n_cut_a]
    set nout    [contact_row ndc $bx [expr {$bx + $wn}] 1.275]
    set pout    [contact_row pdc $bx [expr {$bx + $wp}] $p_cut_a]
    set vdd_row [contact_row pdc $bx [expr {$bx + $wp}] $p_cut_b]

    rect poly [fmt [expr {$bx - 0.45}]] 0.985 [fmt [expr {$bx + $wn + 0.13}]] 1.135
    rect poly [fmt [expr {$bx - 0.45}]] $p_gate_a0 [fmt [expr {$bx + $wp + 0.13}]] $p_gate_a1
    rect poly [fmt [expr {$bx - 0.45}]] 0.985 [fmt [expr {$bx - 0.30}]] $p_gate_a1
    polycut [expr {$bx - 0.375}] $y_in

    rect locali [fmt [lindex $vss_row 0]] 0 [fmt [lindex $vss_row 1]] [expr {$n_cut_a + 0.085}]
    rect locali [fmt [lindex $vdd_row 0]] [expr {$p_cut_b - 0.085}] [fmt [lindex $vdd_row 1]] $height

    set left  [expr {max([lindex $nout 0], [lindex $pout 0])}]
    rect locali [fmt $left] 1.19 [fmt [expr {$left + 0.17}]] [expr {$p_cut_a + 0.085}]
    return [expr {$left + 0.085}]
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

# buffer and output stage
set y_node [expr {($node_0 + $node_1) / 2.0}]
set bx_a [expr {$x + 0.54}]
set out_a [buffer_stage $bx_a 0.64 1.26 $y_node]
mcon_at [fmt [expr {$bx_a - 0.375}]] $y_node
li_up [expr {$bx_a - 0.375}] [expr {$y_node - 0.165}] [expr {$y_node + 0.165}]
rect metal1 1.00 $node_0 [fmt [expr {$bx_a - 0.23}]] $node_1

set y_link [expr {2.20 + $dy}]
set bx_b [expr {$bx_a + 1.26 + 1.00}]
set out_b [buffer_stage $bx_b 1.00 2.00 $y_link]
rect locali [fmt [expr {$out_a - 0.085}]] [expr {$y_link - 0.085}] [fmt [expr {$bx_b - 0.21}]] [expr {$y_link + 0.085}]

set bx_c [expr {$bx_b + 2.00 + 1.00}]
set out_c [buffer_stage $bx_c 1.00 2.60 $y_link]
rect locali [fmt [expr {$out_b - 0.085}]] [expr {$y_link - 0.085}] [fmt [expr {$bx_c - 0.21}]] [expr {$y_link + 0.085}]

set width [fmt [expr {$bx_c + 2.60 + 0.60}]]
rect locali [fmt [expr {$out_c - 0.085}]] [expr {$y_link - 0.085}] [fmt [expr {$width - 0.30}]] [expr {$y_link + 0.085}]
cut mcon [fmt [expr {$width - 0.385}]] $y_link
rect metal1 [fmt [expr {$width - 0.53}]] [expr {$y_link - 0.115}] $width [expr {$y_link + 0.115}]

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
puts "fine_delay: $errors Magic DRC errors, width $width um"

set folder build/mag
if {[info exists env(LAYOUT_DIR)]} { set folder $env(LAYOUT_DIR) }
file mkdir $folder
save $folder/fine_delay.mag
gds write $folder/fine_delay.gds
quit -noprompt
