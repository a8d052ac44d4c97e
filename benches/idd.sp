* ledger-null idd: supply current at 10 mV in, clocked
.param tclk=15.625u
* SUPPLIES
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR
* The mirror sits on its own source at VDD's level, so that the reference's
* current stays out of the supply current.
Vrefsup REFSUP 0 {vdd}
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD REFSUP REFSUP sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD REFSUP REFSUP sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT, LOAD
Vin VIN 0 10m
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

.include ../cells/ln_amp.spice
Xamp VDD 0 INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp

.control
set wr_singlescale
save i(vdd) v(clk) v(vin) v(out)
tran 50n 93.75u 0 50n
wrdata idd.txt i(vdd) v(clk) v(vin) v(out)
rusage
.endc
.end
