# int1: first integrator network, drawn from the kit's device generators
drc off
snap internal

proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias with square pads, metals first so the contact is not painted over
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}

proc vline {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}

# The cell is drawn as a mirror image about the centre column, p on the left and n on
# the right. A net's met3 track has a level in each half, the right half's
# order being the left's with p and n exchanged, and a pair that lands in both halves
# crosses over near the centre.
set partner [dict create]
foreach {a b} {vgp vgn rin_p rin_n rfb_p rfb_n lin_p lin_n lfb_p lfb_n outp outn
               fbp fbn inp inn inpa inna calpa calna} {
    dict set partner $a $b
    dict set partner $b $a
}
proc swap {net} {
    global partner
    if {[dict exists $partner $net]} { return [dict get $partner $net] }
    return $net
}

set tracks [dict create]
proc crossing {side net} {
    global track_order
    set order [dict get $track_order $side]
    return [expr {[swap $net] ne $net && [lsearch -exact $order $net] >= 0
                  && [lsearch -exact $order [swap $net]] >= 0}]
}
proc half {side net x} {
    global cross
    if {![crossing $side $net]} { return both }
    return [expr {$x < [dict get $cross $side] ? "left" : "right"}]
}
proc land {side net x {where ""}} {
    global tracks
    if {$where eq ""} { set where [half $side $net $x] }
    dict lappend tracks "$side $net $where" $x
}
proc track_y {side net {x ""} {where ""}} {
    global track_order track_base
    if {$where eq ""} { set where [half $side $net $x] }
    set order [dict get $track_order $side]
    set i [lsearch -exact $order [expr {$where eq "right" ? [swap $net] : $net}]]
    if {$i < 0 && $where eq "both"} { set i [lsearch -exact $order [swap $net]] }
    if {$i < 0} { error "no track $net on $side" }
    return [expr {[dict get $track_base $side] + 1.2 * $i}]
}

# Crossover of a pair at x: the net on the lower level of the left half steps up on
# met4 at x, and its partner passes under it on met1.
proc cross_pair {side up down x} {
    set ylo [track_y $side $up $x left]
    set yhi [track_y $side $down $x left]
    via3 $x $ylo
    vline m4 $x $ylo $yhi 0.5
    via3 $x $yhi
    land $side $up $x left
    land $side $up $x right

    set xl [expr {$x - 1.4}]
    set xr [expr {$x + 1.4}]
    via2 $xl $yhi
    via1 $xl $yhi
    vline m1 $xl $yhi $ylo 0.32
    rect m1 [expr {$xl - 0.16}] [expr {$ylo - 0.16}] [expr {$xr + 0.16}] [expr {$ylo + 0.16}]
    via1 $xr $ylo
    via2 $xr $ylo
    land $side $down $xl left
    land $side $down $xr right
}

# device cells
# Offsets of the generators' own metal: source and drain strips at +-sdx, the gate pad
# top at w/2 + gtop, the bottom guard's metal1 between w/2 + gblo and w/2 + gbhi below
# the centre, out to +-gx.
set kinds {
    hvn {gen nfet_g5v0d10v5 sdx 0.395 gtop 0.39 gblo 0.85 gbhi 1.08 gx 1.04}
    hvp {gen pfet_g5v0d10v5 sdx 0.645 gtop 0.435 gblo 0.895 gbhi 1.125 gx 1.29}
    n   {gen nfet_01v8 sdx 0.34 gtop 0.39 gblo 0.67 gbhi 0.90 gx 0.765}
    p   {gen pfet_01v8 sdx 0.34 gtop 0.435 gblo 0.715 gbhi 0.945 gx 0.765}
}
proc device_cell {kind w l} {
    global kinds
    set name "int1_${kind}_[string map {. p} $w]_[string map {. p} $l]"
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        set gen [dict get $kinds $kind gen]
        set p [sky130::sky130_fd_pr__${gen}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p viagb 100
        box 0 0 0 0
        sky130::sky130_fd_pr__${gen}_draw $p
        load int1
    }
    return $name
}

