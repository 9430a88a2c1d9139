# ----------------------------------------------------------------------------
# column.tcl  Magic layout of the upper column slice
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# W and L in um, gate centre at x y. A gate "h" runs across x and crosses a
# diffusion strip W wide; a gate "v" runs up and crosses W of height.
set devices {
    MPBL0   pfet  1.00  0.15  1.00   11.860  h
    MPBLB0  pfet  1.00  0.15  3.00   11.860  h
    MPEQ0   pfet  0.84  0.15  2.00   11.250  v
    MPBL1   pfet  1.00  0.15  5.00   11.860  h
    MPBLB1  pfet  1.00  0.15  7.00   11.860  h
    MPEQ1   pfet  0.84  0.15  6.00   11.250  v
    MPR0    pfet  1.00  0.15  1.00   10.415  h
    MPRB0   pfet  1.00  0.15  3.00   10.415  h
    MPR1    pfet  1.00  0.15  5.00   10.415  h
    MPRB1   pfet  1.00  0.15  7.00   10.415  h
    MNW0    nfet  1.50  0.15  1.10    8.735  h
    MNWB0   nfet  1.50  0.15  2.90    8.735  h
    MNW1    nfet  1.50  0.15  5.10    8.735  h
    MNWB1   nfet  1.50  0.15  6.90    8.735  h
    MPD     pfet  0.84  0.15  1.91    3.700  v
    MND     nfet  0.42  0.15  1.91    5.330  v
    MPF     pfet  0.84  0.15  2.90    3.700  v
    MPE     pfet  0.84  0.15  3.50    3.700  v
    MPEB    pfet  0.84  0.15  4.50    3.700  v
    MPFB    pfet  0.84  0.15  5.10    3.700  v
    MNF     nfet  2.00  0.15  2.90    6.120  v
    MNE     nfet  2.00  0.15  3.50    6.120  v
    MNEB    nfet  2.00  0.15  4.50    6.120  v
    MNFB    nfet  2.00  0.15  5.10    6.120  v
}

# Diffusion outside the channels: x1 y1 x2 y2. The bridge between the strips
# of a column carries the equaliser.
set diffusion {
    pdiff  0.50  10.055  1.50  12.515
    pdiff  2.50  10.055  3.50  12.515
    pdiff  1.50  10.830  2.50  11.670
    pdiff  4.50  10.055  5.50  12.515
    pdiff  6.50  10.055  7.50  12.515
    pdiff  5.50  10.830  6.50  11.670
    ndiff  0.35   8.375  1.85   9.095
    ndiff  2.15   8.375  3.65   9.095
    ndiff  4.35   8.375  5.85   9.095
    ndiff  6.15   8.375  7.65   9.095
    pdiff  1.55   3.280  2.27   4.120
    pdiff  2.54   3.280  5.46   4.120
    ndiff  1.55   5.120  2.27   5.540
    ndiff  2.54   5.120  3.865  7.120
    ndiff  4.135  5.120  5.46   7.120
}

# Gate poly beyond the channels
set poly {
    0.37  11.785  7.63  11.935
    1.925 10.700  2.075 11.860
    5.925 10.700  6.075 11.860
    0.37  10.340  3.63  10.490
    4.37  10.340  7.63  10.490
    0.22   8.660  3.78   8.810
    4.22   8.660  7.78   8.810
    1.925  8.810  2.075  9.370
    5.925  8.810  6.075  9.370
    1.835  3.150  1.985  5.670
    2.825  3.150  2.975  7.250
    3.425  3.150  3.575  7.250
    4.425  3.150  4.575  7.250
    5.025  3.150  5.175  7.250
    1.50   4.305  1.985  4.575
    3.425  4.770  4.575  4.920
}

# Buses in metal 1, full width: net, y of the centre, height
set buses {
    VSS     0.31   0.48
    VDDP    3.03   0.48
    VSS     7.61   0.48
    VDDP   12.37   0.48
    RSELB1 10.60   0.26
    RSELB0 11.00   0.26
    PCHB   11.86   0.26
}

# Signal tracks in metal 1: net, y, x from, x to
set tracks {
    WBLB   8.12   2.835  7.165
    WBL    8.52   0.835  5.165
    SBLB   9.80   2.835  7.165
    SBL   10.20   0.835  5.165
    D      4.44   0.87   5.25
    WEN    4.845  3.85   7.13
    WEN    2.18   2.93   7.16
    wsel0  0.82   1.84   3.935
    wsel1  0.82   5.84   6.695
}

