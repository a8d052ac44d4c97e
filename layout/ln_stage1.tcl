# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_stage1.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.
# Every matched set is centred on the axis x = 120.

set width 240.0
set height 160.0
set axis 120.0

# SIZES
# Finger width and unit count of each row. A cascode unit holds two fingers
# on one shared drain. The top sources may be resized, and the rows above
# them follow.

set sink_w 10.0         ;# XMS1, XMS2: five fingers each, the NB diode's unit
set sink_fingers 5
set ncas_w 10.0         ;# XMC1, XMC2: two units each
set source_w 17.0       ;# XMP3, XMP4: four fingers each; an even count
set source_fingers 4
set pcas_w 10.0         ;# XMC3, XMC4: eight units each in each of two rows
set pcas_units 8
set tail_w 10.0         ;# XMT: eight fingers in each of two rows
set tail_fingers 9

# UNITS
# Gate contacts on top. Tap is the offset of a gate contact's centre.
# Strips lists the offset of each source and drain
# metal1 strip from the unit's centre, with S or D.

proc unit {cell type w l {nf 1}} {
    global geometry
    device $cell $type [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    if {[string match *nfet* $type]} {
        set under 0.155; set over 0.12; set foot 0.285
    } else {
        set under 0.18; set over 0.14; set foot 0.49
    }
    set finger [expr {$l + 0.29}]
    if {$nf == 1} {
        set strips [list [expr {-$finger / 2.0}] S [expr {$finger / 2.0}] D]
        set span [expr {$l / 2.0 - 0.02}]
        set tap 0
    } else {
        set strips [list [expr {-$finger}] S 0 D $finger S]
        set span [expr {$l + 0.125}]
        set tap [expr {$finger / 2.0}]
    }
    dict set geometry $cell [dict create strips $strips span $span tap $tap \
        bottom [expr {-$w / 2.0 - $under}] \
        gate [expr {$w / 2.0 + $over}] \
        foot [expr {$w / 2.0 + $foot}]]
}

proc geo {cell key} {
    global geometry
    return [dict get $geometry $cell $key]
}

unit ln_stage1_sink sky130_fd_pr__nfet_01v8 $sink_w 8
unit ln_stage1_ncas sky130_fd_pr__nfet_01v8 $ncas_w 4 2
unit ln_stage1_source sky130_fd_pr__pfet_01v8_lvt $source_w 4
unit ln_stage1_pcas sky130_fd_pr__pfet_01v8_lvt $pcas_w 4 2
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

# Tracks from bottom up, 0.8 apart
proc stack {y nets} {
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.8}]
    }
    return $tracks
}

# A row of units at pitch, centred on xcentre. Order holds a role for each
# unit: D is a dummy, tied wholly to the rail; a role maps to its drain and
# source nets. Strips run down to the tracks below the row; the gates of the
# active units share one metal1 bar. Returns a point on the bar clear of the
# strips, over the first active unit.
proc row {cell xcentre pitch y order roles rail tracks} {
    set strips [geo $cell strips]
    set west [lindex $strips 0]
    set span [geo $cell span]
    set bottom [expr {$y + [geo $cell bottom]}]
    set gate [expr {$y + [geo $cell gate]}]
    set x0 [expr {$xcentre - ([llength $order] - 1) * $pitch / 2.0}]
    set first ""
    for {set i 0} {$i < [llength $order]} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        set role [lindex $order $i]
        if {$role eq "D"} {
            set nets [list S $rail D $rail]
            rect metal1 [expr {$x + $west - 0.115}] [expr {$gate - 0.45}] [expr {$x - $span + 0.3}] [expr {$gate + 0.115}]
            rect metal1 [expr {$x - $span}] [expr {$gate - 0.115}] [expr {$x + $span}] [expr {$gate + 0.115}]
        } else {
            lassign [dict get $roles $role] drain source
            set nets [list S $source D $drain]
            if {$first eq ""} {set first $x}
            set last $x
        }
        foreach {offset kind} $strips {
            set xs [expr {$x + $offset}]
            set yt [dict get $tracks [dict get $nets $kind]]
            rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.19}] [expr {$xs + 0.115}] [expr {$bottom + 0.3}]
            via1 $xs $yt
        }
    }
    rect metal1 [expr {$first - $span}] [expr {$gate - 0.115}] [expr {$last + $span}] [expr {$gate + 0.115}]
    return [list [expr {$first + [geo $cell tap]}] $gate]
}

# Rail track ends on both sides of its tap ring
proc rail {y x1 x2} {
    line $x1 $x2 $y
    via1 $x1 $y
    via1 $x2 $y
}

