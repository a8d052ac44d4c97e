ledger-null production trim fixture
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

* The clock generator's extracted edges set the step count. At trtol=20 a
* 2-period plateau moved by 0.04 uV input-referred against the default of
* 7 (tt, seed 1, five blocks extracted), for 26 % less CPU.
.option trtol=20
.end
