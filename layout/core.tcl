# ----------------------------------------------------------------------------
# core.tcl  Magic layout of the array over its column slices
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set slices        8
set slice_width   8.00
set sense_height  20.605
set upper_height  12.77
set columns       16
set column_width  4.00

# The array's n-wells reach 0.305 um below its row 0 and the upper slice's
# VDDP well runs to its top edge. The gap keeps them 1.70 um apart, more
# than the 1.27 um of the rules.
set upper_y       [expr {$sense_height + 0.40}]
set upper_top     [expr {$upper_y + $upper_height}]
set array_y       [expr {$upper_top + 2.00}]
set array_bottom  [expr {$array_y - 0.305}]

# Metal 1 buses of the slices, centre y in their own cells
set sense_buses {
    CLR     0.350
    VSS     1.040
    VDDP    6.805
    SAE     20.255
}
set upper_buses {
    VSS     0.31
    VDDP    3.03
    RSELB1  10.60
    RSELB0  11.00
    PCHB    11.86
}

# Wordline straps of the array, y span in its own cell
set wordlines {
    0.27 0.50    2.80 3.03    3.57 3.80    6.10 6.33
    6.87 7.10    9.40 9.63    10.17 10.40  12.70 12.93
    13.47 13.70  16.00 16.23  16.77 17.00  19.30 19.53
    20.07 20.30  22.60 22.83  23.37 23.60  25.90 26.13
}

# Supply straps right of the slices. VSS continues the array's own VSS
# strap, which starts 1.49 um above its row 0; VDDH is the array's strap.
set vss_strap     {64.40 64.66}
set vddp_strap    {65.47 65.73}
set array_vss_y   1.49
set array_vddh    {64.90 65.16 25.30 25.60}

set port_order {WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
                PCHB RSELB0 RSELB1 SAE PCH_HOLD
                D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0
                Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 QB7 QB6 QB5 QB4 QB3 QB2 QB1 QB0
                VDDH VDDP VSS}

set wire_half     0.13
set via_half      0.13

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc vertical {layer x y1 y2} {
    global wire_half
    rect $layer [expr {$x - $wire_half}] $y1 [expr {$x + $wire_half}] $y2
}

proc via1 {x y} {
    global via_half
    rect m1 [expr {$x - $via_half}] [expr {$y - 0.16}] [expr {$x + $via_half}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $via_half}] [expr {$y - 0.16}] [expr {$x + $via_half}] [expr {$y + 0.16}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    global pins
    set pins($name) [list $layer $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# The kit's SRAM library holds a cell named sense_amp on Magic's search path,
# so the parts are read from their own GDS before any is named.
path search .
gds read ../array/array.gds
gds read ../column/column_upper.gds
gds read ../sense_amp/sense_amp.gds

load core
for {set slice 0} {$slice < $slices} {incr slice} {
    set x [expr {$slice * $slice_width}]
    place sense_amp $x 0
    place column_upper $x $upper_y
}
place array 0 $array_y

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

# bitlines, from the top of each upper slice into the array's row 0
for {set column 0} {$column < $columns} {incr column} {
    foreach offset {1.0 3.0} {
        set x [expr {$column * $column_width + $offset}]
        vertical m2 $x [expr {$upper_top - 0.26}] [expr {$array_bottom + 0.15}]
    }
}

# SBL and SBLB across the gap, D and WEN through the sense amplifier's clear
# tracks, from the core's bottom edge to the upper slice
for {set slice 0} {$slice < $slices} {incr slice} {
    set x [expr {$slice * $slice_width}]
    foreach offset {3.0 5.0} {
        vertical m2 [expr {$x + $offset}] [expr {$sense_height - 0.26}] [expr {$upper_y + 0.26}]
    }
    foreach offset {1.0 7.0} {
        vertical m2 [expr {$x + $offset}] 0 [expr {$upper_y + 0.26}]
    }
}

# supplies: the slices' buses out to the straps on the right
set right [expr {$slices * $slice_width}]
lassign $vss_strap vss_left vss_right
lassign $vddp_strap vddp_left vddp_right
set vss_x [expr {($vss_left + $vss_right) / 2.0}]
set vddp_x [expr {($vddp_left + $vddp_right) / 2.0}]
set vss_ys {}
set vddp_ys {}
foreach {bus y} $sense_buses {
    if {$bus eq "VSS"} {lappend vss_ys $y}
    if {$bus eq "VDDP"} {lappend vddp_ys $y}
}
foreach {bus y} $upper_buses {
    if {$bus eq "VSS"} {lappend vss_ys [expr {$upper_y + $y}]}
    if {$bus eq "VDDP"} {lappend vddp_ys [expr {$upper_y + $y}]}
}
foreach y $vss_ys {
    rect m1 $right [expr {$y - 0.24}] [expr {$vss_x + 0.13}] [expr {$y + 0.24}]
    via1 $vss_x $y
}
foreach y $vddp_ys {
    rect m1 $right [expr {$y - 0.24}] [expr {$vddp_x + 0.13}] [expr {$y + 0.24}]
    via1 $vddp_x $y
}
set vss_top [expr {$array_y + $array_vss_y + 0.30}]
rect m2 $vss_left [expr {[lindex $vss_ys 0] - 0.24}] $vss_right $vss_top
rect m2 $vddp_left [expr {[lindex $vddp_ys 0] - 0.24}] $vddp_right \
    [expr {[lindex $vddp_ys end] + 0.24}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

for {set row 0} {$row < 16} {incr row} {
    lassign [lrange $wordlines [expr {2 * $row}] [expr {2 * $row + 1}]] y1 y2
    pin WL$row metal1 -0.145 [expr {$array_y + $y1}] 0.085 [expr {$array_y + $y2}]
}
foreach {bus y} $upper_buses {
    if {$bus in {VSS VDDP}} {continue}
    pin $bus metal1 0 [expr {$upper_y + $y - 0.13}] 0.30 [expr {$upper_y + $y + 0.13}]
}
foreach {bus y} $sense_buses {
    if {$bus in {VSS VDDP}} {continue}
    set name [expr {$bus eq "CLR" ? "PCH_HOLD" : $bus}]
    pin $name metal1 0 [expr {$y - 0.13}] 0.30 [expr {$y + 0.13}]
}
for {set slice 0} {$slice < $slices} {incr slice} {
    set x [expr {$slice * $slice_width}]
    foreach {name offset} {D 1.0 Q 3.0 QB 5.0 WEN 7.0} {
        pin $name$slice metal2 [expr {$x + $offset - 0.13}] 0 [expr {$x + $offset + 0.13}] 0.26
    }
}
lassign $array_vddh x1 x2 y1 y2
pin VDDH metal2 $x1 [expr {$array_y + $y1}] $x2 [expr {$array_y + $y2}]
pin VDDP metal2 $vddp_left [expr {[lindex $vddp_ys 0] - 0.24}] $vddp_right [expr {[lindex $vddp_ys 0] + 0.24}]
pin VSS metal2 $vss_left [expr {[lindex $vss_ys 0] - 0.24}] $vss_right [expr {[lindex $vss_ys 0] + 0.24}]

set index 1
foreach name $port_order {
    lassign $pins($name) layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [select bbox] x1 y1 x2 y2
puts "core: [format %.2f [magic::i2u [expr {$x2 - $x1}]]] um x\
      [format %.2f [magic::i2u [expr {$y2 - $y1}]]] um"
save core
gds write core.gds
quit -noprompt
