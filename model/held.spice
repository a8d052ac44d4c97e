ln_amp operating points with the chopper clock held
.include "${header}"
.include "${netlist}"
.include "${amp}"

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT AND LOAD
Vin SRC 0 ${input}
Rsource SRC INP ${source}
Rreturn INN 0 0.5
Cload OUT 0 10p

* CLOCK HELD
Vclklevel CLKLEVEL 0 1
Bclk CLKD 0 V = v(VDD)*v(CLKLEVEL)
Rclk CLKD CLK 100

* TRIM CODE
Vcode CODE 0 0
Rsign CODE SIGN 100
Rmag6 CODE MAG6 100
Rmag5 CODE MAG5 100
Rmag4 CODE MAG4 100
Rmag3 CODE MAG3 100
Rmag2 CODE MAG2 100
Rmag1 CODE MAG1 100
Rmag0 CODE MAG0 100

Xdut VDD VSS INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp
.end
