* ledger-null bias generator from IREF
.subckt ln_bias VDD VSS IREF NCAS PB NB CP CN

* IREF REFERENCE
* Sixteen cascoded units of the DAC's own mirror unit, so that the DAC's
* 1:16 mirror copies IREF through one mirror. IREF is the mirror gate, one
* gate-source drop above VSS (0.74 to 0.80 V), and the cascodes take their
* gate from NCAS, so a pfet mirror on VDD feeding the pin keeps about 0.8 V
* at 1.62 V. IREF has a path to VSS once NCAS rises with PB.
XREF_CASCODE IREF NCAS REF_SOURCE VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 mult=16 m=16 ; the DAC cascode unit
XREF_UPPER REF_SOURCE IREF REF_STACK VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=16 m=16 ; the DAC mirror unit, 0.3 % sigma each
XREF_LOWER REF_STACK IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 mult=16 m=16

* PMOS BIAS
XMN1_UPPER PB IREF PB_STACK VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7 ; 1.25 uA, four mirror units
XMN1_LOWER PB_STACK IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 AD=1.45 AS=1.45 PD=10.6 PS=10.6 ; 1.25 uA diode, the tail unit

* NMOS BIAS
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 5 uA diode, the sink unit

* NMOS CASCODE GATE
XMP3 CN PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 2.5 uA
XMNC CN CN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 AD=0.145 AS=0.145 PD=1.58 PS=1.58 ; narrow and long, puts the folding nodes near 0.3 V

* PMOS CASCODE GATE
XMN4 CP NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 AD=1.45 AS=1.45 PD=10.6 PS=10.6 ; 2.5 uA
XMPC CP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; puts the top sources about 0.17 V below VDD

* DAC CASCODE GATE
* Its own branch, so that stage 1's switching on CN stays out of the DAC.
XMP6 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 AD=1.45 AS=1.45 PD=10.6 PS=10.6 ; 1.25 uA
XMNK NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.7 AD=0.12 AS=0.12 PD=1.42 PS=1.42 ; density of XMNC, mirror units near 0.3 V

.ends ln_bias
