# sizes, from the leaf schematics
# MOS: name generator w/finger l nf units drain gate source body
set devices {
    MS   nfet_01v8      10   5     8   8  X           GM          VSS         VSS
    MZ   nfet_01v8      10   5     8   8  D           GM          VSS         VSS
    M1   nfet_01v8_lvt  10   1     16  4  G           D4          X           VSS
    M1B  nfet_01v8_lvt  10   1     8   2  GM          D4          X           VSS
    MN4  nfet_01v8_lvt  10   1     24  4  D4          D4          Y           VSS
    MC   nfet_01v8_lvt  10   0.5   20  1  Z           VC          D           VSS
    MHB  nfet_01v8      3.2  4     1   1  SHUNT_BIAS  IREF        VSS         VSS
    MHQ  nfet_01v8_lvt  8    0.5   2   1  SHUNT_PULL  SHUNT_PULL  VSS         VSS
    MHP  nfet_01v8_lvt  13   0.5   2   1  SHUNT_GATE  SHUNT_PULL  VSS         VSS
    MHM  nfet_01v8      2    0.15  1   1  SHUNT_GATE  SHUNT_GATE  VSS         VSS
    MHS  nfet_01v8      10   0.15  2   2  X           SHUNT_GATE  VSS         VSS
    MHD  pfet_01v8_lvt  2    4     1   1  SHUNT_BIAS  SHUNT_BIAS  VDD         VDD
    MHT  pfet_01v8_lvt  12   4     4   1  SHUNT_TAIL  SHUNT_BIAS  VDD         VDD
    MHX  pfet_01v8_lvt  10   0.5   1   1  SHUNT_PULL  X           SHUNT_TAIL  SHUNT_TAIL
    MHY  pfet_01v8_lvt  10   0.5   1   1  SHUNT_GATE  Y           SHUNT_TAIL  SHUNT_TAIL
    MB0  nfet_01v8      4    2     2   1  IBST        IBST        VSS         VSS
    MB1  nfet_01v8      4    2     1   1  BVBP        IBST        VSS         VSS
    MPB  pfet_01v8_lvt  6    4     4   1  BVBP        BVBP        VDD         VDD
    MPT  pfet_01v8_lvt  6    4     8   1  TAIL        BVBP        VDD         VDD
    MP1  pfet_01v8_lvt  6    4     4   2  NG          BVBP        VDD         VDD
    MP2  pfet_01v8_lvt  6    4     4   2  VC          BVBP        VDD         VDD
    MIP  pfet_01v8_lvt  5    1     4   2  F1          X           TAIL        TAIL
    MIN  pfet_01v8_lvt  5    1     4   2  F2          D           TAIL        TAIL
    MN1  nfet_01v8      2    2     1   1  F1          NG          VSS         VSS
    MN2  nfet_01v8      2    2     1   1  F2          NG          VSS         VSS
    MNC1 nfet_01v8      4    0.5   1   1  NG          VCN         F1          VSS
    MNC2 nfet_01v8      4    0.5   1   1  VC          VCN         F2          VSS
    MPB2 pfet_01v8_lvt  6    4     2   1  VCN         BVBP        VDD         VDD
    MBC  nfet_01v8      0.42 6     1   1  VCN         VCN         VSS         VSS
    MB2  nfet_01v8      4    2     1   1  CEILING     IBST        VSS         VSS
    MR   pfet_01v8_lvt  2    0.5   1   1  CEILING     CEILING     VDD         VDD
    MK   pfet_01v8_lvt  10   0.5   32  4  VSS         CEILING     VC          VDD
    MNR  nfet_01v8      4    4     4   1  NR          IREF        VSS         VSS
    MNRC nfet_01v8_lvt  5    1     12  1  IREF        IREF        NR          VSS
    MNY  nfet_01v8      4    4     4   1  NY          IREF        VSS         VSS
    MNYC nfet_01v8_lvt  5    1     12  1  Y           IREF        NY          VSS
    MNP  nfet_01v8      4    4     2   1  NP          IREF        VSS         VSS
    MNPC nfet_01v8_lvt  5    1     6   1  VBP         IREF        NP          VSS
    MNC  nfet_01v8      4    4     1   1  NC          IREF        VSS         VSS
    MNCC nfet_01v8_lvt  5    1     3   1  VBC         IREF        NC          VSS
    MPR  pfet_01v8      9    6     8   1  PR          VBP         VDD         VDD
    MCR  pfet_01v8_lvt  10   3     12  1  VBP         VBC         PR          VDD
    MPF  pfet_01v8      9    6     16  4  PF          VBP         VDD         VDD
    MCF  pfet_01v8_lvt  10   3     24  4  G           VBC         PF          VDD
    MPZ  pfet_01v8      9    6     16  4  PZ          VBP         VDD         VDD
    MCZ  pfet_01v8_lvt  10   3     24  4  Z           VBC         PZ          VDD
    MPD  pfet_01v8      9    6     16  4  PD          VBP         VDD         VDD
    MCD  pfet_01v8_lvt  10   3     24  4  D4          VBC         PD          VDD
    MPS  pfet_01v8      9    6     8   1  PS          VBP         VDD         VDD
    MCS  pfet_01v8_lvt  10   3     12  1  IBST        VBC         PS          VDD
    MPU  pfet_01v8      9    6     8   1  PU          VBP         VDD         VDD
    MCU  pfet_01v8_lvt  10   3     12  1  IBUF        VBC         PU          VDD
    MCB  pfet_01v8_lvt  5    4     4   1  VB1         VB1         VDD         VDD
    MEN  nfet_01v8_lvt  5    0.5   2   1  IBIAS       PDN         IREF        VSS
    MIC  nfet_01v8      1    0.5   1   1  IREF        ENB         VSS         VSS
    MVP  pfet_01v8      1    0.5   1   1  VBP         PDN         VDD         VDD
    MVC  pfet_01v8      1    0.5   1   1  VBC         PDN         VDD         VDD
    MXC  nfet_01v8      5    0.15  1   1  X           ENB         VSS         VSS
    MXB  nfet_01v8      5    0.15  1   1  X           XHOLD       VSS         VSS
    MXU1 pfet_01v8      0.42 15    1   1  XPULL       VSS         VDD         VDD
    MXU2 pfet_01v8      0.42 15    1   1  XHOLD       VSS         XPULL       VDD
    MXN  nfet_01v8      1    4     1   1  XHOLD       IREF        VSS         VSS
    MXCAP pfet_01v8     5    10    2   1  VDD         XHOLD       VDD         VDD
    MXP  pfet_01v8      6    0.15  1   1  XHOLD       PDN         VDD         VDD
    MGC  nfet_01v8      1    0.5   1   1  G           ENB         VSS         VSS
    MHC  pfet_01v8      0.42 0.5   1   1  SHUNT_BIAS  PDN         VDD         VDD
    MOC  nfet_01v8      1    0.5   1   1  VC          ENB         VSS         VSS
    MIBC nfet_01v8      1    0.5   1   1  IBST        ENB         VSS         VSS
    MPULL1 nfet_01v8    0.42 15    1   1  EN          VDD         PULL        VSS
    MPULL2 nfet_01v8    0.42 15    1   1  PULL        VDD         VSS         VSS
    MSP1 pfet_01v8_lvt  1    0.5   1   1  SA          EN          VDD         VDD
    MSP2 pfet_01v8_lvt  1    0.5   1   1  S           EN          SA          VDD
    MSN2 nfet_01v8      1.5  0.5   1   1  S           EN          SB          VSS
    MSN1 nfet_01v8      1.5  0.5   1   1  SB          EN          VSS         VSS
    MSPF pfet_01v8      0.5  0.5   1   1  VSS         S           SA          VDD
    MSNF nfet_01v8      0.5  0.5   1   1  VDD         S           SB          VSS
    MIP1 pfet_01v8      1    0.15  1   1  EN1         S           VDD         VDD
    MIN1 nfet_01v8      0.5  0.15  1   1  EN1         S           VSS         VSS
    MIP2 pfet_01v8      2    0.15  1   1  ENB         EN1         VDD         VDD
    MIN2 nfet_01v8      1    0.15  1   1  ENB         EN1         VSS         VSS
    MIP3 pfet_01v8      2    0.15  1   1  PDN         ENB         VDD         VDD
    MIN3 nfet_01v8      1    0.15  1   1  PDN         ENB         VSS         VSS
}
# resistors: name generator w l segments bottom top
set resistors {
    RC   res_high_po_1p41 1.41 2.8  1  GM  RC
    RCB  res_high_po_0p35 0.35 28   2  VBC VB1
    RH   res_high_po_0p35 0.35 48   4  VSS SHUNT_GATE
    RS   res_high_po_1p41 1.41 28   2  G   GM
}
# MIM capacitors: name w l nx ny top bottom
set capacitors {
    CC   28   28   2 2  RC  VSS
    CB   25   25   2 2  D4  VSS
    CCB  6    6    1 1  VC  VSS
    CK   30   30   1 1  CEILING VDD
    CS   27   27   1 1  G   GM
}

