* ledger-null dac: input-referred trim step from OUT, clock held

* SUPPLIES
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT, LOAD
Vin VIN 0 75m
Rsrc VIN INP 50
Rinn INN 0 0.5
Cload OUT 0 10p

* CLOCK HELD
Vclk CLKS 0 {vdd}
Rclk CLKS CLK 100

* CODE
* The sweep source counts codes; the bench turns each count into sign and
* magnitude levels, so one DC sweep steps through every code.
Vcount COUNT 0 0
Bsign SIGNS 0 V = {vdd} * (v(COUNT) < -0.5 ? 1 : 0)
Bmag6 MAGS6 0 V = {vdd} * (floor(abs(v(COUNT)) / 64 + 1e-6) - 2 * floor(abs(v(COUNT)) / 128 + 1e-6))
Bmag5 MAGS5 0 V = {vdd} * (floor(abs(v(COUNT)) / 32 + 1e-6) - 2 * floor(abs(v(COUNT)) / 64 + 1e-6))
Bmag4 MAGS4 0 V = {vdd} * (floor(abs(v(COUNT)) / 16 + 1e-6) - 2 * floor(abs(v(COUNT)) / 32 + 1e-6))
Bmag3 MAGS3 0 V = {vdd} * (floor(abs(v(COUNT)) / 8 + 1e-6) - 2 * floor(abs(v(COUNT)) / 16 + 1e-6))
Bmag2 MAGS2 0 V = {vdd} * (floor(abs(v(COUNT)) / 4 + 1e-6) - 2 * floor(abs(v(COUNT)) / 8 + 1e-6))
Bmag1 MAGS1 0 V = {vdd} * (floor(abs(v(COUNT)) / 2 + 1e-6) - 2 * floor(abs(v(COUNT)) / 4 + 1e-6))
Bmag0 MAGS0 0 V = {vdd} * (floor(abs(v(COUNT)) + 1e-6) - 2 * floor(abs(v(COUNT)) / 2 + 1e-6))
Rsign SIGNS SIGN 100
Rmag6 MAGS6 MAG6 100
Rmag5 MAGS5 MAG5 100
Rmag4 MAGS4 MAG4 100
Rmag3 MAGS3 MAG3 100
Rmag2 MAGS2 MAG2 100
Rmag1 MAGS1 MAG1 100
Rmag0 MAGS0 MAG0 100

.include ../cells/ln_amp.spice
Xamp VDD 0 INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp

* Steps are 23 uV at OUT, so the DC solutions are converged far below them.
* Every point falls back to gmin stepping, and KLU saves a quarter of the time.
.option klu reltol=1e-6 vntol=1e-9

.control
set wr_singlescale
dc Vin 0.07 0.08 0.01
wrdata dac_gain.txt v(out)
dc Vcount -127 127 1
wrdata dac.txt v(out)
rusage
.endc
.end
