# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_core.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the centre of the resistor row.

# DEVICES
# One unit cell for each device kind, drawn by the kit's generators.

device ln_core_pair_unit sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 1 guard 0 topc 0}
device ln_core_switch sky130_fd_pr__nfet_01v8 {w 1.5 l 0.15 nf 1 guard 0 topc 0}

# Twenty-three 9 kOhm units in one row inside a VSS tap ring
device ln_core_resistors sky130_fd_pr__res_high_po_5p73 {l 157.6 nx 23 guard 1 viagt 100 viagb 100}

load ln_core -silent
snap internal

# RESISTOR ROW
# Slot k sits at x = 6.21 k. R2 takes the centre, R1's centroid is on it,
# and Rb's is 0.6 um off, because 19 units cannot straddle an occupied
# centre on a uniform pitch. Slot 1 is a spare dummy.

set pitch 6.21
set row {D Rb R1 Rb R1 Rb R1 Rb R1 Rb R1 R2 D Rb R1 Rb R1 Rb R1 Rb Rb R1 D}
place ln_core_resistors 0 0

set top_nets {A C}
set top_tracks {83.0 84.2}
set bottom_y {INP -83.0 INN -84.2}
foreach {net y} $bottom_y {
    rect metal3 -62.5 [expr {$y - 0.3}] 62.5 [expr {$y + 0.3}]
}

# A and C trade tracks beside the axis, so each has half its length next to
# the resistor ring; C steps down through R2's stub
rect metal3 -62.5 82.7 1.3 83.3
rect metal3 1.0 82.7 1.3 84.5
rect metal3 1.0 83.9 62.5 84.5
rect metal3 -62.5 83.9 0.4 84.5
rect metal3 1.64 82.7 62.5 83.3
rect metal2 0 82.81 1.9 83.19
via2 1.9 83.0

for {set slot -11} {$slot <= 11} {incr slot} {
    set x [expr {$slot * $pitch}]
    set kind [lindex $row [expr {$slot + 11}]]
    switch $kind {
        D  { set top VSS; set bottom VSS }
        Rb { set top A;   set bottom INP }
        R1 { set top C;   set bottom INN }
        R2 { set top C;   set bottom OUT }
    }

    if {$kind eq "D"} {
        rect metal1 [expr {$x - 1.0}] 80.7 [expr {$x + 1.0}] 81.5
        rect metal1 [expr {$x - 1.0}] -81.5 [expr {$x + 1.0}] -80.7
        continue
    }

    # every top stub crosses both A and C so the two see the same wiring
    via1 $x 79.8
    rect metal2 [expr {$x - 0.19}] 79.6 [expr {$x + 0.19}] 84.45
    via2 $x [track $top $x $top_nets $top_tracks 0.7]

    via1 $x -79.8
    if {$bottom eq "OUT"} {
        rect metal2 [expr {$x - 0.19}] -86.2 [expr {$x + 0.19}] -79.6
        rect metal2 [expr {$x - 0.4}] -86.2 [expr {$x + 0.4}] -85.4
        pin OUT metal2 [expr {$x - 0.4}] -86.2 [expr {$x + 0.4}] -85.4
    } else {
        rect metal2 [expr {$x - 0.19}] -84.45 [expr {$x + 0.19}] -79.6
        via2 $x [dict get $bottom_y $bottom]
    }
}

foreach {net y} [concat A [lindex $top_tracks 0] C [lindex $top_tracks 1] $bottom_y] {
    pin $net metal3 -62.5 [expr {$y - 0.3}] -61.5 [expr {$y + 0.3}]
}
pin VSS metal1 -10.0 -81.56 10.0 -81.33

# INPUT CHOPPER
# S1 and S2 (PH1) and S3 and S4 (PH2) mirror about x = 0 with A and C,
# G1 and G2 swapped. Sources face out, drains in, gates down.

set ysw 89.5
set switches {
    S1 -5.02 A G1 PH1
    S3 -2.62 A G2 PH2
    S4  2.62 C G1 PH2
    S2  5.02 C G2 PH1
}
set gate_nets {G1 G2}
set gate_tracks {-6.3 -7.3}
set phase_y {PH1 -3.0 PH2 -2.0}
set yp 102.5

ring 0 [expr {$ysw - 1.0}] 14.0 6.0 {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1 viagb 100}

# clock lines
rect metal1 -5.22 [expr {$ysw - 3.15}] 5.22 [expr {$ysw - 2.85}]
rect metal1 -2.82 [expr {$ysw - 2.15}] 2.82 [expr {$ysw - 1.85}]
pin PH1 metal1 -0.5 [expr {$ysw - 3.15}] 0.5 [expr {$ysw - 2.85}]
pin PH2 metal1 -0.5 [expr {$ysw - 2.15}] 0.5 [expr {$ysw - 1.85}]