# floorplan, bottom row first; cc marks a common-centroid group with end dummies,
# and a trailing k/n takes piece k of a group folded over n rows
set rows {
    {{MC} {MNRC MNYC MNPC} {MNR MNY MNP} {cc M1 MN4} {M1B} {MEN MIC} {MXN MGC}
     {MSN1 MSN2 MSNF MIN1 MIN2 MIN3} {MSP1 MSP2 MSPF MIP1 MIP2 MIP3} {MXP MXU1 MXU2}}
    {{MHB MHQ MHP MHM MHS} {cc MS MZ} {MXC MXB} {MB0 MB1 MB2 MNC1 MNC2 MBC} {cc MN1 MN2} {MNC MNCC} {MOC MIBC} {MPULL1 MPULL2}}
    {{cc MHX MHY} {MHT MHD} {res RC RCB RH RS} {cc MIP MIN} {cc MP1 MP2} {MPB MPT MPB2} {MVP MVC} {MHC MXCAP}}
    {{cc MPF MPZ MPD 0/2} {MCB}}
    {{cc MPF MPZ MPD 1/2} {MR MK}}
    {{MPR MPS MPU} {MCU}}
    {{cc MCF MCZ MCD 0/2} {MCR}}
    {{cc MCF MCZ MCD 1/2} {MCS}}
}
set ms_row 1

