# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cell_array.tcl

set out_dir [file normalize [file join [file dirname [info script]] .. build layout cell_array]]

# cell devices (um)
set cap_size 3.7
set access_w 0.42
set access_l 0.7

# switch devices, the nfet doubled in the horizontal switches
set switch_nfet sky130_fd_pr__nfet_01v8_lvt
set switch_nfet_w 0.42
set wide_nfet_w 0.84
set switch_nfet_l 0.15
set switch_pfet sky130_fd_pr__pfet_01v8
set switch_pfet_w 0.84
set switch_pfet_l 0.15

# one contact and no m1 on each switch diffusion: the terminals are strapped on li, which keeps their
# coupling across the gate low
set switch_options {m 1 nf 1 guard 0 topc 1 botc 0 diffcov 50 viasrc 0 viadrn 0}

# the MIM generator always adds a bottom-plate via3 strip 1.66 um past the plate, which sets the row
# pitch; each band holds its even and its odd rows in two sub-rows staggered by half a pitch, so a
# sub-bitline spans three cells and runs just outside its own sub-row's plates. the storage node
# islands sit between the sub-rows and must clear every plate by 1.34 um, which sets the sub-row gap.
# the band pitch lets the third switch slot on M clear the slots of the next band
set row_pitch 5.55
set row_count 6
set band_pitch 15.7
set subrow_gap 6.8
set line_width 0.14

# the sub-bitline sits 0.6 um outside the plate sheet: closer, it couples more to the sheet, and further
# out it runs along the pfet gate strap of its second switch slot
set line_offset 2.65

# switch slots: first slot out from the sub-row centre, slot pitch, nfet to pfet, spine back from the
# pfet, control line pitch, REF climbs from the nfet or the pfet outer diffusion
set slot_first 0.98
set slot_pitch 1.74
set pair_gap 1.4
set spine_inset 0.43
set control_pitch 0.4
set nfet_climb_u -0.22
set pfet_climb_u [expr {$pair_gap + 0.18}]

# tap strips from the nfet centre; the n tap runs under the pfet control lines
set ptap_u -1.9
set ntap_u [expr {$pair_gap + 0.75}]

# extra m4 on the REF climbs that balances the T and B pairs, behind the pad and past the line
set balance_t0 {0 2.0}
set balance_t1 {0 0}
set balance_b0 {0 0}
set balance_b1 {0 0.8}

# drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# local frame: origin (ox, oy), x mirrored when sx is -1, y mirrored when sy is -1
proc local {layer u1 v1 u2 v2} {
    global ox oy sx sy
    rect $layer [expr {$ox + $sx * $u1}] [expr {$oy + $sy * $v1}] [expr {$ox + $sx * $u2}] [expr {$oy + $sy * $v2}]
}

proc gx {u} { expr {$::ox + $::sx * $u} }
proc gy {v} { expr {$::oy + $::sy * $v} }

proc pin {name layer x1 y1 x2 y2} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    if {$name ni $pins} {
        label $name c $layer
        port make
        lappend pins $name
    }
}

proc place {cellname x y {orient 0}} {
    getcell $cellname $orient child 0 0 parent ${x}um ${y}um
}

# via stacks at (u, v) of the local frame
proc li_to_m2 {u v} {
    local viali [expr {$u - 0.085}] [expr {$v - 0.085}] [expr {$u + 0.085}] [expr {$v + 0.085}]
    local metal1 [expr {$u - 0.13}] [expr {$v - 0.16}] [expr {$u + 0.13}] [expr {$v + 0.16}]
    local via1 [expr {$u - 0.13}] [expr {$v - 0.13}] [expr {$u + 0.13}] [expr {$v + 0.13}]
    local metal2 [expr {$u - 0.2}] [expr {$v - 0.17}] [expr {$u + 0.2}] [expr {$v + 0.17}]
}

proc li_to_m3 {u v} {
    li_to_m2 $u $v
    local via2 [expr {$u - 0.14}] [expr {$v - 0.14}] [expr {$u + 0.14}] [expr {$v + 0.14}]
    local metal3 [expr {$u - 0.165}] [expr {$v - 0.165}] [expr {$u + 0.165}] [expr {$v + 0.165}]
}

