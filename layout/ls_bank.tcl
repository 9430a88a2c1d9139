# ----------------------------------------------------------------------------
# ls_bank.tcl  Magic layout of the drawn shifter bank
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# W and L in um. A device of several fingers is drawn as that many devices of
# W/fingers side by side. The nets are drain, gate and source, drawn left to
# right.
set devices {
    ls_up {
        MPP    pfet_01v8_lvt   0.42  2.00  1    pdb   PD    VDDL
        MPA1   pfet_01v8_lvt   1.00  0.35  1    d1    IN    VDDL
        MPA2   pfet_01v8_lvt   0.42  0.35  1    d1    pdb   VDDL
        MPD2   pfet_01v8_lvt   3.00  1.10  1    d2    d1    VDDL
        MNP    nfet_01v8_lvt   0.42  0.35  1    pdb   PD    VSS
        MNA1   nfet_01v8_lvt   2.00  0.35  1    d1    IN    na
        MNA2   nfet_01v8_lvt   2.00  0.35  1    na    pdb   VSS
        MND2   nfet_01v8_lvt   1.00  0.35  1    d2    d1    VSS
        MN1    nfet_01v8_lvt   3.00  0.15  1    y     d2    x
        MN2    nfet_01v8_lvt   3.00  0.15  1    a     d1    VSS
        MN3    nfet_01v8       1.00  0.15  1    x     ob    VSS
        MNI1   nfet_01v8       0.42  0.15  1    ab    a     VSS
        MNI2   nfet_01v8       0.84  0.15  1    c     ab    VSS
        MNO1   nfet_01v8       0.42  0.15  1    ob    a     VSS
        MNO2   nfet_01v8       0.42  0.15  1    ob    c     VSS
        MNO3   nfet_01v8       1.00  0.15  1    OUT   ob    VSS
        MP1    pfet_01v8_hvt   0.50  0.15  1    y     y     VDDH
        MP2    pfet_01v8_hvt   2.00  0.15  4    a     y     VDDH
        MD     pfet_01v8       0.42  0.50  1    y     y     a
        MPY    pfet_01v8_hvt   0.42  3.00  1    y     a     VDDH
        MK     pfet_01v8       0.42  3.00  1    a     ab    VDDH
        MPI1   pfet_01v8_hvt   1.26  0.15  1    ab    a     VDDH
        MPI2   pfet_01v8_hvt   0.84  0.15  1    c     ab    VDDH
        MPO1   pfet_01v8_hvt   1.68  0.15  1    o1    c     VDDH
        MPO2   pfet_01v8_hvt   1.68  0.15  1    ob    a     o1
        MPO3   pfet_01v8_hvt   2.00  0.15  1    OUT   ob    VDDH
    }
    ls_down {
        MP1    pfet_01v8_lvt   1.00  0.35  1    n1    IN    VDDL
        MP2    pfet_01v8_lvt   2.00  1.25  1    OUT   n1    VDDL
        MN1    nfet_01v8_lvt   0.50  0.35  1    n1    IN    VSS
        MN2    nfet_01v8_lvt   1.00  0.35  1    OUT   n1    VSS
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom: VDDL PMOS, VDDL NMOS, VSS rail and p-tap guard, VDDH
# NMOS, VDDH PMOS. @X puts the next device's diffusion edge at X, +G sets the
# gap before the next device, A=B centres A on B of another row. {I O} is a
# mirror: the fingers of O split about those of I, drains towards the centre,
# with a dummy at each end.
#
# The @ positions and the feed columns below keep the metal 2 and local
# interconnect stubs of facing rows apart at the present sizes. After a resize,
# a spacing error of m2 or li in a channel means a column has to move.
set rows {
    ls_up {
        low_p   {@1.2 MPP MPA2 MPA1 MPD2}
        low_n   {@11.7 MND2 MNA1 MNA2 MNP}
        high_p  {@0.6 MD +1.0 {MP1 MP2} MPY +1.0 MK +1.0 MPI1 MPI2 MPO1 MPO2 MPO3}
        high_n  {@9.33 MN2 +1.3 MN1 +1.0 MN3 MNI1=MPI1 MNI2=MPI2 MNO2=MPO1 MNO1=MPO2 MNO3=MPO3}
    }
    ls_down {
        low_p   {@1.5 MP1 MP2}
        low_n   {@5.0 MN1 MN2}
    }
}

# Routing tracks of each channel, from the bottom up
set tracks {
    ls_up {
        low   {IN PD pdb d1 na d2}
        high  {d2 d1 x OUT ob c ab a y o1}
    }
    ls_down {
        low   {IN n1 OUT}
    }
}

# Vertical metal 2 between channels and to the pins: net, x, from, to. A feed
# at x "end" runs past the right end of the slice's rows.
set feeds {
    ls_up {
        IN    7.14  bottom  low
        d2    10.46 low     high
        d1    10.96 low     high
        OUT   end   high    top
    }
    ls_down {
        IN    0.6   top     low
        OUT   1.1   low     bottom
    }
}

# The two balancing inverters drive wires of equal length
set balanced {ls_up {ab c}}

# Slice, input pin, output pin, from the left
set slices {
    ls_up    CLK      CLK_H
    ls_up    WE       WE_H
    ls_up    A4       A4_H
    ls_up    A3       A3_H
    ls_up    A2       A2_H
    ls_up    A1       A1_H
    ls_up    A0       A0_H
    ls_down  DOUT0_H  DOUT0
}

set port_order {CLK WE A4 A3 A2 A1 A0 PD CLK_H WE_H A4_H A3_H A2_H A1_H A0_H
                DOUT0_H DOUT0 VDDL VDDH VSS}

set left_margin  1.0
set pd_feed_x    0.5

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

set track_pitch   0.50
set track_width   0.26
set rail_height   0.48
set pad_half      0.115
set via_half      0.13
set stub_half     0.13
set li_half       0.085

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

proc bbox_of {layer} {
    select clear
    box values -20000 -20000 20000 20000
    select area $layer
    set values {}
    foreach value [select bbox] {lappend values [magic::i2u $value]}
    select clear
    return $values
}

# One finger in a cell of its own, drawn by the kit's procedure. Its pads and
# gate contact are read back from the drawn cell.
proc finger_cell {model w l contact} {
    global cells
    set name [string map {. p} [format "ls_bank_%s_w%.2f_l%.2f_%s" $model $w $l $contact]]
    if {[info exists cells($name)]} {return $name}

    load $name
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 viasrc 100 viadrn 100 \
             viagate [expr {$contact eq "tie" ? 100 : 0}] \
             topc [expr {$contact ne "bottom"}] \
             botc [expr {$contact eq "bottom"}]]]
    sky130::sky130_fd_pr__${model}_draw $params

    set diff_contact [expr {[string index $model 0] eq "p" ? "pdc" : "ndc"}]
    lassign [bbox_of $diff_contact] cx1 cy1 cx2 cy2
    lassign [bbox_of pc] gx1 gy1 gx2 gy2
    set pad [expr {($cx2 - $cx1) / 2.0 - 0.085}]
    set cells($name) [dict create pad $pad \
        bottom [expr {$cy1 - 0.06}] top [expr {$cy2 + 0.06}] \
        gate [expr {($gy1 + $gy2) / 2.0}]]
    return $name
}

