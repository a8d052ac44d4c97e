ln_core resistor operating point
.include "${header}"
.include "${netlist}"

* Switches open and the pair off, so the resistors alone carry current.
Vinp INP 0 ${input}
Va A 0 0
Vc C 0 ${input}
Vinn INN 0 0
Vout OUT 0 ${output}
Vphase PHASE 0 0
Vpair PAIR 0 0
Xcore INP INN OUT A C PAIR PAIR PAIR PHASE PHASE 0 ln_core
.end
