# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_output.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.

# DEVICES
# The generators leave every finger's gate contact apart, so fingers of one
# diffusion are wired to different devices by hand. PMOS gate contacts face
# down and NMOS gate contacts face up, towards the gate tracks between the
# rows.

device ln_output_pmos_row sky130_fd_pr__pfet_01v8_lvt {w 10 l 2 nf 30 guard 0 topc 0 botc 1}
device ln_output_pmos_unit sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 1 guard 0 topc 0 botc 1}
device ln_output_pmos_pair sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0 topc 0 botc 1}
device ln_output_pmos_source sky130_fd_pr__pfet_01v8 {w 10 l 4 nf 2 guard 0 topc 0 botc 1}
device ln_output_nmos_half sky130_fd_pr__nfet_01v8 {w 6 l 0.5 nf 5 guard 0 topc 1 botc 0}
device ln_output_nmos_diode sky130_fd_pr__nfet_01v8 {w 8 l 0.5 nf 1 guard 0 topc 1 botc 0}
device ln_output_nmos_unit sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
device ln_output_nmos_pair sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 2 guard 0 topc 1 botc 0}
device ln_output_nmos_sink sky130_fd_pr__nfet_01v8 {w 10 l 8 nf 1 guard 0 topc 1 botc 0}
device ln_output_miller sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}

load ln_output -silent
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
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ROW GEOMETRY
# Every NMOS diffusion ends at y_nmos_top and every PMOS diffusion starts at
# y_pmos_bottom, and each source or drain strip runs the full finger width.

set y_nmos_top 38.0
set y_pmos_bottom 52.0

proc nmos_place {cell x w} {
    place $cell $x [expr {$::y_nmos_top - $w / 2.0 + 0.155}]
}

proc pmos_place {cell x w} {
    place $cell $x [expr {$::y_pmos_bottom + $w / 2.0 - 0.18}]
}

# strip s and finger f of a device of nf fingers centred on x
proc strip {x l nf s} {
    expr {$x + ($s - $nf / 2.0) * ($l + 0.29)}
}

