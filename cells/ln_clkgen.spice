.subckt ln_clkgen VDD VSS CLK PH1 PH2 PD1 PD1_N PD2 PD2_N

* Logic pfets are at L = 0.18 um, not 0.15. At ff and 100 C a 0.15 um pfet_01v8 leaks about 0.1 uA per um, which would take most of the supply budget.

* INPUT BUFFER
xmin1n ckn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens 5 ns edge
xmin1p ckn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n, balanced
xmin2n ckp ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two gate loads
xmin2p ckp ckn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* PH1 = CLK and not late PD2
xmph1na ph1_x ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph1nb ph1_x pd2_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph1pa ph1_m ckn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack, edge not critical
xmph1pb ph1_x pd2_late ph1_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack, edge not critical
xmph1in ph1_b ph1_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph1ip ph1_b ph1_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xmph1dn PH1 ph1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 45 fF in under 1 ns
xmph1dp PH1 ph1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n

* PH2 = not CLK and not late PD1
xmph2na ph2_x ckp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph2nb ph2_x pd1_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph2pa ph2_m ckp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack, edge not critical
xmph2pb ph2_x pd1_late ph2_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack, edge not critical
xmph2in ph2_b ph2_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmph2ip ph2_b ph2_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xmph2dn PH2 ph2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 45 fF in under 1 ns
xmph2dp PH2 ph2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n

* PD2 = not (CLK and held PD1) and not late PH1
* PD2 rises once late PH1 falls, and falls only after PD1_N is down, so the pairs overlap.
xmpd2na pd2_s ckp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xmpd2nb pd2_x pd1_hold pd2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xmpd2nc pd2_x ph1_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmpd2pc pd2_m ph1_late VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xmpd2pa pd2_x ckp pd2_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xmpd2pb pd2_x pd1_hold pd2_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two

* PD1 = not (not CLK and held PD2) and not late PH2
xmpd1na pd1_s ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xmpd1nb pd1_x pd2_hold pd1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, doubled
xmpd1nc pd1_x ph2_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmpd1pc pd1_m ph2_late VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xmpd1pa pd1_x ckn pd1_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xmpd1pb pd1_x pd2_hold pd1_m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two

* PD2 AND PD2_N DRIVERS
* PD2 and PD2_N share one final stage, fed from pd2_b and its complement pd2_t, one light inverter behind.
xmpd2bn pd2_b pd2_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two stages
xmpd2bp pd2_b pd2_x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd2tn pd2_t pd2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast, sets skew
xmpd2tp pd2_t pd2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd2dn PD2 pd2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 35 fF in under 1 ns
xmpd2dp PD2 pd2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd2en PD2_N pd2_t VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as PD2 driver
xmpd2ep PD2_N pd2_t VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as PD2 driver

* PD1 AND PD1_N DRIVERS
xmpd1bn pd1_b pd1_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two stages
xmpd1bp pd1_b pd1_x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd1tn pd1_t pd1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast, sets skew
xmpd1tp pd1_t pd1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd1dn PD1 pd1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 35 fF in under 1 ns
xmpd1dp PD1 pd1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n
xmpd1en PD1_N pd1_t VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as PD1 driver
xmpd1ep PD1_N pd1_t VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as PD1 driver

* OVERLAP HOLD
* Taken from the complements, so the nfet and the pfet switch sets both make before they break.
xmhd1n pd1_hold PD1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets overlap
xmhd1p pd1_hold PD1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets overlap
xmhd2n pd2_hold PD2_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets overlap
xmhd2p pd2_hold PD2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets overlap

* DELAYS
xdph1 VDD VSS PH1 ph1_late ln_clkgen_delay
xdph2 VDD VSS PH2 ph2_late ln_clkgen_delay
xdpd1 VDD VSS PD1 pd1_late ln_clkgen_delay
xdpd2 VDD VSS PD2 pd2_late ln_clkgen_delay

.ends ln_clkgen

* Two of these stages in series set most of the dead time, since poly and MIM spread far less over the corners than gate delay.
.subckt ln_clkgen_delay VDD VSS A Y
xmdrn drv A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, R dominates
xmdrp drv A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xr drv rc VSS sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kOhm
xc rc VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 170 fF, RC near 17 ns
xmrxn Y rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, limits crowbar
xmrxp Y rc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
.ends ln_clkgen_delay
