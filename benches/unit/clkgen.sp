ln_clkgen phases, dead time, overlap and supply current at 64 kHz

vdd VDD 0 {vdd}
vclk clk_source 0 PULSE(0 {vdd} 1u 5n 5n 7.8075u 15.625u)
rclk clk_source CLK 100

xdut VDD 0 CLK PH1 PH2 PD1 PD1_N PD2 PD2_N ln_clkgen

* SWITCH GATE LOADS
cph1 PH1 0 40f $ two input-chopper nfet gates
cph2 PH2 0 40f
cpd1 PD1 0 30f $ two demodulator nfet gates
cpd2 PD2 0 30f
cpd1n PD1_N 0 30f $ two top-switch pfet gates
cpd2n PD2_N 0 30f

.control
set wr_singlescale
save v(VDD) v(CLK) v(PH1) v(PH2) v(PD1) v(PD2) v(PD1_N) v(PD2_N) i(vdd)
* The step cap keeps the flat parts cheap, and edges are refined by truncation error.
tran 5n 48u 0 10n
wrdata clkgen.txt v(VDD) v(CLK) v(PH1) v(PH2) v(PD1) v(PD2) v(PD1_N) v(PD2_N) i(vdd)
rusage
.endc

.end
