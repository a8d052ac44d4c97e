* ledger-null bias generator from IREF
.subckt ln_bias VDD VSS IREF NREF PB NB CP CN

* IREF REFERENCE
* Sixteen cascoded units of the DAC's own mirror unit, both diode-connected,
* so that the DAC's 1:16 mirror copies IREF through one mirror and IREF has a
* path from the moment current arrives. The IREF pin is the cascode gate of
* the DAC mirror and sits about 1.2 V above VSS.
XREF1_UPPER NREF NREF REF_STACK1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; the DAC mirror unit, 0.3 % sigma
XREF1_LOWER REF_STACK1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF1_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; the DAC cascode unit
XREF2_UPPER NREF NREF REF_STACK2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF2_LOWER REF_STACK2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF2_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF3_UPPER NREF NREF REF_STACK3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF3_LOWER REF_STACK3 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF3_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF4_UPPER NREF NREF REF_STACK4 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF4_LOWER REF_STACK4 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF4_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF5_UPPER NREF NREF REF_STACK5 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF5_LOWER REF_STACK5 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF5_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF6_UPPER NREF NREF REF_STACK6 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF6_LOWER REF_STACK6 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF6_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF7_UPPER NREF NREF REF_STACK7 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF7_LOWER REF_STACK7 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF7_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF8_UPPER NREF NREF REF_STACK8 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF8_LOWER REF_STACK8 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF8_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF9_UPPER NREF NREF REF_STACK9 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF9_LOWER REF_STACK9 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF9_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF10_UPPER NREF NREF REF_STACK10 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF10_LOWER REF_STACK10 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF10_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF11_UPPER NREF NREF REF_STACK11 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF11_LOWER REF_STACK11 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF11_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF12_UPPER NREF NREF REF_STACK12 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF12_LOWER REF_STACK12 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF12_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF13_UPPER NREF NREF REF_STACK13 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF13_LOWER REF_STACK13 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF13_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF14_UPPER NREF NREF REF_STACK14 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF14_LOWER REF_STACK14 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF14_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF15_UPPER NREF NREF REF_STACK15 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF15_LOWER REF_STACK15 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF15_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XREF16_UPPER NREF NREF REF_STACK16 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF16_LOWER REF_STACK16 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XREF16_CASCODE IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* PMOS BIAS
XMN1_UPPER PB NREF PB_STACK VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7 ; 1.25 uA, four mirror units
XMN1_LOWER PB_STACK NREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.7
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

* WIRE ESTIMATES
CW1 IREF VSS 20f
CW2 PB VSS 20f
CW3 NB VSS 20f
CW4 CP VSS 10f
CW5 CN VSS 10f
CW6 NREF VSS 10f
.ends ln_bias
