# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sense_amp.tcl

set out_dir [file normalize [file join [file dirname [info script]] .. build layout sense_amp]]
# trial builds go elsewhere, since the section reads this folder's gds
if {[info exists env(SENSE_AMP_OUT)]} {set out_dir [file normalize $env(SENSE_AMP_OUT)]}
file mkdir $out_dir
cd $out_dir

# sizes in um
set latch_n_w 1.0
set latch_p_w 0.5
set latch_l 0.5
set tail_w 2.0
set sign_w 2.0
set enable_w 0.5
set unit_w 0.42
set finger_w 0.84
set n_finger_l 1.0
set min_l 0.15
set device_gap 0.3
set track_pitch 0.46
set track_width 0.3
set trunk_pitch 0.8
set column_pitch 0.65
set stub_width 0.26
set margin 0.35
set core_pitch 1.75
set latch_wire 0.14
set pair_gap 0.6
set poly_contact_clear 0.33
set line_half 0.07
set strip_width 0.33
# past the well that the generator draws around each pmos
set nwell_below 0.35

# contact centre to gate edge, gate contact beyond the channel, channel centre from the generator's origin
set gate_to_contact 0.145
array set gate_contact {n 0.275 lvt 0.275 p 0.32}
array set gate_offset {n -0.155 lvt -0.155 p -0.18}
array set generator {
    n sky130::sky130_fd_pr__nfet_01v8
    lvt sky130::sky130_fd_pr__nfet_01v8_lvt
    p sky130::sky130_fd_pr__pfet_01v8
}

drc off
cellname create sense_amp
load sense_amp

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# device lists

# a device with several fingers shares its diffusions, listed left to right
proc device {row name kind w l gate args} {
    lappend ::rows($row) [list $name $kind $w $l $gate $args]
}

proc tap {row kind net} {
    lappend ::rows($row) [list tap $kind 0.41 0 {} $net]
}

proc space {row width} {
    lappend ::rows($row) [list space space $width 0 {} {}]
}

proc dummy {row kind w l rail} {
    device $row dummy[incr ::dummy_count] $kind $w $l $rail $rail $rail
}

# unit trim fingers, one chain per row and side between dummies; a chain
# lists its diffusions, s for the tail node and a digit for the weight's
# node.  The C side is the mirror image of the T side, so both see the
# same neighbours.
proc trim_fingers {kind l gate true_side comp_side chains} {
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set index 0
    foreach {row taps pattern} $chains {
        foreach side {true_side comp_side} {
            set nets [set $side]
            set chain($side) [lmap node $pattern {
                expr {$node eq "s" ? [lindex $nets 0] : [lindex $nets [expr {$node + 1}]]}
            }]
        }
        if {$taps} {tap $row $kind $rail}
        dummy $row $kind $::finger_w $l $rail
        device $row [lindex $true_side 0]_fingers$index $kind $::finger_w $l $gate {*}$chain(true_side)
        device $row [lindex $comp_side 0]_fingers$index $kind $::finger_w $l $gate {*}[lreverse $chain(comp_side)]
        dummy $row $kind $::finger_w $l $rail
        if {$taps} {tap $row $kind $rail}
        incr index
    }
}

# rows 0 and 1: the latch pairs as two mirrored units each, nmos below and
# pmos above, each gate on one poly strip across the gap, so BLT and BLC stay
# between them.  The pmos row leaves room over the write port for its WE
# stub, and its well is tapped in row 2, which keeps the well clear of the
# cell's sides.
tap 0 n VSS
device 0 xwc n $unit_w $min_l WE DB BLC
device 0 xqn n $unit_w $min_l BLC Q VSS
dummy 0 lvt $latch_n_w $latch_l VSS
device 0 xnta lvt $latch_n_w $latch_l BLC st BLT
space 0 [expr {$pair_gap - 2 * $device_gap}]
device 0 xnca lvt $latch_n_w $latch_l BLT BLC sc
device 0 xntb lvt $latch_n_w $latch_l BLC st BLT
space 0 [expr {$pair_gap - 2 * $device_gap}]
device 0 xncb lvt $latch_n_w $latch_l BLT BLC sc
dummy 0 lvt $latch_n_w $latch_l VSS
device 0 xbn n $unit_w $min_l BLT VSS QB
device 0 xwt n $unit_w $min_l WE BLT D
tap 0 n VSS

