* ledger-null class-AB output stage with Monticelli floating control
.subckt ln_output VDD VSS GP GN OUT XP XN PB NB GL GNL

* OPERATING POINTS, HELD PHASE, OUT AT 0.1 / 0.75 / 1.5 V
* corner    XMOP uA          XMON uA          VDD-GP V            GN V
* tt        36 / 90 / 164    26 / 15 / 14     0.55 / 0.63 / 0.71  0.62 / 0.59 / 0.58
* ss_cold   28 / 87 / 162    18 / 10 / 10     0.66 / 0.75 / 0.86  0.64 / 0.61 / 0.60
* ff_hot    44 / 91 / 160    35 / 19 / 17     0.36 / 0.44 / 0.51  0.58 / 0.53 / 0.52

* OUTPUT PAIR
* The PMOS is held to W/L = 120 so that its quiescent VSG at ff_hot leaves
* room for the top stack of stage 1; a 240/0.5 device sat 0.18 V below VDD
* there and crushed the PMOS cascodes. It leaves saturation near
* OUT = VDD - 0.1 V at ss_cold, where the gain of stage 1 carries the loop.
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=2 nf=24 AD=34.8 AS=37.7 PD=247 PS=268 ; 6x MPD1, 30 uA quiescent
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=8 AD=6.96 AS=8.7 PD=50.3 PS=62.9 ; 6x MND1

* FLOATING CONTROL
* The PMOS half of each translinear loop is pfet_01v8_lvt, because two
* pfet_01v8 gate drops do not fit 1.62 V at ss_cold.
XMPF GN VBPAB GP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; half of MPD2 at half its current
XMNF GP VBNAB GN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; half of MND2 at half its current

* replica for the mirror branch of stage 1
XMPFR GNL VBPAB GL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMNFR GL VBNAB GNL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* NMOS LOOP REFERENCE
XMPS VBNAB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA, 1x the PB diode
XMND2 VBNAB VBNAB NX VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMND1 NX NX VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.6 PS=16.6

* PMOS LOOP REFERENCE
* VBPAB sits at 0.22 V at ss_cold, where XMNS keeps 72 mV over its
* saturation voltage and 4.38 uA (4.50 uA at tt). Doubling XMPD2 and the
* floating PMOS lifted VBPAB by 42 mV, but the offset's drift from 27 to
* 100 C grew by about 1 uV at tt, ss and ff and by 15 uV at fs.
XMNS VBPAB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 5 uA, 1x the NB diode
XMPD2 VBPAB VBPAB PX VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 AD=2.32 AS=2.32 PD=16.6 PS=16.6
XMPD1 PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 AD=5.8 AS=8.7 PD=41.2 PS=61.7

* CASCODED MILLER CAPS
* Landed on XP and XN, the cascode side of the demodulator and of the top
* switch set, so the compensation current is not chopped. Kept small, because
* their current during a step must stay below the 5 uA of the cascode branches;
* 3.3 pF each starved the PMOS cascode and set up a 6 MHz limit cycle.
XCCP XP OUT sky130_fd_pr__cap_mim_m3_1 W=27 L=27 ; 1.5 pF
XCCN XN OUT sky130_fd_pr__cap_mim_m3_1 W=27 L=27 ; 1.5 pF

.ends ln_output
