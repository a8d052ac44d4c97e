* ledger-null loop: phase margin in each held chopper phase, Tian probe at OUT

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
Cload OUTA 0 10p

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

* AMPLIFIER WITH THE LOOP OPENED AT OUT
* The blocks of ln_amp, wired as in its file, with the probe between the
* output stage (OUTA) and the feedback network (OUTF).
XCORE INP INN OUTF A C TAIL D1 D2 PH1 PH2 0 ln_core
XCLK VDD 0 CLK PH1 PH2 PD1 PD1_N PD2 PD2_N ln_clkgen
XSTAGE1 VDD 0 TAIL D1 D2 PD1 PD2 PD1_N PD2_N PB NB CP CN GP GN XP XN GL GNL ln_stage1
XOUT VDD 0 GP GN OUTA XP XN PB NB GL GNL ln_output
XBIAS VDD 0 IREF NCAS PB NB CP CN ln_bias
XDAC VDD 0 IREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C ln_trimdac

* BLOCKS
* A configuration that lists a block drops its copy here, so the drawn
* core's configuration simulates these blocks as schematics.
.include ../cells/ln_clkgen.spice
.include ../cells/ln_stage1.spice
.include ../cells/ln_output.spice
.include ../cells/ln_bias.spice
.include ../cells/ln_trimdac.spice

* TIAN PROBE
Vprobe OUTA OUTF dc 0 ac 0
Iprobe 0 OUTF dc 0 ac 0

.control
set wr_singlescale

* CLOCK HIGH
alter Vprobe acmag = 1
ac dec 20 10 1g
let ar = real(v(outa))
let ai = imag(v(outa))
let br = real(v(outf))
let bi = imag(v(outf))
wrdata loop_high_v.txt ar ai br bi
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 10 1g
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata loop_high_i.txt ir ii

* CLOCK LOW
alter Vclk dc = 0
alter Iprobe acmag = 0
alter Vprobe acmag = 1
ac dec 20 10 1g
let ar = real(v(outa))
let ai = imag(v(outa))
let br = real(v(outf))
let bi = imag(v(outf))
wrdata loop_low_v.txt ar ai br bi
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 10 1g
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata loop_low_i.txt ir ii
rusage
.endc
.end