# rows drawn upside down, so that neighbours share the straps of their common nets
set flipped_rows {0 1 3 5 7}

# the capacitors sit in a line over the PMOS rows from this one up, clear of the met3 risers
set cap_row 3
set cap_order {CC CB CCB CK CS}

# strap widths
array set track_width {VSS 2.0 VDD 1.5 X 1.5 D 1.5 Z 1.0}
array set riser_width {VSS 3.0 VDD 2.0 X 2.0 D 2.0 Z 1.0}
set ports {VDD VSS IBIAS EN X Y Z IBUF ENB PDN}

# geometry helpers, in um on the 5 nm grid
proc grid {v} { return [expr {round($v * 200) / 200.0}] }
proc um {v} { return "[grid $v]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc bbox {name} {
    select cell $name
    return [lmap v [box values] {expr {$v / 200.0}}]
}
proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
}
# a new device is made clear of the others, then moved into place, because an identical
# copy on top of another is silently dropped
proc park {} {
    global unit_count
    box 0um [um [expr {-200.0 * $unit_count}]] 0um [um [expr {-200.0 * $unit_count}]]
}
# move a device so that its prBoundary starts at x, and return the boundary's size
proc outline {name x} {
    lassign [bbox $name] x1 y1 x2 y2
    lassign [lmap v [cellname property [instance list celldef $name] FIXED_BBOX] {expr {$v / 200.0}}] f1 g1 f2 g2
    set width [expr {$f2 - $f1}]
    shift $name [expr {$x + $width / 2 - ($x1 + $x2) / 2}] [expr {$::row_base - ($y1 + $y2) / 2}]
    return [list $width [expr {$g2 - $g1}]]
}
proc width_of {table net default} {
    upvar #0 $table widths
    if {[info exists widths($net)]} { return $widths($net) }
    return $default
}