# Place one transistor centred at (x, y), drop source, drain and body to the tracks
# below (side sd) and the gate to the tracks above (side g). A flipped device is the
# mirror image, body tap on its right.
proc device {kind w l x y s d g b {lower sd} {upper g} {flip 0}} {
    global kinds
    set k [dict get $kinds $kind]
    set cell [device_cell $kind $w $l]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }

    set sdx [dict get $k sdx]
    foreach {net side} [list $s -1 $d 1] {
        set xt [expr {$x + $side * $sdx}]
        via1 $xt $y
        vline m2 $xt $y [track_y $lower $net $xt]
        via2 $xt [track_y $lower $net $xt]
        land $lower $net $xt
    }

    set yg [expr {$y + $w / 2.0 + [dict get $k gtop] + 0.11}]
    rect m1 [expr {$x-0.16}] [expr {$y + $w/2.0 + [dict get $k gtop] - 0.2}] [expr {$x+0.16}] $yg
    via1 $x $yg
    vline m2 $x $yg [track_y $upper $g $x]
    via2 $x [track_y $upper $g $x]
    land $upper $g $x

    # the unused lower gate pad of a thin device is under metal1's minimum area
    set yl [expr {$y - $w/2.0 - [dict get $k gtop]}]
    rect m1 [expr {$x-0.2}] $yl [expr {$x+0.2}] [expr {$yl + 0.23}]

    set gx [dict get $k gx]
    set dir [expr {$flip ? 1 : -1}]
    set yb1 [expr {$y - $w/2.0 - [dict get $k gbhi]}]
    set yb2 [expr {$y - $w/2.0 - [dict get $k gblo]}]
    set xb [expr {$x + $dir * ($gx + 0.45)}]
    set xg [expr {$x + $dir * ($gx - 0.1)}]
    rect m1 [expr {min($xb, $xg) - 0.1}] $yb1 [expr {max($xb, $xg) + 0.1}] $yb2
    via1 $xb [expr {($yb1 + $yb2) / 2}]
    vline m2 $xb [expr {($yb1 + $yb2) / 2}] [track_y $lower $b $xb]
    via2 $xb [track_y $lower $b $xb]
    land $lower $b $xb
}

load int1

# capacitor array
# Active units: Cin (A p, a n), Cfb (B p, b n), Cint1 (P p, N n), D dummy. The core is
# the mirror image of itself about its centre column with p and n exchanged, and every
# group has its centroid on the centre unit. A ring of dummies is added.
set active {
    {P N P P D N N P N}
    {N P b A D a B N P}
    {D B a B D b A b D}
    {N P b A D a B N P}
    {P N N N D P P P N}
}
# top plate (summing side) and bottom plate of each kind
set plates {A {rin_p lin_p} a {rin_n lin_n} B {rfb_p lfb_p} b {rfb_n lfb_n}
            P {vgp outn} N {vgn outp} D {vss vss}}
set columns 11
set rows 7
set pitch_x 24.0
set pitch_y 19.0
proc unit_kind {col row} {
    global active columns rows
    if {$col == 0 || $row == 0 || $col == $columns - 1 || $row == $rows - 1} { return D }
    set line [lindex $active [expr {5 - $row}]]
    return [lindex $line [expr {$col - 1}]]
}

load int1_mim
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 15.65
dict set p l 15.65
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
load int1

# track orders of the left half, bottom to top; a p net that lands in one half only
# shares its level with its n partner in the other. vss runs right under the
# right-plate switches and screens the summing tracks from their gates.
set track_order [dict create \
    sd {outn outp lfb_n lfb_p fbp calpa vcm_in lin_n lin_p inpa inp calh calbh calb vddh vdd vss} \
    g {p2dh p1dh calh calbh calb cal} \
    top {vcm_ota vgn vgp rfb_n rfb_p rin_n rin_p vss} \
    tg {p2 p1}]

proc track_span {side} {
    global track_order
    return [expr {1.2 * ([llength [dict get $track_order $side]] - 1)}]
}

# rows from the bottom: drain tracks, switches (the tallest 5.2 um below and 5.8 um
# above their centre), gate tracks, array, summing tracks, right-plate switches, clocks
set track_base [dict create sd 0.0]
set hv_y [expr {[track_span sd] + 1.5 + 5.2}]
dict set track_base g [expr {$hv_y + 5.8}]
set array_y [expr {$hv_y + 5.8 + [track_span g] + 1.5 + 8.025}]
set array_x 0.0
set array_top [expr {$array_y + ($rows - 1) * $pitch_y + 8.025}]
dict set track_base top [expr {$array_top + 2.0}]
set thin_y [expr {$array_top + 2.0 + [track_span top] + 1.5 + 2.0}]
dict set track_base tg [expr {$thin_y + 3.0}]

# The drain tracks cross 2.5 um right of the centre, clear of the Cfb shorting
# switch's drops there.
set centre [expr {$array_x + ($columns - 1) / 2 * $pitch_x}]
set cross [dict create sd [expr {$centre + 2.5}] top $centre g $centre tg $centre]

