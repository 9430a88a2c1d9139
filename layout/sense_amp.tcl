# ----------------------------------------------------------------------------
# sense_amp.tcl  Magic layout of the column sense amplifier
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# W and L in um, W over all fingers. The dummies are not in the schematic.
set devices {
    MPD1    pfet  0.42  0.50  1   dly1  SAE   VDDP
    MND1    nfet  0.42  0.50  1   dly1  SAE   VSS
    MPD2    pfet  0.42  0.50  1   dly2  dly1  VDDP
    MND2    nfet  0.42  0.50  1   dly2  dly1  VSS
    MPA1    pfet  0.42  0.15  1   senb  SAE   VDDP
    MPA2    pfet  0.42  0.15  1   senb  dly2  VDDP
    MNA1    nfet  0.84  0.15  1   senb  SAE   nand
    MNA2    nfet  0.84  0.15  1   nand  dly2  VSS
    MPS     pfet  1.50  0.15  2   sen   senb  VDDP
    MNS     nfet  0.84  0.15  2   sen   senb  VSS
    MPO1    pfet  0.84  0.15  1   nor   SAE   VDDP
    MPO2    pfet  0.84  0.15  1   isob  dly2  nor
    MNO1    nfet  0.42  0.15  1   isob  SAE   VSS
    MNO2    nfet  0.42  0.15  1   isob  dly2  VSS
    MPI     pfet  1.00  0.15  1   iso   isob  VDDP
    MNI     nfet  0.50  0.15  1   iso   isob  VSS
    MPISO   pfet  1.00  0.15  1   sa    iso   SBL
    MPISOB  pfet  1.00  0.15  1   sab   iso   SBLB
    MPL     pfet  1.00  0.30  2   sa    sab   VDDP
    MPLB    pfet  1.00  0.30  2   sab   sa    VDDP
    MNL     nfet  2.00  0.30  2   sa    sab   tail
    MNLB    nfet  2.00  0.30  2   sab   sa    tail
    MNT     nfet  2.00  0.15  2   tail  sen   VSS
    MPB     pfet  0.42  0.15  1   san   sa    VDDP
    MNB     nfet  0.84  0.15  1   san   sa    VSS
    MPBB    pfet  0.42  0.15  1   sabn  sab   VDDP
    MNBB    nfet  0.84  0.15  1   sabn  sab   VSS
    MNSET   nfet  1.00  0.15  1   mb    sabn  xset
    MNSETE  nfet  1.00  0.15  1   xset  sen   VSS
    MNRST   nfet  1.00  0.15  1   m     san   xrst
    MNRSTE  nfet  1.00  0.15  1   xrst  sen   VSS
    MPK     pfet  0.42  0.30  1   m     mb    VDDP
    MNK     nfet  0.42  0.15  1   m     mb    VSS
    MPKB    pfet  0.42  0.30  1   mb    m     VDDP
    MNKB    nfet  0.42  0.15  1   mb    m     VSS
    MPQ     pfet  1.00  0.15  1   Q     mb    VDDP
    MNQ     nfet  0.50  0.15  1   Q     mb    VSS
    MPQB    pfet  1.00  0.15  1   QB    m     VDDP
    MNQB    nfet  0.50  0.15  1   QB    m     VSS
    MNCLR   nfet  0.42  0.15  1   m     CLR   VSS
    DPL     pfet  0.50  0.30  1   VDDP  VDDP  VDDP
    DNL     nfet  1.00  0.30  1   VSS   VSS   VSS
}

# Series nodes that need no contact
set internal {nand nor xset xrst}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the top: the isolation pair, the latch pair, the tail, the timing
# pair and the output pair. Each row grows from its channel edge, away from
# its channel, so that all of its gates meet the channel at one y.
#
#   row      type  channel  grows  rail
set rows {
    iso      p     head     down   -
    latch_p  p     cross    up     vddp_core
    latch_n  n     cross    down   vss_core
    tail     n     sense    down   vss_core
    time_n   n     timing   up     vss_core
    time_p   p     timing   down   vddp_logic
    out_p    p     output   up     vddp_logic
    out_n    n     output   down   vss_out
}

