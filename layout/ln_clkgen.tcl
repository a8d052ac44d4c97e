# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ln_clkgen.tcl

source [file join [file dirname [info script]] procs.tcl]

# Coordinates in um, origin at the lower left corner of the outline.

set axis 90.0
set width 160.0
set height 98.0

# DEVICES

set kinds {
    n042   {sky130_fd_pr__nfet_01v8 0.42 0.15}
    n084   {sky130_fd_pr__nfet_01v8 0.84 0.15}
    n100   {sky130_fd_pr__nfet_01v8 1 0.15}
    n042l3 {sky130_fd_pr__nfet_01v8 0.42 3}
    p084   {sky130_fd_pr__pfet_01v8 0.84 0.18}
    p168   {sky130_fd_pr__pfet_01v8 1.68 0.18}
    p200   {sky130_fd_pr__pfet_01v8 2 0.18}
    p084l3 {sky130_fd_pr__pfet_01v8 0.84 3}
}

# Gate contacts face away from the channel: down in the nfet row, up in the pfet row
foreach {kind spec} $kinds {
    lassign $spec type w l
    if {[string index $kind 0] eq "n"} {
        device ln_clkgen_$kind $type [list w $w l $l nf 1 guard 0 topc 0]
    } else {
        device ln_clkgen_$kind $type [list w $w l $l nf 1 guard 0 botc 0]
    }
    # box values are in internal units of 0.005 um
    select top cell
    set half_height($kind) [expr {[lindex [box values] 3] / 200.0}]
    set terminal($kind) [expr {$l / 2.0 + 0.145}]
}

# Four units of 25 um in series make each delay resistor
device ln_clkgen_resistor sky130_fd_pr__res_high_po_0p35 {l 25 nx 4 guard 1}
device ln_clkgen_capacitor sky130_fd_pr__cap_mim_m3_1 {w 9 l 9}

load ln_clkgen -silent
snap internal

proc place_flipped {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell h child 0 0
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# metal1 stub end on a metal2 track
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    square via1 $x $y 0.13
}

