* UNIT SOURCE GROUPS
* Each bit is built from repeated 2.44 nA unit sources, so every bit ratio comes
* from parallel copies of one device. A series MOS ladder does not divide by two
* in the kit's pfet_01v8 model below moderate inversion, so none is used here.

.subckt ln_trimdac_src2 D G VDD
Xunit1 D G VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 20 um2 unit, 2.4 % sigma
Xunit2 D G VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 20 um2 unit, 2.4 % sigma
.ends ln_trimdac_src2

.subckt ln_trimdac_src4 D G VDD
Xhalf1 D G VDD ln_trimdac_src2
Xhalf2 D G VDD ln_trimdac_src2
.ends ln_trimdac_src4

.subckt ln_trimdac_src8 D G VDD
Xhalf1 D G VDD ln_trimdac_src4
Xhalf2 D G VDD ln_trimdac_src4
.ends ln_trimdac_src8

.subckt ln_trimdac_src16 D G VDD
Xhalf1 D G VDD ln_trimdac_src8
Xhalf2 D G VDD ln_trimdac_src8
.ends ln_trimdac_src16

.subckt ln_trimdac_src32 D G VDD
Xhalf1 D G VDD ln_trimdac_src16
Xhalf2 D G VDD ln_trimdac_src16
.ends ln_trimdac_src32

.subckt ln_trimdac_src64 D G VDD
Xhalf1 D G VDD ln_trimdac_src32
Xhalf2 D G VDD ln_trimdac_src32
.ends ln_trimdac_src64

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
Cwire_tap tap VSS 2f ; wire estimate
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
Cwire_mag_n mag_n VSS 1f ; wire estimate
Cwire_dump GATE_DUMP VSS 2f ; wire estimate
Cwire_a GATE_A VSS 1f ; wire estimate
Cwire_c GATE_C VSS 1f ; wire estimate
.ends ln_trimdac_decode

.subckt ln_trimdac VDD VSS NREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C

* MIRROR FROM IREF
* One reference unit out of the 16 in the bias stack gives 312.5 nA. The unit is
* two devices in series because the models stop at L = 20 um.
Xmirror_upper mirror_source NREF mirror_stack VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 80 um2 unit, 0.3 % sigma
Xmirror_lower mirror_stack NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 80 um2 unit, 0.3 % sigma
Xmirror_cascode pgate NCAS mirror_source VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; same cascode unit as the reference

* PMOS DIODE
* 128 units carry the 312.5 nA, so one unit of the array carries 2.44 nA.
* The diode cascode holds the diode units near the drain voltage of the array.
Xdiode1 diode_drain pgate VDD ln_trimdac_src64
Xdiode2 diode_drain pgate VDD ln_trimdac_src64
Xdiode_cascode pgate PCAS diode_drain VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58 ; twice the bit 6 cascode

* CASCODE BIAS
* The long bias diode has a higher threshold than the short cascodes, so the
* units keep 0.35 to 0.7 V across them at every corner. More would push the
* diode cascode into triode when hot.
Xbias_tap_upper pcas NREF bias_stack VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 AD=0.15 AS=0.15 PD=1.58 PS=1.58 ; about 70 nA, narrow and long
Xbias_tap_lower bias_stack NREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 AD=0.15 AS=0.15 PD=1.58 PS=1.58 ; stacked like the mirror unit
Xbias_diode pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; threshold set by length

* UNIT SOURCES
Xsource6 source6 pgate VDD ln_trimdac_src64
Xsource5 source5 pgate VDD ln_trimdac_src32
Xsource4 source4 pgate VDD ln_trimdac_src16
Xsource3 source3 pgate VDD ln_trimdac_src8
Xsource2 source2 pgate VDD ln_trimdac_src4
Xsource1 source1 pgate VDD ln_trimdac_src2
Xsource0 source0 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=10 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; one unit, 2.44 nA

* STEERING
Xsteer6 VDD VSS source6 pcas gate_a6 gate_c6 gate_dump6 A C ln_trimdac_steer cascode_w=8 switch_w=4
Xsteer5 VDD VSS source5 pcas gate_a5 gate_c5 gate_dump5 A C ln_trimdac_steer cascode_w=4 switch_w=2
Xsteer4 VDD VSS source4 pcas gate_a4 gate_c4 gate_dump4 A C ln_trimdac_steer cascode_w=2 switch_w=1
Xsteer3 VDD VSS source3 pcas gate_a3 gate_c3 gate_dump3 A C ln_trimdac_steer cascode_w=1 switch_w=0.42
Xsteer2 VDD VSS source2 pcas gate_a2 gate_c2 gate_dump2 A C ln_trimdac_steer cascode_w=0.5 switch_w=0.42
Xsteer1 VDD VSS source1 pcas gate_a1 gate_c1 gate_dump1 A C ln_trimdac_steer cascode_w=0.42 switch_w=0.42
Xsteer0 VDD VSS source0 pcas gate_a0 gate_c0 gate_dump0 A C ln_trimdac_steer cascode_w=0.42 switch_w=0.42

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

* WIRE ESTIMATES
Cwire_mirror mirror_source VSS 2f
Cwire_pgate pgate VSS 40f ; runs across all 255 units
Cwire_diode diode_drain VSS 10f
Cwire_pcas pcas VSS 10f
Cwire_source6 source6 VSS 10f
Cwire_source5 source5 VSS 6f
Cwire_source4 source4 VSS 4f
Cwire_source3 source3 VSS 3f
Cwire_source2 source2 VSS 2f
Cwire_source1 source1 VSS 2f
Cwire_source0 source0 VSS 1f
Cwire_sign_n sign_n VSS 5f
Cwire_sign_b sign_b VSS 5f

.ends ln_trimdac