# Groups of columns. Tokens alternate node, device, node, with "-" where a
# row has nothing and +D for extra space before the next token. The first
# node sits at x. A P and an N device in one column share their gate.
#
# The mb node of the keeper lies in the left keep-out column, where metal 2
# is not allowed, so it is strapped across the channel in metal 1 and its
# first gate stands off 0.12 um to clear the m track from that strap.
#
# Each latch row is two mirrored strips, so sa and sab each drain into two
# end diffusions per row and see the same junction. The tail gates stand
# under the sa gates, clear of the latch gate end caps.
#
#   rows               x     P row                                    N row
set groups {
    {iso -}            3.00  {SBL +0.07 MPISO +0.07 sa}               {}
    {iso -}            4.43  {sab +0.07 MPISOB +0.07 SBLB}            {}
    {latch_p latch_n}  0.89  {VDDP DPL VDDP}                          {VSS DNL VSS}
    {latch_p latch_n}  2.00  {sa MPL VDDP MPLB sab}                   {sa MNL tail MNLB sab}
    {latch_p latch_n}  4.84  {sab MPLB VDDP MPL sa}                   {sab MNLB tail MNL sa}
    {latch_p latch_n}  6.53  {VDDP DPL VDDP}                          {VSS DNL VSS}
    {- tail}           2.58  {}                                       {tail +0.075 MNT +0.075 VSS}
    {- tail}           4.84  {}                                       {VSS +0.075 MNT +0.075 tail}
    {time_p time_n}    1.22  {dly1 MPD1 VDDP MPO1 nor MPO2 isob}      {dly1 MND1 VSS MNO1 isob MNO2 VSS}
    {time_p time_n}    3.57  {VDDP MPS sen MPS VDDP MPA2 senb MPA1 VDDP} {VSS MNS sen MNS VSS MNA2 nand MNA1 senb}
    {time_p time_n}    5.86  {iso MPI VDDP MPD2 dly2}                 {iso MNI VSS MND2 dly2}
    {out_p out_n}      0.33  {mb +0.12 MPKB VDDP MPK m - -}           {mb +0.12 MNKB VSS MNK m MNCLR VSS}
    {out_p out_n}      2.57  {VDDP MPQ Q}                             {VSS MNQ Q}
    {out_p out_n}      3.57  {san MPB VDDP MPBB sabn}                 {san MNB VSS MNBB sabn}
    {out_p out_n}      5.00  {QB MPQB VDDP}                           {QB MNQB VSS}
    {- out_n}          5.95  {}                                       {m MNRST xrst MNRSTE VSS MNSETE xset MNSET mb}
}

# Routing tracks of each channel, from the bottom up: layer and nets. The
# above_out tracks sit between the output P row and its rail. The tail track
# joins the two halves of the tail row, which the sense node splits.
set channels {
    head       {{m1 iso}}
    cross      {{m1 sa} {m1 sab}}
    sense      {{li sen} {li tail}}
    timing     {{m1 isob} {m1 dly2} {m1 senb} {m1 SAE} {m1 dly1}}
    output     {{m1 m} {m1 mb} {m1 san CLR} {m1 sabn} {m1 sen}}
    above_out  {{li sa sab}}
}

# Nodes tied across a channel in metal 1 (keep-out columns and the tail): row,
# row, x
set straps {
    time_p   time_n   1.22
    time_p   time_n   7.12
    out_p    out_n    0.33
    latch_n  tail     2.58
    latch_n  tail     5.42
}

# Vertical metal 2: net, x, from, to. The ends are levels set below, or a
# channel's track. SAE and iso cross the latch in the middle columns of its
# strips, midway between an sa and an sab node, and jog back under it.
set feeds {
    SBL    3.00   top         iso
    SBLB   5.00   top         iso
    Q      3.00   bottom      out_p
    QB     5.00   bottom      out_p
    sa     3.57   iso         above_out
    sab    4.43   iso         above_out
    sen    4.00   sense       output:sen
    iso    5.42   top_track   iso_jog
    iso    5.86   iso_jog     time_p
    SAE    2.58   sae_bus     sae_jog
    SAE    2.52   sae_jog     sae_drop
    senb   5.43   senb_jog    time_n
    VDDP   1.60   vddp_drop   vddp_logic
    VSS    2.02   vss_core    vss_out
    CLR    2.57   output:CLR  clr_bus
}

# Horizontal metal 2: net, from x, to x, level. The P row senb node steps
# over to the N row's column, clear of the sab feed.
set jogs {
    iso    5.42   5.86   iso_jog
    SAE    2.52   2.58   sae_jog
    senb   4.91   5.43   senb_jog
}

