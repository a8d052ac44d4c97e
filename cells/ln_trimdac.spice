* LADDER SWITCHES
* A ladder leg ends in the switch sources, one switch gate drop above ground
* wherever the leg is steered, so its lower unit stays saturated.

.subckt ln_trimdac_switch VDD VSS TAP GATE_A GATE_C GATE_DUMP A C
+ switch_w=0.42 switch_l=0.2 ; at L = 0.15 um the switch has too little VSD at ff_hot
Xto_a A GATE_A TAP VDD sky130_fd_pr__pfet_01v8 W={switch_w} L={switch_l} AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; saturated down to A
Xto_c C GATE_C TAP VDD sky130_fd_pr__pfet_01v8 W={switch_w} L={switch_l} AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; mirror of the A switch
Xto_dump VSS GATE_DUMP TAP VDD sky130_fd_pr__pfet_01v8 W={switch_w} L={switch_l} AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; same size keeps TAP fixed
.ends ln_trimdac_switch

* STEERING CELL
* One bit: its cascode, then a switch each to A, C and the dump. Every switch
* holds its source node at the same level, so the bit current does not depend
* on where it goes.

.subckt ln_trimdac_steer VDD VSS SOURCE PCAS GATE_A GATE_C GATE_DUMP A C
+ cascode_w=1 cascode_l=0.15 switch_w=0.42
Xcascode tap PCAS SOURCE VDD sky130_fd_pr__pfet_01v8 W={cascode_w} L={cascode_l} AD={0.29*cascode_w} AS={0.29*cascode_w} PD={2*cascode_w+0.58} PS={2*cascode_w+0.58} ; same current density in every bit
Xto_a A GATE_A tap VDD sky130_fd_pr__pfet_01v8 W={switch_w} L=0.15 AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; gate low is on, saturated down to A
Xto_c C GATE_C tap VDD sky130_fd_pr__pfet_01v8 W={switch_w} L=0.15 AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; mirror of the A switch
Xto_dump VSS GATE_DUMP tap VDD sky130_fd_pr__pfet_01v8 W={switch_w} L=0.15 AD={0.29*switch_w} AS={0.29*switch_w} PD={2*switch_w+0.58} PS={2*switch_w+0.58} ; same size keeps tap fixed
.ends ln_trimdac_steer

* BIT DECODE
* GATE_A is low for a set bit of a positive code, GATE_C for a negative one,
* and GATE_DUMP is low for a clear bit.

.subckt ln_trimdac_decode VDD VSS MAG SIGN_N SIGN_B GATE_A GATE_C GATE_DUMP
Xinv_p mag_n MAG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; long L for low leakage
Xinv_n mag_n MAG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; long L for low leakage
Xbuf_p GATE_DUMP mag_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; drives one switch gate
Xbuf_n GATE_DUMP mag_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; drives one switch gate
Xnand_a_p1 GATE_A GATE_DUMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_a_p2 GATE_A SIGN_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_a_n1 GATE_A GATE_DUMP stack_a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_a_n2 stack_a SIGN_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_c_p1 GATE_C GATE_DUMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_c_p2 GATE_C SIGN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_c_n1 GATE_C GATE_DUMP stack_c VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
Xnand_c_n2 stack_c SIGN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; minimum width, static load
.ends ln_trimdac_decode

.subckt ln_trimdac VDD VSS NREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C

* MIRROR FROM IREF
* One reference unit out of the 16 in the bias stack gives 312.5 nA. The unit is
* two devices in series because the models stop at L = 20 um.
Xmirror_upper mirror_source NREF mirror_stack VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 80 um2 unit, 0.3 % sigma
Xmirror_lower mirror_stack NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 80 um2 unit, 0.3 % sigma
Xmirror_cascode pgate NCAS mirror_source VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; same cascode unit as the reference

* PMOS DIODE
* Eight segments carry the 312.5 nA, so each segment carries 16 LSB. A
* segment is eight W = 4 um units: single devices of W = 8 um and wider have
* several times the output conductance in the kit's model and drifted by
* 0.5 % over supply and temperature.
* Units that share all four terminals are one instance, m sets their number
* and the kit's mult scales their mismatch to the summed area.
Xdiode diode_drain pgate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=64 m=64 ; 64 units of 40 um2, 2 LSB each
Xdiode_cascode pgate PCAS diode_drain VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58 ; twice the bit 6 cascode