# tap strip on li, tied to the supply bar at y2 - 0.2
proc tap {x y1 y2 contact diffusion} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect $diffusion [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    set y [expr {$y2 - 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

cellname rename (UNNAMED) cell_array

# the generators draw wrongly unless units are internal
set access [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $access_w l $access_l m 1 nf 1 guard 1]
set plate [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size]
set nswitch [magic::gencell_makecell sky130::$switch_nfet \
    w $switch_nfet_w l $switch_nfet_l {*}$switch_options]
set nwide [magic::gencell_makecell sky130::$switch_nfet \
    w $wide_nfet_w l $switch_nfet_l {*}$switch_options]
set pswitch [magic::gencell_makecell sky130::$switch_pfet \
    w $switch_pfet_w l $switch_pfet_l {*}$switch_options]

# dummy halves: gates tied on li, so no m1 on them
set nhalf [magic::gencell_makecell sky130::$switch_nfet \
    w $switch_nfet_w l $switch_nfet_l {*}$switch_options viagate 0]
set phalf [magic::gencell_makecell sky130::$switch_pfet \
    w $switch_pfet_w l $switch_pfet_l {*}$switch_options viagate 0]

load cell_array
units microns
set pins {}

# floorplan: bands B, M, T from the south, ISO and GEN west of the cells, SWT and REF east of them
set band_y [dict create B 0 M $band_pitch T [expr {2 * $band_pitch}]]
set slot_reach [expr {$subrow_gap / 2 + $slot_first + $slot_pitch + 0.75}]
set bottom [expr {-$slot_reach - 0.3}]
set top [expr {2 * $band_pitch + $slot_reach + 0.3}]
set vss_bar [expr {$top + 0.2}]
set vdd_bar [expr {$top + 0.9}]

# the n-well must also clear the cells' thick-oxide guard rings by 0.825 um
set west_nfet 2.4
set first_row [expr {$west_nfet + $ntap_u + 0.265 + 0.825 + 1.32}]
set last_row [expr {$first_row + ($row_count - 1) * $row_pitch / 2}]

# east pfet past the four control lines, and its REF climbs 0.4 um clear of the wide plate sheets
set east_pfet [expr {$last_row + max(1.96 + 0.2 + 0.13 + 0.75 + 3 * $control_pitch, \
    3.51 + 0.4 + 0.165 + $pfet_climb_u - $pair_gap)}]
set east_nfet [expr {$east_pfet + $pair_gap}]
set east_end [expr {$east_nfet + 2.8}]
set west_spine [expr {$west_nfet + $pair_gap - $spine_inset}]
set east_spine [expr {$east_pfet + $spine_inset}]
set spine_u [expr {$pair_gap - $spine_inset}]

proc vss_line {x} {
    global bottom vss_bar
    pin VSS metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$vss_bar + 0.4}]
    rect via1 [expr {$x - 0.13}] [expr {$vss_bar + 0.07}] [expr {$x + 0.13}] [expr {$vss_bar + 0.33}]
}

# one cell: access device at the origin, storage node up (sy 1) or down (sy -1) to its island, plate
# to the east (sx 1) or west (sx -1)
proc cell {x y flip mirror} {
    global ox oy sx sy access plate
    set ox $x; set oy $y; set sx $mirror; set sy $flip
    place $access $x $y 90
    place $plate [expr {$x + $mirror * 0.73}] $y [expr {$mirror > 0 ? 0 : "h"}]

    # bit line contact, down on m1 to the sub-bitline clear of the plate
    local metal1 -0.21 -0.625 0.21 -0.365
    local metal1 -0.13 -0.625 0.13 [expr {-$::line_offset - 0.16}]
    local via1 -0.13 [expr {-$::line_offset - 0.13}] 0.13 [expr {-$::line_offset + 0.13}]
    local metal2 -0.16 [expr {-$::line_offset - 0.13}] 0.16 [expr {-$::line_offset + 0.13}]

    # storage node to the m3 island and back up to the top plate
    local metal1 -0.13 0.38 0.13 3.6
    local via1 -0.13 3.27 0.13 3.53
    local metal2 -0.6 3.2 0.13 3.6
    local via2 -0.55 3.26 -0.27 3.54
    local metal3 -0.65 3.2 0.65 3.6
    local via3 0.17 3.24 0.49 3.56
    local metal4 0.12 1.0 0.55 3.6

    # guard ring to the VSS rail, which drops to the plate sheet on both sides
    local locali -1.45 -0.4 -1.09 0.4
    local viali -1.385 -0.285 -1.215 -0.115
    local viali -1.385 0.115 -1.215 0.285
    foreach s {1 -1} {
        local via1 -1.43 [expr {$s * 1.97}] -1.17 [expr {$s * 2.23}]
        local metal2 -1.55 [expr {$s * 1.93}] -1.05 [expr {$s * 2.27}]
        local via2 -1.44 [expr {$s * 1.96}] -1.16 [expr {$s * 2.24}]
        local metal3 -1.5 [expr {$s * 1.9}] -1.1 [expr {$s * 2.31}]
    }
}

# transmission gate slot without guard rings, nfet at the origin and pfet at u = pair_gap, gates
# toward +v; terminal A (inner diffusions) is strapped on li to the spine, terminal B (outer
# diffusions) on a li bar at -v
proc tgate {xn y dir flip en enb {wide 0}} {
    global ox oy sx sy nswitch nwide pswitch nhalf phalf pair_gap spine_u ptap_u ntap_u
    set ox $xn; set oy $y; set sx $dir; set sy $flip
    set d $pair_gap
    set orient [expr {$flip > 0 ? 0 : 180}]
    if {$en eq ""} {
        place $nhalf $xn $y $orient
        place $phalf [expr {$xn + $dir * $d}] $y $orient
    } else {
        place [expr {$wide ? $nwide : $nswitch}] $xn $y $orient
        place $pswitch [expr {$xn + $dir * $d}] $y $orient
    }

    local locali 0.135 -0.24 [expr {$d - 0.135}] -0.07
    local viali [expr {$spine_u - 0.085}] -0.24 [expr {$spine_u + 0.085}] -0.07
    local metal1 [expr {$spine_u - 0.13}] -0.325 [expr {$spine_u + 0.13}] 0.005
    local via1 [expr {$spine_u - 0.13}] -0.285 [expr {$spine_u + 0.13}] -0.025

    # dummy half: each device shorted under its gate, gates held off through li to the tap strips
    if {$en eq ""} {
        local locali -0.305 -0.6 0.305 -0.3
        local locali [expr {$d - 0.305}] -0.6 [expr {$d + 0.305}] -0.3
        local locali $ptap_u 0.245 0.165 0.415
        local locali $ntap_u 0.475 [expr {$d + 0.165}] 0.645
        return
    }

    local locali -0.305 -0.785 [expr {$d + 0.305}] -0.615
    local locali -0.305 -0.785 -0.135 -0.1
    local locali [expr {$d + 0.135}] -0.785 [expr {$d + 0.305}] -0.1

    # the pfet gate contact alone is below the m1 minimum area
    local metal1 [expr {$d - 0.175}] 0.43 [expr {$d + 0.175}] 0.69

    # the wide nfet has its gate contact 0.21 um further out
    set g [expr {$wide ? 0.41 : 0.2}]
    local metal1 -0.16 $g 0.16 [expr {$g + 0.26}]
    local via1 -0.13 $g 0.13 [expr {$g + 0.26}]
    local metal2 [expr {$en - 0.16}] $g 0.16 [expr {$g + 0.26}]
    local via1 [expr {$en - 0.13}] $g [expr {$en + 0.13}] [expr {$g + 0.26}]
    local via1 [expr {$d - 0.13}] 0.43 [expr {$d + 0.13}] 0.69
    local metal2 [expr {$d - 0.16}] 0.43 [expr {$enb + 0.16}] 0.69
    local via1 [expr {$enb - 0.13}] 0.43 [expr {$enb + 0.13}] 0.69
}

# switch column: control lines on either side, tap strips and one n-well; returns the u of each line
proc switch_column {xn dir en_lines enb_lines} {
    global pair_gap ptap_u ntap_u bottom top vss_bar vdd_bar control_pitch
    set index 0
    foreach name $en_lines {
        set x [expr {$xn - $dir * (0.92 + $control_pitch * $index)}]
        pin $name metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        dict set control $name [expr {-0.92 - $control_pitch * $index}]
        incr index
    }
    set index 0
    foreach name $enb_lines {
        set x [expr {$xn + $dir * ($pair_gap + 0.75 + $control_pitch * $index)}]
        pin $name metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        dict set control $name [expr {$pair_gap + 0.75 + $control_pitch * $index}]
        incr index
    }
    tap [expr {$xn + $dir * $ptap_u}] $bottom [expr {$vss_bar + 0.4}] psc psd
    tap [expr {$xn + $dir * $ntap_u}] $bottom [expr {$vdd_bar + 0.4}] nsc nsd
    rect nwell [expr {$xn + $dir * ($pair_gap - 0.545)}] [expr {$bottom - 0.2}] \
        [expr {$xn + $dir * ($ntap_u + 0.265)}] [expr {$vdd_bar + 0.6}]
    return $control
}

# slots: index 0 next to the band centre, line 0 below the centre and line 1 above it
proc side {line} { expr {[string index $line 1] ? 1 : -1} }

proc line_y {line} {
    global band_y line_offset subrow_gap
    expr {[dict get $band_y [string index $line 0]] + [side $line] * ($subrow_gap / 2 + $line_offset)}
}

proc slot_y {line index} {
    global band_y slot_first slot_pitch subrow_gap
    expr {[dict get $band_y [string index $line 0]] + [side $line] * ($subrow_gap / 2 + $slot_first + $index * $slot_pitch)}
}

proc slot {xn dir line index control en enb {wide 0}} {
    if {$en eq ""} {
        tgate $xn [slot_y $line $index] $dir [side $line] "" ""
    } else {
        tgate $xn [slot_y $line $index] $dir [side $line] [dict get $control $en] [dict get $control $enb] $wide
    }
}

# spine from a sub-bitline over the A straps of its slots
proc spine {x line indices} {
    set ys [list [line_y $line]]
    foreach index $indices {
        lappend ys [expr {[slot_y $line $index] - [side $line] * 0.155}]
    }
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
}

# B terminal through the nfet outer diffusion to a port on the column edge
proc edge_port {name edge_u} {
    li_to_m2 -0.22 -0.7
    pin $name metal2 [gx -0.42] [gy -0.53] [gx $edge_u] [gy -0.87]
}

# cells: word line of each row on each band, data rows share one line; row 4 is mirrored so that its
# VSS line merges with row 5's and its GW and RW lines stay clear of it
set row_lines {
    {WL0 WL0 WL0} {WL1 WL1 WL1} {WL2 WL2 WL2} {WL3 WL3 WL3} {GW0 RW0 GW0} {GW1 RW1 GW1}
}

for {set row 0} {$row < $row_count} {incr row} {
    set x [expr {$first_row + $row * $row_pitch / 2}]
    set flip [expr {$row % 2 ? -1 : 1}]
    set mirror [expr {$row == 4 ? -1 : 1}]
    set lines [lindex $row_lines $row]
    foreach band {T M B} {
        cell $x [expr {[dict get $band_y $band] - $flip * $subrow_gap / 2}] $flip $mirror

        # dummy rows: M gates hop over the GW line to the RW line
        if {$row >= 4 && $band eq "M"} {
            local metal1 0.355 -0.33 0.615 0.33
            local via1 0.355 -0.13 0.615 0.13
            local metal2 0.325 -0.13 1.99 0.13
            local via1 1.7 -0.13 1.96 0.13
        } elseif {$row >= 4} {
            local metal1 0.37 -0.13 1.36 0.13
        }
    }
    vss_line [gx -1.3]
    if {$row < 4} {
        pin [lindex $lines 0] metal1 [gx 0.37] $bottom [gx 0.6] $top
    } else {
        pin [lindex $lines 0] metal1 [gx 1.1] $bottom [gx 1.36] $top
        pin [lindex $lines 1] metal1 [gx 1.7] $bottom [gx 1.96] $top
    }
}

# plate sheets, even and odd sub-rows, and sub-bitlines, spine to spine
set even_end [expr {$first_row + 2 * $row_pitch + 2.05}]
set odd_start [expr {$first_row + $row_pitch / 2 - 2.2}]
foreach band {T M B} {
    set y [dict get $band_y $band]
    set even_y [expr {$y - $subrow_gap / 2}]
    set odd_y [expr {$y + $subrow_gap / 2}]
    rect metal3 [expr {$first_row - 2.2}] [expr {$even_y - 2.05}] $even_end [expr {$even_y + 2.05}]
    rect metal3 $odd_start [expr {$odd_y - 2.05}] [expr {$last_row + 3.51}] [expr {$odd_y + 2.05}]
    foreach k {0 1} {
        set y [line_y $band$k]
        pin B$band$k metal2 [expr {$west_spine - 0.13}] [expr {$y - $line_width / 2}] \
            [expr {$east_spine + 0.13}] [expr {$y + $line_width / 2}]
    }
}

# west column: ISO next to the band centre and GEN outside it, so the amplifier node trunks of the
# section end one slot pitch sooner
set control [switch_column $west_nfet 1 {GEN ISO} {GENB ISOB}]
foreach band {B M T} {
    foreach k {0 1} {
        slot $west_nfet 1 $band$k 1 $control GEN GENB
        slot $west_nfet 1 $band$k 0 $control ISO ISOB
        edge_port A$band$k -2.4
        spine $west_spine $band$k {0 1}
    }

    # both GEN terminals of a band meet on m3 across the band centre
    set ox $west_nfet; set oy [dict get $band_y $band]; set sx 1; set sy 1
    set reach [expr {$subrow_gap / 2 + $slot_first + $slot_pitch - 0.7}]
    li_to_m3 -0.22 -$reach
    li_to_m3 -0.22 $reach
    pin VDC_$band metal3 [gx -0.37] [gy -$reach] [gx -0.07] [gy $reach]
}

# east column: on M the REF switch whose climb crosses the band next to the centre, SWT, then the other,
# on T and B dummy halves and SWT; each REF B terminal climbs on m4 to its T or B sub-bitline
proc ref_landing {u target back past} {
    global east_spine line_width
    li_to_m3 $u -0.7
    set x [gx $u]
    set y [line_y $target]
    set y0 [gy -0.7]
    set dy [expr {$y > $y0 ? 1 : -1}]
    foreach end [list $y0 $y] {
        rect metal3 [expr {$x - 0.165}] [expr {$end - 0.37}] [expr {$x + 0.165}] [expr {$end + 0.37}]
        rect via3 [expr {$x - 0.16}] [expr {$end - 0.16}] [expr {$x + 0.16}] [expr {$end + 0.16}]
        rect metal4 [expr {$x - 0.165}] [expr {$end - 0.2}] [expr {$x + 0.165}] [expr {$end + 0.2}]
    }
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - $dy * ($back + 0.2)}] [expr {$x + 0.15}] [expr {$y + $dy * ($past + 0.2)}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect metal2 $x [expr {$y - $line_width / 2}] $east_spine [expr {$y + $line_width / 2}]
}

