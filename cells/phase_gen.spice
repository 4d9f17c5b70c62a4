* three-phase generator: two-bit state counter timed by two ramps

.subckt phase_gen vdd vss vctrl range en pa pr pb clk

* control voltage to current
* the degeneration sets the top of the span, so the lvt input still has headroom at vdd = 1.0 v
xmin vmir vctrl vdeg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xrdeg vdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xmref vmir vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1

* floor current
* a gate-source voltage over a resistor, so the lowest frequency follows vdd far less than
* with a resistor from vdd, and the clock never stops at low vctrl
xrfl1 vdd flg vss sky130_fd_pr__res_high_po w=0.35 l=1500
xmfl1 flg fls vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xmfl2 vmir flg fls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xrfl2 fls vss vss sky130_fd_pr__res_high_po w=0.35 l=3500

* ph1 and ph3 ramp
* t = c * vgs(detector) / i; reset switches from the ron table, under 7 kohm at ss, 1.0 v
xmsrc13 src13 vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xmsw13 ramp13 run13b src13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmrs13 ramp13 t13d nrs13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmrr13 nrs13 run13b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc13 ramp13 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xmrng ramp13 rangeb clow vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xclow clow vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xmrip rangeb range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrin rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset delays
* each ramp is reset about 10 ns after its phase ends, so the done pulse that moves the
* state spans several time steps; the series switch on the undelayed signal releases it
* as soon as its next phase starts
xrd13 run13b t13d vss sky130_fd_pr__res_high_po w=0.35 l=220
xcd13 t13d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrd2 prb prd vss sky130_fd_pr__res_high_po w=0.35 l=220
xcd2 prd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ph1 and ph3 detector
* trips where the ramp sinks the mirrored current; the pull-up restores it during the
* reset, because the mirrored current alone takes up to 200 ns at the floor
xmd13 det13b ramp13 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xmpd13 det13b vmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xmpu13 det13b resetb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrsp resetb t13d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrsn resetb t13d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdp13 done13 det13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xmdn13 done13 det13b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xmd13p done13b done13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmd13n done13b done13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ph2 ramp
* rc of about 65 ns to a half-supply detector, less the turn-on gap of the pr driver
xmsw2 top2 prb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xr2 top2 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=280
xmrs2 ramp2 prd nrs2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmrr2 nrs2 prb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdp2 det2b ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmdn2 det2b ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xmep2 done2 det2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmen2 done2 det2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* state counter
* x and y step through 00, 10, 11, 01 (ph1, ph2, ph3, ph2): done13 loads x with not y,
* done2 loads y with x. y waits while done13 is still high, so a late ph1 or ph3 reset
* lengthens ph2 and never skips a half. every state has exactly one exit
xmsxp1 sxb done13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsxp2 sxb yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsxp3 sxb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsxn1 sxb done13 nsx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsxn2 nsx1 yb nsx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsxn3 nsx2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsyp1 syb done2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsyp2 syb x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsyp3 syb done13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsyn1 syb done2 nsy1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsyn2 nsy1 x nsy2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsyn3 nsy2 done13b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmryp1 ryb done2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmryp2 ryb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmryp3 ryb done13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmryn1 ryb done2 nry1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmryn2 nry1 xb nry2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmryn3 nry2 done13b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmryp ry ryb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmryn ry ryb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* state held on 100 ff by keepers of a few ua, so no 10 ns time step can flip a state
* that is not driven (cross-coupled gates flipped at reltol 1e-3). the nmos keeper is
* two l = 8 devices in series because the l = 20 bin fails the operating point at ss
xmxset x sxb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmxrs1 x done13 nxr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmxrs2 nxr y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmxen x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmyset y syb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmyrs y ry vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmyen y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmxbp xb x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmxbn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmybp yb y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmybn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmxkp x xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
xmxkn1 x xb nxk vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmxkn2 nxk xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmykp y yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
xmykn1 y yb nyk vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmykn2 nyk yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* phase decode, active low
xmdap1 pab xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmdap2 pab yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmdap3 pab en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmdan1 pab xb nda1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdan2 nda1 yb nda2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdan3 nda2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdbp1 pbb x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmdbp2 pbb y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmdbn1 pbb x ndb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdbn2 ndb1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrp1 prb x pdra vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmdrp2 pdra y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmdrp3 prb xb pdrb vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmdrp4 pdrb yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
xmdrn1 prb x ndr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrn2 prb y ndr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrn3 ndr xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdrn4 ndr yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrunp1 run13b prb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrunp2 run13b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrunn1 run13b prb nrun1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrunn2 nrun1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output drivers
xgapa pab pa vdd vss phase_gen_out
xgapr prb pr vdd vss phase_gen_out
xgapb pbb pb vdd vss phase_gen_out

* controller clock, rising at the fall of pb
xmclkp clk pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmclkn clk pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends phase_gen

.subckt phase_gen_out inb out vdd vss
* the turn-on edge charges 20 ff through about 0.6 mohm and the turn-off edge is not
* delayed, which opens the break-before-make gap
xrgap vdd gtop vss sky130_fd_pr__res_high_po w=0.35 l=600
xmp1 slow inb gtop vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmn1 slow inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmp2 mid slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmn2 mid slow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* 50 ff load
xmp3 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends phase_gen_out