foreach {name gen w l nf units d g s b} $devices {
    set dev($name) [dict create gen $gen w $w l $l nf $nf units $units d $d g $g s $s b $b]
}

# unit sequence of a group: mirrored rotations, so that every device shares the centroid
proc sequence {group} {
    global dev
    set names [lsearch -all -inline -not -regexp $group {^(cc|res|cap|[0-9]+/[0-9]+)$}]
    if {[lindex $group 0] ne "cc"} {
        set out {}
        foreach n $names { lappend out {*}[lrepeat [dict get $dev($n) units] $n] }
        return $out
    }
    set units [dict get $dev([lindex $names 0]) units]
    set half {}
    set middle {}
    for {set round 0} {$round < $units / 2} {incr round} {
        set k [expr {$round % [llength $names]}]
        lappend half {*}[lrange $names $k end] {*}[lrange $names 0 [expr {$k - 1}]]
    }
    if {$units % 2} { set middle $names }
    set all [concat $half $middle [lreverse $half]]
    set piece [lsearch -inline -regexp $group {^[0-9]+/[0-9]+$}]
    if {$piece ne ""} {
        lassign [split $piece /] k n
        set size [expr {[llength $all] / $n}]
        set all [lrange $all [expr {$k * $size}] [expr {($k + 1) * $size - 1}]]
    }
    return [concat DUMMY $all DUMMY]
}

load sawlume_core
set unit_count 0

# MOS units, placed by their prBoundary: fingers at l + 0.29 pitch, gate pads on top
proc place_mos {x group_first dummy_of name} {
    global dev unit_count
    upvar 1 row_list row_list
    set info $dev($dummy_of)
    set nf [expr {$name eq "DUMMY" ? 1 : [dict get $info nf] / [dict get $info units]}]
    set gen sky130_fd_pr__[dict get $info gen]
    set inst U[incr unit_count]
    park
    magic::gencell sky130::$gen $inst w [dict get $info w] l [dict get $info l] nf $nf \
        topc 1 botc 0 guard 1
    lassign [outline $inst $x] width height
    lappend row_list [list $inst [expr {$x + $width / 2}] $width $height $name $dummy_of $nf $group_first]
    return [expr {$x + $width}]
}

proc place_res {x name} {
    global resistors unit_count
    upvar 1 row_list row_list
    foreach {rname gen w l segments bottom top} $resistors {
        if {$rname ne $name} continue
        for {set k 0} {$k < $segments} {incr k} {
            set inst U[incr unit_count]
            park
            magic::gencell sky130::sky130_fd_pr__$gen $inst w $w l [expr {$l / $segments}] guard 1
            lassign [outline $inst $x] width height
            set nets [list $bottom]
            for {set j 1} {$j < $segments} {incr j} { lappend nets ${name}_$j }
            lappend nets $top
            set a [lindex $nets $k]
            set b [lindex $nets [expr {$k + 1}]]
            if {$k % 2} { lassign [list $b $a] a b }
            lappend row_list [list $inst [expr {$x + $width / 2}] $width $height RES $a $b]
            set x [expr {$x + $width + 1.5}]
        }
    }
    return $x
}

# place a capacitor with its lower left corner at x, y and return its plate terminals
proc place_cap {x y name} {
    global capacitors unit_count
    foreach {cname w l nx ny top bottom} $capacitors {
        if {$cname ne $name} continue
        set inst U[incr unit_count]
        park
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx $nx ny $ny
        lassign [bbox $inst] x1 y1 x2 y2
        shift $inst [expr {$x - $x1}] [expr {$y - $y1}]
        set out {}
        for {set c 0} {$c < $nx} {incr c} {
            set plate [expr {$x + $c * ($w + 3.06)}]
            lappend out [list $top [expr {$plate + 2.0}] [expr {$y + 1.0}]]
            lappend out [list $bottom [expr {$plate + $w + 1.86 - 0.26}] [expr {$y + 1.0}]]
        }
        return [list [expr {$x + $x2 - $x1}] $out]
    }
}

