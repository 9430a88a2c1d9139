# ----------------------------------------------------------------------------
# array.tcl  Magic layout of the 16 x 16 bitcell array
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set columns       16
set rows          16
set cell_width    4.00
set cell_height   1.65

# Within a cell, from its bitline edge
set bitlines      {BL 1.0 BLB 3.0}
set bitline_half  0.13
set wl_strap      {0.27 0.50}
set vddh_rail     0.96
set vss_rail      1.65
set rail_half     0.13

# Supply straps right of the array, x from its right edge
set vss_strap     0.53
set vddh_strap    1.03

set port_order {}
for {set c 0} {$c < $columns} {incr c} {lappend port_order BL$c BLB$c}
for {set r 0} {$r < $rows} {incr r} {lappend port_order WL$r}
lappend port_order VDDH VSS

# ----------------------------------------------------------------------------
# Bitcell devices
# ----------------------------------------------------------------------------

# Gates as drawn, x1 y1 x2 y2 in um. W runs along x and L along y.
set devices {
    MAQ     nfet     0.735  0.18  1.155  0.33
    MAQB    nfet     2.845  0.18  3.265  0.33
    MNQ     nfet     0.315  0.67  1.155  0.82
    MNQB    nfet     2.845  1.10  3.685  1.25
    MPQ     pfethvt  1.79   0.67  2.21   0.82
    MPQB    pfethvt  1.79   1.10  2.21   1.25
}

# ----------------------------------------------------------------------------
# Bitcell shapes
# ----------------------------------------------------------------------------

