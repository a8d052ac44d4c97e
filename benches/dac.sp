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
Vin VIN 0 pwl(0 70m 5u 70m 5.1u 80m 10u 80m 10.1u 75m)
Rsrc VIN INP 50
Rinn INN 0 0.5
Cload OUT 0 10p

* CLOCK HELD
Vclk CLKS 0 {vdd}
Rclk CLKS CLK 100

* CODE
* One transient steps through the codes -127 to +127, one window of ts each.
* A window holds its code, then blends smoothly into the next over te, so
* the loop tracks every code without a fresh operating point; a DC sweep fell
* back to gmin stepping at every code. OUT is read at the end of each
* window's hold. The gain is taken at code -127 in the first 10 us.
.param ts=1.6u te=0.1u t0=15u
.func nwin(t) {floor((t - t0) / ts)}
.func code(n) {min(max(n, 0), 254) - 127}
.func ramp(t) {min(max((t - t0 - ts * nwin(t) - ts + te) / te, 0), 1)}
.func blend(t) {ramp(t) * ramp(t) * (3 - 2 * ramp(t))}
.func bit(c, b) {floor(abs(c) / pwr(2, b) + 1e-6) - 2 * floor(abs(c) / pwr(2, b + 1) + 1e-6)}
.func neg(c) {c < -0.5 ? 1 : 0}
.func drive(t, b) {bit(code(nwin(t)), b) * (1 - blend(t)) + bit(code(nwin(t) + 1), b) * blend(t)}
Bsign SIGNS 0 V = {vdd} * (neg(code(nwin(time))) * (1 - blend(time)) + neg(code(nwin(time) + 1)) * blend(time))
Bmag6 MAGS6 0 V = {vdd} * drive(time, 6)
Bmag5 MAGS5 0 V = {vdd} * drive(time, 5)
Bmag4 MAGS4 0 V = {vdd} * drive(time, 4)
Bmag3 MAGS3 0 V = {vdd} * drive(time, 3)
Bmag2 MAGS2 0 V = {vdd} * drive(time, 2)
Bmag1 MAGS1 0 V = {vdd} * drive(time, 1)
Bmag0 MAGS0 0 V = {vdd} * drive(time, 0)

* Breakpoints at the start of every blend
Vedges EDGES 0 pulse(0 1 {t0 + ts - te} {ts - 2n} 1n 1n {ts})
Redges EDGES 0 1meg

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

.option klu

* Gear damps what the trapezoidal rule leaves ringing on the holds, so each
* hold ends on the operating point; a loose trtol only lets the steps grow
* between codes (the holds agreed with the DC sweep within 0.03 uV a step).
.control
set wr_singlescale
save v(out) v(vin)
option trtol=100 method=gear
tran 0.1u 422.9u 0 1u
wrdata dac.txt v(out) v(vin)
rusage
.endc
.end