space 1 [expr {$min_l + 0.58}]
device 1 xqp p $unit_w $min_l BLC qm VDD
dummy 1 p $latch_p_w $latch_l VDD
device 1 xpta p $latch_p_w $latch_l BLC sp BLT
space 1 [expr {$pair_gap - 2 * $device_gap}]
device 1 xpca p $latch_p_w $latch_l BLT BLC sp
device 1 xptb p $latch_p_w $latch_l BLC sp BLT
space 1 [expr {$pair_gap - 2 * $device_gap}]
device 1 xpcb p $latch_p_w $latch_l BLT BLC sp
dummy 1 p $latch_p_w $latch_l VDD
device 1 xbp p $unit_w $min_l BLT VDD bm
space 1 [expr {$min_l + 0.58}]

# row 2: pmos enables, the shared one in two halves about the axis.  Gates
# of 0.15 um get a wider finger pitch from the generator, so devices that
# would share a diffusion are drawn apart.  The output enables sit right
# under their row 1 partners, which keeps Q and QB on outer trunks.
tap 2 p VDD
device 2 xqpe p $unit_w $min_l SAPB Q qm
space 2 2.595
device 2 xsip p $unit_w $min_l TRIM3 s3b VDD
device 2 xpea p $enable_w $min_l SAPB VDD sp
device 2 xpeb p $enable_w $min_l SAPB sp VDD
space 2 2.595
device 2 xbpe p $unit_w $min_l SAPB bm QB
tap 2 p VDD

# row 3: output grounding, the nmos half of the sign inverter and the
# resets, T side on the left as in row 4
tap 3 n VSS
device 3 xrt0 n $unit_w $min_l GEN ft0 VSS
device 3 xrt2 n $unit_w $min_l GEN ft2 VSS
device 3 xrt1 n $unit_w $min_l GEN ft1 VSS
device 3 xrst n $unit_w $min_l GEN st VSS
device 3 xqg n $unit_w $min_l SAPB Q VSS
device 3 xsin n $unit_w $min_l TRIM3 s3b VSS
device 3 xbg n $unit_w $min_l SAPB VSS QB
device 3 xrsc n $unit_w $min_l GEN VSS sc
device 3 xrc1 n $unit_w $min_l GEN VSS fc1
device 3 xrc2 n $unit_w $min_l GEN VSS fc2
device 3 xrc0 n $unit_w $min_l GEN VSS fc0
tap 3 n VSS

# row 4: tails, sign and magnitude switches
tap 4 n VSS
device 4 xmt2 n 1.68 $min_l TRIM2 ft2 zt
device 4 xmt1 n 0.84 $min_l TRIM1 zt ft1
device 4 xmt0 n $unit_w $min_l TRIM0 ft0 zt
device 4 xzt n $sign_w $min_l s3b zt VSS
device 4 xtta n $tail_w $min_l SAE VSS st
device 4 xttb n $tail_w $min_l SAE st VSS
device 4 xtcb n $tail_w $min_l SAE VSS sc
device 4 xtca n $tail_w $min_l SAE sc VSS
device 4 xzc n $sign_w $min_l TRIM3 VSS zc
device 4 xmc0 n $unit_w $min_l TRIM0 zc fc0
device 4 xmc1 n 0.84 $min_l TRIM1 fc1 zc
device 4 xmc2 n 1.68 $min_l TRIM2 zc fc2
tap 4 n VSS

# rows 5 and 6: tail fingers of weights 1, 2 and 4.  Row 5 has no taps, to
# fit the band pitch; rows 4 and 6 tap its substrate.
trim_fingers n $n_finger_l SAE {st ft0 ft1 ft2} {sc fc0 fc1 fc2} {
    5 0 {1 s 2 s 1}
    6 1 {0 s 2 s}
}