# place every row left to right, each at its own height until the rows are stacked
set placed {}
set row_base 0.0
foreach row $rows {
    set row_base [expr {$row_base + 1000.0}]
    set row_list {}
    set x 0.0
    set last_body ""
    foreach group $row {
        set kind [lindex $group 0]
        if {$kind eq "res"} {
            if {$last_body ne ""} { set x [expr {$x + 2.0}] }
            foreach n [lrange $group 1 end] { set x [place_res $x $n] }
            continue
        }
        set seq [sequence $group]
        set first [lsearch -inline -not -regexp $seq {^DUMMY$}]
        set body [dict get $dev($first) b]
        if {$last_body ne "" && $body ne $last_body} { set x [expr {$x + 2.0}] }
        set last_body $body
        set group_first 1
        foreach name $seq {
            set of [expr {$name eq "DUMMY" ? $first : $name}]
            set x [place_mos $x $group_first $of $name]
            set group_first 0
        }
    }
    lappend placed [list $row_base $row_list [expr {[llength $placed] in $flipped_rows}]]
}

# terminals of a unit: {net x y direction layer}
proc unit_terminals {unit} {
    global dev
    set out {}
    lassign $unit inst cx width height name
    set top [expr {$height / 2}]
    if {$name eq "RES"} {
        lassign $unit - - - - - bottom_net top_net
        lappend out [list $bottom_net $cx [expr {-$top + 0.8}] down m1]
        lappend out [list $top_net $cx [expr {$top - 0.8}] up m1]
        lappend out [list VSS [expr {$cx - $width / 2}] [expr {-$top}] down ring]
        return $out
    }
    lassign $unit - - - - - of nf group_first
    set info $dev($of)
    set l [dict get $info l]
    set pitch [expr {$l + 0.29}]
    set diff_bottom [expr {-$top + 0.475}]
    set diff_top [expr {$diff_bottom + [dict get $info w]}]
    set pad_top [expr {$top - 0.395}]
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
    # a short gate's pad is wider than the gate, so the strap takes the pad's width
    set reach [expr {$name eq "DUMMY" ? $pitch / 2 + 0.115 : max(($l - 0.04) / 2 - 0.01, 0.135)}]
    lappend out [list - [expr {$first - $reach}] [expr {$pad_top - 0.24}] bar [expr {$last + $reach}] [expr {$pad_top + 0.01}]]
    set body [dict get $info b]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$name eq "DUMMY"} {
            set net $body
            lappend out [list - [expr {$x - 0.115}] [expr {$diff_top - 0.2}] bar [expr {$x + 0.115}] [expr {$pad_top - 0.1}]]
        } elseif {$i % 2} {
            set net [dict get $info d]
        } else {
            set net [dict get $info s]
        }
        lappend out [list $net $x [expr {$diff_bottom + 0.2}] down m1]
    }
    if {$name ne "DUMMY"} { lappend out [list [dict get $info g] $first [expr {$pad_top - 0.1}] up m1] }
    if {$group_first} { lappend out [list $body [expr {$cx - $width / 2}] [expr {-$top}] down ring] }
    return $out
}

# terminals and channel nets of every row
set row_nets {}
foreach row_entry $placed {
    lassign $row_entry base row_list flip
    set terms {}
    set bars {}
    set bottom 1e9
    set top -1e9
    foreach unit $row_list {
        set h [expr {[lindex $unit 3] / 2}]
        set bottom [expr {min($bottom, -$h)}]
        set top [expr {max($top, $h)}]
        foreach t [unit_terminals $unit] {
            lassign $t net x y1 dir x2 y2
            if {$dir eq "bar"} {
                if {$flip} { set t [list - $x [expr {-$y2}] bar $x2 [expr {-$y1}]] }
                lappend bars $t
            } else {
                if {$flip} { set t [list $net $x [expr {-$y1}] [expr {$dir eq "up" ? "down" : "up"}] $x2] }
                lappend terms $t
            }
        }
    }
    set down_nets {}
    set up_nets {}
    foreach t $terms {
        set net [lindex $t 0]
        if {[lindex $t 3] eq "down"} {
            if {$net ni $down_nets} { lappend down_nets $net }
        } elseif {$net ni $up_nets} { lappend up_nets $net }
    }
    lappend row_nets [list $row_list $terms $bars $bottom $top $down_nets $up_nets]
}