# Vertical metal 2: net, x, y from, y to, and the y of its own vias. The
# read lines leave the mux between the bitlines and step onto their pins
# under the NMOS contacts.
set feeds {
    BL0     1.00   8.95  top     {}
    BLB0    3.00   8.95  top     {}
    BL1     5.00   8.95  top     {}
    BLB1    7.00   8.95  top     {}
    D       1.00   0     4.44    {4.44}
    SBL     3.00   0     8.51    {}
    SBL     2.50   8.51  10.20   {10.20}
    SBLB    5.00   0     8.51    {}
    SBLB    5.50   8.51  9.80    {9.80}
    WEN     7.00   0     4.845   {2.18 4.845}
    wsel0   2.00   0.82  9.37    {0.82}
    wsel1   6.00   0.82  9.37    {0.82}
    RSELB0  1.47   1.60  11.00   {1.60 11.00}
    RSELB1  4.23   1.60  10.60   {1.60 10.60}
    VDDP    0.50   3.03  12.37   {3.03 12.37}
    VSS     7.50   0.31  7.61    {0.31 7.61}
}

# Contacts: kind, x, y, end of an li run up or down from the cut, "m1" or
# "m2" to go on up with mcon or with mcon and via1 at that end, and the li
# pad along x (h) or y (v). Kinds: diffusion and poly cuts, and taps.
set contacts {
    pdc  1.00  12.37  -      m1  h
    pdc  3.00  12.37  -      m1  h
    pdc  5.00  12.37  -      m1  h
    pdc  7.00  12.37  -      m1  h
    pdc  1.00  11.43  -      m2  h
    pdc  3.00  11.43  -      m2  h
    pdc  5.00  11.43  -      m2  h
    pdc  7.00  11.43  -      m2  h
    pdc  1.00  10.20  -      m1  h
    pdc  3.00  10.20  9.80   m1  h
    pdc  5.00  10.20  -      m1  h
    pdc  7.00  10.20  9.80   m1  h
    ndc  1.00  8.95   -      m2  h
    ndc  3.00  8.95   -      m2  h
    ndc  5.00  8.95   -      m2  h
    ndc  7.00  8.95   -      m2  h
    ndc  1.00  8.52   -      m1  h
    ndc  3.00  8.52   8.12   m1  h
    ndc  5.00  8.52   -      m1  h
    ndc  7.00  8.52   8.12   m1  h
    pc   4.00  11.86  -      m1  v
    pc   2.00  10.355 11.00  m1  h
    pc   6.00  10.355 10.60  m1  h
    pc   2.00  9.37   -      m2  v
    pc   6.00  9.37   -      m2  v
    pdc  1.695 3.70   3.03   -   v
    pdc  2.685 3.70   3.03   -   v
    pdc  4.00  3.70   3.03   -   v
    pdc  5.315 3.70   3.03   -   v
    pdc  2.125 3.70   5.33   -   v
    pdc  3.20  3.70   -      -   v
    pdc  4.80  3.70   -      -   v
    ndc  1.695 5.33   7.61   -   v
    ndc  2.125 5.33   -      -   v
    ndc  2.685 6.12   7.61   -   v
    ndc  5.315 6.12   7.61   -   v
    ndc  3.72  6.12   8.52   m1  v
    ndc  4.28  6.12   8.12   m1  v
    pc   1.50  4.44   -      m1  v
    pc   2.90  4.44   -      -   v
    pc   5.10  4.44   -      m1  v
    pc   4.00  4.845  -      m1  v
    tap  0.70  0.31   -      m1  h
    tap  7.30  0.31   -      m1  h
    ntap 0.70  3.03   -      m1  h
    ntap 7.30  3.03   -      m1  h
    tap  0.70  7.61   -      m1  h
    tap  1.695 7.61   -      m1  h
    tap  2.685 7.61   -      m1  h
    tap  5.315 7.61   -      m1  h
    tap  6.30  7.61   -      m1  h
    tap  7.30  7.61   -      m1  h
    ntap 2.00  12.37  -      m1  h
    ntap 4.00  12.37  -      m1  h
    ntap 6.00  12.37  -      m1  h
}

# Local interconnect beyond the contacts: x1 y1 x2 y2
set wires {
    2.04  4.355 2.985  4.525
    3.215 3.615 3.385  7.34
    4.615 3.615 4.785  7.34
    3.215 7.17  3.805  7.34
    4.195 7.17  4.785  7.34
}

# Taps under the supply buses: type, x1 y1 x2 y2
set taps {
    psubdiff  0.40  0.14  1.00  0.48
    psubdiff  7.00  0.14  7.60  0.48
    nsubdiff  0.40  2.83  1.00  3.23
    nsubdiff  7.00  2.83  7.60  3.23
    psubdiff  0.40  7.41  2.95  7.81
    psubdiff  5.05  7.41  7.60  7.81
    nsubdiff  1.77 12.17  2.23 12.57
    nsubdiff  3.77 12.17  4.23 12.57
    nsubdiff  5.77 12.17  6.23 12.57
}