# ----------------------------------------------------------------------------
# Vertical levels
# ----------------------------------------------------------------------------

proc widest {row} {
    global devices rows
    set widest 0.42
    foreach {cell cell_rows} $rows {
        if {![dict exists $cell_rows $row]} {continue}
        foreach item [dict get $cell_rows $row] {
            foreach name [regsub -all {[@+=].*} $item {}] {
                if {$name eq ""} {continue}
                set index [lsearch -exact [dict get $devices $cell] $name]
                set fingers [lindex [dict get $devices $cell] [expr {$index + 4}]]
                set w [lindex [dict get $devices $cell] [expr {$index + 2}]]
                set widest [expr {max($widest, $w / $fingers)}]
            }
        }
    }
    return $widest
}

proc channel_size {channel} {
    global tracks
    set size 0
    foreach {cell cell_tracks} $tracks {
        if {[dict exists $cell_tracks $channel]} {
            set size [expr {max($size, [llength [dict get $cell_tracks $channel]])}]
        }
    }
    return $size
}

set level(vddl_rail)    0.50
set level(low_p_bottom) [expr {$level(vddl_rail) + $rail_height + 0.55}]
set level(low_p_top)    [expr {$level(low_p_bottom) + [widest low_p]}]
set level(low)          [expr {$level(low_p_top) + 0.80}]
set level(low_n_bottom) [expr {$level(low) + ([channel_size low] - 1) * $track_pitch + 0.75}]
set level(low_n_top)    [expr {$level(low_n_bottom) + [widest low_n]}]
set level(vss_rail)     [expr {$level(low_n_top) + 0.50}]
set level(high_n_top)   [expr {$level(vss_rail) + $rail_height + 0.55 + [widest high_n]}]
set level(high)         [expr {$level(high_n_top) + 0.80}]
set level(high_p_bottom) [expr {$level(high) + ([channel_size high] - 1) * $track_pitch + 0.60}]
set level(high_p_top)   [expr {$level(high_p_bottom) + [widest high_p]}]
set level(vddh_rail)    [expr {$level(high_p_top) + 0.60}]
set level(ring)         [expr {$level(vddh_rail) + $rail_height + 0.75}]
set level(top)          [expr {$level(ring) + 0.90}]