# nets shared across each channel, widest first, leaving out any whose stubs would cross
# a stub of another shared net coming from the other side
proc crosses {below above order} {
    foreach a $below {
        lassign $a net_a xa
        foreach b $above {
            lassign $b net_b xb
            if {$net_a ne $net_b && abs($xa - $xb) < 0.5 &&
                [lsearch $order $net_a] > [lsearch $order $net_b]} { return 1 }
        }
    }
    return 0
}
set channel_shared {}
foreach entry $row_nets next [lrange $row_nets 1 end] {
    set common [lmap n [lindex $entry 6] {expr {$n in [lindex $next 5] ? $n : [continue]}}]
    set common [lmap pair [lsort -real -decreasing -index 0 [lmap n $common {list [width_of track_width $n 0.6] $n}]] {
        lindex $pair 1
    }]
    set kept {}
    foreach net $common {
        set order [concat $kept $net]
        set below [lsearch -all -inline -index 3 [lsearch -all -inline -regexp [lindex $entry 1] "^([join $order |]) "] up]
        set above [lsearch -all -inline -index 3 [lsearch -all -inline -regexp [lindex $next 1] "^([join $order |]) "] down]
        if {![crosses $below $above $order]} { lappend kept $net }
    }
    lappend channel_shared $kept
}

# rows stacked with their strap channels; source and drain straps below a row and gates above,
# the other way round in a flipped row. A net on both sides of a channel gets one strap.
set gap 0.2
set y 0.0
set tracks {}
set stubs {}
set shared {}
foreach row_entry $placed entry $row_nets next_shared $channel_shared {
    set base [lindex $row_entry 0]
    lassign $entry row_list terms bars bottom top down_nets up_nets
    lappend row_floor $y
    set y [expr {$y + 1.0}]
    set track_y $shared
    foreach net [lreverse $down_nets] {
        if {[dict exists $track_y $net]} continue
        set tw [width_of track_width $net 0.6]
        dict set track_y $net [expr {$y + $tw / 2}]
        set y [expr {$y + $tw + $gap}]
    }
    set dy [expr {$y + 0.6 - $bottom}]
    foreach unit $row_list {
        if {[lindex $row_entry 2]} { select cell [lindex $unit 0]; upsidedown }
        shift [lindex $unit 0] 0 [expr {$dy - $base}]
    }
    foreach b $bars {
        lassign $b - x1 y1 - x2 y2
        rect m1 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    }
    foreach t $terms {
        lassign $t net x ty dir layer
        if {$dir ne "down"} continue
        lappend stubs [list $net $x [expr {$ty + $dy}] [dict get $track_y $net] $layer]
    }
    dict for {net ty} $track_y {
        if {![dict exists $shared $net]} { lappend tracks [list $net $ty [width_of track_width $net 0.6]] }
    }
    set y [expr {$dy + $top + 0.6}]
    set track_y {}
    set up_nets [concat [lmap n $up_nets {expr {$n in $next_shared ? [continue] : $n}}] $next_shared]
    foreach net $up_nets {
        set tw [width_of track_width $net 0.6]
        dict set track_y $net [expr {$y + $tw / 2}]
        set y [expr {$y + $tw + $gap}]
    }
    foreach t $terms {
        lassign $t net x ty dir layer
        if {$dir ne "up"} continue
        lappend stubs [list $net $x [expr {$ty + $dy}] [dict get $track_y $net] $layer]
    }
    dict for {net ty} $track_y { lappend tracks [list $net $ty [width_of track_width $net 0.6]] }
    set shared [dict filter $track_y script {net ty} {expr {$net in $next_shared}}]
    lappend row_centre $dy
}

