# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/precharge.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout precharge]

# devices
set nwidth 0.42
set pwidth 0.84
set length 0.15

# metal
set line 0.23
set rail 0.30
set via 0.26
set space 0.14
set margin 0.07
set strap 0.14

# gate contact centres from the device centre, as the kit's generator places them
set ngate [expr {$nwidth / 2 + 0.275}]
set pgate [expr {$pwidth / 2 + 0.32}]

# rows from the bottom, each at the minimum metal1 spacing from the one below
set ypre [expr {$margin + $rail + $space}]
set ynmos [expr {$ypre + $line / 2 + $ngate}]
set yeq [expr {$ynmos + $ngate - $line / 2}]
set yvblp [expr {$yeq + $line + $space}]
set ypreb [expr {$yvblp + $via + $space}]
set ypmos [expr {$ypreb + $line / 2 + $pgate}]
set yeqb [expr {$ypmos + $pgate - $line / 2}]
set yvdd [expr {$yeqb + $line + $space}]

# the n-tap under VDD needs 0.18 um of well above it, more than the bottom margin
set height [expr {$yvdd + $rail + 0.12}]

# columns: bitlines on the inner diffusion contacts, VBLP on the outer ones
set width 2.10
set pitch 0.48
set xcentre [expr {$width / 2}]
set xblt [expr {$xcentre - $pitch / 2}]
set xblc [expr {$xcentre + $pitch / 2}]
set xleft [expr {$xcentre - 3 * $pitch / 2}]
set xright [expr {$xcentre + 3 * $pitch / 2}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a control or VBLP line across the cell
proc across {name y {thickness 0.23}} {
    pin $name metal1 0 $y $::width [expr {$y + $thickness}]
}

# a supply rail across the cell, tied to the substrate or well below it
proc rail {name contact diffusion y} {
    across $name $y $::rail
    set middle [expr {$y + $::rail / 2}]
    set bottom [expr {$middle - 0.085}]
    set top [expr {$middle + 0.085}]
    set left 0.18
    set right [expr {$::width - $left}]
    rect $diffusion $left $bottom $right $top
    rect li [expr {$left + 0.04}] $bottom [expr {$right - 0.04}] $top
    rect $contact [expr {$left + 0.12}] $bottom [expr {$right - 0.12}] $top
    rect mcon [expr {$left + 0.12}] $bottom [expr {$right - 0.12}] $top
}

# the generator's contact pads are narrower than a via, so a via on a pad gets
# its own metal1 and metal2 with the extra 0.03 um enclosure in y
proc via1 {x y {landing {metal1 metal2}}} {
    set half [expr {$::via / 2}]
    set long [expr {$half + 0.03}]
    foreach layer $landing {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the kit draws each device around its own origin
proc device {name generator x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    set size [box size]
    set llx [expr {$x - [lindex $size 0] / 2.0}]
    set lly [expr {$y - [lindex $size 1] / 2.0}]
    move to ${llx}um ${lly}um
    select clear
}

drc off
units microns
snap internal

# start from nothing, so stale views in the build folder are never read back
file mkdir $out
file delete {*}[glob -nocomplain -directory $out *.mag]
cd $out
cellname rename (UNNAMED) precharge

# one strip each: VBLP | PRE | BLT | EQ | BLC | PRE | VBLP, with the gate contacts
# alternating top and bottom because the gate is shorter than a contact row
set common [list l $length m 1 nf 3 guard 0 full_metal 0 topc 1 botc 1]
device xn sky130_fd_pr__nfet_01v8_lvt $xcentre $ynmos [list w $nwidth {*}$common]
device xp sky130_fd_pr__pfet_01v8 $xcentre $ypmos [list w $pwidth {*}$common]

# well level with the generator's own, up to the top edge
rect nwell 0 [expr {$ypmos - $pwidth / 2 - 0.50}] $width $height

# horizontal lines
rail VSS psc psd $margin
across PRE $ypre
across EQ $yeq
across VBLP $yvblp $via
across PREB $ypreb
across EQB $yeqb
rail VDD nsc nsd $yvdd

# bitlines straight through on metal2, as narrow as the via pads allow
foreach name {BLT BLC} x [list $xblt $xblc] {
    pin $name metal2 [expr {$x - $strap / 2}] 0 [expr {$x + $strap / 2}] $height
    via1 $x $ynmos
    via1 $x $ypmos
}

# VBLP from the line up and down to both strips' ends
foreach x [list $xleft $xright] {
    rect metal2 [expr {$x - $strap / 2}] [expr {$ynmos - $via / 2}] [expr {$x + $strap / 2}] [expr {$ypmos + $via / 2}]
    via1 $x $ynmos
    via1 $x $ypmos
    # the strap is narrower than a via, so this one lands on metal2 of its own
    via1 $x [expr {$yvblp + $via / 2}] metal2
}

# checks and outputs
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "precharge: [box width] x [box height] um, magic drc [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
}
gds write [file join $out precharge.gds]
writeall force
quit -noprompt