# Row: rail net, rail edge facing the row, channel, gate contact, aligned edge
set row_info [dict create \
    low_p  [list VDDL [expr {$level(vddl_rail) + $rail_height}] low  top    top    $level(low_p_top)] \
    low_n  [list VSS  $level(vss_rail)                           low  bottom bottom $level(low_n_bottom)] \
    high_n [list VSS  [expr {$level(vss_rail) + $rail_height}]   high top    top    $level(high_n_top)] \
    high_p [list VDDH $level(vddh_rail)                          high bottom bottom $level(high_p_bottom)]]

# ----------------------------------------------------------------------------
# Terminals and tracks
# ----------------------------------------------------------------------------

proc track_y {cell channel net} {
    global tracks level track_pitch
    set index [lsearch -exact [dict get $tracks $cell $channel] $net]
    if {$index < 0} {error "no track for $net in the $channel channel of $cell"}
    return [expr {$level($channel) + $index * $track_pitch}]
}

proc reach {key x} {
    global extent
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

proc track_key {slice cell channel net} {
    if {$net eq "PD"} {return [list bank $cell $channel $net]}
    return [list $slice $cell $channel $net]
}

proc via1 {x y} {
    global via_half
    rect m1 [expr {$x - $via_half}] [expr {$y - 0.16}] [expr {$x + $via_half}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $via_half}] [expr {$y - 0.16}] [expr {$x + $via_half}] [expr {$y + 0.16}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# A drain or source pad: to the rail in metal 1, or to its track in metal 2
proc pad {slice cell row x bottom top net} {
    global row_info pad_half stub_half
    lassign [dict get $row_info $row] rail rail_edge channel
    if {$net eq $rail} {
        rect m1 [expr {$x - $pad_half}] $rail_edge [expr {$x + $pad_half}] \
            [expr {$rail_edge > $top ? $bottom : $top}]
        return
    }
    set track [track_y $cell $channel $net]
    set end [expr {$track > $top ? $top - 0.2 : $bottom + 0.2}]
    via1 $x $end
    via1 $x $track
    rect m2 [expr {$x - $stub_half}] $end [expr {$x + $stub_half}] $track
    reach [track_key $slice $cell $channel $net] $x
}

# A gate: from its contact to its track in local interconnect
proc gate {slice cell row x y net} {
    global row_info li_half
    lassign [dict get $row_info $row] rail rail_edge channel
    set track [track_y $cell $channel $net]
    set reach [expr {$track > $y ? $track + 0.165 : $track - 0.165}]
    rect li [expr {$x - $li_half}] $y [expr {$x + $li_half}] $reach
    rect mcon [expr {$x - $li_half}] [expr {$track - 0.085}] [expr {$x + $li_half}] [expr {$track + 0.085}]
    reach [track_key $slice $cell $channel $net] $x
}

# ----------------------------------------------------------------------------
# Devices in place
# ----------------------------------------------------------------------------

proc place_finger {slice cell row x model w l nets} {
    global cells row_info level
    lassign [dict get $row_info $row] rail rail_edge channel contact align edge
    set tie [expr {[lindex $nets 1] eq $rail}]
    set name [finger_cell $model $w $l [expr {$tie ? "tie" : $contact}]]
    set info $cells($name)
    set origin_y [expr {$edge - [dict get $info $align]}]
    load ls_bank
    box values [um $x] [um $origin_y] [um $x] [um $origin_y]
    getcell $name child 0 0

    set pad [dict get $info pad]
    set bottom [expr {$origin_y + [dict get $info bottom]}]
    set top [expr {$origin_y + [dict get $info top]}]
    if {$tie} {
        # Every terminal of a dummy is on the rail, so LVS drops it.
        set far [expr {$rail_edge > $top ? $bottom : $top}]
        rect m1 [expr {$x - $pad - 0.115}] $far [expr {$x + $pad + 0.115}] $rail_edge
        return
    }
    lassign $nets drain gate_net source
    pad $slice $cell $row [expr {$x - $pad}] $bottom $top $drain
    pad $slice $cell $row [expr {$x + $pad}] $bottom $top $source
    gate $slice $cell $row $x [expr {$origin_y + [dict get $info gate]}] $gate_net
}

proc device_of {cell name} {
    global devices
    set list [dict get $devices $cell]
    set index [lsearch -exact $list $name]
    if {$index < 0 || $index % 8 != 0} {error "no device $name in $cell"}
    return [lrange $list [expr {$index + 1}] [expr {$index + 7}]]
}

# Half the diffusion width of one finger
proc finger_half {model w l} {
    return [expr {$l / 2.0 + 0.29}]
}

# Fingers of a row item, each as {model w l nets}
proc fingers_of {cell item} {
    if {[llength $item] == 2} {
        lassign $item inner outer
        lassign [device_of $cell $inner] model_i w_i l_i n_i drain_i gate_i source_i
        lassign [device_of $cell $outer] model_o w_o l_o n_o drain_o gate_o source_o
        if {$n_o % 2} {error "$outer needs an even number of fingers"}
        set w_i [expr {$w_i / $n_i}]
        set w_o [expr {$w_o / $n_o}]
        if {abs($w_i - $w_o) > 1e-6} {error "$inner and $outer need fingers of one width"}
        set dummy [list $model_o $w_o $l_o [list $source_o $source_o $source_o]]
        set result [list $dummy]
        for {set k 0} {$k < $n_o / 2} {incr k} {
            lappend result [list $model_o $w_o $l_o [list $source_o $gate_o $drain_o]]
        }
        for {set k 0} {$k < $n_i} {incr k} {
            lappend result [list $model_i $w_i $l_i [list $drain_i $gate_i $source_i]]
        }
        for {set k 0} {$k < $n_o / 2} {incr k} {
            lappend result [list $model_o $w_o $l_o [list $drain_o $gate_o $source_o]]
        }
        lappend result $dummy
        return $result
    }
    lassign [device_of $cell $item] model w l fingers drain gate source
    set result {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend result [list $model [expr {$w / $fingers}] $l [list $drain $gate $source]]
    }
    return $result
}

proc place_row {slice cell row items origin_x} {
    global centre
    set edge 0
    set gap 0.6
    foreach item $items {
        if {[string index $item 0] eq "@"} {
            set edge [string range $item 1 end]
            set gap 0
            continue
        }
        if {[string index $item 0] eq "+"} {
            set gap [string range $item 1 end]
            continue
        }
        set anchor ""
        if {[string first = $item] > 0} {lassign [split $item =] item anchor}
        set fingers [fingers_of $cell $item]
        if {$anchor ne ""} {
            lassign [lindex $fingers 0] model w l
            set edge [expr {$centre($slice,$anchor) - [finger_half $model $w $l]}]
            set gap 0
        }
        set first 1
        foreach finger $fingers {
            lassign $finger model w l nets
            set half [finger_half $model $w $l]
            set x [expr {$edge + $gap + $half}]
            if {$first} {set centre($slice,$item) $x}
            place_finger $slice $cell $row [expr {$origin_x + $x}] $model $w $l $nets
            set edge [expr {$x + $half}]
            set gap 0.6
            set first 0
        }
        if {[llength $item] == 2} {
            set centre($slice,$item) [expr {($centre($slice,$item) + $x) / 2.0}]
        }
    }
    return $edge
}

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

load ls_bank
set origin_x $left_margin
set slice 0
foreach {cell input output} $slices {
    set cell_rows [dict get $rows $cell]
    set right 0
    foreach row {low_p low_n high_p high_n} {
        if {[dict exists $cell_rows $row]} {
            set edge [place_row $slice $cell $row [dict get $cell_rows $row] $origin_x]
            set right [expr {max($right, $edge)}]
        }
    }

    load ls_bank
    set rows_right $right
    foreach {net x from to} [dict get $feeds $cell] {
        if {$x eq "end"} {set x [expr {$rows_right + 0.6}]}
        set right [expr {max($right, $x)}]
        set x [expr {$origin_x + $x}]
        set ends {}
        foreach end [list $from $to] {
            if {$end eq "bottom"} {
                lappend ends 0
            } elseif {$end eq "top"} {
                lappend ends $level(top)
            } else {
                set y [track_y $cell $end $net]
                via1 $x $y
                reach [track_key $slice $cell $end $net] $x
                lappend ends $y
            }
        }
        rect m2 [expr {$x - $stub_half}] [lindex $ends 0] [expr {$x + $stub_half}] [lindex $ends 1]
        foreach end [list $from $to] y $ends {
            if {$end ne "bottom" && $end ne "top"} {continue}
            set pin [expr {$net eq "IN" ? $input : $output}]
            set pin_y [expr {$end eq "bottom" ? 0 : $level(top) - 2 * $stub_half}]
            set pins($pin) [list $x $pin_y]
        }
    }
    if {[dict exists $balanced $cell]} {
        set balance_keys {}
        set longest 0
        foreach net [dict get $balanced $cell] {
            set key [list $slice $cell high $net]
            lassign $extent($key) low high
            set longest [expr {max($longest, $high - $low)}]
            lappend balance_keys $key
        }
        foreach key $balance_keys {
            lassign $extent($key) low high
            set extent($key) [list $low [expr {$low + $longest}]]
        }
    }
    set origin_x [expr {$origin_x + $right + 0.6}]
    incr slice
}
set bank_width $origin_x

# power-down request, shared by every up-shifter
set pd_key [list bank ls_up low PD]
set pd_y [track_y ls_up low PD]
via1 $pd_feed_x $pd_y
reach $pd_key $pd_feed_x
rect m2 [expr {$pd_feed_x - $stub_half}] 0 [expr {$pd_feed_x + $stub_half}] $pd_y
set pins(PD) [list $pd_feed_x 0]

# tracks
foreach key [array names extent] {
    lassign $key slice cell channel net
    lassign $extent($key) low high
    set y [track_y $cell $channel $net]
    set half [expr {$track_width / 2.0}]
    rect m1 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Rails, taps and wells
# ----------------------------------------------------------------------------

# A tap strip under a rail, inset from the ends of the bank by margin
proc rail {y tap tap_contact margin} {
    global bank_width rail_height
    set middle [expr {$y + $rail_height / 2.0}]
    set right [expr {$bank_width - $margin}]
    rect $tap $margin [expr {$middle - 0.205}] $right [expr {$middle + 0.205}]
    rect li [expr {$margin + 0.04}] [expr {$middle - 0.085}] [expr {$right - 0.04}] [expr {$middle + 0.085}]
    rect m1 0 $y $bank_width [expr {$y + $rail_height}]
    rect $tap_contact [expr {$margin + 0.12}] [expr {$middle - 0.085}] [expr {$right - 0.12}] [expr {$middle + 0.085}]
    rect mcon [expr {$margin + 0.20}] [expr {$middle - 0.085}] [expr {$right - 0.20}] [expr {$middle + 0.085}]
}

rail $level(vddl_rail) nsubdiff nsubdiffcont 0.30
rail $level(vss_rail)  psubdiff psubdiffcont 0.10
rail $level(vddh_rail) nsubdiff nsubdiffcont 1.10

rect nwell 0 0.20 $bank_width [expr {$level(low_p_top) + 0.60}]
rect nwell 0.80 [expr {$level(high_p_bottom) - 0.60}] [expr {$bank_width - 0.80}] \
    [expr {$level(vddh_rail) + $rail_height + 0.30}]

# p-tap guard ring round the VDDH well, closed by the tap under the VSS rail
set ring_bottom [expr {$level(vss_rail) + $rail_height / 2.0}]
set ring_top    [expr {$level(ring) + 0.41}]
foreach left [list 0.10 [expr {$bank_width - 0.51}]] {
    set right [expr {$left + 0.41}]
    rect psubdiff $left $ring_bottom $right $ring_top
    rect li [expr {$left + 0.12}] $ring_bottom [expr {$right - 0.12}] $ring_top
    rect psubdiffcont [expr {$left + 0.12}] [expr {$ring_bottom + 0.45}] \
        [expr {$right - 0.12}] [expr {$level(ring) - 0.30}]
}
rect psubdiff 0.10 $level(ring) [expr {$bank_width - 0.10}] $ring_top
rect li 0.22 [expr {$level(ring) + 0.12}] [expr {$bank_width - 0.22}] [expr {$ring_top - 0.12}]
rect psubdiffcont 0.70 [expr {$level(ring) + 0.12}] [expr {$bank_width - 0.70}] [expr {$ring_top - 0.12}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set pins(VDDL) [list 0.05 $level(vddl_rail) m1]
set pins(VSS)  [list 0.05 $level(vss_rail) m1]
set pins(VDDH) [list 0.05 $level(vddh_rail) m1]

set index 1
foreach pin $port_order {
    lassign $pins($pin) x y layer
    if {$layer eq "m1"} {
        box values [um $x] [um $y] [um [expr {$x + 0.5}]] [um [expr {$y + $rail_height}]]
        label $pin c metal1
    } else {
        box values [um [expr {$x - $stub_half}]] [um $y] [um [expr {$x + $stub_half}]] \
            [um [expr {$y + 2 * $stub_half}]]
        label $pin c metal2
    }
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

puts "ls_bank: [format %.2f $bank_width] um x [format %.2f $level(top)] um"
foreach name [concat [array names cells] ls_bank] {
    load $name
    save $name
}
load ls_bank
gds write ls_bank.gds
quit -noprompt