# strips of top plates on met5 (columns) and lines of bottom plates on met4 (channels)
# Columns left of the centre have their channel on the right, those right of it are
# drawn mirrored, and the centre column of dummies has a vss line on each side.
set middle [expr {($columns - 1) / 2}]
for {set col 0} {$col < $columns} {incr col} {
    set xc [expr {$array_x + $col * $pitch_x}]
    set sides [expr {$col < $middle ? {1} : ($col > $middle ? {-1} : {1 -1})}]
    set dir [lindex $sides 0]
    set tops {}
    set bottoms {}
    for {set row 0} {$row < $rows} {incr row} {
        set kind [unit_kind $col $row]
        lassign [dict get $plates $kind] top bottom
        if {$kind ne "D" && [lsearch $tops $top] < 0} { lappend tops $top }
        if {[lsearch $bottoms $bottom] < 0} { lappend bottoms $bottom }
    }
    # vss last, so it screens the other lines from the next column's top plates
    set bottoms [concat [lsearch -all -inline -not -exact $bottoms vss] vss]
    set strip_low [dict create]
    set line_top [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$array_y + $row * $pitch_y}]
        if {$dir < 0} {
            getcell int1_mim h child 0 0 parent [um $xc] [um $yc]
        } else {
            getcell int1_mim child 0 0 parent [um $xc] [um $yc]
        }
        set kind [unit_kind $col $row]
        lassign [dict get $plates $kind] top bottom

        if {$kind eq "D"} {
            # dummy: top plate shorted to the bottom plate's met4 strip
            set x1 [expr {$xc + $dir * 6.8}]
            set x2 [expr {$xc + $dir * 8.4}]
            rect m4 [expr {min($x1, $x2)}] [expr {$yc - 7.5}] [expr {max($x1, $x2)}] [expr {$yc + 7.5}]
        } else {
            # Magic can't stack a via4 on the MIM contact, so a met4 tab above the
            # capacitor carries it
            set xs [expr {$xc + $dir * (-7.56 + 3.2 * [lsearch $tops $top])}]
            rect m4 [expr {$xs - 0.8}] [expr {$yc + 7.0}] [expr {$xs + 0.8}] [expr {$yc + 9.2}]
            via4 $xs [expr {$yc + 8.4}]
            if {![dict exists $strip_low $top]} { dict set strip_low $top [expr {$yc + 8.4}] }
        }

        foreach side $sides {
            set xl [expr {$xc + $side * (9.385 + 0.9 * [lsearch $bottoms $bottom])}]
            set x1 [expr {$xc + $side * 8.5}]
            set x2 [expr {$xl + $side * 0.25}]
            rect m3 [expr {min($x1, $x2)}] [expr {$yc - 0.25}] [expr {max($x1, $x2)}] [expr {$yc + 0.25}]
            via3 $xl $yc
        }
        dict set line_top $bottom $yc
    }
    # vss screen on met3 in every gap between rows, tied to the vss line
    for {set row 0} {$row < $rows - 1} {incr row} {
        set yg [expr {$array_y + ($row + 0.5) * $pitch_y}]
        set edge [expr {$col == 0 || $col == $columns - 1 ? 8.755 : $pitch_x - 9.385 - 5 * 0.9}]
        if {[llength $sides] == 2} {
            set x1 [expr {$xc - $edge}]
            set x2 [expr {$xc + $edge}]
        } else {
            set x1 [expr {$xc - $dir * $edge}]
            set x2 [expr {$xc + $dir * (9.385 + 0.9 * [lsearch $bottoms vss] + 0.25)}]
        }
        rect m3 [expr {min($x1, $x2)}] [expr {$yg - 0.25}] [expr {max($x1, $x2)}] [expr {$yg + 0.25}]
        foreach side $sides {
            via3 [expr {$xc + $side * (9.385 + 0.9 * [lsearch $bottoms vss])}] $yg
        }
    }
    foreach top $tops {
        set xs [expr {$xc + $dir * (-7.56 + 3.2 * [lsearch $tops $top])}]
        set yt [track_y top $top $xs]
        vline m5 $xs [dict get $strip_low $top] [expr {$yt + 0.8}] 1.6
        via4 $xs $yt
        via3 $xs $yt
        land top $top $xs
    }
    foreach bottom $bottoms {
        foreach side $sides {
            set xl [expr {$xc + $side * (9.385 + 0.9 * [lsearch $bottoms $bottom])}]
            set yt [track_y sd $bottom $xl]
            vline m4 $xl $yt [expr {[dict get $line_top $bottom] + 0.25}] 0.5
            via3 $xl $yt
            land sd $bottom $xl
        }
    }
}