foreach {name xc source drain phase} $switches {
    place ln_core_switch $xc $ysw
    set out [expr {$xc < 0 ? -1 : 1}]
    set xs [expr {$xc + 0.22 * $out}]
    set xd [expr {$xc - 0.22 * $out}]

    # source up, then down to both A and C in metal2
    set xv [expr {$xs + 0.12 * $out}]
    rect metal1 [expr {$xs - 0.115}] [expr {$ysw + 0.9}] [expr {$xs + 0.115}] [expr {$ysw + 1.3}]
    via1 $xv [expr {$ysw + 1.4}]
    rect metal2 [expr {$xv - 0.19}] 82.75 [expr {$xv + 0.19}] [expr {$ysw + 1.59}]
    via2 $xv [track $source $xv $top_nets $top_tracks 0.7]

    # drain up to both gate lines
    rect metal1 [expr {$xd - 0.115}] [expr {$ysw + 0.9}] [expr {$xd + 0.115}] [expr {$yp - 6.0}]
    via1 $xd [expr {$yp + [track $drain $xd $gate_nets $gate_tracks 0]}]

    # gate down to its clock line
    rect metal1 [expr {$xc - 0.115}] [expr {$ysw + [dict get $phase_y $phase]}] [expr {$xc + 0.115}] [expr {$ysw - 0.8}]
}

# VSS straps between the two tap rings
rect metal1 -6.75 81.4 -6.25 85.6
rect metal1 6.25 81.4 6.75 85.6

# INPUT PAIR
# Single-finger units in ABBA order, A = M1 (G1, D1), B = M2 (G2, D2),
# with a dummy at each end. Every drain is on the right, so each drain
# stub lies between two TAIL stubs. Sources and the n-well ring are TAIL.

ring 0 [expr {$yp - 0.15}] 55.0 16.7 {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagt 100}
rect nwell -27.9 [expr {$yp - 8.9}] 27.9 [expr {$yp + 8.6}]

set drain_nets {D1 D2}
set drain_tracks {6.0 7.0}

# D1 and D2 trade tracks on the axis, D2 stepping over in metal3
rect metal2 -23.5 [expr {$yp + 5.75}] 0.15 [expr {$yp + 6.25}]
rect metal2 -0.15 [expr {$yp + 5.75}] 0.15 [expr {$yp + 7.25}]
rect metal2 -0.15 [expr {$yp + 6.75}] 23.5 [expr {$yp + 7.25}]
rect metal2 -23.5 [expr {$yp + 6.75}] -0.365 [expr {$yp + 7.25}]
rect metal2 0.365 [expr {$yp + 5.75}] 23.5 [expr {$yp + 6.25}]
via2 -1.2 [expr {$yp + 7.0}]
via2 1.2 [expr {$yp + 6.0}]
rect metal3 -1.35 [expr {$yp + 5.85}] -1.05 [expr {$yp + 7.0}]
rect metal3 -1.35 [expr {$yp + 5.85}] 1.2 [expr {$yp + 6.15}]

# G1 and G2 trade tracks on the axis, G2 stepping over in metal1
rect metal2 -23.5 [expr {$yp - 6.55}] 0.15 [expr {$yp - 6.05}]
rect metal2 -0.15 [expr {$yp - 7.55}] 0.15 [expr {$yp - 6.05}]
rect metal2 -0.15 [expr {$yp - 7.55}] 23.5 [expr {$yp - 7.05}]
rect metal2 -23.5 [expr {$yp - 7.55}] -0.41 [expr {$yp - 7.05}]
rect metal2 0.41 [expr {$yp - 6.55}] 23.5 [expr {$yp - 6.05}]
via1 -0.6 [expr {$yp - 7.3}]
via1 0.6 [expr {$yp - 6.3}]
rect metal1 -0.715 [expr {$yp - 7.3}] -0.485 [expr {$yp - 6.3}]
rect metal1 -0.715 [expr {$yp - 6.415}] 0.715 [expr {$yp - 6.185}]
pin D1 metal2 -23.5 [expr {$yp + 5.75}] -22.5 [expr {$yp + 6.25}]
pin D2 metal2 -23.5 [expr {$yp + 6.75}] -22.5 [expr {$yp + 7.25}]
pin TAIL metal1 -10.0 [expr {$yp + 8.085}] 10.0 [expr {$yp + 8.315}]

set order {A B B A}
for {set i 0} {$i < 22} {incr i} {
    set x [expr {($i - 10.5) * 2.4}]
    place ln_core_pair_unit $x $yp

    if {$i == 0 || $i == 21} {
        rect metal1 [expr {$x - 0.76}] [expr {$yp - 5.255}] [expr {$x + 0.76}] [expr {$yp - 4.7}]
        foreach side {-0.645 0.645} {
            rect metal1 [expr {$x + $side - 0.115}] [expr {$yp + 5.1}] [expr {$x + $side + 0.115}] [expr {$yp + 8.25}]
        }
        continue
    }

    set k [expr {$i - 1}]
    if {[lindex $order [expr {$k % 4}]] eq "A"} {
        set gate G1; set drain D1
    } else {
        set gate G2; set drain D2
    }
    set xd [expr {$x + 0.645}]
    set xs [expr {$x - 0.645}]

    rect metal1 [expr {$xs - 0.115}] [expr {$yp + 5.1}] [expr {$xs + 0.115}] [expr {$yp + 8.25}]
    rect metal1 [expr {$xd - 0.115}] [expr {$yp + 5.1}] [expr {$xd + 0.115}] [expr {$yp + 7.3}]
    via1 $xd [expr {$yp + [track $drain $xd $drain_nets $drain_tracks 0]}]

    rect metal1 [expr {$x - 0.15}] [expr {$yp - 7.55}] [expr {$x + 0.15}] [expr {$yp - 5.1}]
    via1 $x [expr {$yp + [track $gate $x $gate_nets $gate_tracks 0]}]
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_core.gds
quit -noprompt