set row_count 7
set pmos_rows {1 2}
set flipped_rows {1 2 3 4 6}
set latch_nets {BLT BLC}
# the write port's gates go up to WE above the pmos row, since nothing but
# the latch nodes may run between the core rows
set gate_channels {xwt sd1 xwc sd1}
set across {VSS sd0 WE sd1 VDD sd2 SAPB g3 SAE g5}
# mirrored nets, T side first
set pairs {st sc ft0 fc0 ft1 fc1 ft2 fc2 zt zc D DB QB Q bm qm}
# trunks placed as mirror images after the pairs, inner first, so that the
# tail nodes see the same neighbours
set trunk_pairs {TRIM3 TRIM2 TRIM1 TRIM0 VDD SAPB}
# the nets that leave through the edge away from the array, on their trunks
set exits {TRIM3 TRIM2 TRIM1 TRIM0 D DB Q QB}
# the nets that leave through the edge toward the array, on their trunks
set array_exits {GEN}
# GEN's trunk lies this far to the T side of the axis.  The section runs it
# straight on to the array's GEN line, and this offset keeps that wire clear
# of the node trunks and lands it between the array's ISO and GEN switch
# straps.
set gen_offset 5.55

# x placement about a common axis

proc pitch {l} {
    return [expr {$l + 2 * $::gate_to_contact}]
}

proc item_width {item} {
    lassign $item name kind w l gate nets
    if {$l == 0} {return $w}
    return [expr {([llength $nets] - 1) * [pitch $l] + 2 * $::gate_to_contact}]
}

set widest 0
for {set row 0} {$row < $row_count} {incr row} {
    set row_width [expr {-$device_gap}]
    foreach item $rows($row) {
        set row_width [expr {$row_width + [item_width $item] + $device_gap}]
    }
    set row_widths($row) $row_width
    set widest [expr {max($widest, $row_width)}]
}
set width [on_grid [expr {2 * round(($widest / 2.0 + $margin) * 100) / 100.0}]]
set axis [expr {$width / 2.0}]

# pins on the channels; the latch nodes and the dummies' gates are wired apart
for {set row 0} {$row < $row_count} {incr row} {
    set x [expr {$axis - $row_widths($row) / 2.0}]
    set placed {}
    foreach item $rows($row) {
        lassign $item name kind w l gate nets
        set center [expr {$x + [item_width $item] / 2.0}]
        if {$kind eq "space"} {
        } elseif {$l == 0} {
            lappend points(sd$row,$nets) $center
        } else {
            set fingers [expr {[llength $nets] - 1}]
            set gate_channel [expr {[dict exists $gate_channels $name] ? [dict get $gate_channels $name] : "g$row"}]
            set index 0
            foreach net $nets {
                if {$net ni $latch_nets} {
                    lappend points(sd$row,$net) [expr {$center + ($index - $fingers / 2.0) * [pitch $l]}]
                }
                if {$index < $fingers && $gate ni $latch_nets && ![string match dummy* $name]} {
                    lappend points($gate_channel,$gate) [expr {$center + ($index + 0.5 - $fingers / 2.0) * [pitch $l]}]
                }
                incr index
            }
        }
        set x [expr {$x + [item_width $item] + $device_gap}]
        lappend placed [concat $item $center]
    }
    set rows($row) $placed
}

# trunk positions

foreach key [array names points] {
    lassign [split $key ,] channel net
    lappend channels($net) $channel
}

proc tcl::mathfunc::mean {args} {
    return [expr {[tcl::mathop::+ {*}$args] / double([llength $args])}]
}

foreach net [array names channels] {
    if {[llength $channels($net)] > 1 || $net in $exits} {
        set xs {}
        foreach channel $channels($net) {lappend xs {*}$points($channel,$net)}
        set desired($net) [tcl::mathfunc::mean {*}$xs]
    }
}

# trunks of nets whose channels do not overlap can share a column; an exit
# trunk runs on to the top edge
proc channel_index {channel} {
    set row [string trimleft $channel sdg]
    set below [expr {[string match g* $channel] == ($row in $::flipped_rows)}]
    return [expr {2 * $row + !$below}]
}

