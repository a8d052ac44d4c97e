* ledger-null first stage: folded cascode with demodulator and chopped top sources
.subckt ln_stage1 VDD VSS TAIL D1 D2 PD1 PD2 PD1_N PD2_N PB NB CP CN GP GN XP XN GL GNL

* TAIL
* One long device, because with 152 mV in at ss_cold only about 0.3 V is
* left above TAIL and a cascoded tail would drop out.
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=4 nf=8 AD=11.6 AS=14.5 PD=82.3 PS=103 ; 20 uA, 4x the PB diode

* SINKS
* Inside the demodulator, so their mismatch is chopped.
XMS1 D1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=4 nf=6 AD=8.7 AS=11.6 PD=61.8 PS=82.3 ; 15 uA, 3x the NB diode, above the 10 uA a side of the pair
XMS2 D2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=4 nf=6 AD=8.7 AS=11.6 PD=61.8 PS=82.3

* DEMODULATOR
* Runs on overlapping PD1 and PD2, because it carries the cascode branches'
* DC current and must never open.
XD1 D1 PD1 XN  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; under 1 kOhm at 0.3 V
XD2 D2 PD1 SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD3 D1 PD2 SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD4 D2 PD2 XN  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* NMOS CASCODES
XMC1 GNL CN SN1 VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA, weak inversion for headroom
XMC2 GN CN XN  VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2

* TOP SOURCES
* Low-threshold devices of the output PMOS unit, so that the mirror's diode
* node GL sits where the class-AB loop holds GP. Their drains then match and
* the mirror adds no offset that the top chopper cannot remove.
XMP3 T1 GL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 AD=5.8 AS=8.7 PD=41.2 PS=61.7 ; 5 uA, the MPD1 unit, so GL sits at GP
XMP4 T2 GL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 AD=5.8 AS=8.7 PD=41.2 PS=61.7

* TOP SWITCH SET
* pfet, because an nfet at VDD - 0.2 V does not conduct. Same driver as
* the demodulator, so both sets swap together.
XT1 T1 PD1_N SP1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.6 PS=16.6 ; under 1 kOhm on
XT2 T2 PD1_N XP  VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.6 PS=16.6
XT3 T1 PD2_N XP  VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.6 PS=16.6
XT4 T2 PD2_N SP1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.6 PS=16.6

* PMOS CASCODES
* The left branch closes the top mirror through its cascode, and carries a
* replica of the floating control so that both branches sit at the same
* potentials; otherwise their difference reaches OUT as unchopped offset.
XMC3 GL CP SP1 VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=165 PS=186 ; 5 uA, long for the output resistance at GP
XMC4 GP CP XP  VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=165 PS=186

* WIRE ESTIMATES
CW1 D1 VSS 10f
CW2 D2 VSS 10f
CW3 SN1 VSS 5f
CW4 XN VSS 5f
CW5 T1 VSS 5f
CW6 T2 VSS 5f
CW7 SP1 VSS 5f
CW8 XP VSS 5f
CW9 GL VSS 10f
CW12 GNL VSS 5f
CW10 GP VSS 10f
CW11 GN VSS 10f
.ends ln_stage1
