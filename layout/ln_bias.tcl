# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_bias.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.

# DEVICES
# The mirror unit is the DAC's: a two-finger W = 2, L = 20 diffusion whose
# middle strip is the stack node, and its W = 4, L = 1 cascode on the left,
# gate contacts up. The trim DAC draws its unit with the same generator
# parameters.

device ln_bias_mirror_stack sky130_fd_pr__nfet_01v8 {w 2 l 20 nf 2 guard 0 topc 1 botc 0}
device ln_bias_mirror_cascode sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
device ln_bias_pmos_unit sky130_fd_pr__pfet_01v8 {w 5 l 4 nf 1 guard 0 topc 0 botc 1}
device ln_bias_pmos_cascode_gate sky130_fd_pr__pfet_01v8_lvt {w 4 l 2 nf 1 guard 0 topc 0 botc 1}
device ln_bias_nmos_unit sky130_fd_pr__nfet_01v8 {w 5 l 8 nf 1 guard 0 topc 1 botc 0}
device ln_bias_nmos_sink sky130_fd_pr__nfet_01v8 {w 10 l 8 nf 1 guard 0 topc 1 botc 0}
device ln_bias_nmos_cascode_gate sky130_fd_pr__nfet_01v8 {w 0.5 l 4 nf 1 guard 0 topc 1 botc 0}
device ln_bias_nmos_dac_gate sky130_fd_pr__nfet_01v8 {w 0.42 l 6.7 nf 1 guard 0 topc 1 botc 0}

load ln_bias -silent
snap internal

