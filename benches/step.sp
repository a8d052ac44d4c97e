* ledger-null step: 75, 150, 10 mV in with the chopper held in each phase
.param tseg=15u
* SUPPLIES
Vdd VDD 0 {vdd}
Vrefsup REFSUP 0 1.8
Iref REFSUP IREF 5u

* INPUT, LOAD
Vin VIN 0 pwl(0 75m {tseg} 75m {tseg+100n} 150m {2*tseg} 150m {2*tseg+100n} 10m)
Rsrc VIN INP 50
Rinn INN 0 0.5
Cload OUT 0 10p

* CLOCK HELD, CODE 0
Vclk CLKS 0 {vdd}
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

.include ../cells/ln_amp.spice
Xamp VDD 0 INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp

.control
set wr_singlescale
save v(out) v(vin)

* A limit cycle of a few MHz needs steps well under its period.
tran 20n 45u 0 20n
wrdata step_high.txt v(out) v(vin)
destroy all
alter Vclk dc = 0
tran 20n 45u 0 20n
wrdata step_low.txt v(out) v(vin)
rusage
.endc
.end
