# ota1 layout: two rows of generator arrays around one routing channel

snap internal
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# vias are painted last so that later metal never covers a cut
set vias {}
array set viasize {via1 {0.26 0.32 metal1 metal2} via2 {0.28 0.38 metal2 metal3}
    via3 {0.32 0.40 metal3 metal4}}

proc via {type x y} {
    lassign $::viasize($type) cut pad lower upper
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lappend ::vias [list $type $x $y]
}

proc paint_vias {} {
    foreach v $::vias {
        lassign $v type x y
        set h [expr {[lindex $::viasize($type) 0] / 2.0}]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# metal3 segments, for the jumper search
set m3segs {}
proc m3 {x y1 y2 {hw 0.2}} {
    rect metal3 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    lappend ::m3segs [list $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] $hw]
}

proc m3_free {x y1 y2} {
    foreach s $::m3segs {
        lassign $s sx sy1 sy2 shw
        if {abs($x - $sx) < 0.2 + $shw + 0.4 && $y1 < $sy2 + 0.4 && $y2 > $sy1 - 0.4} {
            return 0
        }
    }
    return 1
}

# channel landings of a net in each half
proc land {half net x} { lappend ::landings($half,$net) $x }

# row geometry
set gap 1.2
set pitch_track 0.8

# Every array has its gates on the side away from the channel, where they join on metal2
# bars that drop to the channel on metal3. Its source and drain columns run straight into
# the channel on metal1, so the channel needs no router.
# columns holds the net of every source/drain column, gates the net of every finger.
proc fingers {name dev w l columns gates body row x group} {
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} { error "$name: [llength $columns] columns for $nf fingers" }
    set pitch [expr {$l + 0.29}]
    set hv [string match *g5v0d10v5 $dev]
    if {$hv} {
        set rx 1.15
        set ry 1.55
    } elseif {[string match pfet* $dev]} {
        set rx [expr {$nf * $pitch / 2.0 + 0.655}]
        set ry [expr {$w / 2.0 + 0.74}]
        set shift 0.18
        set inner 0.205
    } else {
        set rx [expr {$nf * $pitch / 2.0 + 0.655}]
        set ry [expr {$w / 2.0 + 0.715}]
        set shift 0.155
        set inner 0.16
    }

    # draw the device in its own cell
    load $name
    set p [sky130::sky130_fd_pr__${dev}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagl 100
    if {$row eq "top"} {
        dict set p botc 0
    } else {
        dict set p topc 0
    }
    sky130::sky130_fd_pr__${dev}_draw $p
    load ota1
    snap internal

    # place it with its ring a fixed gap from the channel
    set sgn [expr {$row eq "top" ? 1 : -1}]
    set xc [expr {$x + $rx}]
    if {$row eq "top"} {
        set yc [expr {$::channel_top + $::gap + $ry}]
    } else {
        set yc [expr {-$::gap - $ry}]
    }
    box values [u $xc] [u $yc] [u $xc] [u $yc]
    getcell $name child 0 0

    # local y of the column end facing the channel and of the gate strip
    if {$hv} {
        set col_end 0.655
        set strip_lo 0.505
        set strip_hi 0.89
    } else {
        set col_end [expr {$w / 2.0 + $shift}]
        set strip_lo [expr {$w / 2.0 + $inner - $shift}]
        set strip_hi [expr {$strip_lo + 0.23}]
    }
    set half [expr {$row eq "top" ? "t" : "b"}]

    # source and drain columns into the channel
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        set net [lindex $columns $i]
        set yt [track $half $net]
        rect metal1 [expr {$xi - 0.115}] [expr {$yc - $sgn * ($col_end - 0.2)}] \
            [expr {$xi + 0.115}] $yt
        via via1 $xi $yt
    }

    # ring tie from the generator's metal1 on the left side of the ring
    set xr [expr {$xc - $rx + 0.085}]
    set yt [track $half $body]
    rect metal1 [expr {$xr - 0.115}] $yc [expr {$xr + 0.115}] $yt
    via via1 $xr $yt

    # gate stubs out to the group's bars
    set ring_edge [expr {$yc + $sgn * $ry}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$xc + ($i + 0.5 - $nf / 2.0) * $pitch}]
        set net [lindex $gates $i]
        set yb [bar $group $net $ring_edge $sgn]
        rect metal1 [expr {$xg - 0.15}] [expr {$yc + $sgn * ($strip_lo + $strip_hi) / 2.0}] \
            [expr {$xg + 0.15}] $yb
        lappend ::stubs($group,$net) $xg
    }
    return [expr {$x + 2 * $rx}]
}

# bar levels of a group, the first one 0.8 um beyond the outermost ring edge
proc bar {group net edge sgn} {
    if {![info exists ::bar_edge($group)]} {
        set ::bar_edge($group) $edge
        set ::bar_sgn($group) $sgn
        set ::bar_nets($group) {}
    }
    if {$sgn * $edge > $sgn * $::bar_edge($group)} { set ::bar_edge($group) $edge }
    if {[lsearch $::bar_nets($group) $net] < 0} { lappend ::bar_nets($group) $net }
    return [bar_y $group $net]
}

