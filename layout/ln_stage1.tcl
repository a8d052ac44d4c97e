# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_stage1.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.
# Every matched set is centred on the axis x = 120.

set width 240.0
set height 160.0
set axis 120.0

# SIZES
# Finger width and count of each matched row. The top sources may be resized,
# and the rows above them follow.

set sink_w 5.0          ;# XMS1, XMS2: ten fingers each, W = 50
set ncas_w 10.0         ;# XMC1, XMC2: four fingers each, W = 40
set source_w 17.0       ;# XMP3, XMP4: four fingers each, W = 68
set source_fingers 4
set pcas_w 10.0         ;# XMC3, XMC4: two rows of sixteen fingers each, W = 320
set pcas_fingers 16
set tail_w 10.0         ;# XMT: two rows of eight fingers, W = 160
set tail_fingers 8

# UNITS
# One finger a cell, gate contact on top. Strips are the source and drain
# metal1 of the cell, at plus and minus strip from its centre.

proc unit {cell type w l} {
    global geometry
    device $cell $type [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    if {[string match *nfet* $type]} {
        set under 0.155; set over 0.12; set foot 0.285
    } else {
        set under 0.18; set over 0.14; set foot 0.49
    }
    dict set geometry $cell [dict create \
        strip [expr {$l / 2.0 + 0.145}] \
        bottom [expr {-$w / 2.0 - $under}] \
        gate [expr {$w / 2.0 + $over}] \
        half [expr {$l / 2.0 - 0.02}] \
        foot [expr {$w / 2.0 + $foot}]]
}

proc geo {cell key} {
    global geometry
    return [dict get $geometry $cell $key]
}

unit ln_stage1_sink sky130_fd_pr__nfet_01v8 $sink_w 8
unit ln_stage1_ncas sky130_fd_pr__nfet_01v8 $ncas_w 4
unit ln_stage1_source sky130_fd_pr__pfet_01v8_lvt $source_w 4
unit ln_stage1_pcas sky130_fd_pr__pfet_01v8_lvt $pcas_w 4
unit ln_stage1_tail sky130_fd_pr__pfet_01v8 $tail_w 4
device ln_stage1_demod sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ln_stage1_switch sky130_fd_pr__pfet_01v8 {w 4 l 0.35 nf 1 guard 0 topc 0 botc 1}

load ln_stage1 -silent
snap internal

# WIRING HELPERS

proc line {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Gate exit: via1 on the gate bar, metal2 to a column, via2 on it
proc exit {x y xcolumn} {
    via1 $x $y
    line [expr {min($x, $xcolumn)}] [expr {max($x, $xcolumn)}] $y
    via2 $xcolumn $y
}

# A row of units at pitch, centred on x0 + (n - 1) pitch / 2. Order holds a
# role for each unit: D is a dummy, tied wholly to the rail; a role maps to
# its drain (east strip) and source (west strip) nets. Strips run down to the
# tracks below the row; the gates of the active units share one metal1 bar.
# Returns the x of the first active unit and the bar's y.
proc row {cell xcentre pitch y order roles rail tracks} {
    set strip [geo $cell strip]
    set bottom [geo $cell bottom]
    set gate [expr {$y + [geo $cell gate]}]
    set half [geo $cell half]
    set x0 [expr {$xcentre - ([llength $order] - 1) * $pitch / 2.0}]
    set first ""
    for {set i 0} {$i < [llength $order]} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        set role [lindex $order $i]
        if {$role eq "D"} {
            set drain $rail; set source $rail
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$gate - 0.45}] [expr {$x - $half + 0.3}] [expr {$gate + 0.115}]
        } else {
            lassign [dict get $roles $role] drain source
            if {$first eq ""} {set first $x}
            set last $x
        }
        foreach {net side} [list $source -1 $drain 1] {
            set xs [expr {$x + $side * $strip}]
            set yt [dict get $tracks $net]
            rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.19}] [expr {$xs + 0.115}] [expr {$y + $bottom + 0.3}]
            via1 $xs $yt
        }
    }
    rect metal1 [expr {$first - $half}] [expr {$gate - 0.115}] [expr {$last + $half}] [expr {$gate + 0.115}]
    return [list $first $gate]
}