# Pin rectangle painted, then labelled
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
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
# XMS1 (A) and XMS2 (B) interdigitated, a dummy at each end. With an odd
# finger count the two centroids stay 0.2 of a pitch apart.

set order [list D]
for {set i 0} {$i < $sink_fingers} {incr i} {
    lappend order {*}[expr {$i % 2 ? {B A} : {A B}}]
}
lappend order D
set sink_pitch 9.2
set sink_half [expr {([llength $order] - 1) * $sink_pitch / 2.0 + 6.0}]
set sink_west [expr {$axis - $sink_half}]
set sink_east [expr {$axis + $sink_half}]
set tracks [stack 4.2 {VSS D1 D2}]
set y [expr {[dict get $tracks D2] + 0.6 + [geo ln_stage1_sink foot]}]
lassign [row ln_stage1_sink $axis $sink_pitch $y $order {A {D1 VSS} B {D2 VSS}} VSS $tracks] first gate
set sink_top [expr {$gate + 1.5}]
ring_box $sink_west 1.0 $sink_east $sink_top $psub top
rail [dict get $tracks VSS] $sink_west $sink_east
line [col D1] [expr {$sink_east - 3.0}] [dict get $tracks D1]
line [col D2] [expr {$sink_east - 3.0}] [dict get $tracks D2]
via2 [col D1] [dict get $tracks D1]
via2 [col D2] [dict get $tracks D2]
exit $first $gate [col NB]
set nb_low $gate

# NMOS CASCODES
# XMC1 (A) and XMC2 (B) as two-finger units in ABBA, a dummy at each end.

set lower [expr {$sink_top + 1.4}]
set ncas_tracks [stack [expr {$lower + 1.4}] {VSS GNL GN SN1 XN}]
set y [expr {[dict get $ncas_tracks XN] + 0.6 + [geo ln_stage1_ncas foot]}]
lassign [row ln_stage1_ncas $axis 9.5 $y {D A B B A D} {A {GNL SN1} B {GN XN}} VSS $ncas_tracks] first gate
set ncas_west [expr {$axis - 31.0}]
set ncas_east [expr {$axis + 31.0}]
rail [dict get $ncas_tracks VSS] $ncas_west $ncas_east
line [expr {[col GNL] - 0.2}] [expr {$axis + 14.5}] [dict get $ncas_tracks GNL]
line [expr {[col GN] - 0.2}] [expr {$axis + 5.0}] [dict get $ncas_tracks GN]
line [expr {[col XN] - 0.2}] [expr {$axis + 19.0}] [dict get $ncas_tracks SN1]
line [expr {[col XN] - 0.2}] [expr {$axis + 19.0}] [dict get $ncas_tracks XN]
via2 [col GNL] [dict get $ncas_tracks GNL]
via2 [col GN] [dict get $ncas_tracks GN]
via2 [col SN1] [dict get $ncas_tracks SN1]
via2 [col XN] [dict get $ncas_tracks XN]
via2 [col XN_LINK] [dict get $ncas_tracks XN]
exit $first $gate [col CN]
set cn_low $gate
foreach x [list [expr {$ncas_west + 1.0}] [expr {$ncas_east - 2.0}]] {
    rect metal1 $x $sink_top [expr {$x + 1.0}] $lower
}

# DEMODULATOR
# XD3 XD1 | XD2 XD4 mirrored about the axis: D1 on the west half, D2 on the
# east, SN1 and XN one device in each half. Sources and drains go down to the
# tracks, gates up to the clock bundle.

set demod_tracks [stack [expr {$gate + 1.0}] {D1 D2 SN1 XN}]
set yd [expr {[dict get $demod_tracks XN] + 1.9}]
set lower_top [expr {$yd + 2.5}]
ring_box $ncas_west $lower $ncas_east $lower_top $psub bottom
set bundle [stack [expr {$lower_top + 1.6}] {PD1 PD1_N PD2 PD2_N}]
set demod {
    -2.25 D1 SN1 PD2
    -0.75 D1 XN  PD1
     0.75 SN1 D2 PD1
     2.25 XN  D2 PD2
}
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

