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

# a net's met3 track is drawn at the end over every x that lands on it
set tracks [dict create]
proc land {side net x} {
    global tracks
    dict lappend tracks "$side $net" $x
}
proc track_y {side net} {
    global track_order track_base
    set i [lsearch -exact [dict get $track_order $side] $net]
    if {$i < 0} { error "no track $net on $side" }
    return [expr {[dict get $track_base $side] + 1.2 * $i}]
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
# below (side sd) and the gate to the tracks above (side g).
proc device {kind w l x y s d g b {lower sd} {upper g}} {
    global kinds
    set k [dict get $kinds $kind]
    set cell [device_cell $kind $w $l]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]

    set sdx [dict get $k sdx]
    foreach {net side} [list $s -1 $d 1] {
        set xt [expr {$x + $side * $sdx}]
        via1 $xt $y
        vline m2 $xt $y [track_y $lower $net]
        via2 $xt [track_y $lower $net]
        land $lower $net $xt
    }

    set yg [expr {$y + $w / 2.0 + [dict get $k gtop] + 0.11}]
    rect m1 [expr {$x-0.16}] [expr {$y + $w/2.0 + [dict get $k gtop] - 0.2}] [expr {$x+0.16}] $yg
    via1 $x $yg
    vline m2 $x $yg [track_y $upper $g]
    via2 $x [track_y $upper $g]
    land $upper $g $x

    # the unused lower gate pad of a thin device is under metal1's minimum area
    set yl [expr {$y - $w/2.0 - [dict get $k gtop]}]
    rect m1 [expr {$x-0.2}] $yl [expr {$x+0.2}] [expr {$yl + 0.23}]

    set gx [dict get $k gx]
    set yb1 [expr {$y - $w/2.0 - [dict get $k gbhi]}]
    set yb2 [expr {$y - $w/2.0 - [dict get $k gblo]}]
    set xb [expr {$x - $gx - 0.45}]
    rect m1 [expr {$xb - 0.1}] $yb1 [expr {$x - $gx + 0.1}] $yb2
    via1 $xb [expr {($yb1 + $yb2) / 2}]
    vline m2 $xb [expr {($yb1 + $yb2) / 2}] [track_y $lower $b]
    via2 $xb [track_y $lower $b]
    land $lower $b $xb
}

load int1