proc channel_range {net} {
    set indices [lmap channel $::channels($net) {channel_index $channel}]
    if {$net in $::exits} {lappend indices [expr {2 * $::row_count}]}
    if {$net in $::array_exits} {lappend indices -1}
    return [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}

proc trunk_free {x net} {
    lassign [channel_range $net] low high
    foreach {taken taken_low taken_high} $::taken {
        if {abs($x - $taken) < $::column_pitch - 1e-6 && $low <= $taken_high && $high >= $taken_low} {return 0}
    }
    return [expr {$x > $::margin + 0.199 && $x < $::width - $::margin - 0.199}]
}

proc take_trunk {net x} {
    set ::trunk($net) $x
    lappend ::taken $x {*}[channel_range $net]
}

proc pair_free {net mirror offset} {
    foreach x [list [on_grid [expr {$::axis - $offset}]] [on_grid [expr {$::axis + $offset}]]] {
        if {![trunk_free $x $net] || ![trunk_free $x $mirror]} {return 0}
    }
    return 1
}

# the shared pmos source and the enable sit on the axis and GEN at its exit, and every
# other net takes the free column nearest its pins, a pair taking mirrored ones
set taken {}
foreach net {sp SAE} {
    if {[info exists desired($net)] && [trunk_free [on_grid $axis] $net]} {take_trunk $net [on_grid $axis]}
}
set desired(GEN) [on_grid [expr {$axis - $gen_offset}]]
if {![trunk_free $desired(GEN) GEN]} {error "no room for the trunk of GEN"}
take_trunk GEN $desired(GEN)
set pair_list {}
foreach {net mirror} $pairs {
    if {[info exists desired($net)] != [info exists desired($mirror)]} {error "only one of $net and $mirror has a trunk"}
    if {[info exists desired($net)]} {
        lappend pair_list [list $net $mirror [expr {abs($desired($net) - $axis)}]]
    }
}
set pair_list [lsort -real -index 2 $pair_list]
foreach {net mirror} $trunk_pairs {
    lappend pair_list [list $net $mirror [expr {abs($desired($net) - $axis)}]]
}
foreach item $pair_list {
    lassign $item net mirror offset
    set wanted [expr {max($offset, $column_pitch / 2.0)}]
    set found 0
    for {set step 0} {$step * 0.05 < $axis && !$found} {incr step} {
        foreach offset [list [expr {$wanted + $step * 0.05}] [expr {$wanted - $step * 0.05}]] {
            if {$offset >= $column_pitch / 2.0 - 1e-6 && [pair_free $net $mirror $offset]} {
                set found 1
                break
            }
        }
    }
    if {!$found} {error "no room for the trunks of $net and $mirror"}
    set side [expr {$desired($net) <= $axis ? -1 : 1}]
    take_trunk $net [on_grid [expr {$axis + $side * $offset}]]
    take_trunk $mirror [on_grid [expr {$axis - $side * $offset}]]
}
foreach net [lsort [array names desired]] {
    if {[info exists trunk($net)]} continue
    set found 0
    for {set step 0} {$step * 0.05 < $width && !$found} {incr step} {
        foreach x [list [expr {$desired($net) + $step * 0.05}] [expr {$desired($net) - $step * 0.05}]] {
            if {[trunk_free [on_grid $x] $net]} {
                take_trunk $net [on_grid $x]
                set found 1
                break
            }
        }
    }
    if {!$found} {error "no room for the trunk of $net"}
}

# track assignment.  A pair whose nets keep to their own halves shares a
# mirrored track; pairs that cross the axis nest, so each net of a pair has
# the mirror of the other's neighbours.

set channel_names {}
for {set row 0} {$row < $row_count} {incr row} {lappend channel_names sd$row g$row}

foreach channel $channel_names {
    array unset span
    foreach key [array names points $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs $points($key)
        if {[info exists trunk($net)]} {lappend xs $trunk($net)}
        if {[dict exists $across $net] && [dict get $across $net] eq $channel} {lappend xs 0 $width}
        set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    dict for {net home} $across {
        if {$home eq $channel && ![info exists span($net)]} {error "$net has no pin in $channel"}
    }

    set shared {}
    set inner {}
    set outer {}
    foreach {net mirror} $pairs {
        if {![info exists span($net)] && ![info exists span($mirror)]} continue
        if {![info exists span($net)] || ![info exists span($mirror)]} {error "$net and $mirror are not both in $channel"}
        lassign $span($net) low high
        lassign $span($mirror) mirror_low mirror_high
        set low [expr {min($low, $width - $mirror_high)}]
        set high [expr {max($high, $width - $mirror_low)}]
        if {$high < $axis - $trunk_pitch / 2.0} {
            lappend shared [list $net $mirror $low $high]
        } elseif {$low > $axis + $trunk_pitch / 2.0} {
            lappend shared [list $mirror $net [expr {$width - $high}] [expr {$width - $low}]]
        } else {
            set inner [linsert $inner 0 [list $net $low $high]]
            lappend outer [list $mirror [expr {$width - $high}] [expr {$width - $low}]]
        }
        unset span($net) span($mirror)
    }

    set slot 0
    foreach net [lsort [array names span]] {
        lassign $span($net) low high
        set low [expr {min($low, $width - $high)}]
        set track($channel,$net) [list $slot $low [expr {$width - $low}]]
        incr slot
    }
    foreach item [concat $inner $outer] {
        lassign $item net low high
        set track($channel,$net) [list $slot $low $high]
        incr slot
    }
    set ends {}
    foreach item [lsort -real -index 2 $shared] {
        lassign $item net mirror low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $trunk_pitch > $low} {incr index}
        if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
        set track($channel,$net) [list [expr {$slot + $index}] $low $high]
        set track($channel,$mirror) [list [expr {$slot + $index}] [expr {$width - $high}] [expr {$width - $low}]]
    }
    set track_count($channel) [expr {$slot + [llength $ends]}]
}

# y placement; a flipped row has its gate contacts below and its channels swapped

set y $margin
for {set row 0} {$row < $row_count} {incr row} {
    set flip [expr {$row in $flipped_rows}]
    set contact_side 0.205
    set gate_side 0.205
    foreach item $rows($row) {
        lassign $item name kind w l
        if {$l == 0} continue
        set contact_side [expr {max($contact_side, $w / 2.0 + 0.13)}]
        set gate_side [expr {max($gate_side, $w / 2.0 + $gate_contact($kind) + 0.165)}]
    }
    set row_half($row) [expr {$contact_side - 0.13}]
    # the core dummies have their gate contacts on the outer side
    if {$row < 2} {set contact_side [set gate_side [expr {max($contact_side, $gate_side)}]]}
    lassign [expr {$flip ? [list g$row sd$row $gate_side $contact_side] : [list sd$row g$row $contact_side $gate_side]}] \
        lower upper below above
    set channel_base($lower) $y
    set y [expr {$y + $track_count($lower) * $track_pitch + 0.3}]
    set row_line($row) [on_grid [expr {$y + $below}]]
    # the core rows sit at a fixed pitch, which leaves room for the two latch lines between them
    if {$row == 1} {set row_line(1) [on_grid [expr {$row_line(0) + $core_pitch}]]}
    set y [expr {$row_line($row) + $above + 0.3}]
    set channel_base($upper) $y
    set y [expr {$y + $track_count($upper) * $track_pitch}]
}
set height [on_grid [expr {$y + $margin}]]

proc track_y {channel net} {
    set slot [lindex $::track($channel,$net) 0]
    return [on_grid [expr {$::channel_base($channel) + ($slot + 0.5) * $::track_pitch}]]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vertical {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# stubs run from a contact to its track, with the via at the track's end
proc stub {x y_track y_pin} {
    vertical $x [expr {$y_track + ($y_track < $y_pin ? -0.16 : 0.16)}] $y_pin $::stub_width
    via1 $x $y_track
}

# taps are painted, since the generators only offer full guard rings
proc draw_tap {kind x y} {
    set implant [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $implant [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# latch wiring.  The latch and output gates run on one poly strip from the
# nmos row to the pmos row, and the latch drains on one li strap, so each
# node needs only a short m1 line across the gap: BLT near the nmos row and
# BLC near the pmos row.
set gap_middle [expr {($row_line(0) + $latch_n_w / 2.0 + $row_line(1) - $latch_p_w / 2.0) / 2.0}]
set line_y(BLT) [on_grid [expr {$row_line(0) + $latch_n_w / 2.0 + $poly_contact_clear}]]
set line_y(BLC) [on_grid [expr {$row_line(1) - $latch_p_w / 2.0 - $poly_contact_clear}]]
foreach row {0 1} {
    dict for {channel count} [array get track_count g$row] {
        if {$count} {error "the core gap must hold no tracks, but $channel has $count"}
    }
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon_at $x $y
}

# devices and stubs

for {set row 0} {$row < $row_count} {incr row} {
    set line $row_line($row)
    set flip [expr {$row in $flipped_rows}]
    set toward [expr {$flip ? -1 : 1}]
    # from a core row toward the gap
    set inward [expr {$row == 0 ? 1 : -1}]
    foreach item $rows($row) {
        lassign $item name kind w l gate nets center
        if {$kind eq "space"} continue
        if {$l == 0} {
            draw_tap $kind $center $line
            stub $center [track_y sd$row $nets] $line
            continue
        }
        set fingers [expr {[llength $nets] - 1}]
        # gate contacts: none on the strips, outward on the core dummies
        set through [expr {$row < 2 && $gate in $latch_nets}]
        set side $toward
        if {$through} {set side 0}
        if {$row < 2 && [string match dummy* $name]} {set side [expr {-$inward}]}
        # the latch pairs keep their diffusions on li, with an mcon only where a wire lands
        set core [expr {$through && $l == $latch_l}]
        set via_cover [expr {$core ? 0 : 100}]
        set cell [magic::gencell_makecell $generator($kind) w $w l $l m 1 nf $fingers \
            guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}] full_metal 1 viasrc $via_cover viadrn $via_cover]
        load sense_amp
        select top cell
        set origin [on_grid [expr {$line - $side * $gate_offset($kind)}]]
        box values [on_grid $center]um ${origin}um [on_grid $center]um ${origin}um
        getcell $cell child 0 0
        identify $name
        set gate_y [expr {$line + $side * ($w / 2.0 + $gate_contact($kind))}]
        set gate_channel [expr {[dict exists $gate_channels $name] ? [dict get $gate_channels $name] : "g$row"}]
        set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set index 0
        foreach net $nets {
            set x [expr {$center + ($index - $fingers / 2.0) * [pitch $l]}]
            if {$net ni $latch_nets && $core} {
                set track_at [track_y sd$row $net]
                stub $x $track_at [expr {$line + ($track_at < $line ? 0.145 : -0.145)}]
                mcon_at $x $line
            } elseif {$net ni $latch_nets} {
                stub $x [track_y sd$row $net] $line
            } elseif {$through} {
                rect li [expr {$x - 0.085}] $line [expr {$x + 0.085}] $gap_middle
                if {$row == 0} {
                    mcon_at $x $line_y($net)
                    lappend reach($net) [list $x 0.145]
                    lappend drain_x($net) $x
                }
            } else {
                # strap toward the gap, clear of the gate contact
                set strap_x [expr {$center + ($x > $center ? 1 : -1) * ($pad_half + 0.27)}]
                set half [expr {$latch_wire / 2.0}]
                rect m1 [expr {min($x - 0.115, $strap_x - $half)}] [expr {$line - $w / 2.0}] \
                    [expr {max($x + 0.115, $strap_x + $half)}] [expr {$line + $w / 2.0}]
                vertical $strap_x $line [expr {$line_y($net) + $inward * $line_half}] $latch_wire
                lappend reach($net) [list $strap_x $half]
            }
            incr index
        }
        for {set index 0} {$index < $fingers} {incr index} {
            set x [expr {$center + ($index + 0.5 - $fingers / 2.0) * [pitch $l]}]
            if {[string match dummy* $name]} {
                # dummies tie their gate to the rail on their right; an outward
                # tie covers both contacts, since their stubs pass the gate contact
                set contact_x [expr {$x + [pitch $l] / 2.0}]
                set left [expr {$row < 2 ? $x - [pitch $l] / 2.0 - 0.13 : $x}]
                rect m1 $left [expr {min($gate_y - 0.115, $line)}] [expr {$contact_x + 0.13}] [expr {max($gate_y + 0.115, $line)}]
            } elseif {$through} {
                set strip_end [expr {$line + $inward * $w / 2.0}]
                set strip_half [expr {min($l, $strip_width) / 2.0}]
                rect poly [expr {$x - $strip_half}] [expr {min($strip_end, $gap_middle)}] [expr {$x + $strip_half}] [expr {max($strip_end, $gap_middle)}]
                if {$row == 0} {
                    poly_contact $x $line_y($gate)
                    lappend reach($gate) [list $x 0.145]
                    lappend strip_x(0) [on_grid $x]
                } else {
                    lappend strip_x(1) [on_grid $x]
                }
            } else {
                stub $x [track_y $gate_channel $gate] $gate_y
            }
        }
    }
}
if {$strip_x(0) ne $strip_x(1)} {error "the gate strips of the core rows do not line up: $strip_x(0) and $strip_x(1)"}

foreach net $latch_nets {
    set low [tcl::mathfunc::min {*}[lmap item $reach($net) {expr {[lindex $item 0] - [lindex $item 1]}}]]
    set high [tcl::mathfunc::max {*}[lmap item $reach($net) {expr {[lindex $item 0] + [lindex $item 1]}}]]
    rect m1 $low [expr {$line_y($net) - $line_half}] $high [expr {$line_y($net) + $line_half}]
    foreach item $reach($net) {
        lassign $item x half
        if {$half > $line_half} {
            rect m1 [expr {$x - $half}] [expr {$line_y($net) - 0.115}] [expr {$x + $half}] [expr {$line_y($net) + 0.115}]
        }
    }
}

# the bitlines enter from below on the outermost latch drains, which mirror each other
set entry(BLT) [tcl::mathfunc::min {*}$drain_x(BLT)]
set entry(BLC) [tcl::mathfunc::max {*}$drain_x(BLC)]
foreach net $latch_nets {
    vertical $entry($net) 0 $row_line(0) $latch_wire
    rect m1 [expr {$entry($net) - 0.115}] [expr {$row_line(0) - 0.145}] [expr {$entry($net) + 0.115}] [expr {$row_line(0) + 0.145}]
    mcon_at $entry($net) $row_line(0)
}

# one nwell over the pmos rows
set first [lindex $pmos_rows 0]
set last [lindex $pmos_rows end]
rect nwell $margin [expr {$row_line($first) - $latch_p_w / 2.0 - $nwell_below}] \
    [expr {$width - $margin}] [expr {$row_line($last) + $row_half($last) + 0.6}]

# tracks

foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $track($key) slot low high
    set ty [track_y $channel $net]
    set x1 [expr {max($low - 0.25, 0.3)}]
    set x2 [expr {min($high + 0.25, $width - 0.3)}]
    if {[dict exists $across $net] && [dict get $across $net] eq $channel} {
        set x1 0
        set x2 $width
    }
    rect m2 $x1 [expr {$ty - $track_width / 2.0}] $x2 [expr {$ty + $track_width / 2.0}]
}

# trunks

foreach net [array names trunk] {
    set x $trunk($net)
    set ys {}
    foreach channel $channels($net) {
        set ty [track_y $channel $net]
        lappend ys $ty
        via2 $x $ty
    }
    if {$net in $exits} {lappend ys [expr {$height - 0.17}]}
    if {$net in $array_exits} {lappend ys 0.17}
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# ports, in the schematic's order

proc edge_label {net layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c $layer
    port make [incr ::port_index]
}

set port_index 0
foreach net {BLT BLC SAE SAPB GEN TRIM3 TRIM2 TRIM1 TRIM0 WE D DB Q QB VDD VSS} {
    if {$net in $latch_nets} {
        edge_label $net metal1 [expr {$entry($net) - 0.115}] 0 [expr {$entry($net) + 0.115}] 0.3
    } elseif {$net in $array_exits} {
        edge_label $net metal3 [expr {$trunk($net) - 0.17}] 0 [expr {$trunk($net) + 0.17}] 0.3
    } elseif {[dict exists $across $net]} {
        set ty [track_y [dict get $across $net] $net]
        edge_label $net metal2 0 [expr {$ty - 0.15}] 0.3 [expr {$ty + 0.15}]
    } else {
        edge_label $net metal3 [expr {$trunk($net) - 0.17}] [expr {$height - 0.3}] [expr {$trunk($net) + 0.17}] $height
    }
}

box values 0 0 [on_grid $width]um [on_grid $height]um
property FIXED_BBOX [box values]

puts "sense_amp size: [on_grid $width] x [on_grid $height] um"
gds write sense_amp.gds
quit -noprompt