proc horizontal {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# COLUMNS
# Metal3 verticals: the reference nets west of the array, the outputs east.

set x_iref 3.0
set x_ncas 4.5
set x_source 6.0
set x_stack 7.5
set x_pb 192.5
set x_nb 194.0
set x_cp 195.5
set x_cn 197.0
set x_vss_bus 188.5
set width 200.0

# SUPPLY STRAPS
set y_vdd 90.4
foreach {net y} [list VSS 0 VDD $y_vdd] {
    rect metal1 0 $y $width [expr {$y + 3}]
    rect metal2 0 $y $width [expr {$y + 3}]
    rect via1 0.5 [expr {$y + 0.5}] [expr {$width - 0.5}] [expr {$y + 2.5}]
    pin $net metal1 0 $y $width [expr {$y + 3}]
}

# TAP RINGS
# One p-tap ring around every nfet, its metal1 along the bottom, and an
# n-tap ring around the pfet row whose top metal1 lies under the VDD strap.

set y_ring_bottom 5.5
set y_ring_top 74.5
ring 100.0 [expr {($y_ring_bottom + $y_ring_top) / 2}] 180.0 [expr {$y_ring_top - $y_ring_bottom}] \
    {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1 viagb 100}
foreach x {20 100 180} {
    rect metal1 $x 2.5 [expr {$x + 2}] [expr {$y_ring_bottom + 0.1}]
}

set y_vss_line 58.55
horizontal metal1 $y_vss_line 12.0 [expr {$x_vss_bus + 0.5}] 0.25
vertical metal1 $x_vss_bus [expr {$y_ring_bottom - 0.1}] [expr {$y_vss_line + 0.25}] 0.5

# MIRROR ARRAY
# Seven rows of four units: a dummy row at top and bottom, the 16 reference
# units in rows 1, 2, 4 and 5, and the four XMN1 units in row 3, so both
# centroids lie on the array's centre. XMN1's units keep a shorted cascode
# beside them and every row ends in a shorted cascode, so each stack sees
# the same neighbours. Strips run down to the source, stack and VSS tracks,
# gates up to the IREF and NCAS tracks.

set y_array 10.5
set row_pitch 7.2
set x_array 34.0
set unit_pitch 43.5
set roles {dummy reference reference mirror reference reference dummy}

set stack_strip 20.29
set stack_gate 10.145
set cascode_offset 21.625
set cascode_strip 0.645

proc strip_down {x y_bottom y_track} {
    vertical metal1 $x [expr {$y_track - 0.19}] $y_bottom
    via1 $x $y_track
}

# shorted cascode: gate to its left strip, both strips to VSS
proc cascode_dummy {xc ys y_vss} {
    set strip $::cascode_strip
    rect metal1 [expr {$xc - $strip - 0.115}] [expr {$ys + 2.6}] [expr {$xc + 0.3}] [expr {$ys + 3.235}]
    foreach side [list -$strip $strip] {
        strip_down [expr {$xc + $side}] [expr {$ys - 1.155}] $y_vss
    }
}

for {set row 0} {$row < 7} {incr row} {
    set ys [expr {$y_array + $row * $row_pitch}]
    set role [lindex $roles $row]
    set y_gate [expr {$ys + 1.12}]
    set y_cascode_gate [expr {$ys + 3.12}]
    set y_source [expr {$ys - 1.8}]
    set y_stack [expr {$ys - 2.5}]
    set y_vss [expr {$ys - 3.2}]

    for {set unit 0} {$unit < 4} {incr unit} {
        set xs [expr {$x_array + $unit * $unit_pitch}]
        set xc [expr {$xs - $cascode_offset}]
        place ln_bias_mirror_stack $xs $ys
        place ln_bias_mirror_cascode $xc [expr {$ys + 1.0}]
        set strips [list [expr {$xs - $stack_strip}] $xs [expr {$xs + $stack_strip}]]

        if {$role eq "dummy"} {
            rect metal1 [expr {$xs - $stack_strip - 0.115}] [expr {$ys + 0.6}] [expr {$xs - $stack_strip + 0.39}] [expr {$ys + 1.235}]
            rect metal1 [expr {$xs + $stack_strip - 0.39}] [expr {$ys + 0.6}] [expr {$xs + $stack_strip + 0.115}] [expr {$ys + 1.235}]
            foreach x $strips {
                strip_down $x [expr {$ys - 1.155}] $y_vss
            }
            cascode_dummy $xc $ys $y_vss
            continue
        }

        foreach x [list [expr {$xs - $stack_gate}] [expr {$xs + $stack_gate}]] {
            via1 $x $y_gate
        }
        strip_down [lindex $strips 0] [expr {$ys - 1.155}] $y_source
        strip_down [lindex $strips 1] [expr {$ys - 1.155}] $y_stack
        strip_down [lindex $strips 2] [expr {$ys - 1.155}] $y_vss

        if {$role eq "mirror"} {
            cascode_dummy $xc $ys $y_vss
            continue
        }

        # cascode drain to IREF, source to the upper drain
        via1 [expr {$xc - $cascode_strip}] $y_gate
        via1 $xc $y_cascode_gate
        set x_jump [expr {$xc + $cascode_strip}]
        vertical metal1 $x_jump [expr {$y_source - 0.19}] [expr {$ys - 1.155}]
        rect metal1 [expr {$x_jump - 0.115}] [expr {$y_source - 0.19}] [lindex $strips 0] [expr {$y_source + 0.19}]
    }

    set x_last [expr {$x_array + 3 * $unit_pitch}]
    set x_end [expr {$x_last + $cascode_offset}]
    place ln_bias_mirror_cascode $x_end [expr {$ys + 1.0}]
    cascode_dummy $x_end $ys $y_vss
    horizontal metal2 $y_vss [expr {$x_array - $cascode_offset - $cascode_strip - 0.19}] $x_vss_bus
    via1 $x_vss_bus $y_vss
    if {$role eq "dummy"} {
        continue
    }

    horizontal metal2 $y_gate $x_iref [expr {$x_last + $stack_gate}]
    via2 $x_iref $y_gate
    horizontal metal2 $y_stack $x_array $x_last
    if {$role eq "mirror"} {
        horizontal metal2 $y_source [expr {$x_array - $stack_strip}] $x_pb
        via2 $x_pb $y_source
        set y_pb_low $y_source
        continue
    }
    horizontal metal2 $y_cascode_gate $x_ncas [expr {$x_last - $cascode_offset}]
    via2 $x_ncas $y_cascode_gate
    horizontal metal2 $y_source $x_source [expr {$x_last - $stack_strip}]
    via2 $x_source $y_source
    via2 $x_stack $y_stack
    horizontal metal2 $y_stack $x_stack $x_array
    lappend source_rows $y_source
    lappend stack_rows $y_stack
    lappend iref_rows $y_gate
}

# p-tap lines between the rows, joined to the ring at both ends, keep every
# n-diffusion within the latch-up distance of a tap
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$y_array + $row * $row_pitch + 4.45}]
    rect li 10.0 [expr {$y - 0.085}] 190.0 [expr {$y + 0.085}]
    rect psc 10.3 [expr {$y - 0.085}] 189.7 [expr {$y + 0.085}]
    rect psd 10.0 [expr {$y - 0.085}] 190.0 [expr {$y + 0.085}]
}

