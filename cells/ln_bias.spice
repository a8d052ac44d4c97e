* ledger-null bias generator from IREF
.subckt ln_bias VDD VSS IREF NCAS PB NB CP CN

* IREF REFERENCE
* IREF is sourced into the pin from the reference's own supply.
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=16 AD=4.64 AS=5.22 PD=36.6 PS=41.2 ; 5 uA diode

* PMOS BIAS
XMN1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=16 AD=4.64 AS=5.22 PD=36.6 PS=41.2 ; 5 uA, 1x IREF
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA diode

* NMOS BIAS
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA diode

* NMOS CASCODE GATE
XMP3 CN PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 2.5 uA
XMNC CN CN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 AD=0.145 AS=0.145 PD=1.58 PS=1.58 ; narrow and long for VGS + 0.3 V

* PMOS CASCODE GATE
XMN4 CP NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 2.5 uA
XMPC CP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; puts the top sources about 0.17 V below VDD

* DAC CASCODE GATE
XMP5 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; 1 uA
XMNCA NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 AD=0.145 AS=0.145 PD=1.58 PS=1.58
.ends ln_bias