proc vstub {x y1 y2} {
    rect metal1 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# Net of the mirror image: PH1 and PD1 trade with PH2 and PD2, ckn with ckp
proc mirror_net {net} {
    switch $net {
        ckn {return ckp}
        ckp {return ckn}
        VDD - VSS - CLK {return $net}
    }
    return [string map {1 2 2 1} $net]
}

# WEST HALF
# PH1 and PD2 logic west of x = 90, PH2 and PD1 east of it as the mirror
# image with mirror_net applied. The input buffer's second inverter takes
# the mirror column of the first.
# From the axis outward: name, kind, outer terminal, gate, inner terminal.

set west {
    min1n  n084   ckn      CLK      VSS
    min1p  p168   ckn      CLK      VDD
    pd2dn  n084   PD2      pd2_b    VSS
    pd2dp  p168   PD2      pd2_b    VDD
    pd2en  n084   PD2_N    pd2_t    VSS
    pd2ep  p168   PD2_N    pd2_t    VDD
    pd2tn  n084   pd2_t    pd2_b    VSS
    pd2tp  p168   pd2_t    pd2_b    VDD
    pd2bn  n084   pd2_b    pd2_x    VSS
    pd2bp  p168   pd2_b    pd2_x    VDD
    pd2nc  n042   pd2_x    ph1_late VSS
    pd2pc  p168   pd2_m    ph1_late VDD
    pd2na  n084   pd2_s    ckp      VSS
    pd2pa  p168   pd2_x    ckp      pd2_m
    pd2nb  n084   pd2_x    pd1_hold pd2_s
    pd2pb  p168   pd2_x    pd1_hold pd2_m
    hd1n   n042l3 pd1_hold PD1_N    VSS
    hd1p   p084l3 pd1_hold PD1_N    VDD
    pd2rn  n042   pd2_late pd2_rc   VSS
    pd2rp  p084   pd2_late pd2_rc   VDD
    pd2drn n042   pd2_drv  PD2      VSS
    pd2drp p084   pd2_drv  PD2      VDD
    ph1dn  n100   PH1      ph1_b    VSS
    ph1dp  p200   PH1      ph1_b    VDD
    ph1in  n042   ph1_b    ph1_x    VSS
    ph1ip  p084   ph1_b    ph1_x    VDD
    ph1na  n042   ph1_x    ckn      VSS
    ph1nb  n042   ph1_x    pd2_late VSS
    ph1pa  p084   ph1_m    ckn      VDD
    ph1pb  p084   ph1_x    pd2_late ph1_m
    ph1rn  n042   ph1_late ph1_rc   VSS
    ph1rp  p084   ph1_late ph1_rc   VDD
    ph1drn n042   ph1_drv  PH1      VSS
    ph1drp p084   ph1_drv  PH1      VDD
}

set buffer_east {
    min2n  n042   ckp      ckn      VSS
    min2p  p084   ckp      ckn      VDD
}

# TRACKS
# metal2 tracks top down from y = 71.9 at a 0.6 um pitch, each shared by
# nets whose spans leave at least 1 um between them. A net of one half
# shares its track with its mirror image, so every name below but the
# crossing nets stands for two. PH1 and PH2 keep the core's heights.

set crossing {PD1 PD1_N PD2 PD2_N ckn ckp CLK}
set tracks {
    {PD1 ph1_x ph1_drv}
    {PD1_N ph1_b ph1_rc pd2_drv}
    {PD2 ph1_m}
    {PD2_N}
    {ckn}
    {ckp}
    {CLK ph1_late pd2_b}
    {pd2_late pd1_hold pd2_t}
    {pd2_x pd2_rc}
    {pd2_m}
    {pd2_s}
}
set index 0
foreach row $tracks {
    foreach net $row {
        set track_y($net) [expr {71.9 - 0.6 * $index}]
        if {$net ni $crossing} { set track_y([mirror_net $net]) $track_y($net) }
    }
    incr index
}
set track_y(PH1) 72.7
set track_y(PH2) 73.7
set track_y(VDD) 74.8
set track_y(VSS) [expr {71.9 - 0.6 * $index}]

# ROWS
# nfets below the channel, pfets above it, one column a transistor. Every
# terminal drops on metal1 to its net's track.

set n_top [expr {$track_y(VSS) - 1.9}]
set p_bottom 76.4

# Column centres from the axis outward, each column clear of the next by
# 0.9 um between terminal lines
set offset 0
set previous 0
foreach {name kind outer gate inner} $west {
    if {$offset == 0} {
        set offset [expr {$terminal($kind) + 0.45}]
    } else {
        set offset [expr {$offset + $previous + $terminal($kind) + 0.9}]
    }
    set previous $terminal($kind)
    set column($name) $offset
}

set devices {}
foreach {name kind outer gate inner} $west {
    lappend devices $name $kind -1 [expr {$axis - $column($name)}] $outer $gate $inner
    if {[string match min1* $name]} { continue }
    lappend devices [mirror_net $name] $kind 1 [expr {$axis + $column($name)}] \
        [mirror_net $outer] [mirror_net $gate] [mirror_net $inner]
}
foreach {name kind outer gate inner} $buffer_east {
    set partner [string map {min2 min1} $name]
    lappend devices $name $kind 1 [expr {$axis + $column($partner)}] $outer $gate $inner
}

# Every point where a net meets its track, for the track's extent
proc touch {net x} {
    global reach
    lappend reach($net) $x
}

foreach {name kind side x outer gate inner} $devices {
    set half $half_height($kind)
    set sd $terminal($kind)
    set x_outer [expr {$x + $side * $sd}]
    set x_inner [expr {$x - $side * $sd}]
    set x_gate [expr {$x + $side * ($sd + 0.44)}]

    if {[string index $kind 0] eq "n"} {
        set y [expr {$n_top - $half}]
        set pad [expr {$y - $half}]
        set jog [list [expr {$pad - 0.15}] [expr {$pad + 0.2}]]
    } else {
        set y [expr {$p_bottom + $half}]
        set pad [expr {$y + $half}]
        set jog [list [expr {$pad - 0.2}] [expr {$pad + 0.15}]]
    }
    place ln_clkgen_$kind $x $y

    foreach {xt net} [list $x_outer $outer $x_inner $inner] {
        vstub $xt $y $track_y($net)
        drop $xt $track_y($net)
        touch $net $xt
    }

    # gate: out past its contact, around the outer terminal, back to the channel
    rect metal1 [expr {min($x_gate, $x) - 0.07}] [lindex $jog 0] [expr {max($x_gate, $x) + 0.07}] [lindex $jog 1]
    set far [expr {[string index $kind 0] eq "n" ? [lindex $jog 0] : [lindex $jog 1]}]
    vstub $x_gate $far $track_y($gate)
    drop $x_gate $track_y($gate)
    touch $gate $x_gate
}

# Column span of the rows, for the tap rings and supply drops
set x_reach 0
foreach {name kind side x outer gate inner} $devices {
    set x_reach [expr {max($x_reach, abs($x - $axis) + $terminal($kind) + 0.51)}]
}
set ring_half [expr {$x_reach + 1.2}]

# TAP RINGS
# Stubs cross the channel side of each ring on local interconnect only.

set n_ring_bottom [expr {$n_top - 2.3}]
set n_ring_top [expr {$n_top + 0.8}]
ring $axis [expr {($n_ring_bottom + $n_ring_top) / 2}] [expr {2 * $ring_half}] [expr {$n_ring_top - $n_ring_bottom}] \
    {plus_diff_type psd plus_contact_type psc sub_type pwell full_metal 1 viagb 100}

set p_ring_bottom 75.6
set p_ring_top 79.9
ring $axis [expr {($p_ring_bottom + $p_ring_top) / 2}] [expr {2 * $ring_half}] [expr {$p_ring_top - $p_ring_bottom}] \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 viagt 100}
rect nwell [expr {$axis - $ring_half - 0.6}] [expr {$p_ring_bottom - 0.6}] [expr {$axis + $ring_half + 0.6}] [expr {$p_ring_top + 0.6}]

