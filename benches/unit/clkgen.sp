ln_clkgen phases, dead time, overlap and supply current at 64 kHz

.csparam supply = {vdd}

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
save v(CLK) v(PH1) v(PH2) v(PD1) v(PD2) v(PD1_N) v(PD2_N) i(vdd)
* The step cap keeps the flat parts cheap, and edges are refined by truncation error.
tran 5n 48u 0 10n

let half = supply / 2

* Edge times go to /dev/null, since every printed name = value line would be read as a figure.

* EDGES AT THE THIRD CLK FALL
meas tran fall_ph1 when v(PH1)=half fall=1 td=36u > /dev/null
meas tran fall_pd2 when v(PD2)=half rise=1 td=36u > /dev/null
meas tran fall_pd1 when v(PD1)=half fall=1 td=36u > /dev/null
meas tran fall_ph2 when v(PH2)=half rise=1 td=36u > /dev/null
meas tran fall_pd2n when v(PD2_N)=half fall=1 td=36u > /dev/null
meas tran fall_pd1n when v(PD1_N)=half rise=1 td=36u > /dev/null

* EDGES AT THE THIRD CLK RISE
meas tran rise_ph2 when v(PH2)=half fall=1 td=28u > /dev/null
meas tran rise_pd1 when v(PD1)=half rise=1 td=28u > /dev/null
meas tran rise_pd2 when v(PD2)=half fall=1 td=28u > /dev/null
meas tran rise_ph1 when v(PH1)=half rise=1 td=28u > /dev/null
meas tran rise_pd1n when v(PD1_N)=half fall=1 td=28u > /dev/null
meas tran rise_pd2n when v(PD2_N)=half rise=1 td=28u > /dev/null

* HIGH TIMES
meas tran clk_up when v(CLK)=half rise=1 td=12u > /dev/null
meas tran clk_up_next when v(CLK)=half rise=1 td=28u > /dev/null
meas tran clk_down when v(CLK)=half fall=1 td=36u > /dev/null
meas tran ph2_up when v(PH2)=half rise=1 td=20u > /dev/null

* SUPPLY OVER TWO WHOLE PERIODS
meas tran supply_avg avg i(vdd) from=16.625u to=47.875u > /dev/null

let dead_fall_ns = (fall_ph2 - fall_ph1) * 1e9
let dead_rise_ns = (rise_ph1 - rise_ph2) * 1e9
let overlap_fall_ns = (fall_pd1 - fall_pd2) * 1e9
let overlap_rise_ns = (rise_pd2 - rise_pd1) * 1e9

* Lead takes the earlier PD edge and lag the later one, so a negative overlap cannot hide an edge outside.
let first_fall = (fall_pd1 + fall_pd2 - abs(fall_pd1 - fall_pd2)) / 2
let first_rise = (rise_pd1 + rise_pd2 - abs(rise_pd1 - rise_pd2)) / 2
let last_fall = (fall_pd1 + fall_pd2 + abs(fall_pd1 - fall_pd2)) / 2
let last_rise = (rise_pd1 + rise_pd2 + abs(rise_pd1 - rise_pd2)) / 2
let lead_fall = first_fall - fall_ph1
let lead_rise = first_rise - rise_ph2
let lag_fall = fall_ph2 - last_fall
let lag_rise = rise_ph1 - last_rise
let lead_ns = (lead_fall + lead_rise - abs(lead_fall - lead_rise)) / 2 * 1e9
let lag_ns = (lag_fall + lag_rise - abs(lag_fall - lag_rise)) / 2 * 1e9

let skew_a = abs(fall_pd2n - fall_pd2)
let skew_b = abs(fall_pd1n - fall_pd1)
let skew_c = abs(rise_pd1n - rise_pd1)
let skew_d = abs(rise_pd2n - rise_pd2)
let skew_ab = (skew_a + skew_b + abs(skew_a - skew_b)) / 2
let skew_cd = (skew_c + skew_d + abs(skew_c - skew_d)) / 2
let skew_ns = (skew_ab + skew_cd + abs(skew_ab - skew_cd)) / 2 * 1e9

let period = clk_up_next - clk_up
let clk_duty_pct = (clk_down - clk_up_next) / period * 100
let ph1_duty_pct = (fall_ph1 - rise_ph1) / period * 100
let ph2_duty_pct = (rise_ph2 - ph2_up) / period * 100

let idd_ua = -supply_avg * 1e6

print dead_fall_ns dead_rise_ns overlap_fall_ns overlap_rise_ns lead_ns lag_ns skew_ns
print clk_duty_pct ph1_duty_pct ph2_duty_pct idd_ua

* schedstat holds the CPU time of this process in ns.
set schedule = `cat /proc/$$/schedstat`
let cpu_s = $schedule[1] / 1e9
print cpu_s
.endc

.end
