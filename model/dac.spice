ln_trimdac operating points, bias from ln_bias, outputs held
.include "${header}"
.include "${netlist}"

* SUPPLIES
Vdd VDD 0 {vdd}
Vrefsup REFSUP 0 1.8
Iref REFSUP IREF 5u

* The DAC's reference and cascode gate come from ln_bias, as in ln_amp.
Xbias VDD 0 IREF NREF PB NB CP CN ln_bias
Xdac VDD 0 NREF IREF SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C ln_trimdac

* OUTPUTS AT THEIR OPERATING POINT IN LN_AMP
Va A 0 ${level_a}
Vc C 0 ${level_c}

* TRIM CODE
${code_bits}
.end
