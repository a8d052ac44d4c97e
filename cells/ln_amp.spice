* ledger-null analog top
.subckt ln_amp VDD VSS INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0

XCORE INP INN OUT A C TAIL D1 D2 PH1 PH2 VSS ln_core

XCLK VDD VSS CLK PH1 PH2 PD1 PD1_N PD2 PD2_N ln_clkgen
XSTAGE1 VDD VSS TAIL D1 D2 PD1 PD2 PD1_N PD2_N PB NB CP CN GP GN XP XN GL GNL ln_stage1
XOUT VDD VSS GP GN OUT XP XN PB NB GL GNL ln_output
XBIAS VDD VSS IREF NCAS PB NB CP CN ln_bias
XDAC VDD VSS IREF NCAS SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 A C ln_trimdac
.ends ln_amp
