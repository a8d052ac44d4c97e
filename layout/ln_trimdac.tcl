# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_trimdac.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.

# DEVICES
# Every device has its gate contacts on one side: botc devices face down,
# topc devices face up. The array rows are ten fingers of the W = 4, L = 10
# unit, a dummy finger at each end.

device ln_trimdac_row_down sky130_fd_pr__pfet_01v8 {w 4 l 10 nf 10 guard 0 topc 0 botc 1}
device ln_trimdac_row_up sky130_fd_pr__pfet_01v8 {w 4 l 10 nf 10 guard 0 topc 1 botc 0}
device ln_trimdac_ladder_unit sky130_fd_pr__pfet_01v8 {w 1 l 20 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_switch_4 sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ln_trimdac_switch_2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ln_trimdac_switch_1 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device ln_trimdac_switch_ladder sky130_fd_pr__pfet_01v8 {w 0.42 l 0.2 nf 1 guard 0 topc 1 botc 0}
device ln_trimdac_end_dump sky130_fd_pr__pfet_01v8 {w 0.42 l 0.2 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_diode_cascode sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_ladder_cascode sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_bias_diode sky130_fd_pr__pfet_01v8 {w 2 l 5 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_mirror_unit sky130_fd_pr__nfet_01v8 {w 2 l 20 nf 2 guard 0 topc 0 botc 1}
device ln_trimdac_mirror_cascode sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 0 botc 1}
device ln_trimdac_bias_tap sky130_fd_pr__nfet_01v8 {w 0.5 l 20 nf 2 guard 0 topc 0 botc 1}
device ln_trimdac_logic_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0}
device ln_trimdac_logic_p sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}