proc bar_y {group net} {
    set k [lsearch $::bar_nets($group) $net]
    return [expr {$::bar_edge($group) + $::bar_sgn($group) * (0.8 + 0.8 * $k)}]
}

proc bars {} {
    foreach key [array names ::stubs] {
        lassign [split $key ,] group net
        set yb [bar_y $group $net]
        set xs [lsort -real $::stubs($key)]
        set xd [expr {[lindex $xs 0] + 0.45}]
        set x1 [expr {[lindex $xs 0] - 0.19}]
        set x2 [expr {max([lindex $xs end], $xd) + 0.19}]
        rect metal2 $x1 [expr {$yb - 0.19}] $x2 [expr {$yb + 0.19}]
        foreach xg $xs { via via1 $xg $yb }
        via via2 $xd $yb
        set half [expr {$::bar_sgn($group) > 0 ? "t" : "b"}]
        set yt [track $half $net]
        m3 $xd $yb $yt
        via via2 $xd $yt
        land $half $net $xd
    }
}

# MIM capacitor in the bottom row, both plates brought up to the lower half on metal3
proc mim {name w top bottom x} {
    load $name
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    load ota1
    snap internal
    set hx [expr {$w / 2.0 + 0.93}]
    set hy [expr {$w / 2.0 + 0.2}]
    set xc [expr {$x + $hx}]
    set yc [expr {-$::gap - 1.0 - $hy}]
    box values [u $xc] [u $yc] [u $xc] [u $yc]
    getcell $name child 0 0

    # bottom plate: metal3 straight up from the plate
    set xb [expr {$xc - $w / 4.0}]
    set yt [track b $bottom]
    m3 $xb [expr {$yc + $hy - 0.1}] $yt 0.3
    via via2 $xb $yt
    land b $bottom $xb

    # top plate: metal4 out past the plate, then metal3 at least 1.34 um from the capm edge
    set xt [expr {$xc + $w / 4.0}]
    set yv [expr {$yc + $hy + 1.4}]
    rect metal4 [expr {$xt - 0.3}] $yc [expr {$xt + 0.3}] [expr {$yv + 0.2}]
    via via3 $xt $yv
    set yt [track b $top]
    m3 $xt $yv $yt
    via via2 $xt $yt
    land b $top $xt
    return [expr {$x + 2 * $hx}]
}

# Channel tracks, one a net in each half: the lower half serves the bottom row and the
# upper half the top row. A net of both rows gets a metal3 jumper between its two tracks,
# so shared nets sit next to the middle.
set top_nets {vdd ib tail topp topn inp inn}
set shared_nets {outp nb foldp pcas foldn ncas outn}
set bottom_nets {vss vcm p1dh cmc p2dh csap csbp csan csbn}
set k 0
foreach net [concat $bottom_nets $shared_nets] {
    set track_y(b,$net) [expr {0.5 + $k * $pitch_track}]
    incr k
}
incr k
foreach net [concat $shared_nets $top_nets] {
    set track_y(t,$net) [expr {0.5 + $k * $pitch_track}]
    incr k
}
set channel_top [expr {0.5 + $k * $pitch_track}]

proc track {half net} {
    if {![info exists ::track_y($half,$net)]} { error "no track for $net in half $half" }
    return $::track_y($half,$net)
}

# top cell
load ota1
snap internal

# top row: input pair, PMOS cascodes, pcas diode, ib mirrors
set x 0

# input pair in its own well on tail, units ABBA around shared sources
set columns {tail tail}
set gates {tail}
foreach d {a b b a} {
    if {$d eq "a"} {
        lappend columns foldn tail
        lappend gates inp inp
    } else {
        lappend columns foldp tail
        lappend gates inn inn
    }
}
lappend columns tail
lappend gates tail
set x [fingers ota1_input pfet_01v8 20 1 $columns $gates tail top $x input]
set x [expr {$x + 3.0}]
set x [fingers ota1_pcasp pfet_01v8 16 0.5 {topp outp topp} {pcas pcas} vdd top $x pcasp]
set x [expr {$x + 2.0}]
set x [fingers ota1_pcasd pfet_01v8 2 1 {vdd pcas} {pcas} vdd top $x pcasd]
set x [expr {$x + 2.0}]
set x [fingers ota1_pcasn pfet_01v8 16 0.5 {topn outn topn} {pcas pcas} vdd top $x pcasn]

set x [expr {$x + 3.0}]
set units {topp tail topn tail tail ib tail nb tail ncas tail tail topn tail topp}
set columns {vdd vdd}
set gates {vdd}
foreach d $units {
    lappend columns $d vdd
    lappend gates ib ib
}
lappend columns vdd
lappend gates vdd
set x [fingers ota1_mirror pfet_01v8 16 4 $columns $gates vdd top $x mirror]

set top_end $x

# bottom row: sinks, CMFB sinks, NMOS cascodes, nb mirror, ncas diode, switches, capacitors
set x 0
set x [fingers ota1_sink nfet_01v8 4.5 4 {vss vss foldp vss foldn vss foldn vss foldp vss vss} \
    {vss nb nb nb nb nb nb nb nb vss} vss bottom $x sink]
