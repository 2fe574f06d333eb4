set output build/gds

# CELL GRID (um)
set width 4.5
set height 4.0
set rows 16
set columns 16

# left half, mirrored about the cell's centre line
set access_x 0.55                   ;# access device gate
set inverter_x 1.6                  ;# pull-down and pull-up gates
set centre [expr {$width / 2.0}]
set tap_y 0.295                     ;# substrate tap contact, VSS rail above it
set rail 0.41
set wordline_y 0.665
set nmos_bottom 0.94                ;# access gate contact 0.275 below, set by the generator
set pmos_bottom 2.82
set cross_low 2.07                  ;# drain contacts of the cross-coupling
set cross_high 2.48                 ;# gate contacts

proc mirror {x} {
    return [expr {$::width - $x}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# A rectangle and its mirror image about the cell's centre line
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {name layer x y {port 1}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Places a device from the kit's generator with its gate centred on (x, y).
# The generator puts the instance's bounding box at the cursor box, so the gate is found and
# the instance moved onto the target.
proc device {name type x y args} {
    box 60um 60um 60um 60um
    magic::gencell sky130::$type $name {*}$args
    select clear
    select cell $name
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

# BITCELL
load bitcell -silent
tech unlock *
snap internal

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plain {nf 1 m 1 guard 0 viasrc 0 viadrn 0}
set access_y [expr {$nmos_bottom + 0.21}]
set pulldown_y [expr {$nmos_bottom + 0.42}]
set pullup_y [expr {$pmos_bottom + 0.21}]

device xaq $nfet $access_x $access_y w 0.42 l 0.18 topc 0 botc 1 {*}$plain
device xpdq $nfet $inverter_x $pulldown_y w 0.84 l 0.15 topc 0 botc 0 {*}$plain
device xpuq $pfet $inverter_x $pullup_y w 0.42 l 0.15 topc 0 botc 0 {*}$plain
device xab $nfet [mirror $access_x] $access_y w 0.42 l 0.18 topc 0 botc 1 {*}$plain
device xpdb $nfet [mirror $inverter_x] $pulldown_y w 0.84 l 0.15 topc 0 botc 0 {*}$plain
device xpub $pfet [mirror $inverter_x] $pullup_y w 0.42 l 0.15 topc 0 botc 0 {*}$plain

set xi $inverter_x
set xa $access_x
set pmos_top [expr {$pmos_bottom + 0.42}]
set nmos_top [expr {$nmos_bottom + 0.84}]

# n-well and taps
# The generator's own well reaches 0.31 below the P diffusion. The well also reaches past the
# top edge into the mirrored row, so that it encloses the tap in a cell alone.
set well_overhang 0.2
rect nwell 0 [expr {$pmos_bottom - 0.31}] $width [expr {$height + $well_overhang}]
# Taps stop 0.135 short of the cell edge: Magic refuses diffusion that abuts across subcells.
rect psubdiff [expr {$centre - 0.205}] 0.135 [expr {$centre + 0.205}] 0.455
square psubdiffcont $centre $tap_y 0.085
rect nsubdiff [expr {$centre - 0.205}] [expr {$height - 0.455}] [expr {$centre + 0.205}] [expr {$height - 0.135}]
square nsubdiffcont $centre [expr {$height - $tap_y}] 0.085

# supply rails, shared with the mirrored row above or below
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
square viali $centre $tap_y 0.085
square viali $centre [expr {$height - $tap_y}] 0.085

# VSS: pull-down sources to the tap
rect locali [expr {$xi + 0.135}] $nmos_bottom [mirror [expr {$xi + 0.135}]] [expr {$nmos_bottom + 0.34}]
rect locali [expr {$centre - 0.085}] [expr {$tap_y - 0.165}] [expr {$centre + 0.085}] $nmos_bottom

# VDDA: pull-up sources to the tap
rect locali [expr {$xi + 0.135}] [expr {$pmos_top - 0.34}] [mirror [expr {$xi + 0.135}]] $pmos_top
rect locali [expr {$centre - 0.085}] $pmos_top [expr {$centre + 0.085}] [expr {$height - $tap_y + 0.165}]

# wordline
rect metal1 0 [expr {$wordline_y - 0.115}] $width [expr {$wordline_y + 0.115}]

# storage nodes: access drain to pull-down and pull-up drains
pair locali [expr {$xa + 0.15}] [expr {$access_y - 0.12}] [expr {$xi - 0.135}] [expr {$access_y + 0.12}]
pair locali [expr {$xi - 0.305}] [expr {$nmos_top - 0.1}] [expr {$xi - 0.135}] [expr {$pmos_bottom + 0.1}]

# gate straps between pull-down and pull-up, with a contact pad on the inner side
pair poly [expr {$xi - 0.075}] $nmos_top [expr {$xi + 0.075}] $pmos_bottom
pair poly [expr {$xi + 0.075}] [expr {$cross_high - 0.135}] [expr {$xi + 0.495}] [expr {$cross_high + 0.135}]
set pad_x [expr {$xi + 0.33}]
pair polycont [expr {$pad_x - 0.085}] [expr {$cross_high - 0.085}] [expr {$pad_x + 0.085}] [expr {$cross_high + 0.085}]
pair locali [expr {$pad_x - 0.165}] [expr {$cross_high - 0.085}] [expr {$pad_x + 0.165}] [expr {$cross_high + 0.085}]
pair viali [expr {$pad_x - 0.085}] [expr {$cross_high - 0.085}] [expr {$pad_x + 0.085}] [expr {$cross_high + 0.085}]
pair viali [expr {$xi - 0.305}] [expr {$cross_low - 0.085}] [expr {$xi - 0.135}] [expr {$cross_low + 0.085}]

# cross-coupling, twisted so that each node has a share of both tracks and of metal 2: q climbs
# to metal 2 at its drain and comes down at the far gate pad on the upper track, and qb runs on
# metal 2 along the lower track, then on metal 1 up a jog to its gate pad. They cross where q's
# metal 2 passes over the jog.
set drain_q [expr {$xi - 0.22}]
set drain_qb [mirror $drain_q]
set jog [expr {$centre - 0.1}]
set landing [expr {$centre + 0.45}]
foreach {x y} [list $drain_q $cross_low $drain_qb $cross_low $jog $cross_low $landing $cross_high] {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}
rect metal2 [expr {$drain_q - 0.13}] [expr {$cross_low - 0.16}] [expr {$drain_q + 0.13}] [expr {$cross_high + 0.13}]
rect metal2 [expr {$drain_q - 0.13}] [expr {$cross_high - 0.13}] [expr {$landing + 0.16}] [expr {$cross_high + 0.13}]
rect metal1 [mirror [expr {$pad_x + 0.145}]] [expr {$cross_high - 0.115}] [expr {$landing + 0.16}] [expr {$cross_high + 0.115}]
rect metal2 [expr {$jog - 0.16}] [expr {$cross_low - 0.13}] [expr {$drain_qb + 0.16}] [expr {$cross_low + 0.13}]
rect metal1 [expr {$jog - 0.115}] [expr {$cross_low - 0.115}] [expr {$jog + 0.115}] [expr {$cross_high + 0.115}]
rect metal1 [expr {$pad_x - 0.145}] [expr {$cross_high - 0.115}] [expr {$jog + 0.115}] [expr {$cross_high + 0.115}]

# bitlines: access source up to metal 2
set bitline_x [expr {$xa - 0.235}]
foreach x [list $bitline_x [mirror $bitline_x]] {
    square viali $x $access_y 0.085
    rect metal1 [expr {$x - 0.13}] [expr {$access_y - 0.165}] [expr {$x + 0.13}] [expr {$access_y + 0.165}]
    square via1 $x $access_y 0.13
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# ports in the schematic's order, and the inner nets for probes
label_at bl metal2 $bitline_x [expr {$height / 2.0}]
label_at blb metal2 [mirror $bitline_x] [expr {$height / 2.0}]
label_at wl metal1 $centre $wordline_y
label_at vdda metal1 $centre [expr {$height - $rail / 2.0}]
label_at vss metal1 $centre [expr {$rail / 2.0}]
label_at q locali [expr {$xi - 0.22}] [expr {$nmos_top + 0.1}] 0
label_at qb locali [mirror [expr {$xi - 0.22}]] [expr {$nmos_top + 0.1}] 0

# ARRAY
load array -silent
snap internal
set scale [cif scale out]

# Odd columns are mirrored left to right and odd rows top to bottom, so neighbours share rails,
# taps and the n-well.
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
        set bottom [expr {$row * $height - ($row % 2 ? $well_overhang : 0.0)}]
        select cell xr${row}c${column}
        move to [expr {round($column * $width / $scale)}]i [expr {round($bottom / $scale)}]i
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
    if {$row % 2} {
        set y [expr {($row + 1) * $height - $wordline_y}]
    } else {
        set y [expr {$row * $height + $wordline_y}]
    }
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

foreach {name strap first} [list vss $vss_strap 0 vdda $vdda_strap 1] {
    set x1 [lindex $strap 0]
    set x2 [lindex $strap 1]
    rect metal2 $x1 -$stub $x2 $top
    for {set edge $first} {$edge <= $rows} {incr edge 2} {
        set y [expr {$edge * $height}]
        set low [expr {max(0.0, $y - $rail)}]
        set high [expr {min($top, $y + $rail)}]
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
