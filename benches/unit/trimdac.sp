ln_trimdac unit bench, one operating point a code

* SUPPLY
Vsupply vdd 0 {vdd}

* REFERENCE STACK
* The 5 uA comes from the reference's own supply, so it is not part of IDD.
Iref 0 nref 5u
Xref1_upper ref_mid nref ref_stack1 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref1_lower ref_stack1 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref2_upper ref_mid nref ref_stack2 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref2_lower ref_stack2 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref3_upper ref_mid nref ref_stack3 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref3_lower ref_stack3 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref4_upper ref_mid nref ref_stack4 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref4_lower ref_stack4 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref5_upper ref_mid nref ref_stack5 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref5_lower ref_stack5 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref6_upper ref_mid nref ref_stack6 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref6_lower ref_stack6 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref7_upper ref_mid nref ref_stack7 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref7_lower ref_stack7 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref8_upper ref_mid nref ref_stack8 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref8_lower ref_stack8 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref9_upper ref_mid nref ref_stack9 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref9_lower ref_stack9 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref10_upper ref_mid nref ref_stack10 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref10_lower ref_stack10 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref11_upper ref_mid nref ref_stack11 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref11_lower ref_stack11 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref12_upper ref_mid nref ref_stack12 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref12_lower ref_stack12 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref13_upper ref_mid nref ref_stack13 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref13_lower ref_stack13 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref14_upper ref_mid nref ref_stack14 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref14_lower ref_stack14 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref15_upper ref_mid nref ref_stack15 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref15_lower ref_stack15 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref16_upper ref_mid nref ref_stack16 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref16_lower ref_stack16 nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_cascode1 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode2 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode3 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode4 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode5 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode6 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode7 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode8 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode9 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode10 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode11 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode12 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode13 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode14 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode15 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_cascode16 nref ncas ref_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* CASCODE GATE
Incas 0 ncas 1u
Xncas_upper ncas ncas ncas_stack 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xncas_lower ncas_stack ncas 0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* DEVICE UNDER TEST
Xdut vdd 0 nref ncas sign mag6 mag5 mag4 mag3 mag2 mag1 mag0 a c ln_trimdac

* BALANCING RESISTORS
* The return source is lifted to 0.16 V for the headroom pass.
Rbalance_a a a_tester 900
Rtester a_tester a_meter 50
Vmeter_a a_meter return 0
Rbalance_c c c_meter 900
Vmeter_c c_meter return 0
Vreturn return 0 0

* CODE INPUTS
Vsign sign_drive 0 0
Rsign sign_drive sign 100
Vmag6 mag6_drive 0 0
Rmag6 mag6_drive mag6 100
Vmag5 mag5_drive 0 0
Rmag5 mag5_drive mag5 100
Vmag4 mag4_drive 0 0
Rmag4 mag4_drive mag4 100
Vmag3 mag3_drive 0 0
Rmag3 mag3_drive mag3 100
Vmag2 mag2_drive 0 0
Rmag2 mag2_drive mag2 100
Vmag1 mag1_drive 0 0
Rmag1 mag1_drive mag1 100
Vmag0 mag0_drive 0 0
Rmag0 mag0_drive mag0 100

* The sparse solver reorders the matrix at every operating point, which
* doubles the run time of the sweep, so KLU is used.
.options klu

.control
set wr_singlescale
* Each operating point adds its own row to the file.
set appendwrite
* A vector of the const plot must exist before another plot can set it.
let high = 0
op
let const.high = v(vdd)
destroy all

* CODE SWEEP
* The first pass returns A and C to ground and the second to 0.16 V. Every row
* holds the code, both meter currents, the supply current, then vds and vdsat
* of the segments, their cascodes and the ladder legs.
set sweep = trimdac_ground.txt
repeat 2
  set index = 0
  repeat 255
    let code = $index - 127
    let magnitude = abs(code)
    let level = (code lt 0) * const.high
    alter vsign dc = $&level
    let bit = magnitude ge 64
    let magnitude = magnitude - 64 * bit
    let level = bit * const.high
    alter vmag6 dc = $&level
    let bit = magnitude ge 32
    let magnitude = magnitude - 32 * bit
    let level = bit * const.high
    alter vmag5 dc = $&level
    let bit = magnitude ge 16
    let magnitude = magnitude - 16 * bit
    let level = bit * const.high
    alter vmag4 dc = $&level
    let bit = magnitude ge 8
    let magnitude = magnitude - 8 * bit
    let level = bit * const.high
    alter vmag3 dc = $&level
    let bit = magnitude ge 4
    let magnitude = magnitude - 4 * bit
    let level = bit * const.high
    alter vmag2 dc = $&level
    let bit = magnitude ge 2
    let magnitude = magnitude - 2 * bit
    let level = bit * const.high
    alter vmag1 dc = $&level
    let level = magnitude * const.high
    alter vmag0 dc = $&level
    op
    let code = $index - 127
    setscale code
    wrdata $sweep i(vmeter_a) i(vmeter_c) i(vsupply)
+ @m.xdut.xsource6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsource6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsource5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsource5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsource4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsource4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xladder_source.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xladder_source.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer6.xcascode.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer6.xcascode.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer5.xcascode.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer5.xcascode.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsteer4.xcascode.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer4.xcascode.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xleg3_lower.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xleg3_lower.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xleg2_lower.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xleg2_lower.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xleg1_lower.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xleg1_lower.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xleg0_lower.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xleg0_lower.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xend_lower.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xend_lower.msky130_fd_pr__pfet_01v8[vdsat]
    destroy all
    let next = $index + 1
    set index = "$&next"
  end
  set sweep = trimdac_lifted.txt
  alter vreturn dc = 0.16
end
alter vreturn dc = 0

* SUPPLY AND TEMPERATURE DRIFT
* Full scale at each supply and temperature extreme, one row each.
alter vsign dc = 0
foreach supply 1.8 1.62 1.98
  alter vsupply dc = $supply
  alter vmag6 dc = $supply
  alter vmag5 dc = $supply
  alter vmag4 dc = $supply
  alter vmag3 dc = $supply
  alter vmag2 dc = $supply
  alter vmag1 dc = $supply
  alter vmag0 dc = $supply
  foreach temperature 27 0 100
    option temp = $temperature
    op
    let temperature = $temperature
    setscale temperature
    wrdata trimdac_drift.txt v(vdd) i(vmeter_a)
    destroy all
  end
end
rusage
.endc
.end
