# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/section.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout section]

# block GDS folder, holding BLOCK/BLOCK.gds (SECTION_BLOCKS overrides it)
set blocks [file join $root build layout]
if {[info exists env(SECTION_BLOCKS)]} {set blocks [file normalize $env(SECTION_BLOCKS)]}

# spacing between the amplifier edge, the node jogs, the precharge pairs, the node trunks and the array
set gap 0.3

# node routes on metal2, and the via pads where they leave the amplifier
set wire 0.14
set via 0.26
set pad 0.32

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# metal1 longer in x, metal2 in y
proc via1 {x y} {
    set half [expr {$::via / 2}]
    set long [expr {$::pad / 2}]
    rect metal1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# block outlines and labels, read once from the loaded cells
proc outline {cell} {
    if {![info exists ::outlines($cell)]} {
        load $cell
        select top cell
        set ::outlines($cell) [box values]
        load section
    }
    return $::outlines($cell)
}

proc label_rect {cell name} {
    if {![info exists ::labels($cell,$name)]} {
        load $cell
        box values -9999 -9999 -9999 -9999
        findlabel $name
        set rect [box values]
        load section
        if {[lindex $rect 0] == -9999} {error "$cell has no label $name"}
        set ::labels($cell,$name) $rect
    }
    return $::labels($cell,$name)
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# an instance with its outline's lower left at x y; orientation 270 is a
# quarter turn anticlockwise, which takes a block's bottom edge to the east
proc place {instance cell orientation x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation == 0} {getcell $cell} else {getcell $cell $orientation}
    identify $instance
    # getcell put a cell that had grown off by its growth in a trial, so the instance is moved into place
    select cell $instance
    move to [grid $x]um [grid $y]um
    select clear
    set ::placed($instance) [list $cell $orientation [grid $x] [grid $y]]
}

# a rectangle of an instance's cell in section coordinates
proc map {instance rect} {
    lassign $::placed($instance) cell orientation x y
    lassign [outline $cell] left bottom right top
    lassign $rect x1 y1 x2 y2
    if {$orientation == 0} {
        return [list [expr {$x + $x1 - $left}] [expr {$y + $y1 - $bottom}] \
            [expr {$x + $x2 - $left}] [expr {$y + $y2 - $bottom}]]
    }
    return [list [expr {$x + $top - $y2}] [expr {$y + $x1 - $left}] \
        [expr {$x + $top - $y1}] [expr {$y + $x2 - $left}]]
}

proc port_rect {instance name} {
    return [map $instance [label_rect [lindex $::placed($instance) 0] $name]]
}

proc bounds {instance} {
    return [map $instance [outline [lindex $::placed($instance) 0]]]
}

# a block port labelled again in the top cell, on its own metal
proc pass {instance name layer {top_name ""}} {
    if {$top_name eq ""} {set top_name $name}
    pin $top_name $layer {*}[port_rect $instance $name]
}

drc off
units microns
snap internal

file mkdir $out
cd $out
foreach block {cell_array sense_amp precharge} {
    gds read [file join $blocks $block $block.gds]
}
cellname create section
load section

# array where it was drawn, its amplifier nodes on the west edge
lassign [outline cell_array] array_left array_bottom
place array cell_array 0 $array_left $array_bottom

# columns from the array westward
lassign [outline precharge] precharge_left precharge_bottom - precharge_top
lassign [outline sense_amp] amp_left amp_bottom - amp_top
set trunk_x [expr {$array_left - $gap - $wire / 2}]
set precharge_east [expr {$trunk_x - $wire / 2 - $gap}]
set precharge_west [expr {$precharge_east - ($precharge_top - $precharge_bottom)}]
set jog_x [expr {$precharge_west - $gap - $via / 2}]
set amp_east [expr {$jog_x - $pad / 2 - $gap}]
set amp_west [expr {$amp_east - ($amp_top - $amp_bottom)}]

# the middle of a block's bitline pair, along its bottom edge
proc pair_middle {cell} {
    lassign [label_rect $cell BLT] low
    lassign [label_rect $cell BLC] - - high
    return [middle $low $high]
}

# amplifiers and precharge pairs centred on their bands, true side to the south
foreach band {B M T} {
    lassign [port_rect array A${band}0] - low
    lassign [port_rect array A${band}1] - - - high
    set centre [middle $low $high]
    place amp$band sense_amp 270 $amp_west [expr {$centre - [pair_middle sense_amp] + $amp_left}]
    place precharge$band precharge 270 $precharge_west \
        [expr {$centre - [pair_middle precharge] + $precharge_left}]
}

# the amplifiers' n-wells, all on VDD, joined across the gaps between bands:
# the band pitch leaves less than the 1.27 um that separate wells need
proc nwell_rect {cell} {
    if {![info exists ::nwells($cell)]} {
        load $cell
        select top cell
        set full [box values]
        select clear
        box values {*}$full
        select area nwell
        set ::nwells($cell) [select bbox]
        select clear
        load section
    }
    return $::nwells($cell)
}
foreach {south north} {ampB ampM ampM ampT} {
    lassign [map $south [nwell_rect sense_amp]] x1 - x2 low
    lassign [map $north [nwell_rect sense_amp]] - high
    if {$high > $low} {rect nwell $x1 $low $x2 $high}
}

# amplifier nodes, true and complement as mirror images about the band centre.
# Each leaves the amplifier on metal1, jogs on metal2 to the precharge bitline
# and runs from its far end down a trunk beside the array to the array port.
proc node {band side} {
    global wire jog_x trunk_x
    set name [expr {$side eq "T" ? "BLT" : "BLC"}]
    set index [expr {$side eq "T" ? 0 : 1}]
    lassign [port_rect amp$band $name] - amp_low amp_east amp_high
    lassign [port_rect precharge$band $name] west line_low east line_high
    lassign [port_rect array A$band$index] array_west port_low - port_high
    set amp_y [middle $amp_low $amp_high]
    set line_y [middle $line_low $line_high]
    set port_y [middle $port_low $port_high]
    set half [expr {$wire / 2}]

    rect metal1 $amp_east $amp_low $jog_x $amp_high
    via1 $jog_x $amp_y
    rect metal2 [expr {$jog_x - $half}] [expr {min($amp_y, $line_y)}] \
        [expr {$jog_x + $half}] [expr {max($amp_y, $line_y)}]
    rect metal2 [expr {$jog_x - $half}] $line_low $west $line_high

    rect metal2 $east $line_low [expr {$trunk_x + $half}] $line_high
    rect metal2 [expr {$trunk_x - $half}] [expr {min($port_y, $line_y) - $half}] \
        [expr {$trunk_x + $half}] [expr {max($port_y, $line_y) + $half}]
    rect metal2 [expr {$trunk_x - $half}] $port_low $array_west $port_high
}

foreach band {B M T} {
    node $band T
    node $band C
}

# shared lines bridged from band to band, labelled once between B and M
proc bridge {instance layer names labelled} {
    foreach {lower upper} {B M M T} {
        lassign [bounds $instance$lower] - - - bottom
        lassign [bounds $instance$upper] - top
        foreach name $names {
            lassign [port_rect $instance$lower $name] x1 - x2
            if {$lower eq "B" && $name in $labelled} {
                pin $name $layer $x1 $bottom $x2 $top
            } else {
                rect $layer $x1 $bottom $x2 $top
            }
        }
    }
}

bridge amp metal2 {VSS WE VDD SAPB SAE} {WE SAPB SAE}
bridge precharge metal1 {VSS PRE EQ VBLP PREB EQB VDD} {PRE EQ VBLP PREB EQB}

# each amplifier's GEN runs east on metal3 from its edge to the array's GEN
# line and drops onto it there
lassign [port_rect array GEN] gen_west - gen_east
set gen_x [middle $gen_west $gen_east]
foreach band {B M T} {
    lassign [port_rect amp$band GEN] west low - high
    set y [middle $low $high]
    rect metal3 $west $low [expr {$gen_x + 0.19}] $high
    rect metal2 [expr {$gen_x - 0.19}] [expr {$y - 0.19}] [expr {$gen_x + 0.19}] [expr {$y + 0.19}]
    rect metal1 $gen_west [expr {$y - $pad / 2}] $gen_east [expr {$y + $pad / 2}]
    rect via1 [expr {$gen_x - $via / 2}] [expr {$y - $via / 2}] [expr {$gen_x + $via / 2}] [expr {$y + $via / 2}]
    rect via2 [expr {$gen_x - 0.14}] [expr {$y - 0.14}] [expr {$gen_x + 0.14}] [expr {$y + 0.14}]
}

# supplies from the array's north bars to the T amplifier and precharge rails.
# The VSS bar carries no label, so it is taken level with the top of the
# labelled VSS line and as thick as the VDD bar.
lassign [port_rect array VDD] - vdd_low - vdd_high
lassign [port_rect array VSS] - - - vss_high
set vss_low [expr {$vss_high - ($vdd_high - $vdd_low)}]
lassign [bounds ampT] - - - amp_top_edge
lassign [bounds prechargeT] - - - precharge_top_edge

foreach name {VDD VSS} low [list $vdd_low $vss_low] high [list $vdd_high $vss_high] {
    lassign [port_rect ampT $name] track_west - track_east
    rect metal2 $track_west $amp_top_edge $track_east $high
    pin $name metal2 $track_west $low $array_left $high
    lassign [port_rect prechargeT $name] rail_west - rail_east
    rect metal1 $rail_west $precharge_top_edge $rail_east $high
    via1 [middle $rail_west $rail_east] [middle $low $high]
}

# array ports
foreach name {WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1 GEN GENB ISO ISOB REF0 REF0B REF1 REF1B SWT0 SWT0B SWT1 SWT1B} {
    pass array $name metal1
}
foreach name {BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1} {
    pass array $name metal2
}
foreach band {T M B} {
    pass array VDC_$band metal3
}

# amplifier data and trim ports; QB stays inside the section
foreach band {T M B} {
    foreach name {D DB Q} {
        pass amp$band $name metal3 ${name}_$band
    }
    foreach bit {3 2 1 0} {
        pass amp$band TRIM$bit metal3 TRIM_$band$bit
    }
}

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "section: [box width] x [box height] um, magic drc [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
}
gds write [file join $out section.gds]
quit -noprompt