set x [expr {$x + 2.0}]
set x [fingers ota1_cmsink nfet_01v8 6 4 {vss vss foldp vss foldn vss foldn vss foldp vss vss} \
    {vss cmc cmc cmc cmc cmc cmc cmc cmc vss} vss bottom $x cmsink]
set x [expr {$x + 2.0}]
set x [fingers ota1_ncasp nfet_01v8 8 0.5 {foldp outp foldp} {ncas ncas} vss bottom $x ncasp]
set x [expr {$x + 2.0}]
set x [fingers ota1_ncasn nfet_01v8 8 0.5 {foldn outn foldn} {ncas ncas} vss bottom $x ncasn]
set x [expr {$x + 2.0}]
set x [fingers ota1_nbias nfet_01v8 4 4 {vss vss nb vss pcas vss vss} \
    {vss nb nb nb nb vss} vss bottom $x nbias]
set x [expr {$x + 2.0}]
set x [fingers ota1_ncasd nfet_01v8 1.25 3 {vss ncas} {ncas} vss bottom $x ncasd]

# CMFB switches, thick oxide, mirrored between the halves
set x [expr {$x + 3.0}]
foreach {sw d g s} {
    5 csap p2dh outp  1 csap p1dh vcm  2 csbp p1dh nb  6 csbp p2dh cmc
    8 csbn p2dh cmc  4 csbn p1dh nb  3 csan p1dh vcm  7 csan p2dh outn
} {
    set x [fingers ota1_sw$sw nfet_g5v0d10v5 1 0.5 [list $d $s] [list $g] vss bottom $x switch]
    set x [expr {$x + 2.0}]
}

# CMFB capacitors, Cs outside and Cc inside, symmetric about the middle, with a dummy
# at each end whose plates are both on vss
set x [expr {$x + 2.0}]
set x [mim ota1_dummyl 11 vss vss $x]
set x [expr {$x + 2.0}]
set x [mim ota1_csp 11 csap csbp $x]
set x [expr {$x + 2.0}]
set x [mim ota1_ccp 15.65 outp cmc $x]
set x [expr {$x + 2.0}]
set x [mim ota1_ccn 15.65 outn cmc $x]
set x [expr {$x + 2.0}]
set x [mim ota1_csn 11 csan csbn $x]
set x [expr {$x + 2.0}]
set x [mim ota1_dummyr 11 vss vss $x]
set bottom_end $x

bars

# landings of the metal1 columns and ties, from the via1 list
foreach v $vias {
    lassign $v type x y
    if {$type ne "via1"} continue
    foreach key [array names track_y] {
        if {abs($track_y($key) - $y) < 1e-6} {
            lassign [split $key ,] half net
            land $half $net $x
        }
    }
}

# jumpers between the halves for the shared nets, where they lengthen the tracks least
proc span {half net} {
    set xs $::landings($half,$net)
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc outside {x range} {
    lassign $range lo hi
    return [expr {max(0.0, $lo - $x, $x - $hi)}]
}

foreach net $shared_nets {
    set yl [track b $net]
    set yu [track t $net]
    set lower [span b $net]
    set upper [span t $net]
    set best {}
    for {set x 1.0} {$x < max($top_end, $bottom_end)} {set x [expr {$x + 0.2}]} {
        set cost [expr {[outside $x $lower] + [outside $x $upper]}]
        if {($best eq {} || $cost < [lindex $best 1]) && [m3_free $x $yl $yu]} {
            set best [list $x $cost]
        }
    }
    if {$best eq {}} { error "no place for the $net jumper" }
    set x [lindex $best 0]
    m3 $x $yl $yu
    via via2 $x $yl
    via via2 $x $yu
    land b $net $x
    land t $net $x
}

# tracks over their landings
foreach key [array names landings] {
    lassign [split $key ,] half net
    set xs [lsort -real $landings($key)]
    set y [track $half $net]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.19}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.19}]
    set track_x($net) [lindex $xs 0]
    set track_at($net) $y
}

paint_vias

# port labels on the tracks; p1, p2 and vddh are not used inside ota1 and get a pad each
foreach net {inp inn outp outn p1dh p2dh ib vcm vdd vss} {
    set x $track_x($net)
    set y $track_at($net)
    box values [u [expr {$x - 0.3}]] [u [expr {$y - 0.19}]] [u [expr {$x - 0.1}]] [u [expr {$y + 0.19}]]
    label $net c metal2
}
set y [expr {$channel_top + 0.5}]
foreach net {p1 p2 vddh} {
    set x [expr {-6.0}]
    rect metal2 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    box values [u $x] [u $y] [u [expr {$x + 1.0}]] [u [expr {$y + 1.0}]]
    label $net c metal2
    set y [expr {$y + 2.0}]
}

# ports in the schematic's order
set index 1
foreach net {inp inn outp outn p1 p2 p1dh p2dh ib vcm vdd vddh vss} {
    select clear
    findlabel $net
    port make $index
    incr index
}

select top cell
puts "ota1 bbox [box values]"
gds write ota1
quit -noprompt