# The and2b_1 write selects, origin x y; pin cuts A_N, B and X
set cells {
    1.24  0.31
    4.00  0.31
}
set pin_a_n {0.23 1.29}
set pin_b   {1.84 1.87}
set pin_x   {2.535 0.51}

set port_order {BL0 BLB0 BL1 BLB1 PCHB RSELB0 RSELB1 D WEN SBL SBLB VDDP VSS}

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

set width        8.00
set top          12.77
set nwells {
    1.615  4.30
    9.45  12.77
}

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

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    square mcon $x $y 0.085
}

# ----------------------------------------------------------------------------
# Devices and diffusion
# ----------------------------------------------------------------------------

load column_upper

foreach {layer x1 y1 x2 y2} $diffusion {
    rect $layer $x1 $y1 $x2 $y2
}

foreach {name model w l x y gate} $devices {
    set diff [expr {$model eq "pfet" ? "pdiff" : "ndiff"}]
    if {$gate eq "h"} {
        set half_x [expr {$w / 2.0}]
        set half_y [expr {$l / 2.0}]
        set reach_x 0.13
        set reach_y 0
    } else {
        set half_x [expr {$l / 2.0}]
        set half_y [expr {$w / 2.0}]
        set reach_x 0
        set reach_y 0.13
    }
    rect $diff [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect poly [expr {$x - $half_x - $reach_x}] [expr {$y - $half_y - $reach_y}] \
        [expr {$x + $half_x + $reach_x}] [expr {$y + $half_y + $reach_y}]
}

foreach {x1 y1 x2 y2} $poly {
    rect poly $x1 $y1 $x2 $y2
}

foreach {layer x1 y1 x2 y2} $taps {
    rect $layer $x1 $y1 $x2 $y2
}

foreach {bottom top_edge} $nwells {
    rect nwell 0 $bottom $width $top_edge
}

# ----------------------------------------------------------------------------
# Contacts and local wiring
# ----------------------------------------------------------------------------

foreach {kind x y li_end up pad} $contacts {
    switch $kind {
        pc {
            rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
            square pc $x $y 0.085
        }
        tap  {square psubdiffcont $x $y 0.085}
        ntap {square nsubdiffcont $x $y 0.085}
        default {square $kind $x $y 0.085}
    }
    if {$pad eq "v"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    set end $y
    if {$li_end ne "-"} {
        set end $li_end
        set reach [expr {$end > $y ? 0.085 : -0.085}]
        rect li [expr {$x - 0.085}] [expr {$y - $reach}] [expr {$x + 0.085}] [expr {$end + $reach}]
    }
    if {$up eq "m1" || $up eq "m2"} {
        mcon $x $end
    }
    if {$up eq "m2"} {
        via1 $x $end
    }
}

foreach {x1 y1 x2 y2} $wires {
    rect li $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------------

foreach {net y height} $buses {
    set half [expr {$height / 2.0}]
    rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
}

foreach {net y x1 x2} $tracks {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

foreach {net x y1 y2 vias} $feeds {
    if {$y2 eq "top"} {set y2 $top}
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    foreach y $vias {via1 $x $y}
}

# Steps of the read lines onto their pins
rect m2 2.37 8.38 3.13 8.64
rect m2 4.87 8.38 5.63 8.64

# ----------------------------------------------------------------------------
# Write selects
# ----------------------------------------------------------------------------

# The kit cells have no taps of their own, so the wells are tied by the taps
# under the VSS and VDDP buses at both ends of the row.
foreach {x y} $cells {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell sky130_fd_sc_hd__and2b_1 child 0 0
    foreach pin [list $pin_a_n $pin_b $pin_x] {
        lassign $pin pin_x_offset pin_y_offset
        mcon [expr {$x + $pin_x_offset}] [expr {$y + $pin_y_offset}]
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

foreach {net x y1 y2 vias} $feeds {
    if {$y2 eq "top"} {
        set pins($net) [list m2 [expr {$x - 0.13}] [expr {$top - 0.26}] [expr {$x + 0.13}] $top]
    } elseif {$y1 == 0} {
        set pins($net) [list m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.26]
    }
}
foreach {net y height} $buses {
    if {![info exists pins($net)]} {
        set half [expr {$height / 2.0}]
        set pins($net) [list m1 0 [expr {$y - $half}] 0.30 [expr {$y + $half}]]
    }
}

set index 1
foreach pin $port_order {
    lassign $pins($pin) layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $pin c [expr {$layer eq "m1" ? "metal1" : "metal2"}]
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "column_upper: [format %.2f $width] um x [format %.2f $top] um"
save column_upper
gds write column_upper.gds
quit -noprompt