# risers: one met3 column a net, VSS, X and D at the centre of the MS/MZ array
set ms_units [lsearch -all -inline -regexp [lindex $placed $ms_row 1] { (MS|MZ) [0-9]+ [01]$}]
set ms_centre [expr {([lindex $ms_units 0 1] + [lindex $ms_units end 1]) / 2}]
array set riser_x [list VSS $ms_centre X [expr {$ms_centre - 3.0}] D [expr {$ms_centre + 3.0}]]
set count {}
foreach t $tracks { dict incr count [lindex $t 0] }
proc riser_clear {net x} {
    global riser_x
    set rw [width_of riser_width $net 0.6]
    foreach {other ox} [array get riser_x] {
        if {abs($ox - $x) < ($rw + [width_of riser_width $other 0.6]) / 2 + 0.6} { return 0 }
    }
    return 1
}

# a net that stays below the capacitors gets its riser beside its own devices, so that its
# straps stay short (tens of fF slowed the inner nodes of the first slew boost); the others share
# one column each at the left edge
set below_caps [lindex $row_floor $cap_row]
set local_risers {}
set slot 1.0
dict for {net n} $count {
    if {$n < 2 || [info exists riser_x($net)]} continue
    set rw [width_of riser_width $net 0.6]
    set top [tcl::mathfunc::max {*}[lmap t $tracks {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]]
    if {$top < $below_caps - 2.0} {
        set xs [lmap stub $stubs {expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]}}]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$centre + ($step % 2 ? 1 : -1) * ($step / 2) * 0.5}]
            if {[riser_clear $net $x]} break
        }
        set riser_x($net) $x
        lappend local_risers $net
        continue
    }
    while 1 {
        set x [expr {$slot + $rw / 2}]
        if {[riser_clear $net $x]} break
        set slot [expr {$slot + 0.5}]
    }
    set riser_x($net) $x
    set slot [expr {$x + $rw / 2 + 0.6}]
}

# capacitors right of every riser, each plate stub down to the highest strap of its net below
set x 2.0
foreach {net rx} [array get riser_x] {
    if {$net ni $local_risers} { set x [expr {max($x, $rx + [width_of riser_width $net 0.6] / 2 + 2.0)}] }
}
set cap_bottom [expr {[lindex $row_floor $cap_row] + 1.0}]
foreach name $cap_order {
    lassign [place_cap $x $cap_bottom $name] x plates
    set x [expr {$x + 2.0}]
    foreach plate $plates {
        lassign $plate net px py
        set best {}
        foreach t $tracks {
            lassign $t tnet ty tw
            if {$tnet eq $net && $ty + $tw / 2 < $cap_bottom - 1.0 && ($best eq "" || $ty > $best)} { set best $ty }
        }
        lappend stubs [list $net $px $py $best m4]
    }
}

# a capacitor stub lands on its strap clear of the other nets' risers
set landed {}
foreach stub $stubs {
    lassign $stub net x y1 y2 layer
    set land $x
    if {$layer eq "m4"} {
        set busy 1
        while {$busy} {
            set busy 0
            foreach {other rx} [array get riser_x] {
                if {$other ne $net && abs($rx - $land) < [width_of riser_width $other 0.6] / 2 + 0.8} { set busy 1 }
            }
            if {$busy} { set land [expr {$land + 1.0}] }
        }
    }
    lappend landed [list $net $land $y1 $y2 $layer $x]
}
set stubs $landed

