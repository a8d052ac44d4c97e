* ledger-null startup_late: supply first, IREF 20 us later, code -68, 75 mV in
.param tclk=15.625u
* SUPPLIES
Vdd VDD 0 pwl(0 0 20u {vdd})
* IREF FROM A PFET MIRROR ON VDD, LATE
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, and arrives 20 us after the ramp.
Vlate LATE 0 pwl(0 0 40u 0 45u 1)
Bref REFD 0 I = 5u * v(LATE) * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT, LOAD
Vin VIN 0 75m
Rsrc VIN INP 50
Rinn INN 0 0.5
Cload OUT 0 10p

* CLOCK AND CODE
* Code -68 (SIGN, MAG6 and MAG2 set) corrects about 150 uV, so OUT still
* settles within 1 % of 0.75 V.
Vclku CLKU 0 pulse(0 1 {tclk/4} 5n 5n {tclk/2-5n} {tclk})
Bclk CLKS 0 V = v(VDD) * v(CLKU)
Rclk CLKS CLK 100
Bone ONES 0 V = v(VDD)
Vzero ZEROS 0 0
Rsign ONES SIGN 100
Rmag6 ONES MAG6 100
Rmag5 ZEROS MAG5 100
Rmag4 ZEROS MAG4 100
Rmag3 ZEROS MAG3 100
Rmag2 ONES MAG2 100
Rmag1 ZEROS MAG1 100
Rmag0 ZEROS MAG0 100

.include ../cells/ln_amp.spice
Xamp VDD 0 INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp

.control
set wr_singlescale
save v(out) v(clk) v(vin)
tran 50n 300u 0 50n
wrdata startup_late.txt v(out) v(clk) v(vin)
rusage
.endc
.end
