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
let first = vector(255)
let margin = 10
let step_min = 1
let idd_worst = 0
let shift_worst = 0
let high = 0
let leak = 0
let drift = 0
let reference = 0
op
let const.high = v(vdd)
destroy all

* CODE SWEEP
* The first pass returns A and C to ground and the second to 0.16 V.
set pass = 0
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

    let output = i(vmeter_a) - i(vmeter_c)
    let idd = -i(vsupply)
    if idd > const.idd_worst
      let const.idd_worst = idd
    end

    * saturation margin of the segments, their cascodes and the ladder legs
    let room = abs(@m.xdut.xsource6_1_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource6_1_a.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xsource5_1_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource5_1_a.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xsource4_1_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource4_1_a.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xladder_source_1_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xladder_source_1_a.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xsteer6.xcascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer6.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xsteer5.xcascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer5.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xsteer4.xcascode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer4.xcascode.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xleg3_lower.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xleg3_lower.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xleg2_lower.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xleg2_lower.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xleg1_lower.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xleg1_lower.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xleg0_lower.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xleg0_lower.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end
    let room = abs(@m.xdut.xend_lower.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xend_lower.msky130_fd_pr__pfet_01v8[vdsat])
    if room < const.margin
      let const.margin = room
    end

    if $pass eq 0
      let const.first[$index] = output
      if $index gt 0
        let step = output - const.first[$index - 1]
        if step < const.step_min
          let const.step_min = step
        end
      end
      if $index eq 127
        let const.leak = abs(i(vmeter_a)) + abs(i(vmeter_c))
      end
    else
      let shift = abs(output - const.first[$index])
      if shift > const.shift_worst
        let const.shift_worst = shift
      end
    end
    destroy all
    let next = $index + 1
    set index = "$&next"
  end
  set pass = 1
  alter vreturn dc = 0.16
end
alter vreturn dc = 0

* SUPPLY AND TEMPERATURE DRIFT
* Full scale at each supply and temperature extreme against 1.8 V and 27 C.
let const.drift = 0
let const.reference = 0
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
    let fullscale = i(vmeter_a)
    if const.reference eq 0
      let const.reference = fullscale
    end
    let change = abs(fullscale / const.reference - 1)
    if change > const.drift
      let const.drift = change
    end
    destroy all
  end
end

* FIGURES
setplot const
let lsb_pos = 1e9 * (first[254] - first[127]) / 127
let lsb_neg = 1e9 * (first[127] - first[0]) / 127
let range_pos = 1e9 * first[254]
let range_neg = -1e9 * first[0]
let step_least = 1e9 * step_min
let idd_most = 1e6 * idd_worst
let shift_most = 1e9 * shift_worst
let leak_zero = 1e12 * leak
let drift_percent = 100 * drift
let split = 100 * (2 * (first[191] - first[127]) / (first[254] + first[128] - 2 * first[127]) - 1)
echo "lsb_pos_na = $&lsb_pos"
echo "lsb_neg_na = $&lsb_neg"
echo "step_min_na = $&step_least"
echo "range_pos_na = $&range_pos"
echo "range_neg_na = $&range_neg"
echo "idd_ua = $&idd_most"
echo "headroom_margin_v = $&margin"
echo "return_shift_na = $&shift_most"
echo "zero_leak_pa = $&leak_zero"
echo "drift_pct = $&drift_percent"
echo "msb_split_pct = $&split"
.endc
.end
