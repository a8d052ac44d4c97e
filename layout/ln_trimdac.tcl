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
proc nmos_up {cell x ytop w} {place $cell $x [expr {$ytop - $w / 2.0 + 0.155}]}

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
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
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
# of six metal2 tracks; up rows sit a quarter finger east of the centre and
# down rows a quarter west, so their strips interleave in the channel. A
# dummy row closes each end. The VDD track runs between the diode's track
# and the segments', so no segment couples into the diode.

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
set track_of {D 0 VDD 1 6 2 5 3 4 4 L 5}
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

ring 99.0 70.25 114.0 126.5 {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagl 100}
rect nwell 41.5 6.5 156.5 134.0

# An n-tap runs along every channel, since no unit may be more than 15 um
# from one; VDD strips reach it through viali.
for {set pair 0} {$pair < 9} {incr pair} {
    set y [expr {$y_array + $pair_pitch * $pair + 4.0}]
    tap_base 45.5 [expr {$y + 0.85}] 154.5 [expr {$y + 1.35}]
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

# SEGMENT BUSES
# West to east: the ladder segment, bits 4, 5, 6 and the diode. The ladder
# segment turns west below the ladder, the bits turn east to their steering
# cells, each above the next bus to its east, and the diode turns east low.

set bus_end {L 134.2 4 166.8 5 165.9 6 165.0 D 141.0}
dict for {net xb} $bus_x {
    vertical metal3 $xb [channel_track 0 $net] [dict get $bus_end $net] 0.2
    via2 $xb [dict get $bus_end $net]
}

# REGION WELL AND TAPS
rect nwell 105.5 133.0 199.0 177.8
rect metal1 196.0 134.5 198.0 195.0
rect nsubdiff 196.2 134.7 197.8 177.5
rect nsc 196.32 134.82 197.68 177.38
rect viali 196.32 134.82 197.68 177.38
tap_base 105.8 177.0 196.4 177.5
tap_base 118.3 136.2 118.8 177.5
tap_base 150.2 136.2 150.7 177.5
tap_base 118.3 162.0 150.7 162.5
rect viali 196.32 177.12 197.68 177.38

# LADDER
# Thirteen L = 20 units and a dummy at each end, turned so that each unit
# stands 20 um tall on a 2 um pitch. Every gate is VSS; a dummy has all
# three terminals at VSS. Each node lies on one side of the row, on a
# metal2 track above or below it.

set y_ladder 150.0
set ladder_units {
    dummy {}       {}
    leg3_lower tap3 leg3
    leg3_upper ladder3 leg3
    series3 ladder3 ladder2
    leg2_upper leg2 ladder2
    leg2_lower leg2 tap2
    series2 ladder1 ladder2
    leg1_upper ladder1 leg1
    leg1_lower tap1 leg1
    series1 ladder1 ladder0
    leg0_upper leg0 ladder0
    leg0_lower leg0 tap0
    end_upper end ladder0
    end_lower end end_tap
    dummy {}       {}
}
set ladder_top {ladder3 161.0 leg2 161.0 ladder1 161.0 leg0 161.0 end 161.0 tap3 161.6 tap1 161.6}
set ladder_bottom {leg3 139.0 ladder2 139.0 leg1 139.0 ladder0 139.0 tap2 138.4 tap0 137.8 end_tap 137.2}

proc ladder_x {index} {expr {120.0 + 2.0 * $index}}

set ladder_spans {}
set index 0
foreach {name top bottom} $ladder_units {
    set xu [ladder_x $index]
    box ${xu}um ${y_ladder}um ${xu}um ${y_ladder}um
    getcell ln_trimdac_ladder_unit 90 child 0 0
    set xg [expr {$xu - 0.64}]
    via1 $xg $y_ladder
    if {$name eq "dummy"} {
        rect metal1 [expr {$xu - 0.755}] [expr {$y_ladder + 9.75}] [expr {$xu + 0.68}] [expr {$y_ladder + 10.26}]
        rect metal1 [expr {$xu - 0.755}] [expr {$y_ladder - 10.26}] [expr {$xu + 0.68}] [expr {$y_ladder - 9.75}]
    } else {
        set xs [expr {$xu + 0.18}]
        set ytop [dict get $ladder_top $top]
        vertical metal1 $xs [expr {$y_ladder + 10.03}] $ytop
        via1 $xs $ytop
        dict lappend ladder_spans $top $xs
        set ybottom [dict get $ladder_bottom $bottom]
        vertical metal1 $xs $ybottom [expr {$y_ladder - 10.03}]
        via1 $xs $ybottom
        dict lappend ladder_spans $bottom $xs
    }
    incr index
}
horizontal metal2 $y_ladder [expr {[ladder_x 0] - 0.64}] 153.7
via2 153.7 $y_ladder
vertical metal3 153.7 $y_ladder 168.3 0.2
via_stack 153.7 168.3

dict for {net xs} $ladder_spans {
    if {[dict exists $ladder_top $net]} {
        set y [dict get $ladder_top $net]
    } else {
        set y [dict get $ladder_bottom $net]
    }
    horizontal metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# bottom nodes west to metal3 risers, jogging east onto their switches
set risers {tap2 {117.0 163.6} tap0 {117.9 164.2} end_tap {118.8 163.0}}
dict for {net position} $risers {
    lassign $position xr yjog
    set y [dict get $ladder_bottom $net]
    horizontal metal2 $y $xr [lindex [dict get $ladder_spans $net] 0]
    via2 $xr $y
    vertical metal3 $xr $y $yjog 0.2
    via2 $xr $yjog
}

# ladder3 west and down to its cascode
set x_ladder3 115.3
horizontal metal2 161.0 $x_ladder3 [lindex [dict get $ladder_spans ladder3] 0]
via2 $x_ladder3 161.0
vertical metal3 $x_ladder3 142.5 161.0 0.2
via2 $x_ladder3 142.5

# LADDER CASCODE
set x_ladder_cascode 112.5
pmos_down ln_trimdac_ladder_cascode $x_ladder_cascode 141.0 2
via1 112.77 142.5
horizontal metal2 142.5 112.77 $x_ladder3
via1 112.23 141.5
via2 112.0 141.5
horizontal metal2 141.5 112.0 112.23
horizontal metal3 134.2 112.0 [dict get $bus_x L] 0.2
vertical metal3 112.0 134.2 141.5 0.2
vertical metal1 $x_ladder_cascode 139.9 140.68 0.145
via1 $x_ladder_cascode 139.9


# SWITCH ROW
# Every switch faces its gate up to the gate tracks, with its diffusion top
# at y_switch. A cell's tap line runs below its devices; A and C leave from
# the outer strips of each cell, down across both tracks, so each stub adds
# alike to A and C. The tracks trade places halfway along.

set y_switch 176.0
set y_vss 168.3
set y_pcas 177.95
set ac_nets {A C}
set ac_tracks {169.7 170.6}
set x_ac_west 109.2
set x_ac_cross [expr {($x_ac_west + 200.0) / 2}]
set gate_x {}

# pad on strip xs, pushed 0.05 um away from the device's other strip
proc strip_pad {xs xd y} {
    set xp [expr {$xs + ($xs > $xd ? 0.05 : -0.05)}]
    vertical metal1 $xs $y [expr {$::y_switch - 0.2}]
    via1 $xp $y
    return $xp
}

proc ac_stub {net x ytop} {
    vertical metal2 $x 169.35 $ytop 0.15
    via2 $x [track $net $x $::ac_nets $::ac_tracks $::x_ac_cross]
}

proc vss_stub {x ytop} {
    vertical metal2 $x $::y_vss $ytop 0.15
    via1 $x $::y_vss
}

# devices: list of {gate_net left_net right_net}; returns the tap line y
proc switch_cell {x0 cell w half roles} {
    global y_switch gate_x
    set y_tap [expr {$y_switch - $w - 0.5}]
    set y_pad [expr {$y_tap + 0.6}]
    set x_first 1e9
    set x_last -1e9
    set k 0
    set source_pads {}
    foreach {gate left right} $roles {
        set x [expr {$x0 + 1.4 * $k}]
        pmos_up $cell $x $y_switch $w
        dict lappend gate_x $gate $x
        foreach side {-1 1} net [list $left $right] {
            set xs [expr {$x + $side * $half}]
            set xd [expr {$x - $side * $half}]
            switch -glob $net {
                tap {
                    vertical metal1 $xs $y_tap [expr {$y_switch - 0.2}]
                    set x_first [expr {min($x_first, $xs)}]
                    set x_last [expr {max($x_last, $xs)}]
                }
                A - C {
                    ac_stub $net [strip_pad $xs $xd $y_pad] $y_pad
                }
                VSS {
                    vss_stub [strip_pad $xs $xd $y_pad] $y_pad
                }
                source {
                    lappend source_pads [strip_pad $xs $xd $y_pad]
                }
            }
        }
        incr k
    }
    horizontal metal1 $y_tap [expr {$x_first - 0.115}] [expr {$x_last + 0.115}] 0.15
    if {[llength $source_pads] > 0} {
        horizontal metal2 $y_pad {*}$source_pads 0.19
    }
    return $y_tap
}

horizontal metal1 $y_vss 105.5 194.0 0.25
supply_stack 193.5 $y_vss
vertical metal4 193.5 1.5 $y_vss 0.5
supply_stack 193.5 1.5

# LADDER SWITCHES
# Bits 2 and 0 take their taps from risers west of the ladder, bits 3 and 1
# straight from the tracks above it.
set ladder_switches {2 110.0 tap2 0 114.5 tap0 3 121.025 tap3 1 126.5 tap1}
foreach {bit x0 net} $ladder_switches {
    set y_tap [switch_cell $x0 ln_trimdac_switch_ladder 0.42 0.245 \
        [list gate_a$bit A tap gate_dump$bit tap VSS gate_c$bit tap C]]
    set xt [expr {$x0 + 1.155}]
    via1 $xt $y_tap
    if {[dict exists $risers $net]} {
        lassign [dict get $risers $net] xr yjog
        horizontal metal2 $yjog $xt $xr
    } else {
        set xl [lindex [dict get $ladder_spans $net] 0]
        set yjog [expr {$net eq "tap3" ? 161.6 : 163.0}]
        vertical metal2 $xl 161.6 $yjog 0.15
        horizontal metal2 $yjog $xt $xl
    }
    vertical metal2 $xt $yjog $y_tap 0.15
}

# termination dump: gate and drain at VSS, end_tap down to its riser
set x_end 106.0
pmos_up ln_trimdac_switch_ladder $x_end $y_switch 0.42
vertical metal1 [expr {$x_end - 0.245}] 174.9 [expr {$y_switch - 0.2}]
via1 [expr {$x_end - 0.295}] 174.9
lassign [dict get $risers end_tap] xr yjog
vertical metal2 [expr {$x_end - 0.295}] $yjog 174.9 0.15
horizontal metal2 $yjog [expr {$x_end - 0.295}] $xr
set y_pad [expr {$y_switch - 0.42 + 0.1}]
vss_stub [strip_pad [expr {$x_end + 0.245}] [expr {$x_end - 0.245}] $y_pad] $y_pad
vertical metal1 $x_end [expr {$y_switch + 0.3}] 176.9
via1 $x_end 176.9
rect metal2 [expr {$x_end - 0.15}] $y_pad [expr {$x_end + 0.445}] 176.9

# STEERING CELLS
# to_a, two cascode fingers around the segment's source, dump, to_c
set steer_cells {4 163.0 ln_trimdac_switch_1 1 5 171.0 ln_trimdac_switch_2 2 6 179.0 ln_trimdac_switch_4 4}
foreach {bit x0 cell w} $steer_cells {
    switch_cell $x0 $cell $w 0.22 \
        [list gate_a$bit A tap pcas tap source pcas source tap gate_dump$bit tap VSS gate_c$bit tap C]
    set xs [expr {$x0 + 2.1}]
    set y_pad [expr {$y_switch - $w + 0.1}]
    set yh [dict get $bus_end $bit]
    vertical metal2 $xs $yh $y_pad 0.15
    via2 $xs $yh
    horizontal metal3 $yh [dict get $bus_x $bit] $xs 0.2
}

# A AND C TRACKS
foreach {net y} [list A [lindex $ac_tracks 0] C [lindex $ac_tracks 1]] {
    set other [lindex $ac_tracks [expr {$net eq "A" ? 1 : 0}]]
    if {$net eq "A"} {
        horizontal metal3 $y $x_ac_west [expr {$x_ac_cross + 0.15}] 0.25
        vertical metal3 $x_ac_cross $y $other 0.15
        horizontal metal3 $other [expr {$x_ac_cross - 0.15}] 199.75 0.25
    } else {
        horizontal metal3 $y $x_ac_west [expr {$x_ac_cross - 1.2}] 0.25
        via2 [expr {$x_ac_cross - 1.2}] $y
        vertical metal2 [expr {$x_ac_cross - 1.2}] $other $y 0.15
        horizontal metal2 $other [expr {$x_ac_cross - 1.2}] [expr {$x_ac_cross + 1.2}]
        via2 [expr {$x_ac_cross + 1.2}] $other
        horizontal metal3 $other [expr {$x_ac_cross + 1.2}] 199.75 0.25
    }
}
pin A metal3 199.0 [expr {[lindex $ac_tracks 1] - 0.25}] 200.0 [expr {[lindex $ac_tracks 1] + 0.25}]
pin C metal3 199.0 [expr {[lindex $ac_tracks 0] - 0.25}] 200.0 [expr {[lindex $ac_tracks 0] + 0.25}]

# DIODE CASCODE AND BIAS DIODE
# Four W = 4 fingers from diode_drain to pgate; the bias diode shares their
# gate bar (pcas). An n-tap strip above them carries VDD.
tap n 163.0 146.8 196.5 147.3
foreach x {166.0 168.0 170.0 172.0} {
    pmos_down ln_trimdac_diode_cascode $x 140.0 4
    via1 [expr {$x - 0.27}] 141.0
    via1 [expr {$x + 0.27}] 143.0
}
horizontal metal2 141.0 [dict get $bus_x D] 171.73
via2 [dict get $bus_x D] 141.0
horizontal metal2 143.0 166.27 174.0
supply_stack 174.0 143.0
vertical metal4 174.0 143.0 156.0 0.5

set x_bias_diode 180.0
pmos_down ln_trimdac_bias_diode $x_bias_diode 140.0 2
rect metal1 165.855 139.565 190.2 139.795
vertical metal1 182.645 139.6 140.2
vertical metal1 177.355 141.0 146.9
via1 190.0 139.68
vertical metal2 190.0 139.68 $y_pcas 0.15

# PGATE ACROSS
horizontal metal4 156.0 $x_pgate 174.0 0.5
via3 $x_pgate 156.0
vertical metal3 $x_pgate 151.0 156.0 0.2


# MIRROR AND BIAS TAPS
# The mirror unit is the bias block's reference unit: one nf = 2 diffusion
# of two W = 2, L = 20 fingers whose middle strip is the stack node, gate
# contacts down, then the W = 4, L = 1 cascode. The bias taps are the same
# stack at W = 0.5. East strips carry the signal, west strips VSS.

set x_mirror 75.0
set y_mirror 150.0
set y_bias_tap 142.0
set x_nref 70.0
set x_ncas 99.0
set x_pcas 104.5

ring 75.0 146.0 58.0 20.0 {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1 viagl 100}

nmos_down ln_trimdac_mirror_unit $x_mirror $y_mirror 2
nmos_down ln_trimdac_mirror_cascode $x_ncas $y_mirror 4
nmos_down ln_trimdac_bias_tap $x_mirror $y_bias_tap 0.5

set x_west [strip $x_mirror 20 2 0]
vertical metal1 $x_west [expr {$y_mirror + 1.0}] 153.0
horizontal metal1 153.0 46.0 $x_west
horizontal metal1 [expr {$y_mirror + 1.0}] [strip $x_mirror 20 2 2] [strip $x_ncas 1 1 0]

vertical metal1 $x_west $y_bias_tap 143.5
horizontal metal1 143.5 46.0 $x_west

foreach y [list $y_mirror $y_bias_tap] {
    rect metal1 [expr {[finger $x_mirror 20 2 0] - 9.98}] [expr {$y - 0.39}] [expr {[finger $x_mirror 20 2 1] + 9.98}] [expr {$y - 0.16}]
}

# NREF to both gate bars, NCAS to the cascode gate
vertical metal3 $x_nref 141.0 178.3 0.2
foreach y [list $y_mirror $y_bias_tap] {
    via_stack $x_nref [expr {$y - 1.0}]
    vertical metal1 $x_nref [expr {$y - 1.0}] [expr {$y - 0.2}]
}
vertical metal3 $x_ncas [expr {$y_mirror - 1.1}] 178.3 0.2
via_stack $x_ncas [expr {$y_mirror - 1.1}]
vertical metal1 $x_ncas [expr {$y_mirror - 1.1}] [expr {$y_mirror - 0.2}]
# Both cross the gate tracks in metal4 over a VDD screen in metal3, so the
# switching gates do not kick the mirror.
foreach {net x} [list NREF $x_nref NCAS $x_ncas] {
    via3 $x 178.3
    vertical metal4 $x 178.3 197.5 0.25
    via3 $x 197.5
    rect metal3 [expr {$x - 1.0}] 178.9 [expr {$x + 1.0}] 196.6
    via2 $x 195.8
    rect metal3 [expr {$x - 0.3}] 197.0 [expr {$x + 0.3}] 198.0
    pin $net metal3 [expr {$x - 0.3}] 197.0 [expr {$x + 0.3}] 198.0
}

# cascode drain to pgate
set x_drain [strip $x_ncas 1 1 1]
horizontal metal1 153.5 $x_drain 101.5
supply_stack 101.5 153.5
vertical metal4 101.5 153.5 156.0 0.5

# pcas from the bias taps to the ladder cascode and up to the gate tracks
set x_tap_east [strip $x_mirror 20 2 2]
via1 $x_tap_east 142.25
vertical metal2 $x_tap_east 139.9 142.25 0.15
horizontal metal2 139.9 $x_tap_east $x_ladder_cascode
via2 $x_pcas 139.9
vertical metal3 $x_pcas 139.9 $y_pcas 0.2
via2 $x_pcas $y_pcas

# pgate from the array
via_stack $x_pgate 151.0

# SUPPLY RISERS
# The array ring and the region taps reach the straps through metal4.
supply_stack 42.0 131.0
vertical metal4 42.0 131.0 196.5 0.5
supply_stack 42.0 196.5
supply_stack 46.0 139.0
vertical metal4 46.0 1.5 139.0 0.5
supply_stack 46.0 1.5


# LOGIC
# One cell a bit, the sign buffer on top: columns of a PMOS over an NMOS
# with a shared gate, rails top and bottom. Local tracks t0 to t2 between
# the rows carry DUMP, the A gate and the C gate east; t3 carries mag_n in
# metal1 and the sign lines drop onto it from metal3.

set x_logic 1.5
set y_sign_cell 170.0
set cell_pitch 7.4
set x_rail_vdd 14.0
set x_rail_vss 14.9
set x_logic_east 15.2

proc column_x {k} {expr {$::x_logic + 1.0 + 2.0 * $k}}

# one column: gate net and the left and right nets of each device
proc logic_column {k y0 pmos_nets nmos_nets} {
    set c [column_x $k]
    set yn [expr {$y0 + 1.3}]
    set yp [expr {$yn + 3.85}]
    nmos_up ln_trimdac_logic_n $c [expr {$yn + 0.42}] 0.42
    pmos_down ln_trimdac_logic_p $c $yp 0.42
    rect metal1 [expr {$c - 0.23}] [expr {$yn + 0.58}] [expr {$c + 0.23}] [expr {$yp - 0.205}]
    foreach side {-1 1} pnet [lindex [list $pmos_nets] 0] nnet [lindex [list $nmos_nets] 0] {
        set xs [expr {$c + 0.395 * $side}]
        if {$pnet eq "VDD"} {vertical metal1 $xs $yp [expr {$yp + 1.3}]}
        if {$nnet eq "VSS"} {vertical metal1 $xs [expr {$y0 + 0.4}] [expr {$yn + 0.42}]}
    }
}

# output column line at c + 0.6 side, from y1 to y2
proc column_line {k side y1 y2} {
    set c [column_x $k]
    set x [expr {$c + 0.6 * $side}]
    vertical metal1 $x $y1 $y2
    return $x
}

proc logic_rails {y0} {
    set yvdd [expr {$y0 + 1.3 + 3.85 + 1.2}]
    set x1 $::x_logic
    set x2 $::x_logic_east
    tap p $x1 $y0 $x2 [expr {$y0 + 0.5}]
    tap n $x1 $yvdd $x2 [expr {$yvdd + 0.5}]
    rect nwell [expr {$x1 - 0.3}] [expr {$y0 + 1.3 + 3.85 - 0.6}] [expr {$x2 + 0.3}] [expr {$yvdd + 0.8}]
    via_stack $::x_rail_vdd [expr {$yvdd + 0.25}]
    via_stack $::x_rail_vss [expr {$y0 + 0.25}]
}

proc logic_tracks {y0} {
    set yn [expr {$y0 + 1.3}]
    return [list [expr {$yn + 1.25}] [expr {$yn + 1.85}] [expr {$yn + 2.45}] [expr {$yn + 3.05}]]
}

# inverter pair: input on t1 from the west pin, first output to the second
# gate on t3, both outputs returned as column line x
proc inverter_pair {y0 input} {
    set yn [expr {$y0 + 1.3}]
    set yp [expr {$yn + 3.85}]
    lassign [logic_tracks $y0] t0 t1 t2 t3
    logic_column 0 $y0 {VDD out} {VSS out}
    logic_column 1 $y0 {VDD out} {VSS out}
    foreach k {0 1} {
        set c [column_x $k]
        rect metal1 [expr {$c + 0.28}] $yn [expr {$c + 0.715}] [expr {$yn + 0.42}]
        rect metal1 [expr {$c + 0.28}] $yp [expr {$c + 0.715}] [expr {$yp + 0.42}]
        column_line $k 1 $yn [expr {$yp + 0.42}]
    }
    horizontal metal1 $t3 [expr {[column_x 0] + 0.6}] [column_x 1]
    horizontal metal2 $t1 0.15 [column_x 0]
    via1 [column_x 0] $t1
    rect metal2 0.0 [expr {$t1 - 0.3}] 1.0 [expr {$t1 + 0.3}]
    pin $input metal2 0.0 [expr {$t1 - 0.3}] 1.0 [expr {$t1 + 0.3}]
}

set sign_x {SIGN_N 8.5 SIGN_B 12.5}
set logic_lines {}

# sign buffer
set y0 $y_sign_cell
logic_rails $y0
inverter_pair $y0 SIGN
lassign [logic_tracks $y0] t0 t1 t2 t3
via1 [expr {[column_x 0] + 0.6}] $t0
horizontal metal2 $t0 [expr {[column_x 0] + 0.6}] [dict get $sign_x SIGN_N]
via2 [dict get $sign_x SIGN_N] $t0
via1 [expr {[column_x 1] + 0.6}] $t2
horizontal metal2 $t2 [expr {[column_x 1] + 0.6}] [dict get $sign_x SIGN_B]
via2 [dict get $sign_x SIGN_B] $t2
set y_sign_n $t0
set y_sign_b $t2

for {set bit 6} {$bit >= 0} {incr bit -1} {
    set y0 [expr {$y_sign_cell - $cell_pitch * (7 - $bit)}]
    set yn [expr {$y0 + 1.3}]
    set yp [expr {$yn + 3.85}]
    lassign [logic_tracks $y0] t0 t1 t2 t3
    logic_rails $y0
    inverter_pair $y0 MAG$bit

    # NAND for A (columns 2, 3) and for C (columns 4, 5)
    foreach {k1 k2 t} [list 2 3 $t1 4 5 $t2] {
        logic_column $k1 $y0 {out VDD} {out stack}
        logic_column $k2 $y0 {VDD out} {stack VSS}
        set c1 [column_x $k1]
        set c2 [column_x $k2]
        rect metal1 [expr {$c1 - 0.715}] $yn [expr {$c1 - 0.28}] [expr {$yn + 0.42}]
        rect metal1 [expr {$c1 - 0.715}] $yp [expr {$c1 - 0.28}] [expr {$yp + 0.42}]
        column_line $k1 -1 $yn [expr {$yp + 0.42}]
        rect metal1 [expr {$c2 + 0.28}] $yp [expr {$c2 + 0.715}] [expr {$yp + 0.42}]
        column_line $k2 1 [expr {$t - 0.19}] [expr {$yp + 0.42}]
        rect metal1 [expr {$c1 + 0.28}] $yn [expr {$c2 - 0.28}] [expr {$yn + 0.42}]
        via1 [expr {$c1 - 0.6}] $t
        via1 [expr {$c2 + 0.6}] $t
        via1 $c1 $t0
    }
    via1 [expr {[column_x 1] + 0.6}] $t0
    foreach {net k} {SIGN_N 3 SIGN_B 5} {
        via_stack [column_x $k] $t3
    }

    # outputs east on t0 (dump), t1 (A) and t2 (C)
    horizontal metal2 $t0 [expr {[column_x 1] + 0.6}] $x_logic_east
    horizontal metal2 $t1 [expr {[column_x 2] - 0.6}] $x_logic_east
    horizontal metal2 $t2 [expr {[column_x 4] - 0.6}] $x_logic_east
    lappend logic_lines gate_a$bit $t1 gate_c$bit $t2 gate_dump$bit $t0
}
set y_last_t3 $t3

foreach {net x} $sign_x {
    set ytop [expr {$net eq "SIGN_N" ? $y_sign_n : $y_sign_b}]
    vertical metal3 $x $y_last_t3 $ytop 0.2
}
vertical metal3 $x_rail_vdd [expr {$y0 + 6.5}] 196.5 0.2
via_stack $x_rail_vdd 196.5
vertical metal3 $x_rail_vss 1.5 [expr {$y_sign_cell + 0.25}] 0.2
via_stack $x_rail_vss 1.5

# GATE TRACKS
# Each decode output rises in metal3 east of the logic to its own metal2
# track, which runs east above the switch row; the switch gates rise to it
# in metal1, across the pcas line below the tracks. pcas stays out of the
# bundle and behind a VDD line: beside a gate track it took a kick at every
# code change, and the extracted steps at high codes alternated by more
# than half a step. The tracks are grouped by kind (all A gates, then C,
# then dump), because the A or C gate and the dump gate of one bit swing
# in opposite directions and side by side doubled each other's load.

foreach {net y} $logic_lines {
    regexp {gate_(a|c|dump)(\d)} $net -> kind bit
    set index [expr {7 * [lsearch {a c dump} $kind] + 6 - $bit}]
    set xv [expr {17.0 + 0.9 * $index}]
    set yt [expr {179.5 + 0.7 * $index}]
    horizontal metal2 $y $x_logic_east $xv
    via2 $xv $y
    vertical metal3 $xv $y $yt 0.2
    via2 $xv $yt
    set xs [dict get $gate_x $net]
    horizontal metal2 $yt $xv [tcl::mathfunc::max {*}$xs]
    foreach x $xs {
        vertical metal1 $x [expr {$y_switch + 0.3}] $yt
        via1 $x $yt
    }
}
set xs [dict get $gate_x pcas]
horizontal metal2 $y_pcas $x_pcas 190.0
horizontal metal2 [expr {$y_pcas + 0.8}] [expr {$x_pcas - 1.0}] 197.0
via1 197.0 [expr {$y_pcas + 0.8}]
foreach x $xs {
    vertical metal1 $x [expr {$y_switch + 0.3}] $y_pcas
    via1 $x $y_pcas
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_trimdac.gds
quit -noprompt