# D1 and D2 cross the SN1 and XN links alike
foreach net {D1 D2} {
    line [col $net] [expr {[col XN_LINK] + 0.5}] [dict get $demod_tracks $net]
    via2 [col $net] [dict get $demod_tracks $net]
}
line [col SN1] [col XN_LINK] [dict get $demod_tracks SN1]
line [col SN1] [col XN_LINK] [dict get $demod_tracks XN]
via2 [col SN1] [dict get $demod_tracks SN1]
via2 [col XN_LINK] [dict get $demod_tracks XN]
column [col SN1] [expr {[dict get $ncas_tracks SN1] - 0.3}] [expr {[dict get $demod_tracks SN1] + 0.3}]
column [col XN_LINK] [expr {[dict get $ncas_tracks XN] - 0.3}] [expr {[dict get $demod_tracks XN] + 0.3}]

# CLOCK BUNDLE
# Every line spans both mirrored halves alike and runs east to its pin.

foreach {net y} $bundle {
    line [expr {$axis - 3.5}] $width $y
    port $net metal2 [expr {$width - 0.6}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}

# TOP SWITCH SET
# XT3 XT1 | XT2 XT4 mirrored about the axis: T1 on the west half, T2 on the
# east, SP1 and XP one device in each half. Gates down to the bundle.

set well_bottom [expr {[dict get $bundle PD2_N] + 0.9}]
set upper [expr {$well_bottom + 0.7}]
set ys [expr {$upper + 3.4}]
set switch_tracks [stack [expr {$ys + 3.0}] {T1 T2 SP1 XP}]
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
line [col T1] [expr {$axis + 3.2}] [dict get $switch_tracks T1]
line [expr {$axis - 3.2}] [col T2] [dict get $switch_tracks T2]
line [col SP1] [expr {$axis + 2.5}] [dict get $switch_tracks SP1]
line [expr {$axis - 2.5}] [col XP_LINK] [dict get $switch_tracks XP]
foreach net {T1 T2 SP1} {
    via2 [col $net] [dict get $switch_tracks $net]
}
via2 [col XP_LINK] [dict get $switch_tracks XP]

# PMOS CASCODES
# XMC3 (A) and XMC4 (B) as two-finger units in two rows, ABBA in the first
# and BAAB in the second, a dummy at each end of both. Each row has its own
# tap ring, so that no p-diffusion is 15 um or more from an n-tap; the first
# ring also holds the top switch set.

set first_row [concat D [lrepeat [expr {$pcas_units / 2}] A B B A] D]
set second_row [concat D [lrepeat [expr {$pcas_units / 2}] B A A B] D]
set pcas_half [expr {([llength $first_row] - 1) * 9.5 / 2.0 + 7.0}]
set pcas_west [expr {$axis - $pcas_half}]
set pcas_east [expr {$axis + $pcas_half}]

set ring_bottom $upper
set strips top
set ytrack [expr {[dict get $switch_tracks XP] + 1.2}]
foreach order [list $first_row $second_row] {
    set tracks [stack $ytrack {VDD GL GP SP1 XP}]
    set y [expr {[dict get $tracks XP] + 0.6 + [geo ln_stage1_pcas foot]}]
    lassign [row ln_stage1_pcas $axis 9.5 $y $order {A {GL SP1} B {GP XP}} VDD $tracks] first gate
    rail [dict get $tracks VDD] $pcas_west $pcas_east
    foreach net {GL GP SP1 XP} {
        line [expr {$pcas_west + 2.0}] [expr {$pcas_east - 2.0}] [dict get $tracks $net]
    }
    foreach net {GL GP XP SP1} {
        via2 [col $net] [dict get $tracks $net]
    }
    via2 [col XP_LINK] [dict get $tracks XP]
    exit $first $gate [col CP]
    if {$strips eq "top"} {
        set cp_low $gate
        set pcas_first $tracks
    }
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
column [col SP1] [expr {[dict get $switch_tracks SP1] - 0.3}] [expr {[dict get $tracks SP1] + 0.3}]
column [col XP_LINK] [expr {[dict get $switch_tracks XP] - 0.3}] [expr {[dict get $tracks XP] + 0.3}]

# TOP SOURCES
# XMP3 (A) and XMP4 (B) interdigitated ABBA, a dummy at each end. The row's
# height follows the finger width.

set upper_bottom [expr {$pcas_top + 1.2}]
set source_tracks [stack [expr {$upper_bottom + 1.2}] {VDD T1 T2}]
set y [expr {[dict get $source_tracks T2] + 0.6 + [geo ln_stage1_source foot]}]
set source_order [concat D [lrepeat [expr {$source_fingers / 2}] A B B A] D]
lassign [row ln_stage1_source $axis 5.0 $y $source_order {A {T1 VDD} B {T2 VDD}} VDD $source_tracks] first source_gate
set source_top [expr {$source_gate + 1.5}]
set source_half [expr {([llength $source_order] - 1) * 5.0 / 2.0 + 5.5}]
set source_west [expr {$axis - $source_half}]
set source_east [expr {$axis + $source_half}]
ring_box $source_west $upper_bottom $source_east $source_top $ntap {bottom top}
rail [dict get $source_tracks VDD] $source_west $source_east
line [expr {$source_west + 3.0}] [expr {$source_east - 3.0}] [dict get $source_tracks T1]
line [expr {$source_west + 3.0}] [expr {$source_east - 3.0}] [dict get $source_tracks T2]
foreach net {T1 T2} {
    via2 [col $net] [dict get $source_tracks $net]
    column [col $net] [expr {[dict get $switch_tracks $net] - 0.3}] [expr {[dict get $source_tracks $net] + 0.3}]
}

# GL to the top sources' gate bar
set xgl [expr {$first + 1.0}]
via1 $xgl $source_gate
line [col GL] $xgl $source_gate
via2 [col GL] $source_gate

# TAIL
# XMT in two rows, a dummy at each end, west of the top sources; TAIL runs
# down its own column to the pin.

set tail_order [concat D [lrepeat $tail_fingers A] D]
set tail_west 8.0
set tail_east [expr {$tail_west + 4.0 + ([llength $tail_order] - 1) * 5.0 + 4.0}]
set tail_centre [expr {($tail_west + $tail_east) / 2.0}]
set ytrack [expr {$upper_bottom + 1.2}]
set pb_low ""
foreach order [list $tail_order $tail_order] {
    set tracks [stack $ytrack {VDD TAIL}]
    set y [expr {[dict get $tracks TAIL] + 0.6 + [geo ln_stage1_tail foot]}]
    lassign [row ln_stage1_tail $tail_centre 5.0 $y $order {A {TAIL VDD}} VDD $tracks] first gate
    rail [dict get $tracks VDD] $tail_west $tail_east
    line [expr {$tail_west + 2.0}] [col TAIL] [dict get $tracks TAIL]
    via2 [col TAIL] [dict get $tracks TAIL]
    exit $first $gate [col PB]
    if {$pb_low eq ""} {set pb_low $gate}
    set tail_track [dict get $tracks TAIL]
    set ytrack [expr {$gate + 1.2}]
}
set tail_top [expr {$gate + 1.5}]
ring_box $tail_west $upper_bottom $tail_east $tail_top $ntap {bottom top}

# N-WELL AND TAP LINKS
rect nwell [expr {$tail_west - 1.0}] $well_bottom [expr {$pcas_east + 1.0}] [expr {max($tail_top, $source_top) + 0.6}]
foreach x [list [expr {$source_west + 1.0}] [expr {$source_east - 2.0}]] {
    rect metal1 $x $pcas_top [expr {$x + 1.0}] $upper_bottom
    rect metal1 $x $source_top [expr {$x + 1.0}] [expr {$height - 1.0}]
}
foreach x [list [expr {$tail_west + 1.0}] [expr {$tail_east - 2.0}]] {
    rect metal1 $x $tail_top [expr {$x + 1.0}] [expr {$height - 1.0}]
}
set x [expr {$pcas_west + 1.5}]
rect metal1 $x $pcas_top [expr {$x + 1.0}] $upper_bottom

# LONG COLUMNS AND PINS
foreach net {D1 D2} {
    column [col $net] 0 [expr {[dict get $demod_tracks $net] + 0.3}]
    port $net metal3 [expr {[col $net] - 0.3}] 0 [expr {[col $net] + 0.3}] 0.6
}
column [col TAIL] 0 [expr {$tail_track + 0.3}]
port TAIL metal3 [expr {[col TAIL] - 0.3}] 0 [expr {[col TAIL] + 0.3}] 0.6

set north [list \
    GP [dict get $pcas_first GP] GN [dict get $ncas_tracks GN] \
    XP [dict get $pcas_first XP] XN [dict get $ncas_tracks XN] \
    GL [dict get $pcas_first GL] GNL [dict get $ncas_tracks GNL]]
foreach {net y} $north {
    set x [col $net]
    column $x [expr {$y - 0.3}] $height
    port $net metal3 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
}

set west [list PB 130.0 $pb_low NB 129.0 $nb_low CP 128.0 $cp_low CN 127.0 $cn_low]
foreach {net y low} $west {
    set x [col $net]
    column $x [expr {$low - 0.3}] [expr {$y + 0.3}]
    line 0 $x $y
    via2 $x $y
    port $net metal2 0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}]
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_stage1.gds
quit -noprompt