proc finger {x l nf f} {
    expr {$x + ($f + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# gate contact of a finger down (PMOS) or up (NMOS) to a metal2 track
proc pmos_gate {x ytrack} {
    vertical metal1 $x $ytrack [expr {$::y_pmos_bottom - 0.2}]
    via1 $x $ytrack
}

proc nmos_gate {x ytrack} {
    vertical metal1 $x [expr {$::y_nmos_top + 0.15}] $ytrack
    via1 $x $ytrack
}

# gate contacts joined to one strip along the contact row (diodes, dummies)
proc pmos_tie {xstrip xleft xright} {
    vertical metal1 $xstrip [expr {$::y_pmos_bottom - 0.435}] [expr {$::y_pmos_bottom + 0.1}]
    rect metal1 $xleft [expr {$::y_pmos_bottom - 0.435}] $xright [expr {$::y_pmos_bottom - 0.205}]
}

proc nmos_tie {xstrip xleft xright} {
    vertical metal1 $xstrip [expr {$::y_nmos_top - 0.1}] [expr {$::y_nmos_top + 0.39}]
    rect metal1 $xleft [expr {$::y_nmos_top + 0.16}] $xright [expr {$::y_nmos_top + 0.39}]
}

# supply strips to the tap rings
set y_vss_ring 24.0
set y_vdd_ring 66.0

proc to_vss {x} {
    vertical metal1 $x [expr {$::y_vss_ring - 0.1}] [expr {$::y_nmos_top - 1.0}]
}

proc to_vdd {x} {
    vertical metal1 $x [expr {$::y_pmos_bottom + 1.0}] [expr {$::y_vdd_ring + 0.1}]
}

# TRACKS
# Gate tracks between the rows, then the bias lines and OUT across them.

set y_gp 50.6
set y_vbpab_gate 49.0
set y_pb 48.2
set y_out_bus 46.0
set y_vbnab 44.0
set y_vbpab 43.2
set y_nb 41.6
set y_vbnab_gate 40.8
set y_gn 39.2

# over the rows
set y_out_pmos 58.5
set y_px 55.5
set y_hop_pmos 54.0
set y_out_nmos 34.5
set y_nx 36.35
set y_hop_nmos 37.25

# columns of the floating pairs and their verticals in metal3
set x_dummy_left 100.0
set x_float 103.5
set x_diode 108.0
set x_replica 112.5
set x_dummy_right 116.0
set x_gp 102.5
set x_gn 104.5
set x_vbpab 106.0
set x_vbnab 110.0
set x_gl 111.5
set x_gnl 113.5
set x_out 97.3

# SUPPLY STRAPS
foreach {net y} {VSS 0 VDD 70} {
    rect metal1 0 $y 240 [expr {$y + 3}]
    rect metal2 0 $y 240 [expr {$y + 3}]
    rect via1 0.5 [expr {$y + 0.5}] 239.5 [expr {$y + 2.5}]
    pin $net metal1 0 $y 240 [expr {$y + 3}]
}

# TAP RINGS
# A p-tap ring around the NMOS row, its metal1 along the bottom, and an
# n-tap ring in one n-well around the PMOS row, its metal1 along the top.

ring 61.0 32.0 116.0 16.0 {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1 viagb 100}
ring 61.0 56.75 116.0 18.5 {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagt 100}
rect nwell 2.3 46.8 119.7 66.7

foreach x {20 60 94} {
    rect metal1 $x 2.5 [expr {$x + 2}] 24.1
    rect metal1 $x 65.9 [expr {$x + 2}] 70.5
}

# OUTPUT PMOS AND ITS REFERENCE DIODES
# One diffusion of 30 fingers, L = 2 and 10 um each: a dummy at each end
# and 14 pairs around shared drains, MOP x3, MPD1, MOP x6, MPD1, MOP x3, so
# the two MPD1 pairs sit symmetrically about the row centre. Odd strips
# are VDD.

set x_row 53.0
set l_row 2.0
set n_row 30
set pairs {A A A B A A A A A A B A A A}
pmos_place ln_output_pmos_row $x_row 10

for {set s 0} {$s <= $n_row} {incr s} {
    set x [strip $x_row $l_row $n_row $s]
    if {$s % 2 == 1 || $s == 0 || $s == $n_row} {
        to_vdd $x
    }
}

foreach {f s} [list 0 0 [expr {$n_row - 1}] $n_row] {
    set xf [finger $x_row $l_row $n_row $f]
    set xs [strip $x_row $l_row $n_row $s]
    pmos_tie $xs [expr {min($xs, $xf) - 0.115}] [expr {max($xs, $xf) + 0.115}]
}

for {set p 0} {$p < 14} {incr p} {
    set xd [strip $x_row $l_row $n_row [expr {2 * $p + 2}]]
    set xa [finger $x_row $l_row $n_row [expr {2 * $p + 1}]]
    set xb [finger $x_row $l_row $n_row [expr {2 * $p + 2}]]
    if {[lindex $pairs $p] eq "A"} {
        via1 $xd $y_out_pmos
        pmos_gate $xa $y_gp
        pmos_gate $xb $y_gp
    } else {
        via1 $xd $y_px
        pmos_tie $xd [expr {$xa - 0.98}] [expr {$xb + 0.98}]
    }
}

set x_first [finger $x_row $l_row $n_row 1]
horizontal metal2 $y_gp $x_first $x_gp
horizontal metal2 $y_out_pmos [strip $x_row $l_row $n_row 2] $x_out
horizontal metal2 $y_px [strip $x_row $l_row $n_row 8] [strip $x_diode 0.5 2 2]

# FLOATING PMOS, REPLICA AND LOOP DIODE
# L = 0.5 and 4 um fingers: MPF, the two fingers of MPD2 and MPFR in one
# row with a dummy at each end.

foreach x [list $x_dummy_left $x_dummy_right] {
    pmos_place ln_output_pmos_unit $x 4
    to_vdd [strip $x 0.5 1 0]
    to_vdd [strip $x 0.5 1 1]
    pmos_tie [strip $x 0.5 1 0] [expr {[strip $x 0.5 1 0] - 0.115}] [expr {$x + 0.23}]
}

foreach {x xl xr} [list $x_float $x_gp $x_gn $x_replica $x_gl $x_gnl] {
    pmos_place ln_output_pmos_unit $x 4
    foreach s {0 1} xv [list $xl $xr] {
        set xs [strip $x 0.5 1 $s]
        via1 $xs $y_hop_pmos
        horizontal metal2 $y_hop_pmos $xs $xv
        via2 $xv $y_hop_pmos
    }
    pmos_gate $x $y_vbpab_gate
}

pmos_place ln_output_pmos_pair $x_diode 4
via1 [strip $x_diode 0.5 2 0] $y_px
via1 [strip $x_diode 0.5 2 2] $y_px
pmos_tie $x_diode [expr {[finger $x_diode 0.5 2 0] - 0.23}] [expr {[finger $x_diode 0.5 2 1] + 0.23}]
pmos_gate $x_diode $y_vbpab_gate
horizontal metal2 $y_vbpab_gate $x_float $x_replica
via2 $x_vbpab $y_vbpab_gate

# NMOS LOOP REFERENCE SOURCE
set x_bias 10.0
pmos_place ln_output_pmos_source $x_bias 10
to_vdd [strip $x_bias 4 2 0]
to_vdd [strip $x_bias 4 2 2]
via_stack $x_bias 57.0
vertical metal3 $x_bias $y_vbnab 57.0 0.2
via2 $x_bias $y_vbnab
foreach f {0 1} {
    pmos_gate [finger $x_bias 4 2 $f] $y_pb
}
horizontal metal2 $y_pb 0 [finger $x_bias 4 2 1]
rect metal2 0 [expr {$y_pb - 0.3}] 1.0 [expr {$y_pb + 0.3}]
pin PB metal2 0 [expr {$y_pb - 0.3}] 1.0 [expr {$y_pb + 0.3}]

# PMOS LOOP REFERENCE SINK
nmos_place ln_output_nmos_sink $x_bias 10
to_vss [strip $x_bias 8 1 0]
set x_sink_drain [strip $x_bias 8 1 1]
via_stack $x_sink_drain 33.0
vertical metal3 $x_sink_drain 33.0 $y_vbpab 0.2
via2 $x_sink_drain $y_vbpab
nmos_gate $x_bias $y_nb
horizontal metal2 $y_nb 0 $x_bias
rect metal2 0 [expr {$y_nb - 0.3}] 1.0 [expr {$y_nb + 0.3}]
pin NB metal2 0 [expr {$y_nb - 0.3}] 1.0 [expr {$y_nb + 0.3}]

# OUTPUT NMOS AND ITS REFERENCE DIODE
# MON in two halves of four fingers (6 um, L = 0.5) with an end dummy
# each, and MND1 between them.

set x_half_left 85.0
set x_mnd1 89.0
set x_half_right 93.0
set half_roles(left) {VSS VSS OUT VSS OUT VSS}
set half_roles(right) {VSS OUT VSS OUT VSS VSS}
set half_dummy(left) 0
set half_dummy(right) 4

foreach side {left right} x [list $x_half_left $x_half_right] {
    nmos_place ln_output_nmos_half $x 6
    for {set s 0} {$s <= 5} {incr s} {
        set xs [strip $x 0.5 5 $s]
        if {[lindex $half_roles($side) $s] eq "VSS"} {
            to_vss $xs
        } else {
            via1 $xs $y_out_nmos
        }
    }
    for {set f 0} {$f < 5} {incr f} {
        set xf [finger $x 0.5 5 $f]
        if {$f == $half_dummy($side)} {
            set xs [strip $x 0.5 5 [expr {$side eq "left" ? 0 : 5}]]
            nmos_tie $xs [expr {min($xs, $xf) - 0.23}] [expr {max($xs, $xf) + 0.23}]
        } else {
            nmos_gate $xf $y_gn
        }
    }
}
horizontal metal2 $y_out_nmos [strip $x_half_left 0.5 5 2] $x_out
horizontal metal2 $y_gn [finger $x_half_left 0.5 5 1] $x_gn
via2 $x_gn $y_gn

nmos_place ln_output_nmos_diode $x_mnd1 8
set x_nx [strip $x_mnd1 0.5 1 0]
to_vss [strip $x_mnd1 0.5 1 1]
nmos_tie $x_nx [expr {$x_nx - 0.115}] [expr {$x_mnd1 + 0.23}]
via1 $x_nx $y_nx
horizontal metal2 $y_nx $x_nx [strip $x_diode 0.5 2 2]

# FLOATING NMOS, REPLICA AND LOOP DIODE
foreach x [list $x_dummy_left $x_dummy_right] {
    nmos_place ln_output_nmos_unit $x 2
    to_vss [strip $x 0.5 1 0]
    to_vss [strip $x 0.5 1 1]
    nmos_tie [strip $x 0.5 1 0] [expr {[strip $x 0.5 1 0] - 0.115}] [expr {$x + 0.23}]
}

foreach {x xl xr} [list $x_float $x_gp $x_gn $x_replica $x_gl $x_gnl] {
    nmos_place ln_output_nmos_unit $x 2
    foreach s {0 1} xv [list $xl $xr] {
        set xs [strip $x 0.5 1 $s]
        via1 $xs $y_hop_nmos
        horizontal metal2 $y_hop_nmos $xs $xv
        via2 $xv $y_hop_nmos
    }
    nmos_gate $x $y_vbnab_gate
}

nmos_place ln_output_nmos_pair $x_diode 2
via1 [strip $x_diode 0.5 2 0] $y_nx
via1 [strip $x_diode 0.5 2 2] $y_nx
nmos_tie $x_diode [expr {[finger $x_diode 0.5 2 0] - 0.23}] [expr {[finger $x_diode 0.5 2 1] + 0.23}]
nmos_gate $x_diode $y_vbnab_gate
horizontal metal2 $y_vbnab_gate $x_float $x_replica
via2 $x_vbnab $y_vbnab_gate

# BIAS LINES
horizontal metal2 $y_vbpab $x_sink_drain $x_vbpab
via2 $x_vbpab $y_vbpab
vertical metal3 $x_vbpab $y_vbpab $y_vbpab_gate 0.2
horizontal metal2 $y_vbnab $x_bias $x_vbnab
via2 $x_vbnab $y_vbnab
vertical metal3 $x_vbnab $y_vbnab_gate $y_vbnab 0.2

# GATE AND REPLICA LINES TO THE SOUTH EDGE
# GL and GNL run east below the NMOS ring, so the south pins keep the
# order GP, GN, XP, XN, GL, GNL.

via2 $x_gp $y_gp
foreach {net x} [list GP $x_gp GN $x_gn] {
    vertical metal3 $x 0 $y_hop_pmos 0.2
    rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
    pin $net metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
}

set x_gl_pin 225.0
set x_gnl_pin 230.0
foreach {net x xpin y} [list GL $x_gl $x_gl_pin 5.0 GNL $x_gnl $x_gnl_pin 6.5] {
    vertical metal3 $x $y $y_hop_pmos 0.2
    via2 $x $y
    horizontal metal2 $y $x $xpin
    via2 $xpin $y
    vertical metal3 $xpin 0 $y 0.2
    rect metal3 [expr {$xpin - 0.3}] 0 [expr {$xpin + 0.3}] 1.0
    pin $net metal3 [expr {$xpin - 0.3}] 0 [expr {$xpin + 0.3}] 1.0
}

# OUTPUT LINE
via2 $x_out $y_out_nmos
via2 $x_out $y_out_pmos
via2 $x_out $y_out_bus
vertical metal3 $x_out $y_out_nmos $y_out_pmos 0.2

set x_caps 152.0
horizontal metal2 $y_out_bus $x_out $x_caps
via2 $x_caps $y_out_bus

# MILLER CAPACITORS
# The bottom plates (metal3) are OUT, where their parasitic to the
# substrate is harmless. The top plates (metal4) are XP and XN, the
# cascode nodes, and leave south to metal3 clear of the plates.

set y_caps 28.0
set caps {XP 172.0 XN 208.0}
vertical metal3 $x_caps $y_caps $y_out_bus 0.2
rect metal3 [expr {$x_caps - 0.2}] [expr {$y_caps - 0.5}] 158.0 [expr {$y_caps + 0.5}]
rect metal3 186.0 [expr {$y_caps - 0.5}] 194.0 [expr {$y_caps + 0.5}]
rect metal3 222.0 [expr {$y_caps - 0.5}] 240.0 [expr {$y_caps + 0.5}]
pin OUT metal3 239.0 [expr {$y_caps - 0.5}] 240.0 [expr {$y_caps + 0.5}]

foreach {net x} $caps {
    place ln_output_miller $x $y_caps
    set xv [expr {$x - 2.0}]
    rect metal4 [expr {$xv - 1.0}] 8.0 [expr {$xv + 1.0}] [expr {$y_caps - 12.0}]
    via3 $xv 8.5
    vertical metal3 $xv 0 8.75 0.3
    pin $net metal3 [expr {$xv - 0.3}] 0 [expr {$xv + 0.3}] 1.0
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_output.gds
quit -noprompt
