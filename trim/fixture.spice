ledger-null production trim fixture
.include "${header}"
.include "${netlist}"
.include "${amp}"

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefsup REFSUP 0 1.8
Iref REFSUP IREF 5u

* INPUT AND LOAD
Vin SRC 0 PWL(0 ${low} ${step_start} ${low} ${step_end} ${high})
Vtestoffset SRCT SRC 0
Rsource SRCT INP 50
Rreturn INN 0 0.5
Cload OUT 0 10p

* CLOCK
Vclkunit CLKUNIT 0 PULSE(0 1 0 ${edge} ${edge} ${high_time} ${period})
Bclk CLKD 0 V = v(VDD)*v(CLKUNIT)
Rclk CLKD CLK 100

* TRIM CODE
${code_bits}

* TEMPERATURE SENSE
* A kit resistor beside the amplifier shows whether the models follow a
* temperature change made inside the session.
Isense 0 TSENSE 10u
Xsense TSENSE 0 0 sky130_fd_pr__res_high_po_1p41 l=100

Xdut VDD VSS INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp
.end
