# sizes, from the leaf schematics
# MOS: name generator w/finger l nf units drain gate source body
set devices {
    MS   nfet_01v8      10   3     6   6  X           G           VSS         VSS
    MZ   nfet_01v8      10   3     6   6  D           G           VSS         VSS
    M1   nfet_01v8_lvt  10   1     24  4  G           D4          X           VSS
    MN4  nfet_01v8_lvt  10   1     24  4  D4          D4          Y           VSS
    MC   nfet_01v8_lvt  10   0.5   20  1  Z           VC          D           VSS
    MBM  nfet_01v8      1    2     1   1  MIRROR      MIRROR      VSS         VSS
    MBL  nfet_01v8      1    2     1   1  TRIP        MIRROR      VSS         VSS
    MBK  nfet_01v8      2    0.5   1   1  KICK        TRIP        VSS         VSS
    MBS  nfet_01v8      3.2  4     1   1  BOOST_PBIAS IBIAS       VSS         VSS
    MBD  pfet_01v8_lvt  2    4     1   1  BOOST_PBIAS BOOST_PBIAS VDD         VDD
    MBT  pfet_01v8_lvt  4    4     1   1  BOOST_TAIL  BOOST_PBIAS VDD         VDD
    MBU  pfet_01v8_lvt  1    4     1   1  KICK        BOOST_PBIAS VDD         VDD
    MBO  pfet_01v8      2    0.5   1   1  G           KICK        VDD         VDD
    MBX  pfet_01v8_lvt  8    1     1   1  MIRROR      X           BOOST_TAIL  BOOST_TAIL
    MBY  pfet_01v8_lvt  2    1     1   1  TRIP        Y           BOOST_TAIL  BOOST_TAIL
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
    MNR  nfet_01v8      4    4     4   1  NR          IBIAS       VSS         VSS
    MNRC nfet_01v8_lvt  5    1     12  1  IBIAS       IBIAS       NR          VSS
    MNY  nfet_01v8      4    4     4   1  NY          IBIAS       VSS         VSS
    MNYC nfet_01v8_lvt  5    1     12  1  Y           IBIAS       NY          VSS
    MNP  nfet_01v8      4    4     2   1  NP          IBIAS       VSS         VSS
    MNPC nfet_01v8_lvt  5    1     6   1  VBP         IBIAS       NP          VSS
    MNC  nfet_01v8      4    4     1   1  NC          IBIAS       VSS         VSS
    MNCC nfet_01v8_lvt  5    1     3   1  VBC         IBIAS       NC          VSS
    MPR  pfet_01v8      4    3     9   1  PR          VBP         VDD         VDD
    MCR  pfet_01v8_lvt  5    4     8   1  VBP         VBC         PR          VDD
    MPF  pfet_01v8      4    3     18  6  PF          VBP         VDD         VDD
    MCF  pfet_01v8_lvt  5    4     16  4  G           VBC         PF          VDD
    MPZ  pfet_01v8      4    3     18  6  PZ          VBP         VDD         VDD
    MCZ  pfet_01v8_lvt  5    4     16  4  Z           VBC         PZ          VDD
    MPD  pfet_01v8      4    3     18  6  PD          VBP         VDD         VDD
    MCD  pfet_01v8_lvt  5    4     16  4  D4          VBC         PD          VDD
    MPS  pfet_01v8      4    3     9   1  PS          VBP         VDD         VDD
    MCS  pfet_01v8_lvt  5    4     8   1  IBST        VBC         PS          VDD
    MPU  pfet_01v8      4    3     9   1  PU          VBP         VDD         VDD
    MCU  pfet_01v8_lvt  5    4     8   1  IBUF        VBC         PU          VDD
    MCB  pfet_01v8_lvt  5    4     4   1  VB1         VB1         VDD         VDD
}
# resistors: name generator w l segments bottom top
set resistors {
    RC   res_high_po_1p41 1.41 3.1  1  G   RC
    RCB  res_high_po_0p35 0.35 70   5  VBC VB1
}
# MIM capacitors: name w l nx ny top bottom
set capacitors {
    CC   27.5 27.5 2 2  RC  VSS
    CB   30   30   1 1  D4  VSS
    CCB  6    6    1 1  VC  VSS
}

# floorplan, bottom row first; cc marks a common-centroid group with end dummies,
# and a trailing k/n takes piece k of a group folded over n rows
set rows {
    {{MC} {MNRC MNYC MNPC MNCC} {MNR MNY MNP MNC}}
    {{cc M1 MN4}}
    {{MBM MBL MBK MBS} {MB0 MB1 MNC1 MNC2 MBC} {cc MN1 MN2}}
    {{cc MS MZ}}
    {{cc MIP MIN} {MBX MBY} {cc MP1 MP2} {MPB MPT MPB2}}
    {{cc MPF MPZ MPD 0/2}}
    {{cc MPF MPZ MPD 1/2}}
    {{MPR MPS MPU} {MBD MBT MBU MBO}}
    {{cc MCF MCZ MCD 0/2}}
    {{cc MCF MCZ MCD 1/2}}
    {{MCR MCS MCU MCB}}
    {{res RC RCB}}
    {{cap CC CB CCB}}
}