set control [switch_column $east_nfet -1 {SWT0 SWT1 REF0 REF1} {SWT0B SWT1B REF0B REF1B}]
foreach line {B0 B1 T0 T1} {
    slot $east_nfet -1 $line 0 $control "" ""
    slot $east_nfet -1 $line 1 $control SWT[string index $line 1] SWT[string index $line 1]B 1
    edge_port E$line -2.8
    spine $east_spine $line {0 1}
}
foreach k {0 1} {
    slot $east_nfet -1 M$k 1 $control SWT$k SWT${k}B 1
    edge_port EM$k -2.8
    spine $east_spine M$k {0 1 2}
}

# climbs: REF slot on M, target line, climb position (u) and balance
set climbs [list 0 T0 $pfet_climb_u $balance_t0 2 T1 $nfet_climb_u $balance_t1 \
    2 B0 $pfet_climb_u $balance_b0 0 B1 $nfet_climb_u $balance_b1]
foreach {index target u balance} $climbs {
    set k [string index $target 1]
    slot $east_nfet -1 M$k $index $control REF$k REF${k}B
    ref_landing $u $target {*}$balance
}

# supply bars along the north edge
rect metal2 0 $vss_bar $east_end [expr {$vss_bar + 0.4}]
pin VDD metal2 0 $vdd_bar $east_end [expr {$vdd_bar + 0.4}]

select top cell
file mkdir $out_dir
gds write [file join $out_dir cell_array.gds]
quit -noprompt
