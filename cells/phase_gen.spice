* three-phase generator: phase latch and half toggle, timed by two ramps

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
xmrs13 ramp13 t13d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc13 ramp13 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xmrng ramp13 rangeb clow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xclow clow vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xmrip rangeb range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrin rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset delays
* each ramp is held for about 10 ns after its phase ends, so the latch it opens
* stays transparent long enough for any time step to see it
xrd13 t13b t13d vss sky130_fd_pr__res_high_po w=0.35 l=220
xcd13 t13d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrd2 prb prd vss sky130_fd_pr__res_high_po w=0.35 l=220
xcd2 prd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
xmrs2 ramp2 prd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xc2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdp2 det2b ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmdn2 det2b ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmep2 done2 det2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmen2 done2 det2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* phase latch
* done13 ends ph1 or ph3 (p low), done2 ends ph2 (p high); each done pulse lasts
* until its ramp is reset, so the latch never races its own inputs
xmp1a pn p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmp1b pn done2 n1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmn1a pn p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmn1b pn done2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp2a n2 pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmp2b n3 done13 n2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmp2c p enb n3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmn2a p pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmn2b p done13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmn2c p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpip t13b p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmpin t13b p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* half select, toggled as each active phase ends
* master and slave enables are kept 10 ns apart by the ramp13 reset delay, because
* the buffered phase latch alone leaves both pass gates open for a gate delay at 1.5 v
xmpdp pd t13d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpdn pd t13d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmmep1 menb p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmep2 menb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmen1 menb p nme vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmmen2 nme pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmmeip men menb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmein men menb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsep1 senb t13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsep2 senb t13d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsen1 senb t13b nse vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsen2 nse t13d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmseip sen senb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsein sen senb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* master follows q late in the active phase, slave takes its inverse early in ph2
xmtmn qbuf men m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtmp qbuf menb m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmp1 mb m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmp2 mb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmmn1 mb m nm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmmn2 nm1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmkmp1 km1 mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmkmp2 m men km1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmkmn2 m menb km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmkmn1 km2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtsn mb sen q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmtsp mb senb q vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmqp qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmqn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmksp1 ks1 qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmksp2 q sen ks1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmksn2 q senb ks2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmksn1 ks2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* 20 ff on each storage node, so a latch cannot flip inside one time step unseen
* by the simulator's charge error control
xcm m vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmqbp qbuf qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmqbn qbuf qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* phase decode, active low
xmdap1 pab p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdap2 pab qbuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdan1 pab p nda vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdan2 nda qbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdbp1 pbb p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdbp2 pbb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdbn1 pbb p ndb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdbn2 ndb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrp1 prb t13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdrp2 prb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmdrn1 prb t13b ndr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrn2 ndr en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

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
