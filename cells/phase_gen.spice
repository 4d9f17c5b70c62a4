* three-phase generator: two-bit gray ring (ph1 00, ph2 01, ph3 11, ph2 10) timed by two ramps

.subckt phase_gen vdd vss vctrl range en pa pr pb clk

* control voltage to current
* the lvt input keeps its source below 0.6 v, so the pmos diode still has headroom at vdd = 1.0 v
xmin vmir vctrl vdeg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xrdeg vdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=900
xmref vmir vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1

* floor current
* about 1/10 of (vdd - vgs)/1.5 mohm, so f stays measurable at vctrl = 0.2 v on every corner
xrfl vdd nfl vss sky130_fd_pr__res_high_po w=0.35 l=1500
xmfl nfl nfl vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1
xmfl2 vmir nfl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* ph1 and ph3 ramp
* t = c * vgs(detector) / i, so the delay does not follow vdd
xmsrc13 src13 vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmsw13 ramp13 t13b src13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmrs13 ramp13 t13b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc13 ramp13 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xmrng ramp13 rangeb clow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xclow clow vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xmrip rangeb range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrin rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ph1 and ph3 detector
* trips where the ramp sinks the mirrored current
xmd13 det13b ramp13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmpd13 det13b vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmdp13 done13 det13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xmdn13 done13 det13b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ph2 ramp
* rc = 52 ns with a half-supply detector gives about 36 ns on any vdd
xmsw2 top2 prb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xr2 top2 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=195
xmrs2 ramp2 prb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdp2 det2b ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmdn2 det2b ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmep2 done2 det2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmen2 done2 det2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch b loads not a at the end of ph1 and ph3
xmtbn ab done13 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtbp ab det13b b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbp1 bb b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbp2 bb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbn1 bb b nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmbn2 nb1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmbfp1 fb1 bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbfp2 b done13 fb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbfn2 b det13b fb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmbfn1 fb2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch a loads b at the end of ph2
xmtan b done2 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtap b det2b a vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmap1 ab a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmap2 ab en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xman1 ab a na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xman2 na1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmafp1 fa1 ab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmafp2 a done2 fa1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmafn2 a det2b fa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmafn1 fa2 ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* state decode
xmpap1 pab ab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpap2 pab bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpap3 pab en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpan1 pab ab npa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpan2 npa1 bb npa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpan3 npa2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpbp1 pbb a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpbp2 pbb b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpbn1 pbb a npb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpbn2 npb1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtp1 t13 pab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmtp2 t13 pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmtn1 t13 pab nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtn2 nt1 pbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtip t13b t13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmtin t13b t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprp1 prb t13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmprp2 prb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmprn1 prb t13b npr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprn2 npr1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output drivers
* the resistor slows only the rising edge, which opens the break-before-make gap
xgapa pab pa vdd vss phase_gen_out
xgapr prb pr vdd vss phase_gen_out
xgapb pbb pb vdd vss phase_gen_out

* controller clock, rising at the fall of pb
xmclkp clk pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmclkn clk pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends phase_gen

.subckt phase_gen_out inb out vdd vss
xrgap vdd gtop vss sky130_fd_pr__res_high_po w=0.35 l=600
xmp1 slow inb gtop vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmn1 slow inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* long channels give the gap capacitance and bound the shoot-through on the slow edge
xmp2 mid slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
xmn2 mid slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* 0.2 pf load
xmp3 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends phase_gen_out