# Tracks drawn past their contacts: channel, net, from x, to x. The sa and
# sab feeds cross every track alike, and the two cross-coupling tracks are
# of one length.
set track_spans {
    timing  senb   2.53   5.43
    cross   sab    2.00   6.00
}

# Dummy nodes that face the latch: they are tied through their gate strap in
# local interconnect and carry no metal, so no rail metal runs beside sa.
set bare_nodes {
    latch_p  1.47
    latch_p  6.53
    latch_n  1.47
    latch_n  6.53
}

# SAE comes down beside the timing rows and lands on the MNO1 gate above its
# diffusion, so no SAE wire runs next to the sa feed there.
set sae_gate MNO1

set port_order {SBL SBLB SAE CLR Q QB VDDP VSS}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

set width         8.00
set node_end      0.14
set node_wide     0.165
set jog_space     0.25
set track_first   0.40
set track_pitch   0.50
set li_pitch      0.35
set track_half    0.145
set rail_height   0.48
set bus_height    0.30
set tap_half      0.205
set well_margin   0.18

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

proc around {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1 {x y} {
    foreach layer {m1 m2} {around $layer $x $y 0.13 0.16}
    around via1 $x $y 0.13 0.13
}

proc mcon {x y} {
    around li $x $y 0.085 0.085
    around mcon $x $y 0.085 0.085
    around m1 $x $y 0.115 0.145
}

# A contact on a horizontal run of local interconnect is widened along it
proc poly_contact {x y {run vertical}} {
    if {$run eq "vertical"} {
        around poly $x $y 0.135 0.165
        around li $x $y 0.085 0.165
    } else {
        around poly $x $y 0.165 0.135
        around li $x $y 0.165 0.085
    }
    around pc $x $y 0.085 0.085
}

proc device {name} {
    global devices
    set index [lsearch -exact $devices $name]
    if {$index < 0 || $index % 8 != 0} {error "no device $name"}
    lassign [lrange $devices [expr {$index + 1}] [expr {$index + 7}]] model w l fingers drain gate source
    return [dict create model $model w [expr {$w / $fingers}] l $l drain $drain gate $gate source $source]
}

proc row {name key} {
    global rows
    set index [lsearch -exact $rows $name]
    return [lindex $rows [expr {$index + [dict get {type 1 channel 2 grows 3 rail 4} $key]}]]
}

# Diffusion from the channel edge of a row outwards by w
proc span {name w} {
    global edge
    set sign [expr {[row $name grows] eq "up" ? 1 : -1}]
    return [list $edge($name) [expr {$edge($name) + $sign * $w}]]
}

proc bare {row_name x} {
    global bare_nodes
    foreach {bare_row bare_x} $bare_nodes {
        if {$bare_row eq $row_name && abs($bare_x - $x) < 0.01} {return 1}
    }
    return 0
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Split a row's tokens into nodes, devices and the extra space before each
proc parse {tokens} {
    set nodes {}
    set gates {}
    set extra {}
    set pending 0
    foreach token $tokens {
        if {[string index $token 0] eq "+"} {
            set pending [string range $token 1 end]
            continue
        }
        lappend extra $pending
        set pending 0
        if {[llength $nodes] == [llength $gates]} {lappend nodes $token} else {lappend gates $token}
    }
    return [list $nodes $gates $extra]
}

# Places the columns of a group and records its nodes and gates
proc place_group {pair x tokens_p tokens_n} {
    global node_end node_wide nodes gates
    set parsed {}
    foreach tokens [list $tokens_p $tokens_n] {lappend parsed [parse $tokens]}
    set count 0
    foreach entry $parsed {set count [expr {max($count, [llength [lindex $entry 1]])}]}

    # widths and lengths per column
    set lengths {}
    set widths {}
    for {set k 0} {$k < $count} {incr k} {
        set l 0
        set w {}
        foreach entry $parsed {
            set name [lindex $entry 1 $k]
            if {$name eq "" || $name eq "-"} {lappend w 0; continue}
            set l [expr {max($l, [dict get [device $name] l])}]
            lappend w [dict get [device $name] w]
        }
        lappend lengths $l
        lappend widths $w
    }

    # x of every node and gate
    set node_x [list $x]
    set gate_x {}
    set before $node_end
    for {set k 0} {$k < $count} {incr k} {
        set extra_gate 0
        set extra_node 0
        foreach entry $parsed {
            set gate_space [lindex $entry 2 [expr {2 * $k + 1}]]
            set node_space [lindex $entry 2 [expr {2 * $k + 2}]]
            if {$gate_space ne ""} {set extra_gate [expr {max($extra_gate, $gate_space)}]}
            if {$node_space ne ""} {set extra_node [expr {max($extra_node, $node_space)}]}
        }
        set half [expr {[lindex $lengths $k] / 2.0}]
        set after $node_end
        if {$k < $count - 1} {
            foreach wa [lindex $widths $k] wb [lindex $widths [expr {$k + 1}]] {
                if {$wa > 0 && $wb > 0 && abs($wa - $wb) > 1e-6} {set after $node_wide}
            }
        }
        set gx [expr {[lindex $node_x end] + $before + $extra_gate + $half}]
        lappend gate_x $gx
        lappend node_x [expr {$gx + $half + $after + $extra_node}]
        set before $after
    }

    # every device with its two nodes
    foreach row_name $pair entry $parsed index {0 1} {
        if {$row_name eq "-"} {continue}
        lassign $entry row_nodes row_gates
        for {set k 0} {$k < [llength $row_gates]} {incr k} {
            set name [lindex $row_gates $k]
            if {$name eq "-"} {continue}
            set info [device $name]
            set left [lindex $row_nodes $k]
            set right [lindex $row_nodes [expr {$k + 1}]]
            set nets [list [dict get $info drain] [dict get $info source]]
            if {[lsort $nets] ne [lsort [list $left $right]]} {
                error "$name sits between $left and $right"
            }
            set w [dict get $info w]
            set w_left [expr {$k > 0 ? [lindex $widths [expr {$k - 1}] $index] : 0}]
            set w_right [expr {$k < $count - 1 ? [lindex $widths [expr {$k + 1}] $index] : 0}]
            dict set info x [lindex $gate_x $k]
            dict set info left [list [lindex $node_x $k] $w_left]
            dict set info right [list [lindex $node_x [expr {$k + 1}]] $w_right]
            dict set info row $row_name
            dict set info pair [join $pair /]
            lappend gates($row_name) $info
            foreach position [list [lindex $node_x $k] [lindex $node_x [expr {$k + 1}]]] \
                    net [list $left $right] {
                set key [format %.3f $position]
                if {[info exists nodes($row_name,$key)]} {
                    set nodes($row_name,$key) [list $position $net [expr {min([lindex $nodes($row_name,$key) 2], $w)}]]
                } else {
                    set nodes($row_name,$key) [list $position $net $w]
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Vertical levels
# ----------------------------------------------------------------------------

proc widest {row_name} {
    global groups
    set widest 0
    foreach {pair x tokens_p tokens_n} $groups {
        foreach r $pair tokens [list $tokens_p $tokens_n] {
            if {$r ne $row_name} {continue}
            foreach token $tokens {
                if {[regexp {^M|^D} $token]} {set widest [expr {max($widest, [dict get [device $token] w])}]}
            }
        }
    }
    return $widest
}

proc tracks_in {channel} {
    global channels
    return [llength [dict get $channels $channel]]
}

set channel_size [expr {2 * $track_first + ([tracks_in output] - 1) * $track_pitch}]
set timing_size  [expr {2 * $track_first + ([tracks_in timing] - 1) * $track_pitch}]

set level(clr_bus)    0.35
set level(vss_out)    [expr {$level(clr_bus) + $bus_height / 2.0 + 0.30 + $rail_height / 2.0}]
set edge(out_n)       [expr {$level(vss_out) + $tap_half + 0.27 + [widest out_n]}]
set edge(out_p)       [expr {$edge(out_n) + $channel_size}]
set level(above_out)  [expr {$edge(out_p) + 0.42 + 0.50}]
set level(vddp_logic) [expr {$edge(out_p) + [widest out_p] + 0.25 + $rail_height / 2.0}]
set edge(time_p)      [expr {$level(vddp_logic) + $rail_height / 2.0 + 0.20 + [widest time_p]}]
set edge(time_n)      [expr {$edge(time_p) + $timing_size}]
set level(vss_core)   [expr {$edge(time_n) + [widest time_n] + 0.27 + $tap_half}]
set edge(tail)        [expr {$level(vss_core) + $tap_half + 0.27 + [widest tail]}]
# The sense channel holds the tail gates' contacts and the tail bridge, below
# the end caps of the latch gates that stand over them.
set level(sense)      [expr {$edge(tail) + 0.30}]
set level(iso_jog)    [expr {$level(vss_core) - 0.40}]
set level(sae_jog)    $level(vss_core)
set level(vddp_drop)  [expr {$edge(tail) - 0.30}]
set level(sae_drop)   [expr {$edge(time_n) + [dict get [device $sae_gate] w] + 0.325}]
set level(senb_jog)   [expr {$edge(time_p) - [dict get [device MPA1] w] / 2.0}]
set edge(latch_n)     [expr {$level(sense) + 0.64 + [widest latch_n]}]
set edge(latch_p)     [expr {$edge(latch_n) + 2 * $track_first + $track_pitch}]
set level(vddp_core)  [expr {$edge(latch_p) + [widest latch_p] + 0.39}]
set edge(iso)         [expr {$level(vddp_core) + $rail_height / 2.0 + 0.15 + [widest iso]}]
set level(top_track)  [expr {$edge(iso) + $track_first}]
set level(sae_bus)    [expr {$level(top_track) + $track_pitch}]
set level(top)        [expr {$level(sae_bus) + $bus_height / 2.0 + 0.20}]
set level(bottom)     0

# Track y of every channel
set channel_base [dict create \
    head   $level(top_track) \
    cross  [expr {$edge(latch_n) + $track_first}] \
    sense  $level(sense) \
    timing [expr {$edge(time_p) + $track_first}] \
    output [expr {$edge(out_n) + $track_first}] \
    above_out $level(above_out)]
foreach {channel tracks} $channels {
    set y [dict get $channel_base $channel]
    set level($channel) $y
    foreach track $tracks {
        foreach net [lrange $track 1 end] {
            set track_of($channel,$net) [list [lindex $track 0] $y]
        }
        set y [expr {$y + ([lindex $track 0] eq "li" ? $li_pitch : $track_pitch)}]
    }
}
foreach name {iso latch_p latch_n tail time_n time_p out_p out_n} {set level($name) $edge($name)}

# The latch dummies leave no room for n-taps under the core VDDP rail, so
# they sit in the isolation row beside its devices and drop to the rail.
set level(iso_tap)    [expr {$edge(iso) - [widest iso] / 2.0}]

# Buses and rails: net, y, height, tap
set buses [list \
    CLR   $level(clr_bus)    $bus_height  {} \
    VSS   $level(vss_out)    $rail_height psubdiff \
    VDDP  $level(vddp_logic) $rail_height nsubdiff \
    VSS   $level(vss_core)   $rail_height psubdiff \
    VDDP  $level(vddp_core)  $rail_height {} \
    SAE   $level(sae_bus)    $bus_height  {}]

# ----------------------------------------------------------------------------
# Devices in place
# ----------------------------------------------------------------------------

# The kit's SRAM library holds a cell of the same name on Magic's search
# path, so the search is cut down to this folder before the cell is made.
path search .
file delete -force sense_amp.mag
load sense_amp
foreach {pair x tokens_p tokens_n} $groups {
    place_group $pair $x $tokens_p $tokens_n
}

# Diffusion and gates. Where a neighbour is narrower, the wider device stops
# 0.25 um past its gate, so both keep their overhang and the narrow gate's
# end cap clears the step.
foreach row_name [array names gates] {
    set diff [expr {[row $row_name type] eq "p" ? "pdiff" : "ndiff"}]
    foreach info $gates($row_name) {
        set x [dict get $info x]
        set w [dict get $info w]
        set l [dict get $info l]
        set half [expr {$l / 2.0}]
        lassign [span $row_name $w] y1 y2
        set ends {}
        foreach side {left right} sign {-1 1} {
            lassign [dict get $info $side] node_x w_next
            if {$w_next > 0 && $w_next < $w - 1e-6} {
                lappend ends [expr {$x + $sign * ($half + $jog_space)}]
            } else {
                lappend ends [expr {$node_x + $sign * 0.125}]
            }
        }
        rect $diff [lindex $ends 0] $y1 [lindex $ends 1] $y2
    }
}
foreach row_name [array names gates] {
    set fet [dict get {p pfet n nfet} [row $row_name type]]
    foreach info $gates($row_name) {
        set x [dict get $info x]
        set half [expr {[dict get $info l] / 2.0}]
        lassign [span $row_name [dict get $info w]] y1 y2
        set sign [expr {$y2 > $y1 ? 1 : -1}]
        rect $fet [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        rect poly [expr {$x - $half}] [expr {$y1 - $sign * 0.13}] [expr {$x + $half}] $y1
        rect poly [expr {$x - $half}] $y2 [expr {$x + $half}] [expr {$y2 + $sign * 0.13}]
    }
}

# contacts with their local interconnect, mcon and metal 1 pad
foreach key [array names nodes] {
    lassign [split $key ,] row_name
    lassign $nodes($key) x net w
    if {$net in $internal} {continue}
    set contact [dict get {p pdc n ndc} [row $row_name type]]
    lassign [span $row_name $w] y1 y2
    set sign [expr {$y2 > $y1 ? 1 : -1}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + $sign * 0.06}] [expr {$x + 0.085}] [expr {$y2 - $sign * 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y1 - $sign * 0.02}] [expr {$x + 0.085}] [expr {$y2 + $sign * 0.02}]
    if {[bare $row_name $x]} {continue}
    rect mcon [expr {$x - 0.085}] [expr {$y1 + $sign * 0.06}] [expr {$x + 0.085}] [expr {$y2 - $sign * 0.06}]
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------

proc reach {channel net x} {
    global extent
    set key [list $channel $net]
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

proc find_track {row_name net} {
    global track_of
    foreach channel [list [row $row_name channel] above_out] {
        if {[info exists track_of($channel,$net)]} {return [concat $channel $track_of($channel,$net)]}
    }
    error "no track for $net next to $row_name"
}

proc feed_at {net x} {
    global feeds
    foreach {feed_net feed_x from to} $feeds {
        if {$feed_net eq $net && abs($feed_x - $x) < 0.1} {return 1}
    }
    return 0
}

proc jog_at {net x} {
    global jogs
    foreach {jog_net x1 x2 name} $jogs {
        if {$jog_net eq $net && abs($x1 - $x) < 0.01} {return 1}
    }
    return 0
}

# x of the first feed of a net, or of its last with index -1
proc feed_x {net {index 0}} {
    global feeds
    set found {}
    foreach {feed_net x from to} $feeds {
        if {$feed_net eq $net} {lappend found $x}
    }
    if {$found eq ""} {error "no feed for $net"}
    return [lindex $found [expr {$index < 0 ? "end" : $index}]]
}

proc strapped {row_name x} {
    global straps
    foreach {row_a row_b strap_x} $straps {
        if {($row_a eq $row_name || $row_b eq $row_name) && abs($strap_x - $x) < 0.01} {return 1}
    }
    return 0
}

# drains and sources
foreach key [array names nodes] {
    lassign [split $key ,] row_name
    lassign $nodes($key) x net w
    if {$net in $internal || [strapped $row_name $x] || [feed_at $net $x] || [bare $row_name $x]} {continue}
    lassign [span $row_name $w] y1 y2
    set rail [row $row_name rail]
    if {$rail ne "-" && $net eq [dict get {vddp_core VDDP vddp_logic VDDP vss_core VSS vss_out VSS} $rail]} {
        rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $level($rail)
        continue
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    if {[jog_at $net $x]} {
        via1 $x $middle
        continue
    }
    lassign [find_track $row_name $net] channel layer y
    if {$layer eq "m1" && abs($y - $y1) < $track_first + 0.01} {
        # the nearest track is reached in metal 1
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y
        reach $channel $net $x
        continue
    }
    via1 $x $middle
    via1 $x $y
    rect m2 [expr {$x - 0.13}] $middle [expr {$x + 0.13}] $y
    reach $channel $net $x
}

# gates: to their track, or tied to the rail for a dummy
foreach row_name [array names gates] {
    foreach info $gates($row_name) {
        set x [format %.3f [dict get $info x]]
        set column [list [dict get $info pair] $x]
        dict lappend column_rows $column $row_name
        dict set column_net $column [dict get $info gate]
        set gate_info($row_name,$x) $info
    }
}
foreach column [dict keys $column_rows] {
    set x [lindex $column 1]
    set net [dict get $column_net $column]
    set members [dict get $column_rows $column]
    if {$net in {VDDP VSS}} {
        # Every terminal of a dummy is on its rail, so LVS drops it.
        foreach row_name $members {
            set info $gate_info($row_name,$x)
            set gap [expr {[row $row_name type] eq "p" ? 0.32 : 0.30}]
            lassign [span $row_name [expr {[dict get $info w] + $gap}]] y1 y_pc
            lassign [span $row_name [dict get $info w]] y1 y2
            set half [expr {[dict get $info l] / 2.0}]
            rect poly [expr {$x - $half}] $y2 [expr {$x + $half}] $y_pc
            poly_contact $x $y_pc horizontal
            set left [lindex [dict get $info left] 0]
            set right [lindex [dict get $info right] 0]
            rect li [expr {$left - 0.085}] [expr {$y_pc - 0.085}] [expr {$right + 0.085}] [expr {$y_pc + 0.085}]
            foreach node_x [list $left $right] {
                rect li [expr {$node_x - 0.085}] $y2 [expr {$node_x + 0.085}] $y_pc
            }
        }
        continue
    }
    if {[llength $members] == 2 && [dict get $gate_info([lindex $members 0],$x) gate] ne \
            [dict get $gate_info([lindex $members 1],$x) gate]} {
        error "column at $x mixes gate nets"
    }
    lassign [find_track [lindex $members 0] $net] channel layer y
    set ys [list $y]
    set half 1
    foreach row_name $members {
        lassign [span $row_name [dict get $gate_info($row_name,$x) w]] y1 y2
        lappend ys $y1 $y2
        set half [expr {min($half, [dict get $gate_info($row_name,$x) l] / 2.0)}]
    }
    set ys [lsort -real $ys]
    rect poly [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
    set run [expr {$layer eq "li" ? "horizontal" : "vertical"}]
    if {$channel eq "above_out"} {
        # Two gates of different nets meet here at minimum pitch, so each
        # contact moves out onto its own feed.
        set feed_x [feed_x $net]
        rect poly [expr {min($feed_x, $x - $half)}] [expr {$y - 0.075}] \
            [expr {max($feed_x, $x + $half)}] [expr {$y + 0.075}]
        poly_contact $feed_x $y $run
        continue
    }
    poly_contact $x $y $run
    if {$layer eq "m1"} {mcon $x $y}
    lappend pc_on_track($channel,$net) $x
    reach $channel $net $x
}

# Neighbouring contacts of one net share a poly bar, so their pads keep apart
foreach key [array names pc_on_track] {
    lassign [split $key ,] channel net
    set y [lindex $track_of($channel,$net) 1]
    set sorted [lsort -real $pc_on_track($key)]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b - $a < 0.5} {rect poly $a [expr {$y - 0.165}] $b [expr {$y + 0.165}]}
    }
}

# VDDP leaves the core rail in metal 1, which keeps metal 2 away from the
# outer sa stubs, and drops to metal 2 under the latch.
set x [feed_x VDDP]
rect m1 [expr {$x - 0.115}] $level(vddp_drop) [expr {$x + 0.115}] $level(vddp_core)
via1 $x $level(vddp_drop)

# SAE onto the end of its gate
foreach info $gates(time_n) {
    if {[dict get $info gate] ne "SAE" || [dict get $info drain] ne [dict get [device $sae_gate] drain]} {continue}
    set x [dict get $info x]
    set y $level(sae_drop)
    set drop_x [feed_x SAE -1]
    lassign [span time_n [dict get $info w]] y1 y2
    rect poly [expr {$x - 0.075}] $y2 [expr {$x + 0.075}] [expr {$y + 0.04}]
    poly_contact $x [expr {$y + 0.04}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$drop_x + 0.085}] [expr {$y + 0.125}]
    mcon $drop_x $y
    via1 $drop_x $y
}

# straps across channels
foreach {row_a row_b x} $straps {
    set ends {}
    foreach row_name [list $row_a $row_b] {
        lassign $nodes($row_name,[format %.3f $x]) node_x net w
        lappend ends {*}[span $row_name $w]
    }
    set ends [lsort -real $ends]
    foreach {channel tracks} $channels {
        if {![info exists track_of($channel,$net)]} {continue}
        lassign $track_of($channel,$net) layer y
        reach $channel $net $x
        if {$layer eq "li" && $y > [lindex $ends 0] && $y < [lindex $ends end]} {mcon $x $y}
    }
    rect m1 [expr {$x - 0.115}] [lindex $ends 0] [expr {$x + 0.115}] [lindex $ends end]
}

# vertical metal 2 with a via wherever it meets its own net
proc level_of {name} {
    global level track_of
    if {[string first : $name] > 0} {
        lassign [split $name :] channel net
        return [lindex $track_of($channel,$net) 1]
    }
    return $level($name)
}

foreach {net x from to} $feeds {
    set ends [lsort -real [list [level_of $from] [level_of $to]]]
    set low [lindex $ends 0]
    set high [lindex $ends 1]
    set vias {}
    foreach {channel tracks} $channels {
        if {![info exists track_of($channel,$net)]} {continue}
        lassign $track_of($channel,$net) layer y
        if {$y < $low - 0.01 || $y > $high + 0.01} {continue}
        if {$layer eq "li"} {mcon $x $y}
        lappend vias $y
        reach $channel $net $x
    }
    foreach {bus_net y height tap} $buses {
        if {$bus_net eq $net && $y >= $low - 0.01 && $y <= $high + 0.01} {lappend vias $y}
    }
    foreach key [array names nodes] {
        lassign [split $key ,] row_name
        lassign $nodes($key) node_x node_net w
        if {$node_net ne $net || abs($node_x - $x) > 0.1} {continue}
        lassign [span $row_name $w] y1 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        if {$middle > $low - 0.6 && $middle < $high + 0.6} {lappend vias $middle}
    }
    foreach y $vias {
        via1 $x $y
        set low [expr {min($low, $y - 0.16)}]
        set high [expr {max($high, $y + 0.16)}]
    }
    if {"top" in [list $from $to]} {set high $level(top)}
    if {"bottom" in [list $from $to]} {set low 0}
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

foreach {net x1 x2 name} $jogs {
    rect m2 [expr {$x1 - 0.13}] [expr {$level($name) - 0.13}] [expr {$x2 + 0.13}] [expr {$level($name) + 0.13}]
}

# tracks
foreach {channel net low high} $track_spans {
    reach $channel $net $low
    reach $channel $net $high
}
foreach key [array names extent] {
    lassign $key channel net
    lassign $extent($key) low high
    lassign $track_of($channel,$net) layer y
    if {$layer eq "li"} {
        rect li [expr {$low - 0.085}] [expr {$y - 0.085}] [expr {$high + 0.085}] [expr {$y + 0.085}]
    } else {
        rect m1 [expr {$low - 0.13}] [expr {$y - $track_half}] [expr {$high + 0.13}] [expr {$y + $track_half}]
    }
}

# ----------------------------------------------------------------------------
# Buses, taps and wells
# ----------------------------------------------------------------------------

proc tap {type left right y} {
    global tap_half
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    rect $type $left [expr {$y - $tap_half}] $right [expr {$y + $tap_half}]
    rect li [expr {$left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.20}] [expr {$y - 0.085}] [expr {$right - 0.20}] [expr {$y + 0.085}]
}

# The n-taps stay under the keep-out columns, clear of the gate contacts
# beside their rails. All taps keep their implant out of the edge bands.
set n_taps {{0.45 1.30} {6.70 7.55}}
foreach {net y height type} $buses {
    rect m1 0 [expr {$y - $height / 2.0}] $width [expr {$y + $height / 2.0}]
    if {$type eq ""} {continue}
    set spans [expr {$type eq "psubdiff" ? {{0.45 7.55}} : $n_taps}]
    foreach span $spans {tap $type {*}$span $y}
}

foreach span $n_taps {
    lassign $span left right
    tap nsubdiff $left $right $level(iso_tap)
    rect m1 [expr {$left + 0.13}] $level(vddp_core) [expr {$right - 0.13}] [expr {$level(iso_tap) + 0.145}]
}

rect nwell 0 [expr {$edge(latch_p) - $well_margin}] $width [expr {$edge(iso) + $well_margin}]
rect nwell 0 [expr {$edge(out_p) - $well_margin}] $width [expr {$edge(time_p) + $well_margin}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set index 1
foreach pin $port_order {
    set bus [lsearch -exact $buses $pin]
    if {$bus >= 0} {
        set y [lindex $buses [expr {$bus + 1}]]
        set half [expr {[lindex $buses [expr {$bus + 2}]] / 2.0}]
        box values [um 0] [um [expr {$y - $half}]] [um 0.5] [um [expr {$y + $half}]]
        label $pin c metal1
    } else {
        foreach {net x from to} $feeds {
            if {$net ne $pin} {continue}
            set y [expr {$from eq "top" ? $level(top) - 0.26 : 0}]
            box values [um [expr {$x - 0.13}]] [um $y] [um [expr {$x + 0.13}]] [um [expr {$y + 0.26}]]
            label $pin c metal2
        }
    }
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

puts "sense_amp: [format %.2f $width] um x [format %.2f $level(top)] um"
foreach name [lsort [array names level]] {puts [format "level %-11s %7.3f" $name $level($name)]}
gds write sense_amp.gds
quit -noprompt
