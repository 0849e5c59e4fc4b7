# lna_core layout

# Wires are sized from the kit's average current density at Tj = 90 C: 2.8 mA/um
# on met1 and met2, 6.8 mA/um on met3, 0.29 mA per via1 cut and 0.48 mA per via2
# cut (sky130_fd_sc_hd nominal technology LEF, DCCURRENTDENSITY AVERAGE). Each
# side draws up to 11 mA at ff_hot, so outp, sp and vss run in a 2 um met2 band
# under a 2 um met3 band (19 mA), and each source or drain strip of 0.44 mA
# drops into its band through six via1 cuts.

set build_dir [file join [file dirname [file normalize [info script]]] .. build layout]
file mkdir $build_dir

snap internal
drc off
cellname create lna_core
load lna_core

# Paint one rectangle, in microns
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint the n half and its mirror image in the p half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Stack vias between two metals over one rectangle
proc stack {paint x1 y1 x2 y2 from to} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        $paint [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        $paint [lindex $vias [expr {$level - 1}]] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Place a cell with its origin at x y
proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

proc place_pair {cell x y} {
    place $cell $x $y
    place $cell [expr {-$x}] $y h
}

proc make {device args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load lna_core
    return $cell
}

# Make the devices
set nfet sky130_fd_pr__nfet_01v8
set fin 4.8
set core [make $nfet w $fin l 0.15 nf 50 guard 0]
set dummy [make $nfet w $fin l 0.15 nf 2 guard 0]
set replica [make $nfet w $fin l 0.15 nf 1 guard 0]
set clamp [make $nfet w 2 l 0.15 nf 1 guard 1]
set inv_n [make $nfet w 1 l 0.15 nf 1 guard 1]
set inv_p [make sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1]
set cin [make sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 2 ny 2 bconnect 0]
set cf [make sky130_fd_pr__cap_mim_m3_1 w 13 l 13 nx 2 ny 2 bconnect 0]
set rf [make sky130_fd_pr__res_high_po_5p73 w 5.73 l 14 guard 0]
set rl [make sky130_fd_pr__res_high_po_5p73 w 5.73 l 10 guard 0]
set rbl [make sky130_fd_pr__res_high_po_1p41 w 1.41 l 7.5 guard 0]
set rb [make sky130_fd_pr__res_high_po_0p69 w 0.69 l 2.07 guard 0]

# Place the row of the n half from the centre out: replica, dummy, M1, M2, dummy
set pitch 0.48
set edge 0.145
proc width {fingers} {
    return [expr {$fingers * $::pitch + 2 * $::edge}]
}
set din_left 0.965
set din_right [expr {$din_left + [width 2]}]
set m1_left [expr {$din_right + 1.4}]
set m1_right [expr {$m1_left + [width 50]}]
set m2_left [expr {$m1_right + 1.2}]
set m2_right [expr {$m2_left + [width 50]}]
set dout_left [expr {$m2_right + 1.2}]
set dout_right [expr {$dout_left + [width 2]}]
set ring_x 56.5
set ring_y 4.0
set ring_w 0.6

place $replica 0 0
place_pair $dummy [expr {($din_left + $din_right) / 2}] 0
place_pair $core [expr {($m1_left + $m1_right) / 2}] 0
place_pair $core [expr {($m2_left + $m2_right) / 2}] 0
place_pair $dummy [expr {($dout_left + $dout_right) / 2}] 0

# List the source and drain strip centres
proc strips {left fingers} {
    set centres {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend centres [expr {$left + $::edge + $k * $::pitch}]
    }
    return $centres
}

# Give the span of the top or bottom band
set band_low 0.25
set band_high 2.25
proc band_span {top} {
    if {$top} {
        return [list $::band_low $::band_high]
    }
    return [list [expr {-$::band_high}] [expr {-$::band_low}]]
}

# Paint a met2 and met3 band over the fingers
proc band {paint x1 x2 top} {
    lassign [band_span $top] y1 y2
    $paint metal2 $x1 $y1 $x2 $y2
    $paint metal3 $x1 $y1 $x2 $y2
    $paint via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Drop a strip into the top or bottom band
proc strip_via {paint centre top} {
    lassign [band_span $top] y1 y2
    $paint metal1 [expr {$centre - 0.13}] [expr {$y1 - 0.05}] [expr {$centre + 0.13}] [expr {$y2 + 0.05}]
    $paint via1 [expr {$centre - 0.13}] [expr {$y1 + 0.05}] [expr {$centre + 0.13}] [expr {$y2 - 0.05}]
}

# Strap the gates at both ends. The generator contacts each gate at one end
# only, alternating, so the other end of every gate gets its contact here.
proc straps {paint left fingers strap_x1 strap_x2} {
    set right [expr {$left + [width $fingers]}]
    foreach sign {1 -1} {
        $paint poly [expr {$left + 0.22}] [expr {$sign * 2.51}] [expr {$right - 0.22}] [expr {$sign * 2.84}]
        $paint locali [expr {$left + 0.22}] [expr {$sign * 2.59}] [expr {$right - 0.22}] [expr {$sign * 2.76}]
        $paint metal1 $strap_x1 [expr {$sign * 2.56}] $strap_x2 [expr {$sign * 3.5}]
        for {set k [expr {$sign > 0 ? 0 : 1}]} {$k < $fingers} {incr k 2} {
            set gate [expr {$left + $::edge + $::pitch / 2 + $k * $::pitch}]
            $paint polycont [expr {$gate - 0.085}] [expr {$sign * 2.59}] [expr {$gate + 0.085}] [expr {$sign * 2.76}]
            $paint viali [expr {$gate - 0.085}] [expr {$sign * 2.59}] [expr {$gate + 0.085}] [expr {$sign * 2.76}]
        }
    }
}

# Tie a dummy's gates and strips together at both ends
proc tie_dummy {paint left} {
    set right [expr {$left + [width 2]}]
    foreach sign {1 -1} {
        $paint metal1 [expr {$left + 0.03}] [expr {$sign * 2.3}] [expr {$right - 0.03}] [expr {$sign * 2.84}]
    }
}

# Drop M1 drains and M2 sources into sp, M1 sources into vss, M2 drains into outp
set k 0
foreach centre [strips $m1_left 50] {
    strip_via pair $centre [expr {$k % 2 == 1}]
    incr k
}
set k 0
foreach centre [strips $m2_left 50] {
    if {$k % 2 == 1} {
        strip_via pair $centre 0
    } else {
        strip_via pair $centre 1
    }
    incr k
}
foreach centre [strips $din_left 2] {
    strip_via pair $centre 0
}

# Run sp across M1 and M2, vss across the centre and outp out to the side
band pair $m1_left $m2_right 1
band rect [expr {-$m1_right - 0.1}] [expr {$m1_right + 0.1}] 0
band pair [expr {$m2_left - 0.1}] 63.75 0

# Strap the gates and link both straps at the ends of each array
set m1_link_in [expr {$m1_left - 0.75}]
set m1_link_out [expr {$m1_right + 0.45}]
set m2_link [expr {$m2_right + 0.45}]
straps pair $m1_left 50 $m1_link_in [expr {$m1_link_out + 0.3}]
straps pair $m2_left 50 [expr {$m2_left + 0.22}] [expr {$m2_link + 0.3}]
foreach x [list $m1_link_in $m1_link_out $m2_link] {
    pair metal1 $x -3.5 [expr {$x + 0.3}] 3.5
}

# Tie the dummies to vss
tie_dummy pair $din_left
tie_dummy pair $dout_left
pair metal1 [expr {$dout_right - 0.275}] -0.5 [expr {$ring_x + 0.3}] 0.5

# Tie the replica's drain to its gate, source into the vss band
rect metal1 -0.335 2.3 -0.105 2.79
rect metal1 -0.335 2.56 0.145 2.79
strip_via rect 0.22 0
stack rect -0.3 2.56 0.3 3.2 1 3

# Surround the row with a substrate tap ring
proc ring_side {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        rect psubdiffcont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}
set ring_xo [expr {$ring_x + $ring_w}]
set ring_yo [expr {$ring_y + $ring_w}]
ring_side -$ring_xo $ring_y $ring_xo $ring_yo
ring_side -$ring_xo -$ring_yo $ring_xo -$ring_y
ring_side -$ring_xo -$ring_yo -$ring_x $ring_yo
ring_side $ring_x -$ring_yo $ring_xo $ring_yo

# Take vss down to its pin and tie the ring to it
set bottom -38.0
rect metal2 -3 -2.25 3 $bottom
rect metal3 -3 -2.25 3 $bottom
rect via2 -2.9 -2.15 2.9 [expr {$bottom + 0.1}]
stack rect -2.9 [expr {-$ring_yo + 0.02}] 2.9 [expr {-$ring_y - 0.02}] 1 2

# Place the input caps above the row and the feedback caps below
set cin_x 33.0
set cin_y 43.6
set cf_x 42.0
set cf_y -22.25
place $cin $cin_x $cin_y
place $cin -$cin_x $cin_y h
place $cf $cf_x $cf_y
place $cf -$cf_x $cf_y h

# Join the bottom plates of each array in met3
proc join_plates {x y unit_x unit_y} {
    pair metal3 [expr {$x - 0.6}] [expr {$y - $unit_y}] [expr {$x + 0.6}] [expr {$y + $unit_y}]
    pair metal3 [expr {$x - $unit_x}] [expr {$y - 0.6}] [expr {$x + $unit_x}] [expr {$y + 0.6}]
}
join_plates $cin_x $cin_y 27.46 26.0
join_plates $cf_x $cf_y 15.46 14.0

# Join the top plates in met4 and take them to both M1 gate straps
pair metal4 [expr {$cin_x - 15.1}] [expr {$cin_y - 26.9}] [expr {$cin_x + 15.1}] [expr {$cin_y - 26.25}]
pair metal4 [expr {$cf_x - 9.1}] [expr {$cf_y + 14.25}] [expr {$cf_x + 9.1}] [expr {$cf_y + 14.9}]
set riser_top [expr {$cin_x - 15.1}]
stack pair $riser_top 2.62 [expr {$riser_top + 1.6}] 3.44 1 4
pair metal4 $riser_top 2.62 [expr {$riser_top + 1.6}] [expr {$cin_y - 26.25}]
set riser_bottom [expr {$m1_right - 3.0}]
stack pair $riser_bottom -3.44 [expr {$riser_bottom + 1.6}] -2.62 1 4
pair metal4 $riser_bottom -3.44 [expr {$riser_bottom + 1.6}] [expr {$cf_y + 14.25}]
pair metal4 $riser_bottom [expr {$cf_y + 14.25}] [expr {$cf_x - 9.1}] [expr {$cf_y + 14.9}]

# Place Rf below Rl at the outer side, both on outp
set res_x 60.865
set rf_y -11.88
set rl_y 6.16
place_pair $rf $res_x $rf_y
place_pair $rl $res_x $rl_y
set pad [expr {5.73 / 2 - 0.1}]

# Join outp to both resistor heads
pair metal2 56.0 -4.9 63.75 1.2
pair metal3 56.0 -4.9 63.75 1.2
pair via2 56.1 -4.8 63.65 1.1
stack pair [expr {$res_x - $pad}] [expr {$rl_y - 7.0}] [expr {$res_x + $pad}] [expr {$rl_y - 5.0}] 1 3
stack pair [expr {$res_x - $pad}] [expr {$rf_y + 7.0}] [expr {$res_x + $pad}] [expr {$rf_y + 9.0}] 1 3

# Join fp from the Rf head to the Cf bottom plate
stack pair [expr {$res_x - $pad}] [expr {$rf_y - 9.0}] [expr {$res_x + $pad}] [expr {$rf_y - 7.0}] 1 3
pair metal3 [expr {$cf_x + 15.0}] [expr {$rf_y - 9.0}] [expr {$res_x + $pad}] [expr {$rf_y - 7.0}]

# Run vdd above the ring to the M2 straps and to Rl
set vdd_y1 5.3
set vdd_y2 6.3
rect metal2 -63.75 $vdd_y1 63.75 $vdd_y2
foreach x [list [expr {$m2_left + 6.0}] [expr {$m2_right - 6.0}]] {
    stack pair $x 2.62 [expr {$x + 1.0}] 3.44 1 2
    pair metal2 $x 2.62 [expr {$x + 1.0}] $vdd_y2
}
stack pair [expr {$res_x - $pad}] [expr {$rl_y + 5.0}] [expr {$res_x + $pad}] [expr {$rl_y + 7.0}] 1 2
pair metal2 62.75 $vdd_y1 63.75 [expr {$rl_y + 7.0}]

# Place Rbl from inp down to the ring
set rbl_x 8.0
set rbl_y 11.4
place_pair $rbl $rbl_x $rbl_y
stack pair [expr {$rbl_x - 0.6}] [expr {$rbl_y + 3.8}] [expr {$rbl_x + 0.6}] [expr {$rbl_y + 5.7}] 1 3
pair metal3 [expr {$rbl_x - 0.6}] [expr {$rbl_y + 3.8}] [expr {$rbl_x + 0.6}] [expr {$cin_y - 25.0}]
pair metal1 [expr {$rbl_x - 0.6}] $ring_y [expr {$rbl_x + 0.6}] [expr {$rbl_y - 4.0}]

# Place Rb from iref to the inner gate link
set rb_x 2.6
set rb_y 9.0
place_pair $rb $rb_x $rb_y
stack pair [expr {$rb_x - 0.25}] [expr {$rb_y - 2.45}] [expr {$rb_x + 0.25}] [expr {$rb_y - 1.1}] 1 3
stack pair [expr {$rb_x - 0.25}] 2.62 [expr {$m1_link_in + 0.3}] 3.44 1 3
pair metal3 [expr {$rb_x - 0.25}] 2.62 [expr {$rb_x + 0.25}] [expr {$rb_y - 1.1}]
stack pair [expr {$rb_x - 0.25}] [expr {$rb_y + 1.1}] [expr {$rb_x + 0.25}] [expr {$rb_y + 2.95}] 1 3

# Join iref from the replica to both Rb
rect metal3 -0.3 2.56 0.3 [expr {$rb_y + 2.95}]
rect metal3 [expr {-$rb_x - 0.25}] [expr {$rb_y + 1.2}] [expr {$rb_x + 0.25}] [expr {$rb_y + 2.95}]

# Place the clamp and the enable inverter between the input caps
set mc_y 15.0
set mi1_y 19.7
set mi2_y 24.6
place $clamp 0 $mc_y
place $inv_n 0 $mi1_y
place $inv_p 0 $mi2_y

# Take the clamp drain to iref through met2
rect metal1 -0.35 [expr {$mc_y - 0.4}] -0.09 [expr {$mc_y + 0.4}]
rect via1 -0.35 [expr {$mc_y - 0.3}] -0.09 [expr {$mc_y + 0.3}]
rect metal2 -3.0 [expr {$mc_y - 0.3}] -0.04 [expr {$mc_y + 0.3}]
stack rect -3.0 [expr {$mc_y - 0.3}] -2.4 [expr {$mc_y + 0.3}] 2 3
rect metal3 -3.0 [expr {$rb_y + 1.2}] -2.4 70.5

# Tie the clamp and inverter sources and guard rings to the vss ring
foreach y [list $mc_y $mi1_y] {
    rect metal1 0.09 [expr {$y - 0.25}] 1.8 [expr {$y + 0.25}]
    rect viali 0.705 [expr {$y - 0.085}] 0.875 [expr {$y + 0.085}]
}
rect metal1 1.4 $ring_y 1.8 [expr {$mi1_y + 0.25}]

# Join the inverter drains to the clamp gate
foreach y [list $mi1_y $mi2_y] {
    rect metal1 -1.8 [expr {$y - 0.25}] -0.09 [expr {$y + 0.25}]
}
rect metal1 -1.8 [expr {$mc_y + 1.16}] -0.09 [expr {$mc_y + 1.39}]
rect metal1 -1.8 [expr {$mc_y + 1.16}] -1.4 [expr {$mi2_y + 0.25}]

# Take the inverter gates up to the en pin
rect metal1 -0.145 [expr {$mi1_y + 0.7}] 0.145 [expr {$mi2_y - 1.25}]
rect metal1 -0.145 [expr {$mi2_y + 1.25}] 0.145 70.5

# Tie the inverter source and its n-well ring to vdd
rect metal1 0.09 [expr {$mi2_y - 0.25}] 3.8 [expr {$mi2_y + 0.25}]
rect viali 0.705 [expr {$mi2_y - 0.085}] 0.875 [expr {$mi2_y + 0.085}]
stack rect 3.2 [expr {$mi2_y - 0.3}] 3.8 [expr {$mi2_y + 0.3}] 1 2
rect metal2 3.3 $vdd_y1 3.8 [expr {$mi2_y + 0.3}]

# Label the ports on metal, numbered in the schematic's order
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make [incr ::port_index]
}
pin inp metal3 [expr {-$cin_x - 1}] 68.5 [expr {-$cin_x + 1}] 69.5
pin inn metal3 [expr {$cin_x - 1}] 68.5 [expr {$cin_x + 1}] 69.5
pin outp metal3 -63.75 -2.0 -62.75 -0.5
pin outn metal3 62.75 -2.0 63.75 -0.5
pin en metal1 -0.145 69.5 0.145 70.5
pin iref metal3 -3.0 69.5 -2.4 70.5
pin vdd metal2 -63.75 $vdd_y1 -62.75 $vdd_y2
pin vss metal3 -3 $bottom 3 [expr {$bottom + 1}]

# Pad the unused gate contacts to the minimum met1 area
rect metal1 -0.145 -2.95 0.145 -2.56
rect metal1 -0.145 [expr {$mc_y - 1.5}] 0.145 [expr {$mc_y - 1.16}]
rect metal1 -0.145 [expr {$mi1_y - 1.0}] 0.145 [expr {$mi1_y - 0.66}]

# Write the layout, then check Magic's full rules
gds write [file join $build_dir lna_core.gds]
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "lna_core: $errors Magic DRC errors"
if {$errors > 0} {
    select top cell
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why, first at [lindex $boxes 0]"
    }
}
quit -noprompt