vertical metal3 $x_source [lindex $source_rows 0] [lindex $source_rows end] 0.2
vertical metal3 $x_stack [lindex $stack_rows 0] [lindex $stack_rows end] 0.2

# NMOS BIAS ROW
# The NB diode keeps the 10 um sink unit of ln_stage1 and ln_output, with
# XMN4 beside it and a dummy of each width outside, then the CN and NCAS
# diodes. Diffusions share one bottom edge. Drains run down to their
# tracks, sources to the VSS line, gate contacts up.

set y_nmos_bottom 61.645
set low_tracks {CP 61.0 CN 60.3 NCAS 59.6}
set low_columns [list CP $x_cp CN $x_cn NCAS $x_ncas]

# strip offset, diffusion bottom and gate contact centre from the cell origin
set nmos_cells {
    ln_bias_nmos_unit {4.145 -2.655 2.62}
    ln_bias_nmos_sink {4.145 -5.155 5.12}
    ln_bias_nmos_cascode_gate {2.145 -0.405 0.37}
    ln_bias_nmos_dac_gate {3.495 -0.365 0.33}
}
set nmos_row {
    ln_bias_nmos_unit 30.0 dummy
    ln_bias_nmos_unit 40.0 CP
    ln_bias_nmos_sink 50.0 NB
    ln_bias_nmos_sink 60.0 dummy
    ln_bias_nmos_cascode_gate 75.0 CN
    ln_bias_nmos_dac_gate 90.0 NCAS
}

proc nmos_source {x} {
    vertical metal1 $x $::y_vss_line $::y_nmos_bottom
}

foreach {cell x drain} $nmos_row {
    lassign [dict get $nmos_cells $cell] strip bottom gate
    set y [expr {$y_nmos_bottom - $bottom}]
    set y_gate [expr {$y + $gate}]
    set left [expr {$x - $strip}]
    set right [expr {$x + $strip}]
    place $cell $x $y
    nmos_source $left

    if {$drain eq "dummy"} {
        nmos_source $right
        rect metal1 [expr {$left - 0.115}] [expr {$y_gate - 0.6}] [expr {$left + 0.345}] [expr {$y_gate + 0.115}]
        continue
    }

    # XMN4 and the NB diode take their gates from NB tracks, one for each height
    if {$drain eq "CP" || $drain eq "NB"} {
        via1 $x $y_gate
        horizontal metal2 $y_gate $x $x_nb
        via2 $x_nb $y_gate
        lappend nb_rows $y_gate
    }
    if {$drain eq "CP"} {
        strip_down $right $y_nmos_bottom [dict get $low_tracks CP]
        continue
    }

    # diodes: gate contact tied to the drain strip
    rect metal1 [expr {$right - 0.345}] [expr {$y_gate - 0.6}] [expr {$right + 0.115}] [expr {$y_gate + 0.115}]
    if {$drain ne "NB"} {
        set y_track [dict get $low_tracks $drain]
        strip_down $right $y_nmos_bottom $y_track
        set x_column [dict get $low_columns $drain]
        horizontal metal2 $y_track $right $x_column
        via2 $x_column $y_track
    }
}
horizontal metal2 [dict get $low_tracks CP] 44.145 $x_cp
via2 $x_cp [dict get $low_tracks CP]