# Layer, net, x1 y1 x2 y2 in um, in paint order. The bottom edge carries the
# bitline contacts and the n-tap, the top edge the ground rail and the p-tap.
# Shapes on an edge are drawn whole, so that a row and its mirror draw them
# alike. The p-tap is the exception: it stops at the top edge, because a
# whole one would carry its p-implant into the mirror's n-diffusion.
set shapes {
    nwell         VDDH   1.58   -0.305  2.42   1.955

    ndiff         BL     0.735  -0.145  1.155  0.405
    ndiff         VSS    0.315   0.405  1.155  1.335
    psubdiff      VSS    0.315   1.335  1.155  1.65
    ndiff         BLB    2.845  -0.145  3.265  0.405
    ndiff         VSS    2.845   0.405  3.685  1.515
    pdiff         VDDH   1.79    0.405  2.21   1.515
    nsubdiff      VDDH   1.79   -0.125  2.21   0.125

    poly          WL    -0.165   0.12   0.165  0.39
    poly          WL     0.00    0.18   4.00   0.33
    poly          qb     0.185   0.67   2.705  0.82
    poly          qb     2.375   0.61   2.705  0.88
    poly          q      1.30    1.10   3.815  1.25
    poly          q      1.30    1.04   1.63   1.31

    li            WL    -0.085   0.09   0.085  0.47
    li            BL     0.915  -0.165  1.085  0.165
    li            BLB    2.915  -0.165  3.085  0.165
    li            VDDH   1.915  -0.165  2.085  0.165
    li            q      0.835   0.445  2.165  0.615
    li            q      1.38    0.445  1.55   1.34
    li            qb     1.835   1.305  2.625  1.475
    li            qb     2.455   0.58   2.625  1.475
    li            qb     2.455   0.66   3.165  0.83
    li            VDDH   1.835   0.875  2.165  1.045
    li            VSS    0.915   0.795  1.085  1.815
    li            VSS    0.57    1.395  1.085  1.905
    li            VSS    2.915   1.225  3.085  1.735

    polycont      WL    -0.085   0.17   0.085  0.34
    polycont      qb     2.455   0.66   2.625  0.83
    polycont      q      1.38    1.09   1.55   1.26
    ndiffc        BL     0.915  -0.085  1.085  0.085
    ndiffc        BLB    2.915  -0.085  3.085  0.085
    ndiffc        q      0.915   0.445  1.085  0.615
    ndiffc        VSS    0.915   0.875  1.085  1.045
    ndiffc        qb     2.915   0.66   3.085  0.83
    ndiffc        VSS    2.915   1.305  3.085  1.475
    pdiffc        q      1.915   0.445  2.085  0.615
    pdiffc        VDDH   1.915   0.875  2.085  1.045
    pdiffc        qb     1.915   1.305  2.085  1.475
    nsubdiffcont  VDDH   1.915  -0.085  2.085  0.085
    psubdiffcont  VSS    0.65    1.395  0.82   1.565

    mcon          WL    -0.085   0.30   0.085  0.47
    mcon          BL     0.915  -0.085  1.085  0.085
    mcon          BLB    2.915  -0.085  3.085  0.085
    mcon          VDDH   1.915  -0.085  2.085  0.085
    mcon          VDDH   1.915   0.875  2.085  1.045
    mcon          VSS    0.915   1.565  1.085  1.735
    mcon          VSS    2.915   1.565  3.085  1.735

    m1            WL    -0.145   0.27   4.00   0.50
    m1            VDDH   0.00    0.83   4.00   1.09
    m1            VSS    0.00    1.52   4.00   1.78
    m1            BL     0.84   -0.13   1.16   0.13
    m1            BLB    2.84   -0.13   3.16   0.13
    m1            VDDH   1.84   -0.13   2.16   0.13

    via1          BL     0.87   -0.13   1.13   0.13
    via1          BLB    2.87   -0.13   3.13   0.13
    via1          VDDH   1.87   -0.13   2.13   0.13
    via1          VDDH   1.87    0.83   2.13   1.09

    m2            BL     0.87   -0.16   1.13   1.65
    m2            BLB    2.87   -0.16   3.13   1.65
    m2            VDDH   1.87   -0.16   2.13   1.12
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

snap internal

# Start from empty cells, since load would read back an earlier run's layout
foreach name {array_bitcell array} {file delete -force $name.mag}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A cell's y in the array. Odd rows are mirrored about their upper edge.
proc row_y {row y} {
    global cell_height
    if {$row % 2 == 0} {return [expr {$row * $cell_height + $y}]}
    return [expr {($row + 1) * $cell_height - $y}]
}

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

load array_bitcell
foreach {layer net x1 y1 x2 y2} $shapes {
    rect $layer $x1 $y1 $x2 $y2
}
foreach {name type x1 y1 x2 y2} $devices {
    rect $type $x1 $y1 $x2 $y2
}
save array_bitcell

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

# Pairs of rows share the ground edge, and neighbouring pairs the bitline edge
load array
for {set r 0} {$r < $rows} {incr r} {
    set y [um [row_y $r 0]]
    for {set c 0} {$c < $columns} {incr c} {
        set x [um [expr {$c * $cell_width}]]
        box values $x $y $x $y
        if {$r % 2 == 0} {
            getcell array_bitcell child 0 0
        } else {
            getcell array_bitcell v child 0 0
        }
    }
}

set right   [expr {$columns * $cell_width}]
set top     [expr {$rows * $cell_height}]
set vss_x   [expr {$right + $vss_strap}]
set vddh_x  [expr {$right + $vddh_strap}]

# ----------------------------------------------------------------------------
# Edge tap
# ----------------------------------------------------------------------------

set vss_rails {}
for {set r 1} {$r < $rows} {incr r 2} {lappend vss_rails [row_y $r $vss_rail]}

# The column n-wells fence the substrate into vertical strips. The strip
# right of the last column holds no bitcell p-tap, so it gets its own.
rect psubdiff [expr {$vss_x - 0.21}] 0 [expr {$vss_x + 0.21}] $top
rect li [expr {$vss_x - 0.085}] 0.04 [expr {$vss_x + 0.085}] [expr {$top - 0.04}]
foreach y $vss_rails {
    foreach layer {psubdiffcont mcon} {
        rect $layer [expr {$vss_x - 0.085}] [expr {$y - 0.085}] [expr {$vss_x + 0.085}] [expr {$y + 0.085}]
    }
}

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------

set vddh_rails {}
for {set r 0} {$r < $rows} {incr r} {lappend vddh_rails [row_y $r $vddh_rail]}

foreach {x rails} [list $vss_x $vss_rails $vddh_x $vddh_rails] {
    foreach y $rails {
        rect m1 $right [expr {$y - $rail_half}] [expr {$x + 0.16}] [expr {$y + $rail_half}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set low  [expr {[lindex $rails 0] - 0.16}]
    set high [expr {[lindex $rails end] + 0.16}]
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    set strap_top($x) $high
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Bitlines run down to the lowest edge of the array, the n-well round the
# bottom n-taps.
set bottom -0.305
for {set c 0} {$c < $columns} {incr c} {
    foreach {net x} $bitlines {
        set x1 [expr {$c * $cell_width + $x - $bitline_half}]
        set x2 [expr {$c * $cell_width + $x + $bitline_half}]
        rect m2 $x1 $bottom $x2 0
        set pins($net$c) [list metal2 $x1 $bottom $x2 -0.16]
    }
}

for {set r 0} {$r < $rows} {incr r} {
    set y1 [row_y $r [lindex $wl_strap 0]]
    set y2 [row_y $r [lindex $wl_strap 1]]
    set pins(WL$r) [list metal1 -0.145 [expr {min($y1, $y2)}] 0.085 [expr {max($y1, $y2)}]]
}

set pins(VSS)  [list metal2 [expr {$vss_x - 0.13}] [expr {$strap_top($vss_x) - 0.30}] \
                    [expr {$vss_x + 0.13}] $strap_top($vss_x)]
set pins(VDDH) [list metal2 [expr {$vddh_x - 0.13}] [expr {$strap_top($vddh_x) - 0.30}] \
                    [expr {$vddh_x + 0.13}] $strap_top($vddh_x)]

set index 1
foreach pin $port_order {
    lassign $pins($pin) layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $pin c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

save array
select top cell
set values {}
foreach value [select bbox] {lappend values [format %.3f [magic::i2u $value]]}
select clear
puts "array: bounding box $values um, cell [format %.2f $cell_width] x [format %.2f $cell_height] um"
gds write array.gds
quit -noprompt