# Pin rectangle painted, then labelled
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# Rail track ends on both sides of its tap ring
proc rail {y x1 x2} {
    line $x1 $x2 $y
    via1 $x1 $y
    via1 $x2 $y
}

set psub {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1}
set ntap {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}

# Tap ring by its sides, contacted to metal1 on the west and east sides; the
# kit's corner contacts clash when more sides are contacted, so the north and
# south sides named in strips get plain metal1 over their li
proc ring_box {x1 y1 x2 y2 params {strips {}}} {
    ring [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $params {viagl 100 viagr 100}]
    foreach side $strips {
        set y [expr {$side eq "top" ? $y2 : $y1}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    }
}

# SUPPLY STRAPS
rect metal1 0 0 $width 2.0
rect metal2 0 0 $width 2.0
rect metal1 0 [expr {$height - 2.0}] $width $height
rect metal2 0 [expr {$height - 2.0}] $width $height
for {set x 1.0} {$x < $width} {set x [expr {$x + 1.0}]} {
    via1 $x 1.0
    via1 $x [expr {$height - 1.0}]
}
pin VSS metal1 0 0 $width 2.0
pin VDD metal1 0 [expr {$height - 2.0}] $width $height

# COLUMNS
# Metal3 verticals. The nets that leave the n-channel half stay west of the
# clock bundle's end, so no clock line crosses a folding node.

set xcol {
    PB 3.0 NB 4.2 CP 5.4 CN 6.6
    D1 46.0 D2 50.0 TAIL 62.6
    GP 84.0 GN 88.0 XP 92.0 XN 96.0 GL 100.0 GNL 104.0
    T1 108.0 SN1 112.0 SP1 115.0 XP_LINK 125.0 XN_LINK 128.0 T2 132.0
}
proc col {net} {
    global xcol
    return [dict get $xcol $net]
}

# SINKS
# XMS1 (A) and XMS2 (B) in two rows of ten 5 um fingers, each row the other
# mirrored in role, so both centroids fall on the axis and between the rows.

set sink_roles {A {D1 VSS} B {D2 VSS}}
set sink_rows {
    {4.2 5.0 5.8} {D A B B A A B B A A B D}
    {13.0 13.8 14.6} {D B A A B B A A B B A D}
}
ring_box 63.5 1.0 176.5 22.2 $psub {bottom top}
foreach {ys order} $sink_rows {
    lassign $ys yvss yd1 yd2
    set y [expr {$yd2 + 0.6 + [geo ln_stage1_sink foot]}]
    lassign [row ln_stage1_sink $axis 9.0 $y $order $sink_roles VSS [list VSS $yvss D1 $yd1 D2 $yd2]] first gate
    rail $yvss 63.5 176.5
    line [col D1] 172.0 $yd1
    line [col D2] 172.0 $yd2
    via2 [col D1] $yd1
    via2 [col D2] $yd2
    exit $first $gate [col NB]
}

# NMOS CASCODES
# XMC1 (A) and XMC2 (B) interdigitated ABBA, a dummy at each end.

set ncas_tracks {VSS 25.0 GNL 25.8 GN 26.6 SN1 27.4 XN 28.2}
set y [expr {28.2 + 0.6 + [geo ln_stage1_ncas foot]}]
ring_box 92.0 23.6 148.0 47.0 $psub bottom
rect metal1 93.0 22.2 94.0 23.6
rect metal1 146.0 22.2 147.0 23.6
lassign [row ln_stage1_ncas $axis 5.0 $y {D A B B A A B B A D} {A {GNL SN1} B {GN XN}} VSS $ncas_tracks] first gate
rail 25.0 92.0 148.0
line 95.0 145.0 25.8
line [col GN] 145.0 26.6
line 95.0 145.0 27.4
line 95.0 145.0 28.2
via2 [col GNL] 25.8
via2 [col GN] 26.6
via2 [col SN1] 27.4
via2 [col XN] 28.2
via2 [col XN_LINK] 28.2
exit $first $gate [col CN]

# DEMODULATOR
# XD3 XD1 | XD2 XD4 mirrored about the axis: D1 on the west half, D2 on the
# east, SN1 and XN one device in each half. Sources and drains go down to the
# tracks, gates up to the clock bundle.

set yd 44.5
set demod_tracks {D1 40.2 D2 41.0 SN1 41.8 XN 42.6}
set demod {
    -2.25 D1 SN1 PD2
    -0.75 D1 XN  PD1
     0.75 SN1 D2 PD1
     2.25 XN  D2 PD2
}
set bundle {PD1 48.6 PD1_N 49.4 PD2 50.2 PD2_N 51.0}

foreach {offset west east phase} $demod {
    set x [expr {$axis + $offset}]
    place ln_stage1_demod $x $yd
    foreach {net side} [list $west -1 $east 1] {
        set xs [expr {$x + 0.22 * $side}]
        set yt [dict get $demod_tracks $net]
        rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.19}] [expr {$xs + 0.115}] [expr {$yd - 0.9}]
        via1 [expr {$xs + 0.1 * $side}] $yt
    }
    rect metal1 [expr {$x - 0.115}] [expr {$yd + 1.0}] [expr {$x + 0.115}] [dict get $bundle $phase]
    via1 $x [dict get $bundle $phase]
}
line [col D1] [expr {[col XN_LINK] + 0.5}] 40.2
line [col D2] [expr {[col XN_LINK] + 0.5}] 41.0
line [col SN1] [col XN_LINK] 41.8
line [col SN1] [col XN_LINK] 42.6
via2 [col D1] 40.2
via2 [col D2] 41.0
via2 [col SN1] 41.8
via2 [col XN_LINK] 42.6
column [col SN1] 27.1 42.1
column [col XN_LINK] 27.9 42.9