# DELAY PASSIVES
# Each capacitor sits under its resistor, above the VSS strap, with the
# resistor's units joined bottom, top, bottom so both ends face the channel.
# x0 is the column of the cell's driving nfet, so every cell meets its four
# transistors alike. East cells are mirror images.

set resistor_y 28.6
set unit_x {-1.245 -0.415 0.415 1.245}
set head 13.5
set capacitor_y 7.9

proc delay_cell {prefix x0 side} {
    global resistor_y unit_x head capacitor_y track_y
    set ux {}
    foreach u $unit_x { lappend ux [expr {$x0 + $side * $u}] }
    place ln_clkgen_resistor $x0 $resistor_y

    # series joins
    set top [expr {$resistor_y + $head}]
    set bottom [expr {$resistor_y - $head}]
    foreach {a b y} [list 0 1 $bottom 1 2 $top 2 3 $bottom] {
        set xa [lindex $ux $a]
        set xb [lindex $ux $b]
        rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 0.5}] [expr {max($xa, $xb) + 0.125}] [expr {$y + 0.5}]
    }

    # drv end straight up on metal3
    set x_drv [lindex $ux 0]
    via1 $x_drv $top
    via2 $x_drv $top
    rect metal3 [expr {$x_drv - 0.15}] $top [expr {$x_drv + 0.15}] $track_y(${prefix}_drv)
    via2 $x_drv $track_y(${prefix}_drv)
    touch ${prefix}_drv $x_drv

    # rc end over to its line, which the top plate joins on metal4
    set x_rc [expr {$x0 + $side * 3.5}]
    set x_end [lindex $ux 3]
    via1 $x_end $top
    rect metal2 [expr {min($x_end, $x_rc) - 0.19}] [expr {$top - 0.19}] [expr {max($x_end, $x_rc) + 0.19}] [expr {$top + 0.19}]
    via2 $x_rc $top
    via3 $x_rc [expr {$top + 1.2}]
    rect metal3 [expr {$x_rc - 0.15}] $top [expr {$x_rc + 0.15}] $track_y(${prefix}_rc)
    via2 $x_rc $track_y(${prefix}_rc)
    touch ${prefix}_rc $x_rc

    set x_cap [expr {$x0 + $side * 1.0}]
    if {$side > 0} {
        place ln_clkgen_capacitor $x_cap $capacitor_y
    } else {
        place_flipped ln_clkgen_capacitor $x_cap $capacitor_y
    }
    rect metal4 [expr {$x_rc - 0.25}] [expr {$capacitor_y + 3.8}] [expr {$x_rc + 0.25}] [expr {$top + 1.45}]

    # bottom plate down to the VSS strap
    rect metal3 [expr {$x_cap - 1.5}] 0.4 [expr {$x_cap + 1.5}] [expr {$capacitor_y - 4.6}]
    foreach dx {-1.0 0 1.0} { via2 [expr {$x_cap + $dx}] 1.25 }
}