# strap widths
array set track_width {VSS 2.0 VDD 1.5 X 1.0 D 1.0 Z 1.0}
array set riser_width {VSS 3.0 VDD 2.0 X 1.0 D 1.0 Z 1.0}
set ports {VDD VSS IBIAS X Y Z IBUF}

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

proc place_cap {x name} {
    global capacitors unit_count
    upvar 1 row_list row_list
    foreach {cname w l nx ny top bottom} $capacitors {
        if {$cname ne $name} continue
        set inst U[incr unit_count]
        park
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx $nx ny $ny
        lassign [bbox $inst] x1 y1 x2 y2
        shift $inst [expr {$x - $x1}] [expr {$::row_base - ($y1 + $y2) / 2}]
        lappend row_list [list $inst [expr {$x + ($x2 - $x1) / 2}] [expr {$x2 - $x1}] [expr {$y2 - $y1}] CAP $w $nx $top $bottom]
        return [expr {$x + $x2 - $x1 + 2.0}]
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
            foreach n [lrange $group 1 end] { set x [place_res $x $n] }
            continue
        }
        if {$kind eq "cap"} {
            foreach n [lrange $group 1 end] { set x [place_cap $x $n] }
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
    lappend placed [list $row_base $row_list]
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
    if {$name eq "CAP"} {
        lassign $unit - - - - - w nx top_net bottom_net
        set left [expr {$cx - $width / 2}]
        for {set c 0} {$c < $nx} {incr c} {
            set plate [expr {$left + $c * ($w + 3.06)}]
            lappend out [list $top_net [expr {$plate + 2.0}] [expr {-$top + 1.0}] down m4]
            lappend out [list $bottom_net [expr {$plate + $w + 1.86 - 0.26}] [expr {-$top + 1.0}] down m4]
        }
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
    set reach [expr {$name eq "DUMMY" ? $pitch / 2 + 0.115 : ($l - 0.04) / 2 - 0.01}]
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

# rows stacked with their strap channels; source and drain straps below a row, gates above
set gap 0.5
set y 0.0
set tracks {}
set stubs {}
foreach row_entry $placed {
    lassign $row_entry base row_list
    set terms {}
    set bars {}
    set bottom 1e9
    set top -1e9
    foreach unit $row_list {
        set h [expr {[lindex $unit 3] / 2}]
        set bottom [expr {min($bottom, -$h)}]
        set top [expr {max($top, $h)}]
        foreach t [unit_terminals $unit] {
            if {[lindex $t 3] eq "bar"} { lappend bars $t } else { lappend terms $t }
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
    set y [expr {$y + 1.0}]
    set track_y {}
    foreach net [lreverse $down_nets] {
        set tw [width_of track_width $net 0.6]
        dict set track_y $net [expr {$y + $tw / 2}]
        set y [expr {$y + $tw + $gap}]
    }
    set dy [expr {$y + 0.6 - $bottom}]
    foreach unit $row_list { shift [lindex $unit 0] 0 [expr {$dy - $base}] }
    foreach b $bars {
        lassign $b - x1 y1 - x2 y2
        rect m1 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    }
    foreach t $terms {
        lassign $t net x ty dir layer
        if {$dir ne "down"} continue
        lappend stubs [list $net $x [expr {$ty + $dy}] [dict get $track_y $net] $layer]
    }
    dict for {net ty} $track_y { lappend tracks [list $net $ty [width_of track_width $net 0.6]] }
    set y [expr {$dy + $top + 0.6}]
    set track_y {}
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
    lappend row_centre $dy
}
set core_top $y

# risers: one met3 column a net, VSS, X and D at the centre of the MS/MZ array
set centre_row [lindex $placed 3 1]
set ms_left [lindex $centre_row 0 1]
set ms_right [lindex $centre_row end 1]
set ms_centre [expr {($ms_left + $ms_right) / 2}]
array set riser_x [list VSS $ms_centre X [expr {$ms_centre - 3.0}] D [expr {$ms_centre + 3.0}]]
foreach stub $stubs {
    lassign $stub net x - - layer
    if {$layer eq "m4" && $net ne "VSS" && ![info exists riser_x($net)]} { set riser_x($net) $x }
}
set count {}
foreach t $tracks { dict incr count [lindex $t 0] }
set slot 1.0
dict for {net n} $count {
    if {$n < 2 || [info exists riser_x($net)]} continue
    set rw [width_of riser_width $net 0.6]
    while 1 {
        set x [expr {$slot + $rw / 2}]
        set clear 1
        foreach {other ox} [array get riser_x] {
            if {abs($ox - $x) < ($rw + [width_of riser_width $other 0.6]) / 2 + 0.6} { set clear 0 }
        }
        if {$clear} break
        set slot [expr {$slot + 0.5}]
    }
    set riser_x($net) $x
    set slot [expr {$x + $rw / 2 + 0.6}]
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
            rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.145}] [expr {$x + 0.145}] $end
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

# port labels, each on the strap nearest the MS/MZ row
set ms_y [lindex $row_centre 3]
foreach net $ports {
    set best {}
    foreach t [dict get $track_list $net] {
        if {$best eq "" || abs([lindex $t 0] - $ms_y) < abs([lindex $best 0] - $ms_y)} { set best $t }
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