# right-plate switches above the array, the n half the mirror image of the p half
set index 0
foreach {s d g} {rfb_p vgn p2  rfb_p vcm_ota p1  rin_p vcm_ota p1  rin_p vgp p2} {
    set offset [expr {3.0 + 4.0 * $index}]
    device n 2 0.15 [expr {$centre - $offset}] $thin_y $s $d $g vss top tg
    device n 2 0.15 [expr {$centre + $offset}] $thin_y [swap $d] [swap $s] $g vss top tg 1
    incr index
}

# left-plate switches below the array, the same way round the Cfb shorting switch
device hvn 4 0.5 $centre $hv_y lfb_p lfb_n p2dh vss
set index 1
foreach {w s d g} {
    8 inp inpa p1dh  8 inpa lin_p calbh  4 vcm_in calpa p1dh  4 calpa lin_p calh
    4 vcm_in lin_p p2dh  4 fbp lfb_p p1dh
} {
    set offset [expr {5.5 * $index}]
    device hvn $w 0.5 [expr {$centre - $offset}] $hv_y $s $d $g vss
    device hvn $w 0.5 [expr {$centre + $offset}] $hv_y [swap $d] [swap $s] $g vss sd g 1
    incr index
}

# cal level shifter to VDDH, left of the switches
set x [expr {$centre - 6 * 5.5 - 8.0}]
device hvp 0.42 1 $x $hv_y vddh calh calbh vddh
set x [expr {$x - 7.0}]
device hvp 0.42 1 $x $hv_y vddh calbh calh vddh
set x [expr {$x - 7.0}]
device hvn 2 0.5 $x $hv_y vss calh calb vss
set x [expr {$x - 5.5}]
device hvn 2 0.5 $x $hv_y vss calbh cal vss
set x [expr {$x - 5.5}]
device n 0.5 0.15 $x $hv_y vss calb cal vss
set x [expr {$x - 5.0}]
device p 1 0.15 $x $hv_y vdd calb cal vdd

# shifter nets from the drain tracks up to the gate tracks
set x [expr {$x - 3.0}]
foreach net {calb calbh calh} {
    vline m2 $x [track_y sd $net $x] [track_y g $net $x]
    via2 $x [track_y sd $net $x]
    via2 $x [track_y g $net $x]
    land sd $net $x
    land g $net $x
    set x [expr {$x - 1.0}]
}

# one vss: body track of the right-plate switches down to the one below, at both ends
foreach xv [list [expr {$array_x - 12.0}] [expr {2 * $centre - $array_x + 12.0}]] {
    vline m2 $xv [track_y sd vss $xv] [track_y top vss $xv]
    via2 $xv [track_y sd vss $xv]
    via2 $xv [track_y top vss $xv]
    land sd vss $xv
    land top vss $xv
}

# crossovers of the pairs that land in both halves
dict for {side order} $track_order {
    foreach net $order {
        set other [swap $net]
        if {![crossing $side $net] || [lsearch -exact $order $net] > [lsearch -exact $order $other]} {
            continue
        }
        foreach n [list $net $other] {
            foreach where {left right} {
                if {![dict exists $tracks "$side $n $where"]} { error "$n has no $where landing on $side" }
            }
        }
        cross_pair $side $net $other [dict get $cross $side]
    }
}

# tracks, each just long enough for its landings
dict for {key xs} $tracks {
    lassign $key side net where
    set xs [lsort -real $xs]
    set y [track_y $side $net [lindex $xs 0] $where]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.25}]
}

# ports, each at the net's leftmost landing
proc port_label {name x y} {
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $name c m3
    port make
}
foreach {side net} {sd inp sd inn sd fbp sd fbn sd vcm_in sd outp sd outn sd vdd sd vddh
                    g p1dh g p2dh g cal top vgp top vgn top vcm_ota top vss tg p1 tg p2} {
    set best ""
    foreach where {left both right} {
        if {[dict exists $tracks "$side $net $where"]} {
            set x [lindex [lsort -real [dict get $tracks "$side $net $where"]] 0]
            if {$best eq "" || $x < [lindex $best 0]} { set best [list $x $where] }
        }
    }
    lassign $best x where
    port_label $net $x [track_y $side $net $x $where]
}

# p1d and p2d have nothing to drive in this block
set yp [expr {[track_y tg p1 $centre] + 2.0}]
rect m3 [expr {$centre - 2.0}] [expr {$yp - 0.25}] [expr {$centre - 1.0}] [expr {$yp + 0.25}]
port_label p1d [expr {$centre - 1.5}] $yp
rect m3 [expr {$centre + 1.0}] [expr {$yp - 0.25}] [expr {$centre + 2.0}] [expr {$yp + 0.25}]
port_label p2d [expr {$centre + 1.5}] $yp

gds write int1
quit -noprompt