# stubs: met1 from a strip or pad to its strap, met4 from a capacitor plate
foreach stub $stubs {
    lassign $stub net land y1 y2 layer x
    set tw [width_of track_width $net 0.6]
    set end [expr {$y2 < $y1 ? $y2 - $tw / 2 : $y2 + $tw / 2}]
    switch $layer {
        m1 {
            rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $end
            rect m1 [expr {$x - 0.16}] [expr {$y2 - $tw / 2}] [expr {$x + 0.16}] [expr {$y2 + $tw / 2}]
            rect via1 [expr {$x - 0.13}] [expr {$y2 - $tw / 2 + 0.08}] [expr {$x + 0.13}] [expr {$y2 + $tw / 2 - 0.08}]
        }
        ring {
            rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
            rect m1 [expr {$x - 0.145}] [expr {$y2 < $y1 ? $y1 + 0.145 : $y1 - 0.145}] [expr {$x + 0.145}] $end
            rect m1 [expr {$x - 0.16}] [expr {$y2 - $tw / 2}] [expr {$x + 0.16}] [expr {$y2 + $tw / 2}]
            rect via1 [expr {$x - 0.13}] [expr {$y2 - $tw / 2 + 0.08}] [expr {$x + 0.13}] [expr {$y2 + $tw / 2 - 0.08}]
        }
        m4 {
            rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y2 - $tw / 2}]
            rect m4 $x [expr {$y2 - $tw / 2}] $land [expr {$y2 + $tw / 2}]
            set x $land
            rect m3 [expr {$x - 0.4}] [expr {$y2 - $tw / 2}] [expr {$x + 0.4}] [expr {$y2 + $tw / 2}]
            rect m4 [expr {$x - 0.4}] [expr {$y2 - $tw / 2}] [expr {$x + 0.4}] [expr {$y2 + $tw / 2}]
            rect via3 [expr {$x - 0.3}] [expr {$y2 - $tw / 2 + 0.1}] [expr {$x + 0.3}] [expr {$y2 + $tw / 2 - 0.1}]
            rect via2 [expr {$x - 0.3}] [expr {$y2 - $tw / 2 + 0.1}] [expr {$x + 0.3}] [expr {$y2 + $tw / 2 - 0.1}]
        }
    }
}

# straps across each channel, out to their riser
foreach t $tracks {
    lassign $t net ty tw
    set xs {}
    foreach stub $stubs {
        if {[lindex $stub 0] eq $net && abs([lindex $stub 3] - $ty) < 1e-6} { lappend xs [lindex $stub 1] }
    }
    # pads of one net closer than the metal1 spacing are joined
    set pads [lsort -real [lmap stub $stubs {expr {[lindex $stub 0] eq $net && abs([lindex $stub 3] - $ty) < 1e-6 &&
        [lindex $stub 4] ne "m4" ? [lindex $stub 5] : [continue]}}]]
    foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
        if {$b - $a < 0.6} { rect m1 [expr {$a - 0.16}] [expr {$ty - $tw / 2}] [expr {$b + 0.16}] [expr {$ty + $tw / 2}] }
    }
    if {[info exists riser_x($net)]} { lappend xs $riser_x($net) }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect m2 $x1 [expr {$ty - $tw / 2}] $x2 [expr {$ty + $tw / 2}]
    dict lappend track_list $net [list $ty $tw]
}
foreach {net x} [array get riser_x] {
    set rw [width_of riser_width $net 0.6]
    set ys {}
    foreach t [dict get $track_list $net] {
        lassign $t ty tw
        lappend ys [expr {$ty - $tw / 2}] [expr {$ty + $tw / 2}]
        rect via2 [expr {$x - $rw / 2 + 0.08}] [expr {$ty - $tw / 2 + 0.08}] [expr {$x + $rw / 2 - 0.08}] [expr {$ty + $tw / 2 - 0.08}]
    }
    rect m3 [expr {$x - $rw / 2}] [tcl::mathfunc::min {*}$ys] [expr {$x + $rw / 2}] [tcl::mathfunc::max {*}$ys]
}

# port labels, each on its strap nearest the MS/MZ row on that row's source and drain side,
# so that the photodiode current and the MS/MZ return meet their risers in that channel
set ms_y [lindex $row_centre $ms_row]
set side [expr {[lindex $placed $ms_row 2] ? -1 : 1}]
foreach net $ports {
    set best {}
    foreach t [dict get $track_list $net] {
        set distance [expr {$side * ($ms_y - [lindex $t 0])}]
        if {$distance < 0} { set distance [expr {1000.0 - $distance}] }
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list [lindex $t 0] $distance] }
    }
    set ty [lindex $best 0]
    if {[info exists riser_x($net)]} {
        set x $riser_x($net)
    } else {
        set x [lindex [lsearch -inline -index 0 $stubs $net] 1]
    }
    box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c m2
    port make
}

select top cell
gds write build/layout/sawlume_core.gds
quit -noprompt
