* placeholder until the DAC lands
.subckt ln_trimdac VDD VSS NREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C
RPA A VSS 1e12
RPC C VSS 1e12
.ends ln_trimdac
