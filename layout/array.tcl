set output build/gds

# CELL GRID (um)
set width 4.5
set height 4.0
set rows 16
set columns 16

# Lower-left half, the q side. The upper-right half is its image turned 180 degrees about the
# cell's centre, so q and qb see the same wiring net by net, and so do the neighbours of a
# mirrored array.
set access_x 0.55                   ;# access device gate
set inverter_x 1.6                  ;# pull-down and pull-up gates
set centre_x [expr {$width / 2.0}]
set centre_y [expr {$height / 2.0}]
set rail 0.41                       ;# VSS rails at the top and bottom edges
set vdda_half 0.22                  ;# VDDA rail through the centre
set wordline_y 1.295                ;# lower wordline track, on the access gate contact
set nmos_bottom 0.6                 ;# access diffusion
set pulldown_bottom 0.3
set well_bottom 1.48
set ptap_x 3.4
set ntap_x 0.4
set tap_y 0.295
set pad_y 1.465                     ;# qb contact on the q inverter's gate, between the diffusions
set link_x 1.0                      ;# metal 2 joining the two wordline tracks

proc turn_x {x} {
    return [expr {$::width - $x}]
}

proc turn_y {y} {
    return [expr {$::height - $y}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A rectangle and its image turned 180 degrees about the cell's centre
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [turn_x $x2] [turn_y $y2] [turn_x $x1] [turn_y $y1]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc twin_square {layer x y half} {
    twin $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {name layer x y {port 1}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Places a device from the kit's generator with its gate centred on (x, y), turned 180 degrees
# when asked. The generator puts the instance's bounding box at the cursor box, so the gate is
# found and the instance moved onto the target.
proc device {name type x y turned args} {
    box 60um 60um 60um 60um
    magic::gencell sky130::$type $name {*}$args
    select clear
    select cell $name
    if {$turned} {
        clockwise 180
        select clear
        select cell $name
    }
    set bounds [box values]
    select clear
    box {*}$bounds
    select area [expr {[string match *pfet* $type] ? "pmos" : "nmos"}]
    set gate [select bbox]
    select clear
    set scale [cif scale out]
    set dx [expr {round($x / $scale - ([lindex $gate 0] + [lindex $gate 2]) / 2.0)}]
    set dy [expr {round($y / $scale - ([lindex $gate 1] + [lindex $gate 3]) / 2.0)}]
    select cell $name
    move to [expr {[lindex $bounds 0] + $dx}]i [expr {[lindex $bounds 1] + $dy}]i
    select clear
}

# A device on the q side and its turned twin on the qb side
proc device_pair {name_q name_qb type x y args} {
    device $name_q $type $x $y 0 {*}$args
    device $name_qb $type [turn_x $x] [turn_y $y] 1 {*}$args
}

# BITCELL
load bitcell -silent
tech unlock *
snap internal

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plain {nf 1 m 1 guard 0 viasrc 0 viadrn 0}
set xa $access_x
set xi $inverter_x
set access_y [expr {$nmos_bottom + 0.21}]
set pulldown_y [expr {$pulldown_bottom + 0.42}]
set pulldown_top [expr {$pulldown_bottom + 0.84}]

device_pair xaq xab $nfet $xa $access_y w 0.42 l 0.18 topc 1 botc 0 {*}$plain
device_pair xpdq xpdb $nfet $xi $pulldown_y w 0.84 l 0.15 topc 0 botc 0 {*}$plain
device_pair xpuq xpub $pfet $xi $centre_y w 0.42 l 0.15 topc 0 botc 0 {*}$plain

# n-well band and taps
# Taps stop 0.135 short of the cell edge: Magic refuses diffusion that abuts across subcells.
rect nwell 0 $well_bottom $width [turn_y $well_bottom]
twin psubdiff [expr {$ptap_x - 0.205}] 0.135 [expr {$ptap_x + 0.205}] 0.455
twin_square psubdiffcont $ptap_x $tap_y 0.085
twin locali [expr {$ptap_x - 0.085}] [expr {$tap_y - 0.165}] [expr {$ptap_x + 0.085}] [expr {$tap_y + 0.165}]
twin_square viali $ptap_x $tap_y 0.085
twin nsubdiff [expr {$ntap_x - 0.205}] [expr {$centre_y - 0.16}] [expr {$ntap_x + 0.205}] [expr {$centre_y + 0.16}]
twin_square nsubdiffcont $ntap_x $centre_y 0.085
twin locali [expr {$ntap_x - 0.085}] [expr {$centre_y - 0.165}] [expr {$ntap_x + 0.085}] [expr {$centre_y + 0.165}]
twin_square viali $ntap_x $centre_y 0.085

# supply rails, VSS shared with the mirrored row above or below
rect metal1 0 0 $width $rail
rect metal1 0 [turn_y $rail] $width $height
rect metal1 0 [expr {$centre_y - $vdda_half}] $width [expr {$centre_y + $vdda_half}]

# VSS and VDDA: pull-down and pull-up sources
set source_x [expr {$xi + 0.22}]
twin locali [expr {$source_x - 0.085}] [expr {$tap_y - 0.165}] [expr {$source_x + 0.085}] [expr {$pulldown_bottom + 0.2}]
twin_square viali $source_x $tap_y 0.085
twin_square viali $source_x $centre_y 0.085

# VSS rails joined on metal 2 through the centre
rect metal2 [expr {$centre_x - 0.13}] 0 [expr {$centre_x + 0.13}] $height
twin_square via1 $centre_x [expr {$rail / 2.0}] 0.13

# wordline: a track on each access gate, joined on metal 2 at both sides
rect metal1 0 [expr {$wordline_y - 0.115}] $width [expr {$wordline_y + 0.115}]
rect metal1 0 [turn_y [expr {$wordline_y + 0.115}]] $width [turn_y [expr {$wordline_y - 0.115}]]
foreach y [list $wordline_y [turn_y $wordline_y]] {
    twin metal1 [expr {$link_x - 0.16}] [expr {$y - 0.13}] [expr {$link_x + 0.16}] [expr {$y + 0.13}]
    twin_square via1 $link_x $y 0.13
}
twin metal2 [expr {$link_x - 0.13}] [expr {$wordline_y - 0.19}] [expr {$link_x + 0.13}] [turn_y [expr {$wordline_y - 0.19}]]

# storage node: access drain to pull-down drain, up past the pull-up drain
set drain_x [expr {$xi - 0.22}]
set cross_y [turn_y $pad_y]
twin locali [expr {$xa + 0.15}] [expr {$access_y - 0.12}] [expr {$drain_x + 0.085}] [expr {$access_y + 0.12}]
twin locali [expr {$drain_x - 0.085}] [expr {$pulldown_bottom + 0.1}] [expr {$drain_x + 0.085}] [expr {$cross_y + 0.085}]

# cross-coupling: the gate strap between pull-down and pull-up carries a contact pad on its
# inner side, and the other node's wire comes across to it below the centre
twin poly [expr {$xi - 0.075}] $pulldown_top [expr {$xi + 0.075}] [expr {$centre_y - 0.21}]
twin poly [expr {$xi + 0.075}] [expr {$pad_y - 0.135}] [expr {$xi + 0.495}] [expr {$pad_y + 0.135}]
set pad_x [expr {$xi + 0.33}]
twin_square polycont $pad_x $pad_y 0.085
twin locali [expr {$pad_x - 0.165}] [expr {$pad_y - 0.085}] [expr {[turn_x $drain_x] + 0.085}] [expr {$pad_y + 0.085}]

# bitlines: access source up to metal 2
set bitline_x [expr {$xa - 0.235}]
twin_square viali $bitline_x $access_y 0.085
twin metal1 [expr {$bitline_x - 0.13}] [expr {$access_y - 0.165}] [expr {$bitline_x + 0.13}] [expr {$access_y + 0.165}]
twin_square via1 $bitline_x $access_y 0.13
rect metal2 [expr {$bitline_x - 0.13}] 0 [expr {$bitline_x + 0.13}] $height
rect metal2 [turn_x [expr {$bitline_x + 0.13}]] 0 [turn_x [expr {$bitline_x - 0.13}]] $height

# ports in the schematic's order, and the inner nets for probes
label_at bl metal2 $bitline_x $centre_y
label_at blb metal2 [turn_x $bitline_x] $centre_y
label_at wl metal1 [expr {$centre_x + 0.8}] $wordline_y
label_at vdda metal1 [expr {$centre_x + 0.8}] $centre_y
label_at vss metal1 $centre_x [expr {$rail / 2.0}]
label_at q locali $drain_x [expr {$pad_y + 0.2}] 0
label_at qb locali [turn_x $drain_x] [turn_y [expr {$pad_y + 0.2}]] 0

# ARRAY
load array -silent
snap internal
set scale [cif scale out]

# Odd columns are mirrored left to right and odd rows top to bottom, so neighbours share the VSS
# rails. The cell is its own image turned 180 degrees, so a mirrored cell is also the image of its
# neighbour turned about its own centre, and every inner cell sees the same surroundings from q and qb.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        box [format %.3fum [expr {$column * $width}]] [format %.3fum [expr {$row * $height}]] \
            [format %.3fum [expr {$column * $width}]] [format %.3fum [expr {$row * $height}]]
        getcell bitcell
        identify xr${row}c${column}
        if {$column % 2} {
            sideways
        }
        if {$row % 2} {
            upsidedown
        }
        select cell xr${row}c${column}
        move to [expr {round($column * $width / $scale)}]i [expr {round($row * $height / $scale)}]i
        select clear
    }
}
# PORTS AND SUPPLY STRAPS
# Supply straps run up the left side on metal 2 and meet every rail; wordline stubs reach past
# them for the labels, bitline stubs hang below the array.
set top [expr {$rows * $height}]
set vss_strap {-1.6 -1.2}
set vdda_strap {-0.9 -0.5}
set stub 0.8

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $height + $wordline_y}]
    rect metal1 [expr {[lindex $vss_strap 0] - 0.6}] [expr {$y - 0.115}] 0 [expr {$y + 0.115}]
    label_at wl$row metal1 [expr {[lindex $vss_strap 0] - 0.3}] $y
}

