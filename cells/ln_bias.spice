* ledger-null bias generator from IREF
.subckt ln_bias VDD VSS IREF NCAS PB NB CP CN

* IREF REFERENCE
* Sixteen cascoded units of the DAC's own mirror unit, so that the DAC's
* 1:16 mirror copies IREF through one mirror. IREF is sourced into the pin
* from the reference's own supply and sits about 0.78 V above VSS.
XREF1_UPPER REF_MID IREF REF_STACK1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; the DAC mirror unit, 0.3 % sigma
XREF1_LOWER REF_STACK1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF1_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; the DAC cascode unit
XREF2_UPPER REF_MID IREF REF_STACK2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF2_LOWER REF_STACK2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF2_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF3_UPPER REF_MID IREF REF_STACK3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF3_LOWER REF_STACK3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF3_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF4_UPPER REF_MID IREF REF_STACK4 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF4_LOWER REF_STACK4 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF4_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF5_UPPER REF_MID IREF REF_STACK5 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF5_LOWER REF_STACK5 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF5_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF6_UPPER REF_MID IREF REF_STACK6 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF6_LOWER REF_STACK6 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF6_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF7_UPPER REF_MID IREF REF_STACK7 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF7_LOWER REF_STACK7 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF7_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF8_UPPER REF_MID IREF REF_STACK8 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF8_LOWER REF_STACK8 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF8_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF9_UPPER REF_MID IREF REF_STACK9 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF9_LOWER REF_STACK9 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF9_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF10_UPPER REF_MID IREF REF_STACK10 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF10_LOWER REF_STACK10 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF10_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF11_UPPER REF_MID IREF REF_STACK11 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF11_LOWER REF_STACK11 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF11_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF12_UPPER REF_MID IREF REF_STACK12 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF12_LOWER REF_STACK12 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF12_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF13_UPPER REF_MID IREF REF_STACK13 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF13_LOWER REF_STACK13 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF13_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF14_UPPER REF_MID IREF REF_STACK14 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF14_LOWER REF_STACK14 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF14_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF15_UPPER REF_MID IREF REF_STACK15 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF15_LOWER REF_STACK15 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF15_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF16_UPPER REF_MID IREF REF_STACK16 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF16_LOWER REF_STACK16 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF16_CASCODE IREF NCAS REF_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* DAC CASCODE GATE
XMP5 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; 1 uA
XMNCA_UPPER NCAS NCAS NCAS_STACK VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; about 0.2 V above IREF
XMNCA_LOWER NCAS_STACK NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* PMOS BIAS
XMN1_UPPER PB IREF PB_STACK VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7 ; 1.25 uA, four mirror units
XMN1_LOWER PB_STACK IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4 AD=1.45 AS=1.45 PD=10.6 PS=10.6 ; 1.25 uA diode, the tail unit

* NMOS BIAS
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 AD=2.9 AS=5.8 PD=20.6 PS=41.2 ; 5 uA diode, the sink unit

* NMOS CASCODE GATE
XMP3 CN PB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 2.5 uA
XMNC CN CN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 AD=0.145 AS=0.145 PD=1.58 PS=1.58 ; narrow and long, puts the folding nodes near 0.3 V

* PMOS CASCODE GATE
XMN4 CP NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 AD=2.9 AS=2.9 PD=20.6 PS=20.6 ; 2.5 uA
XMPC CP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; puts the top sources about 0.17 V below VDD

* WIRE ESTIMATES
CW1 IREF VSS 20f
CW2 PB VSS 20f
CW3 NB VSS 20f
CW4 CP VSS 10f
CW5 CN VSS 10f
CW6 NCAS VSS 10f
.ends ln_bias
