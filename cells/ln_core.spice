* ledger-null input core: resistor array, input chopper, input pair
.subckt ln_core INP INN OUT A C TAIL D1 D2 PH1 PH2 VSS

* BALANCING RESISTOR RB = R1 || R2, INP TO A
* Ten 9 kOhm units in parallel give 900 Ohm, so A sees the same source
* impedance as C and the chopper switches split their charge alike.
XRB1  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6 ; 9 kOhm unit, 5.73 um wide for matching
XRB2  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB3  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB4  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB5  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB6  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB7  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB8  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB9  INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRB10 INP A VSS sky130_fd_pr__res_high_po_5p73 L=157.6

* GAIN-SETTING RESISTORS
* R1 is nine units in parallel and R2 one unit, so R2/R1 = 9 by construction.
XR1_1 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6 ; R1 = 1 kOhm, 8200 um2 of body for the ratio
XR1_2 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_3 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_4 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_5 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_6 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_7 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_8 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR1_9 C INN VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XR2   OUT C VSS sky130_fd_pr__res_high_po_5p73 L=157.6 ; R2 = 9 kOhm

* array end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=157.6
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=157.6

* INPUT CHOPPER
* Small switches keep the injected charge low; 1.5/0.15 is about 0.6 kOhm
* with 1.5 V of drive, far below the pair's gate impedance at 64 kHz.
XS1 A PH1 G1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XS2 C PH1 G2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XS3 A PH2 G2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XS4 C PH2 G1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* INPUT PAIR
* Wide and short to keep VSG near 1.2 V at ss_cold; TAIL then sits low
* enough for the tail device with 152 mV in. Bulk at TAIL avoids body effect.
XM1 D1 G1 TAIL TAIL sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 AD=14.5 AS=17.4 PD=103 PS=123 ; 100 um2 for 0.5 mV sigma
XM2 D2 G2 TAIL TAIL sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 AD=14.5 AS=17.4 PD=103 PS=123

* pair dummies
XMD1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.6 PS=20.6
XMD2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.6 PS=20.6
.ends ln_core