# capacitor array
# Active units: Cin (A p, a n), Cfb (B p, b n), Cint1 (P p, N n), D dummy. Every group
# has its centroid on the centre unit, and p and n share it. A ring of dummies is added.
set active {
    {D P N P D P N P D}
    {N N B b a A B N P}
    {N P b A D a b P N}
    {P N B a A b B N N}
    {D P N P D P N P D}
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

# track orders, bottom to top; vss runs right under the right-plate switches and screens
# the summing tracks from their gates
set track_order [dict create \
    sd {outn outp lfb_n lfb_p fbn fbp calna calpa vcm_in lin_n lin_p inna inpa inn inp calh calbh calb vddh vdd vss} \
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

# strips of top plates on met5 (columns) and lines of bottom plates on met4 (channels)
for {set col 0} {$col < $columns} {incr col} {
    set xc [expr {$array_x + $col * $pitch_x}]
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
        getcell int1_mim child 0 0 parent [um $xc] [um $yc]
        set kind [unit_kind $col $row]
        lassign [dict get $plates $kind] top bottom

        if {$kind eq "D"} {
            # dummy: top plate shorted to the bottom plate's met4 strip
            rect m4 [expr {$xc + 6.8}] [expr {$yc - 7.5}] [expr {$xc + 8.4}] [expr {$yc + 7.5}]
        } else {
            # Magic can't stack a via4 on the MIM contact, so a met4 tab above the
            # capacitor carries it
            set xs [expr {$xc - 7.56 + 3.2 * [lsearch $tops $top]}]
            rect m4 [expr {$xs - 0.8}] [expr {$yc + 7.0}] [expr {$xs + 0.8}] [expr {$yc + 9.2}]
            via4 $xs [expr {$yc + 8.4}]
            if {![dict exists $strip_low $top]} { dict set strip_low $top [expr {$yc + 8.4}] }
        }

        set xl [expr {$xc + 9.385 + 0.9 * [lsearch $bottoms $bottom]}]
        rect m3 [expr {$xc + 8.5}] [expr {$yc - 0.25}] [expr {$xl + 0.25}] [expr {$yc + 0.25}]
        via3 $xl $yc
        dict set line_top $bottom $yc
    }
    # vss screen on met3 in every gap between rows, tied to the vss line
    set xv [expr {$xc + 9.385 + 0.9 * [lsearch $bottoms vss]}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set yg [expr {$array_y + ($row + 0.5) * $pitch_y}]
        set x1 [expr {$col == 0 ? $xc - 8.755 : $xc - $pitch_x + 9.385 + 5 * 0.9}]
        rect m3 $x1 [expr {$yg - 0.25}] [expr {$xv + 0.25}] [expr {$yg + 0.25}]
        via3 $xv $yg
    }
    foreach top $tops {
        set xs [expr {$xc - 7.56 + 3.2 * [lsearch $tops $top]}]
        set yt [track_y top $top]
        vline m5 $xs [dict get $strip_low $top] [expr {$yt + 0.8}] 1.6
        via4 $xs $yt
        via3 $xs $yt
        land top $top $xs
    }
    foreach bottom $bottoms {
        set xl [expr {$xc + 9.385 + 0.9 * [lsearch $bottoms $bottom]}]
        set yt [track_y sd $bottom]
        vline m4 $xl $yt [expr {[dict get $line_top $bottom] + 0.25}] 0.5
        via3 $xl $yt
        land sd $bottom $xl
    }
}

# right-plate switches above the array, mirrored about the centre
set centre [expr {$array_x + 5 * $pitch_x}]
set x [expr {$centre - 3.5 * 4.0}]
foreach {s d g} {
    rin_p vgp p2  rin_p vcm_ota p1  rfb_p vcm_ota p1  rfb_p vgn p2
    vgp rfb_n p2  vcm_ota rfb_n p1  vcm_ota rin_n p1  vgn rin_n p2
} {
    device n 2 0.15 $x $thin_y $s $d $g vss top tg
    set x [expr {$x + 4.0}]
}

# left-plate switches below the array, p side mirrored to the n side
set x [expr {$centre - 6 * 5.5}]
foreach {w s d g} {
    4 fbp lfb_p p1dh  4 vcm_in lin_p p2dh  4 calpa lin_p calh  4 vcm_in calpa p1dh
    8 inpa lin_p calbh  8 inp inpa p1dh  4 lfb_p lfb_n p2dh  8 inn inna p1dh
    8 inna lin_n calbh  4 vcm_in calna p1dh  4 calna lin_n calh  4 vcm_in lin_n p2dh
    4 fbn lfb_n p1dh
} {
    device hvn $w 0.5 $x $hv_y $s $d $g vss
    set x [expr {$x + 5.5}]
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
    vline m2 $x [track_y sd $net] [track_y g $net]
    via2 $x [track_y sd $net]
    via2 $x [track_y g $net]
    land sd $net $x
    land g $net $x
    set x [expr {$x - 1.0}]
}

# one vss: body track of the right-plate switches down to the one below
set xv [expr {$array_x - 12.0}]
vline m2 $xv [track_y sd vss] [track_y top vss]
via2 $xv [track_y sd vss]
via2 $xv [track_y top vss]
land sd vss $xv
land top vss $xv

# tracks, each just long enough for its landings
dict for {key xs} $tracks {
    lassign $key side net
    set xs [lsort -real $xs]
    set y [track_y $side $net]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.25}]
}

# ports
proc port_label {name x y} {
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $name c m3
    port make
}
foreach {side net} {sd inp sd inn sd fbp sd fbn sd vcm_in sd outp sd outn sd vdd sd vddh
                    g p1dh g p2dh g cal top vgp top vgn top vcm_ota top vss tg p1 tg p2} {
    set xs [lsort -real [dict get $tracks "$side $net"]]
    port_label $net [lindex $xs 0] [track_y $side $net]
}

# p1d and p2d have nothing to drive in this block
set yp [expr {[track_y tg p1] + 2.0}]
rect m3 [expr {$centre - 2.0}] [expr {$yp - 0.25}] [expr {$centre - 1.0}] [expr {$yp + 0.25}]
port_label p1d [expr {$centre - 1.5}] $yp
rect m3 [expr {$centre + 1.0}] [expr {$yp - 0.25}] [expr {$centre + 2.0}] [expr {$yp + 0.25}]
port_label p2d [expr {$centre + 1.5}] $yp

gds write int1
quit -noprompt