foreach prefix {ph1 pd2} {
    set x0 [expr {$axis - $column(${prefix}drn)}]
    delay_cell $prefix $x0 1
    delay_cell [mirror_net $prefix] [expr {2 * $axis - $x0}] -1
}

# SUPPLY STRAPS

rect metal1 0 0 $width 2.5
rect metal2 0 0 $width 2.5
rect metal1 0 [expr {$height - 2.5}] $width $height
rect metal2 0 [expr {$height - 2.5}] $width $height
for {set x 1.0} {$x < $width} {set x [expr {$x + 2.0}]} {
    via1 $x 1.25
    via1 $x [expr {$height - 1.25}]
}
pin VSS metal1 0 0 $width 2.5
pin VDD metal1 0 [expr {$height - 2.5}] $width $height

# Both ends: VSS track and nfet ring down to the south strap, VDD track and
# pfet ring up to the north strap
foreach side {-1 1} {
    set x_vss [expr {$axis + $side * ($ring_half + 1.5)}]
    set x_vdd [expr {$axis + $side * ($ring_half + 3.0)}]
    rect metal1 [expr {$x_vss - 0.5}] 1.0 [expr {$x_vss + 0.5}] $track_y(VSS)
    drop $x_vss $track_y(VSS)
    touch VSS $x_vss
    set x_ring [expr {$axis + $side * ($ring_half - 1.0)}]
    rect metal1 [expr {min($x_vss, $x_ring)}] [expr {$n_ring_bottom - 0.15}] \
        [expr {max($x_vss, $x_ring)}] [expr {$n_ring_bottom + 0.15}]

    rect metal1 [expr {$x_vdd - 0.5}] $track_y(VDD) [expr {$x_vdd + 0.5}] [expr {$height - 1.0}]
    drop $x_vdd $track_y(VDD)
    touch VDD $x_vdd
    rect metal1 [expr {min($x_vdd, $x_ring)}] [expr {$p_ring_top - 0.15}] \
        [expr {max($x_vdd, $x_ring)}] [expr {$p_ring_top + 0.15}]
}

# PINS
# PD lines rise on metal3 to the north edge, CLK drops to the south edge.
# Each PD track spans the whole pin group so the four lines match.

set pd_pins {PD1 87.0 PD1_N 89.0 PD2 91.0 PD2_N 93.0}
foreach {net x} $pd_pins {
    via2 $x $track_y($net)
    rect metal3 [expr {$x - 0.25}] $track_y($net) [expr {$x + 0.25}] $height
    pin $net metal3 [expr {$x - 0.25}] [expr {$height - 1.0}] [expr {$x + 0.25}] $height
    touch $net 87.0
    touch $net 93.0
}

via2 $axis $track_y(CLK)
rect metal3 [expr {$axis - 0.25}] 0 [expr {$axis + 0.25}] $track_y(CLK)
pin CLK metal3 [expr {$axis - 0.25}] 0 [expr {$axis + 0.25}] 1.0
touch CLK $axis

# PH1 and PH2 run to the west edge, PH1 as far east as PH2 so both carry
# the same wire
set ph_east [lindex [lsort -real $reach(PH2)] end]
touch PH1 $ph_east
foreach net {PH1 PH2} { touch $net 0 }

# TRACK METAL

foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    set y $track_y($net)
    set half 0.15
    if {$net in {PH1 PH2}} {
        set half 0.25
        set x1 0
    }
    if {$net in {VDD VSS}} { set half 0.2 }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
foreach net {PH1 PH2} {
    pin $net metal2 0 [expr {$track_y($net) - 0.25}] 1.0 [expr {$track_y($net) + 0.25}]
}

# OUTPUT
snap lambda
select top cell
gds write build/gds/ln_clkgen.gds
quit -noprompt
