* ledger-null first stage: folded cascode with demodulator and chopped top sources
.subckt ln_stage1 VDD VSS TAIL D1 D2 PD1 PD2 PD1_N PD2_N PB NB CP CN GP GN XP XN GL GNL

* TAIL
* One long device, because with 152 mV in at ss_cold only about 0.3 V is
* left above TAIL and a cascoded tail would drop out. The kit's model gives
* its 10 um fingers about 10 % less current a um than the PB diode's 5 um:
* with 16 fingers it carried 36 uA drawn, and the 2 uA more in each cascode
* branch squeezed the top stack, so it has 18.
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=180 L=4 nf=18 AD=26.1 AS=29.0 PD=185 PS=206 ; 40 uA from the 1.25 uA PB diode, for the noise floor

* SINKS
* Inside the demodulator, so their mismatch is chopped.
XMS1 D1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=8 nf=5 AD=8.7 AS=8.7 PD=61.7 PS=61.7 ; 25 uA, 5x the NB diode, 20 uA of the pair and 5 of the branch
XMS2 D2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=8 nf=5 AD=8.7 AS=8.7 PD=61.7 PS=61.7

* DEMODULATOR
* Runs on overlapping PD1 and PD2, because it carries the cascode branches'
* DC current and must never open. This set and the top set are kept small.
* Their edge charge lands on SN1 and SP1 without the Miller caps that XN and
* XP carry, so the branches settle differently after each edge and OUT gains
* a one-sided transient (+3.5 uV of offset at tt with 4/0.35 and 16/0.35).
XD1 D1 PD1 XN  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; about 1 kOhm at 0.3 V, little channel charge
XD2 D2 PD1 SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD3 D1 PD2 SN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD4 D2 PD2 XN  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* NMOS CASCODES
XMC1 GNL CN SN1 VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 AD=5.8 AS=8.7 PD=41.2 PS=61.7 ; 5 uA, weak inversion for headroom
XMC2 GN CN XN  VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 AD=5.8 AS=8.7 PD=41.2 PS=61.7

* TOP SOURCES
* Low-threshold devices sized so that the mirror's diode node GL sits on GP
* with 15 to 30 mV in, where the trim is taken. Any difference between SP1 and
* XP reaches OUT unchopped through their output conductance, and at ff and
* 100 C the stack below VDD - GP leaves only about 60 mV of saturation margin
* to each of them and the PMOS cascodes. L stays at 4 um, because their gate
* area sets the mirror pole at GL (L = 8 um cost 12 degrees of phase margin).
XMP3 T1 GL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=68 L=4 nf=4 AD=9.86 AS=14.8 PD=69.2 PS=104 ; 5 uA, GL on GP at the trim levels
XMP4 T2 GL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=68 L=4 nf=4 AD=9.86 AS=14.8 PD=69.2 PS=104

* TOP SWITCH SET
* pfet, because an nfet at VDD - 0.2 V does not conduct. Same driver as
* the demodulator, so both sets swap together.
XT1 T1 PD1_N SP1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; about 1.5 kOhm on, little channel charge
XT2 T2 PD1_N XP  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XT3 T1 PD2_N XP  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XT4 T2 PD2_N SP1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* PMOS CASCODES
* The left branch closes the top mirror through its cascode, and carries a
* replica of the floating control so that both branches sit at the same
* potentials; otherwise their difference reaches OUT as unchopped offset.
XMC3 GL CP SP1 VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=4 nf=32 AD=46.4 AS=49.3 PD=330 PS=350 ; 5 uA, long for the output resistance at GP
XMC4 GP CP XP  VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=4 nf=32 AD=46.4 AS=49.3 PD=330 PS=350
.ends ln_stage1