* CASCODE BIAS
* The long bias diode has a higher threshold than the short cascodes, so the
* units keep 0.35 to 0.7 V across them at every corner. More would push the
* diode cascode into triode when hot.
Xbias_tap_upper pcas NREF bias_stack VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 AD=0.15 AS=0.15 PD=1.58 PS=1.58 ; about 70 nA, narrow and long
Xbias_tap_lower bias_stack NREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 AD=0.15 AS=0.15 PD=1.58 PS=1.58 ; stacked like the mirror unit
Xbias_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; threshold set by length

* SEGMENT SOURCES
Xsource6 source6 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=32 m=32 ; four segments
Xsource5 source5 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=16 m=16 ; two segments
Xsource4 source4 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=8 m=8 ; one segment
Xladder_source ladder_source pgate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=10 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=8 m=8 ; one segment for the ladder

* SEGMENT STEERING
Xsteer6 VDD VSS source6 pcas gate_a6 gate_c6 gate_dump6 A C ln_trimdac_steer cascode_w=8 switch_w=4
Xsteer5 VDD VSS source5 pcas gate_a5 gate_c5 gate_dump5 A C ln_trimdac_steer cascode_w=4 switch_w=2
Xsteer4 VDD VSS source4 pcas gate_a4 gate_c4 gate_dump4 A C ln_trimdac_steer cascode_w=2 switch_w=1
Xladder_cascode ladder3 pcas ladder_source VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; the bit 4 cascode, same VDS on every segment

* LADDER
* One segment divided into 8, 4, 2 and 1 LSB by a series and shunt ladder of
* identical units, gates at VSS and bulks at VDD. The kit's model divides
* unevenly in weak inversion, so the units are narrow (W/L 1/20) to keep the
* 16 LSB near moderate inversion. The ladder cascode runs out of VSD at
* ss_cold; the segment then sees the ladder top, which sits within 25 mV of
* the other segments' drains at that corner.
Xleg3_upper leg3 VSS ladder3 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; ladder unit, 20 um2
Xleg3_lower tap3 VSS leg3 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xseries3 ladder2 VSS ladder3 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg2_upper leg2 VSS ladder2 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg2_lower tap2 VSS leg2 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xseries2 ladder1 VSS ladder2 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg1_upper leg1 VSS ladder1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg1_lower tap1 VSS leg1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xseries1 ladder0 VSS ladder1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg0_upper leg0 VSS ladder0 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xleg0_lower tap0 VSS leg0 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xend_upper end VSS ladder0 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; termination, always dumped
Xend_lower end_tap VSS end VDD sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xend_dump VSS VSS end_tap VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 ; holds end_tap like a switch

* LADDER STEERING
Xswitch3 VDD VSS tap3 gate_a3 gate_c3 gate_dump3 A C ln_trimdac_switch
Xswitch2 VDD VSS tap2 gate_a2 gate_c2 gate_dump2 A C ln_trimdac_switch
Xswitch1 VDD VSS tap1 gate_a1 gate_c1 gate_dump1 A C ln_trimdac_switch
Xswitch0 VDD VSS tap0 gate_a0 gate_c0 gate_dump0 A C ln_trimdac_switch

* SIGN BUFFER
Xsign_inv_p sign_n SIGN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; long L for low leakage
Xsign_inv_n sign_n SIGN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; long L for low leakage
Xsign_buf_p sign_b sign_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; seven gate loads only
Xsign_buf_n sign_b sign_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; seven gate loads only

* BIT DECODE
Xdecode6 VDD VSS MAG6 sign_n sign_b gate_a6 gate_c6 gate_dump6 ln_trimdac_decode
Xdecode5 VDD VSS MAG5 sign_n sign_b gate_a5 gate_c5 gate_dump5 ln_trimdac_decode
Xdecode4 VDD VSS MAG4 sign_n sign_b gate_a4 gate_c4 gate_dump4 ln_trimdac_decode
Xdecode3 VDD VSS MAG3 sign_n sign_b gate_a3 gate_c3 gate_dump3 ln_trimdac_decode
Xdecode2 VDD VSS MAG2 sign_n sign_b gate_a2 gate_c2 gate_dump2 ln_trimdac_decode
Xdecode1 VDD VSS MAG1 sign_n sign_b gate_a1 gate_c1 gate_dump1 ln_trimdac_decode
Xdecode0 VDD VSS MAG0 sign_n sign_b gate_a0 gate_c0 gate_dump0 ln_trimdac_decode

.ends ln_trimdac
