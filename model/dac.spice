ln_trimdac operating points, bias from ln_bias, outputs held
.include "${header}"
.include "${netlist}"

* SUPPLIES
Vdd VDD 0 {vdd}
* IREF FROM A PFET MIRROR ON VDD
* The 5 uA reference is sunk from the mirror's diode with about 0.1 V of
* compliance, as an NMOS sink would be, so it lets go while VDD ramps.
Bref REFD 0 I = 5u * tanh(max(v(REFD), 0) / 0.05)
Xrefd REFD REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6
Xrefo IREF REFD VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=4 AD=11.6 AS=11.6 PD=80.6 PS=80.6

* The DAC's reference and cascode gate come from ln_bias, as in ln_amp.
Xbias VDD 0 IREF NCAS PB NB CP CN ln_bias
Xdac VDD 0 IREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C ln_trimdac

* OUTPUTS AT THEIR OPERATING POINT IN LN_AMP
Va A 0 ${level_a}
Vc C 0 ${level_c}

* TRIM CODE
${code_bits}
.end