# CLOCK BUNDLE
# Every line spans both mirrored halves alike and runs east to its pin.

foreach {net y} $bundle {
    line [expr {$axis - 3.5}] $width $y
    port $net metal2 [expr {$width - 0.6}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}

# TOP SWITCH SET
# XT3 XT1 | XT2 XT4 mirrored about the axis: T1 on the west half, T2 on the
# east, SP1 and XP one device in each half. Gates down to the bundle.

set ys 56.0
set switch_tracks {T1 59.0 T2 59.8 SP1 60.6 XP 61.4}
set switches {
    -2.7 T1 XP  PD2_N
    -0.9 T1 SP1 PD1_N
     0.9 XP  T2 PD1_N
     2.7 SP1 T2 PD2_N
}
foreach {offset west east phase} $switches {
    set x [expr {$axis + $offset}]
    place ln_stage1_switch $x $ys
    foreach {net side} [list $west -1 $east 1] {
        set xs [expr {$x + 0.32 * $side}]
        set yt [dict get $switch_tracks $net]
        rect metal1 [expr {$xs - 0.115}] [expr {$ys + 1.9}] [expr {$xs + 0.115}] [expr {$yt + 0.19}]
        via1 [expr {$xs + 0.1 * $side}] $yt
    }
    rect metal1 [expr {$x - 0.115}] [dict get $bundle $phase] [expr {$x + 0.115}] [expr {$ys - 2.1}]
    via1 $x [dict get $bundle $phase]
}
line [col T1] [expr {$axis + 3.2}] 59.0
line [expr {$axis - 3.2}] [col T2] 59.8
line [col SP1] [expr {$axis + 2.5}] 60.6
line [expr {$axis - 2.5}] [col XP_LINK] 61.4
via2 [col T1] 59.0
via2 [col T2] 59.8
via2 [col SP1] 60.6
via2 [col XP_LINK] 61.4

# PMOS CASCODES
# XMC3 (A) and XMC4 (B) in two rows of sixteen fingers each, ABBA in the
# first row and BAAB in the second, a dummy at each end of both.

set pcas_roles {A {GL SP1} B {GP XP}}
set first_row [concat D [lrepeat [expr {$pcas_fingers / 2}] A B B A] D]
set second_row [concat D [lrepeat [expr {$pcas_fingers / 2}] B A A B] D]
set pcas_span [expr {([llength $first_row] - 1) * 5.0 / 2.0 + 4.5}]
set pcas_west [expr {$axis - $pcas_span}]
set pcas_east [expr {$axis + $pcas_span}]

# Each row has its own tap ring, so that no p-diffusion is 15 um or more
# from an n-tap; the first ring also holds the top switch set.
set ring_bottom 52.6
set strips top
set ytrack 62.6
foreach order [list $first_row $second_row] {
    set tracks {}
    foreach net {VDD GL GP SP1 XP} {
        dict set tracks $net $ytrack
        set ytrack [expr {$ytrack + 0.8}]
    }
    set y [expr {[dict get $tracks XP] + 0.6 + [geo ln_stage1_pcas foot]}]
    lassign [row ln_stage1_pcas $axis 5.0 $y $order $pcas_roles VDD $tracks] first gate
    rail [dict get $tracks VDD] $pcas_west $pcas_east
    foreach net {GL GP SP1 XP} {
        line [expr {$pcas_west + 2.0}] [expr {$pcas_east - 2.0}] [dict get $tracks $net]
    }
    via2 [col GL] [dict get $tracks GL]
    via2 [col GP] [dict get $tracks GP]
    via2 [col XP] [dict get $tracks XP]
    via2 [col SP1] [dict get $tracks SP1]
    via2 [col XP_LINK] [dict get $tracks XP]
    exit $first $gate [col CP]
    set ring_top [expr {$gate + 1.5}]
    ring_box $pcas_west $ring_bottom $pcas_east $ring_top $ntap $strips
    if {$strips ne "top"} {
        foreach x [list [expr {$pcas_west + 1.5}] [expr {$pcas_east - 2.5}]] {
            rect metal1 $x [expr {$ring_bottom - 1.2}] [expr {$x + 1.0}] $ring_bottom
        }
    }
    set ring_bottom [expr {$ring_top + 1.2}]
    set strips {bottom top}
    set ytrack [expr {$ring_bottom + 1.2}]
}
set pcas_top $ring_top
column [col SP1] 60.3 [expr {[dict get $tracks SP1] + 0.3}]
column [col XP_LINK] 61.1 [expr {[dict get $tracks XP] + 0.3}]

# TOP SOURCES
# XMP3 (A) and XMP4 (B) interdigitated ABBA, a dummy at each end. The row's
# height follows the finger width.

set upper_bottom [expr {$pcas_top + 1.2}]
set ytrack [expr {$upper_bottom + 1.2}]
set source_tracks [list VDD $ytrack T1 [expr {$ytrack + 0.8}] T2 [expr {$ytrack + 1.6}]]
set y [expr {$ytrack + 2.2 + [geo ln_stage1_source foot]}]
set source_order [concat D [lrepeat [expr {$source_fingers / 2}] A B B A] D]
lassign [row ln_stage1_source $axis 5.0 $y $source_order {A {T1 VDD} B {T2 VDD}} VDD $source_tracks] first source_gate
set source_top [expr {$source_gate + 1.5}]
ring_box 92.0 $upper_bottom 148.0 $source_top $ntap {bottom top}
rail $ytrack 92.0 148.0
line 95.0 145.0 [dict get $source_tracks T1]
line 95.0 145.0 [dict get $source_tracks T2]
via2 [col T1] [dict get $source_tracks T1]
via2 [col T2] [dict get $source_tracks T2]
column [col T1] 58.7 [expr {[dict get $source_tracks T1] + 0.3}]
column [col T2] 59.5 [expr {[dict get $source_tracks T2] + 0.3}]

# GL to the top sources' gate bar
set xgl [expr {$first + 1.0}]
via1 $xgl $source_gate
line [col GL] $xgl $source_gate
via2 [col GL] $source_gate

# TAIL
# XMT in two rows of eight fingers, a dummy at each end, west of the top
# sources and above the column that carries TAIL to its pin.

set tail_order [concat D [lrepeat $tail_fingers A] D]
set tail_west 8.0
set tail_east [expr {$tail_west + 4.0 + ([llength $tail_order] - 1) * 5.0 + 4.0}]
set tail_centre [expr {($tail_west + $tail_east) / 2.0}]
set ytrack [expr {$upper_bottom + 1.2}]
foreach order [list $tail_order $tail_order] {
    set tracks [list VDD $ytrack TAIL [expr {$ytrack + 0.8}]]
    set y [expr {$ytrack + 1.4 + [geo ln_stage1_tail foot]}]
    lassign [row ln_stage1_tail $tail_centre 5.0 $y $order {A {TAIL VDD}} VDD $tracks] first gate
    rail $ytrack $tail_west $tail_east
    line [expr {$tail_west + 2.0}] [col TAIL] [dict get $tracks TAIL]
    via2 [col TAIL] [dict get $tracks TAIL]
    exit $first $gate [col PB]
    set tail_track [dict get $tracks TAIL]
    set ytrack [expr {$gate + 1.2}]
}
set tail_top [expr {$gate + 1.5}]
ring_box $tail_west $upper_bottom $tail_east $tail_top $ntap {bottom top}

# N-WELL AND TAP LINKS
rect nwell [expr {$tail_west - 1.0}] 51.9 [expr {$pcas_east + 1.0}] [expr {max($tail_top, $source_top) + 0.6}]
foreach x [list 93.0 146.0] {
    rect metal1 $x $pcas_top [expr {$x + 1.0}] $upper_bottom
    rect metal1 $x $source_top [expr {$x + 1.0}] [expr {$height - 1.0}]
}
foreach x [list [expr {$tail_west + 1.0}] [expr {$tail_east - 2.0}]] {
    rect metal1 $x $tail_top [expr {$x + 1.0}] [expr {$height - 1.0}]
}
set x [expr {$pcas_west + 1.5}]
rect metal1 $x $pcas_top [expr {$x + 1.0}] $upper_bottom

# LONG COLUMNS AND PINS
column [col D1] 0 40.5
column [col D2] 0 41.3
column [col TAIL] 0 [expr {$tail_track + 0.3}]
port D1 metal3 [expr {[col D1] - 0.3}] 0 [expr {[col D1] + 0.3}] 0.6
port D2 metal3 [expr {[col D2] - 0.3}] 0 [expr {[col D2] + 0.3}] 0.6
port TAIL metal3 [expr {[col TAIL] - 0.3}] 0 [expr {[col TAIL] + 0.3}] 0.6

set north {GP 63.9 GN 26.3 XP 65.5 XN 27.9 GL 63.1 GNL 25.5}
foreach {net y1} $north {
    set x [col $net]
    column $x $y1 $height
    port $net metal3 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
}

set west {PB 130.0 NB 129.0 CP 128.0 CN 127.0}
set bottoms [dict create PB 108.0 NB 11.5 CP 76.5 CN 38.9]
foreach {net y} $west {
    set x [col $net]
    column $x [dict get $bottoms $net] [expr {$y + 0.3}]
    line 0 $x $y
    via2 $x $y
    port $net metal2 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_stage1.gds
quit -noprompt
