* ledger-null olgain: open-loop gain into the network and first-stage gain, clock held

* The loop stays closed. At 0.1 Hz, far below the dominant pole, the ratio of
* OUT (and of the first stage's output GP) to the pair's input difference A - C
* is the forward gain with the feedback network as its load. With the clock
* high the pair sees A on M1 and C on M2; with it low the chopper swaps them.

* SUPPLIES
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* INPUT, LOAD
Vin VIN 0 dc 75m ac 1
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
* OUT at 0.1, 0.75 and 1.5 V: the ends of the plan's output range and the
* trim level
* The clock high first, then low
let phase = 0
foreach clock high low
  if phase = 1
    alter Vclk dc = 0
  end
  foreach level 10m 75m 150m
    alter Vin dc = $level
    ac dec 1 0.1 1
    let outr = real(v(out))
    let outi = imag(v(out))
    let gpr = real(v(xamp.gp))
    let gpi = imag(v(xamp.gp))
    let dr = real(v(xamp.a) - v(xamp.c))
    let di = imag(v(xamp.a) - v(xamp.c))
    set file = olgain_{$clock}_{$level}.txt
    wrdata $file outr outi gpr gpi dr di
  end
  let phase = phase + 1
end
rusage
.endc
.end
