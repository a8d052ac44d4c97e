ln_amp operating points with the chopper clock held
.include "${header}"
.include "${netlist}"
.include "${amp}"

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefsup REFSUP 0 1.8
Iref REFSUP IREF 5u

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