# PMOS MIRROR ROW
# Unit W = 5, L = 4: XMP2 four units, XMP3 two, the PB diode and XMP6 at
# the centre, a dummy at each end. Sources left, drains right, gates down.

set y_pmos 82.5
set y_pmos_top [expr {$y_pmos + 2.68}]
set y_pb_gate [expr {$y_pmos - 2.64}]
set pmos_tracks {PB 86.0 NB 86.7 CN 87.4 NCAS 88.1 CP 88.8}

ring 71.0 [expr {(77.6 + $y_vdd + 0.1) / 2}] 74.0 [expr {$y_vdd + 0.1 - 77.6}] \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagt 100}
rect nwell 33.3 76.8 108.7 [expr {$y_vdd + 0.8}]

proc pmos_source {x} {
    vertical metal1 $x $::y_pmos_top [expr {$::y_vdd + 0.2}]
}

set order {D NB CN NB PB NCAS NB CN NB D}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {40.0 + 6.0 * $i}]
    set net [lindex $order $i]
    place ln_bias_pmos_unit $x $y_pmos
    set left [expr {$x - 2.145}]
    set right [expr {$x + 2.145}]
    pmos_source $left
    if {$net eq "D"} {
        pmos_source $right
        rect metal1 [expr {$left - 0.115}] [expr {$y_pmos - 2.755}] [expr {$left + 0.345}] [expr {$y_pmos - 2.2}]
        continue
    }
    set y_track [dict get $pmos_tracks $net]
    vertical metal1 $right $y_pmos_top [expr {$y_track + 0.19}]
    via1 $right $y_track
    via1 $x $y_pb_gate
}

# XMPC, diode on CP
set x_pc 102.0
set y_pc [expr {$y_pmos_top - 2.18}]
place ln_bias_pmos_cascode_gate $x_pc $y_pc
pmos_source [expr {$x_pc - 1.145}]
set right [expr {$x_pc + 1.145}]
rect metal1 [expr {$right - 0.345}] [expr {$y_pc - 2.255}] [expr {$right + 0.115}] [expr {$y_pc - 1.7}]
vertical metal1 $right $y_pmos_top [expr {[dict get $pmos_tracks CP] + 0.19}]
via1 $right [dict get $pmos_tracks CP]

horizontal metal2 $y_pb_gate 46.0 $x_pb
via2 $x_pb $y_pb_gate
foreach {net x_from x_to} [list PB 66.145 $x_pb NB 48.145 $x_nb CN 54.145 $x_cn NCAS $x_ncas 72.145 CP $right $x_cp] {
    set y [dict get $pmos_tracks $net]
    horizontal metal2 $y $x_from $x_to
}
foreach {net x} [list PB $x_pb NB $x_nb CN $x_cn NCAS $x_ncas CP $x_cp] {
    via2 $x [dict get $pmos_tracks $net]
}

# PINS
# IREF leaves west and south, NCAS south, the outputs east in the order
# that ln_stage1 takes them.

vertical metal3 $x_iref 0 [lindex $iref_rows end] 0.2
vertical metal3 $x_ncas 0 [dict get $pmos_tracks NCAS] 0.2
set y_iref_west 32.1
horizontal metal3 $y_iref_west 0 $x_iref 0.3
pin IREF metal3 0 [expr {$y_iref_west - 0.3}] 1.0 [expr {$y_iref_west + 0.3}]
foreach {net x} [list IREF $x_iref NCAS $x_ncas] {
    rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
    pin $net metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
}

set east [list \
    PB $x_pb $y_pb_low [dict get $pmos_tracks PB] 78.5 \
    NB $x_nb [lindex $nb_rows 0] [dict get $pmos_tracks NB] 77.5 \
    CP $x_cp [dict get $low_tracks CP] [dict get $pmos_tracks CP] 76.5 \
    CN $x_cn [dict get $low_tracks CN] [dict get $pmos_tracks CN] 75.5]
foreach {net x low high y} $east {
    vertical metal3 $x $low $high 0.2
    via2 $x $y
    horizontal metal2 $y $x $width 0.3
    pin $net metal2 [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_bias.gds
quit -noprompt
