* ledger-null demod_timing: code-0 offset with the demodulator moved 10 ns against the input chopper
.param tclk=15.625u tstep={tclk/4+5*tclk}
* Delay line lengths in um: 2 in both paths is nominal, and 95 (about
* 10 ns more) in the PD paths makes the demodulator late, in the PH paths early.
.param pd_line=2 ph_line=2

* SUPPLIES
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT, LOAD
Vin VIN 0 pwl(0 15m {tstep} 15m {tstep+100n} 30m)
Rsrc VIN INP 50
Rinn INN 0 0.5
Cload OUT 0 10p

* CLOCK AND CODE
Vclk CLKS 0 pulse(0 {vdd} {tclk/4} 5n 5n {tclk/2-5n} {tclk})
Rclk CLKS CLK 100
Vcode CODES 0 0
Rsign CODES SIGN 100
Rmag6 CODES MAG6 100
Rmag5 CODES MAG5 100
Rmag4 CODES MAG4 100
Rmag3 CODES MAG3 100
Rmag2 CODES MAG2 100
Rmag1 CODES MAG1 100
Rmag0 CODES MAG0 100

* AMPLIFIER WITH DELAY LINES ON THE PHASES
* The blocks of ln_amp, wired as in its file, with a kit RC delay line
* between the clock generator and each switch set.
XCORE INP INN OUT A C TAIL D1 D2 PH1 PH2 0 ln_core
XCLK VDD 0 CLK PH1G PH2G PD1G PD1_NG PD2G PD2_NG ln_clkgen
XSTAGE1 VDD 0 TAIL D1 D2 PD1 PD2 PD1_N PD2_N PB NB CP CN GP GN XP XN GL GNL ln_stage1
XOUT VDD 0 GP GN OUT XP XN PB NB GL GNL ln_output
XBIAS VDD 0 IREF NCAS PB NB CP CN ln_bias
XDAC VDD 0 IREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C ln_trimdac
XLPH1 VDD 0 PH1G PH1 delay_line length={ph_line}
XLPH2 VDD 0 PH2G PH2 delay_line length={ph_line}
XLPD1 VDD 0 PD1G PD1 delay_line length={pd_line}
XLPD1N VDD 0 PD1_NG PD1_N delay_line length={pd_line}
XLPD2 VDD 0 PD2G PD2 delay_line length={pd_line}
XLPD2N VDD 0 PD2_NG PD2_N delay_line length={pd_line}

.subckt delay_line VDD VSS A Y length=2
XN1 MID A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XR MID RC VSS sky130_fd_pr__res_high_po_0p35 L={length}
XC RC VSS sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XN2 YB RC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP2 YB RC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN3 YC YB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XP3 YC YB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN4 Y YC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XP4 Y YC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.18 AD=1.16 AS=1.16 PD=8.58 PS=8.58
.ends delay_line

.control
set wr_singlescale
save v(out) v(clk) v(vin) v(ph1) v(ph2) v(pd1) v(pd2)
tran 20n 171.875u 0 20n
wrdata demod_nominal.txt v(out) v(clk) v(vin) v(ph1) v(ph2) v(pd1) v(pd2)
destroy all
alterparam pd_line = 95
reset
tran 20n 171.875u 0 20n
wrdata demod_late.txt v(out) v(clk) v(vin) v(ph1) v(ph2) v(pd1) v(pd2)
destroy all
alterparam pd_line = 2
alterparam ph_line = 95
reset
tran 20n 171.875u 0 20n
wrdata demod_early.txt v(out) v(clk) v(vin) v(ph1) v(ph2) v(pd1) v(pd2)
rusage
.endc
.end