for {set column 0} {$column < $columns} {incr column} {
    set left [expr {$column * $width + $bitline_x}]
    set far [expr {($column + 1) * $width - $bitline_x}]
    if {$column % 2} {
        set places [list $far $left]
    } else {
        set places [list $left $far]
    }
    foreach name [list bl$column blb$column] x $places {
        rect metal2 [expr {$x - 0.13}] -$stub [expr {$x + 0.13}] 0
        label_at $name metal2 $x [expr {0.5 - $stub}]
    }
}

# VSS rails lie on every row edge and VDDA rails on every row's centre line
foreach {name strap first half} [list vss $vss_strap 0.0 $rail vdda $vdda_strap 0.5 $vdda_half] {
    set x1 [lindex $strap 0]
    set x2 [lindex $strap 1]
    rect metal2 $x1 -$stub $x2 $top
    for {set edge $first} {$edge <= $rows} {set edge [expr {$edge + 1}]} {
        set y [expr {$edge * $height}]
        set low [expr {max(0.0, $y - $half)}]
        set high [expr {min($top, $y + $half)}]
        rect metal1 $x1 $low 0 $high
        square via1 [expr {($x1 + $x2) / 2.0}] [expr {($low + $high) / 2.0}] 0.13
    }
    label_at $name metal2 [expr {($x1 + $x2) / 2.0}] [expr {0.5 - $stub}]
}

# MAGIC DRC AND GDS
# The bitcell is written alone as well, for benches that simulate single cells.
file mkdir $output
foreach cell {bitcell array} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts "$cell DRC [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
    }
    gds write $output/$cell.gds
}
quit -noprompt