load ln_trimdac -silent
snap internal

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc horizontal {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Place a device by its diffusion edge: bottom for botc devices, top for topc
proc pmos_down {cell x ybottom w} {place $cell $x [expr {$ybottom + $w / 2.0 - 0.18}]}
proc pmos_up {cell x ytop w} {place $cell $x [expr {$ytop - $w / 2.0 + 0.18}]}
proc nmos_down {cell x ybottom w} {place $cell $x [expr {$ybottom + $w / 2.0 - 0.155}]}
proc nmos_up {cell x ytop w} {place $cell $x [expr {$ytop - $w / 2.0 - 0.155}]}

# strip s of a device of nf fingers centred on x
proc strip {x l nf s} {
    expr {$x + ($s - $nf / 2.0) * ($l + 0.29)}
}

proc finger {x l nf f} {
    expr {$x + ($f + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# Tap strip: n = n-tap in n-well, p = p-tap
proc tap {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        rect nsubdiff $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    } else {
        rect psubdiff $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Tap strip without metal1: its li meets metal1 only where viali is drawn
proc tap_base {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Supply stack from metal1 to metal4
proc supply_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# SUPPLY STRAPS
foreach {net y} {VSS 0 VDD 195} {
    rect metal1 0 $y 200 [expr {$y + 3}]
    rect metal2 0 $y 200 [expr {$y + 3}]
    rect via1 0.5 [expr {$y + 0.5}] 199.5 [expr {$y + 2.5}]
    pin $net metal1 0 $y 200 [expr {$y + 3}]
}

# SOURCE ARRAY
# Sixteen active rows of four drain-sharing pairs, 64 pairs in all: the diode
# (D) 32, bit 6 (6) 16, bit 5 (5) 8, bit 4 (4) 4 and the ladder segment (L) 4.
# The upper eight rows repeat the lower eight turned by 180 degrees about the
# array centre, so every segment's centroid and the diode's sit on it. Rows
# alternate down (gate below) and up (gate above) in pairs around a channel
# of six metal2 tracks; up rows sit half a finger east of down rows, so their
# strips interleave in the channel. A dummy row closes each end.

set pitch 10.29
set x_array 100.0
set x_down [expr {$x_array - $pitch / 4}]
set x_up [expr {$x_array + $pitch / 4}]
set y_array 10.0
set pair_pitch 13.6
set x_pgate 44.5

set lower_rows {
    {D 6 D 6}
    {6 D 5 D}
    {D 5 D 6}
    {6 D 4 D}
    {D L D 6}
    {5 D 6 D}
    {D 4 D 5}
    {L D 6 D}
}
set track_of {D 0 6 1 VDD 2 5 3 4 4 L 5}
set bus_x {L 157.0 4 157.9 5 158.8 6 159.7 D 160.6}

proc array_slots {row} {
    global lower_rows
    if {$row <= 8} {return [lindex $lower_rows [expr {$row - 1}]]}
    return [lreverse [lindex $lower_rows [expr {16 - $row}]]]
}

proc channel_track {pair net} {
    global y_array pair_pitch track_of
    expr {$y_array + $pair_pitch * $pair + 4.5 + 0.6 * [dict get $track_of $net]}
}

ring $x_array 70.25 114.0 126.5 {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagl 100}
rect nwell 41.5 6.5 156.5 134.0

# An n-tap runs along every channel, since no unit may be more than 15 um
# from one; VDD strips reach it through viali.
for {set pair 0} {$pair < 9} {incr pair} {
    set y [expr {$y_array + $pair_pitch * $pair + 4.0}]
    tap_base 45.5 [expr {$y + 1.45}] 154.5 [expr {$y + 1.95}]
}

set track_ends {}
for {set row 0} {$row < 18} {incr row} {
    set pair [expr {$row / 2}]
    set down [expr {$row % 2 == 0}]
    if {$down} {
        set x $x_down
        set ydiff [expr {$y_array + $pair_pitch * $pair}]
        pmos_down ln_trimdac_row_down $x $ydiff 4
        set yedge [expr {$ydiff + 4}]
        set ycontact [expr {$ydiff - 0.32}]
        set ystrip_gate $ydiff
    } else {
        set x $x_up
        set ydiff [expr {$y_array + $pair_pitch * $pair + 12}]
        pmos_up ln_trimdac_row_up $x $ydiff 4
        set yedge [expr {$ydiff - 4}]
        set ycontact [expr {$ydiff + 0.32}]
        set ystrip_gate $ydiff
    }
    set dummy_row [expr {$row == 0 || $row == 17}]
    set slots [expr {$dummy_row ? {} : [array_slots $row]}]

    for {set s 0} {$s <= 10} {incr s} {
        set xs [strip $x 10 10 $s]
        set net VDD
        if {!$dummy_row && $s % 2 == 0 && $s >= 2 && $s <= 8} {
            set net [lindex $slots [expr {$s / 2 - 1}]]
        }
        set ytrack [channel_track $pair $net]
        vertical metal1 $xs $yedge $ytrack
        via1 $xs $ytrack
        if {$net eq "VDD"} {
            square viali $xs $ytrack 0.085
        }
        dict lappend track_ends $pair,$net $xs
    }

    # gate contacts: dummies tied to VDD at the end strips
    set s0 [strip $x 10 10 0]
    set s10 [strip $x 10 10 10]
    set yc1 [expr {$ycontact - 0.115}]
    set yc2 [expr {$ycontact + 0.115}]
    vertical metal1 $s0 $ystrip_gate $ycontact
    vertical metal1 $s10 $ystrip_gate $ycontact
    if {$dummy_row} {
        rect metal1 [expr {$s0 - 0.115}] $yc1 [expr {$s10 + 0.115}] $yc2
    } else {
        rect metal1 [expr {$s0 - 0.115}] $yc1 [expr {[finger $x 10 10 0] + 4.98}] $yc2
        rect metal1 [expr {[finger $x 10 10 9] - 4.98}] $yc1 [expr {$s10 + 0.115}] $yc2
        rect metal1 [expr {[finger $x 10 10 1] - 4.98}] $yc1 [expr {[finger $x 10 10 8] + 4.98}] $yc2
    }
}

# channel tracks: VDD west to the ring, the segments east to their buses
dict for {key xs} $track_ends {
    lassign [split $key ,] pair net
    set y [channel_track $pair $net]
    if {$net eq "VDD"} {
        horizontal metal2 $y 42.0 [tcl::mathfunc::max {*}$xs]
        via1 42.0 $y
    } else {
        set xb [dict get $bus_x $net]
        horizontal metal2 $y [tcl::mathfunc::min {*}$xs] $xb
        via2 $xb $y
    }
}

# PGATE
# Each pair of facing gate rows is bridged over the active fingers and
# joined to one metal3 line west of the array.
for {set pair 0} {$pair < 8} {incr pair} {
    set ytop [expr {$y_array + $pair_pitch * $pair + 12}]
    rect metal1 [expr {[finger $x_up 10 10 1] - 4.98}] [expr {$ytop + 0.205}] [expr {[finger $x_down 10 10 8] + 4.98}] [expr {$ytop + 1.395}]
    horizontal metal1 [expr {$ytop + 0.8}] $x_pgate [finger $x_up 10 10 1]
    via_stack $x_pgate [expr {$ytop + 0.8}]
}
vertical metal3 $x_pgate [expr {$y_array + 12.8}] 151.0 0.2

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_trimdac.gds
quit -noprompt
