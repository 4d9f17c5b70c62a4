* series-parallel tripler for the local supply, halves a and b

.subckt replica pv vss vloc vctl vbn vref init pa pb

* gate-drive rail, pv until init and vctl after it
* the switches' off level must not fall below pv, or the pfets on pv leak through the
* charge switches at ff, 70 c, which is what a max(pv, vctl) selector does while the two are close
xmdrp drv init pv drv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xmdrl drv initb vctl drv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xmip initb init vctl vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmin initb init vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xcdrv vss drv vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10

* phase inverters on the drive rail
* each drives 0.8 pf of s5 and s6 gate in about 2 ns
xmiap pab pa drv drv sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
xmian pab pa vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
xmibp pbb pb drv drv sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
xmibn pbb pb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15

* half a, charged on pa
xhalfa pv vss vloc vctl pa pab pb pbb ta1 ta2 tb2 replica_half

* half b, charged on pb
xhalfb pv vss vloc vctl pb pbb pa pab tb1 tb2 ta2 replica_half

* vloc decoupling
* 7.6 ff/um2 at 1.1 v, from moscap_nfet_01v8_lvt.csv, so 2.5 nf
xcdec vss vloc vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=330

* supply clamp
* vctl/3.1 against vref trips near 1.70 v at ss, 0 c, where vref has risen to about 0.54 v.
* the tail takes a quarter of the bias unit, about 0.12 ua.
xrct vctl clin vss sky130_fd_pr__res_high_po w=0.35 l=5562
xrcb clin vss vss sky130_fd_pr__res_high_po w=0.35 l=2648
xmc1 cldiode vref cltail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmc2 clout clin cltail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmc3 cldiode cldiode vctl vctl sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmc4 clout cldiode vctl vctl sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmct cltail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4

* the clamp loads pv, not vloc, so the stack follows vloc down and the clamp current is not control power.
* the gate switch is standard-vt, so it stays off below about 0.9 v whatever the comparator says while vref is still rising
xmcs shunt clout vctl vctl sky130_fd_pr__pfet_01v8 w=1 l=0.5
xrcs shunt vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
xmps pv shunt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6

.ends replica

* one tripler half
* charge: c1 and c2 across pv; transfer: pv, c1 and c2 in series onto vloc
* the other half's c2 top sits near vloc while this half charges
.subckt replica_half pv vss vloc vctl chg chgb xfr xfrb top1 top2 other

* flying capacitors
* 5.4 ff/um2 at 0.4 v, from moscap_nfet_01v8_lvt.csv, plus 2 ff/um2 of mim placed over the
* same area, so 170 pf each on 23,000 um2
xc1 bot1 top1 bot1 bot1 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23
xc2 bot2 top2 bot2 bot2 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23
xm1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25
xm2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25

* deep n-wells under the flying capacitors, held at vloc through 4 mohm
xw1 bot1 well1 vss vloc replica_well
xw2 bot2 well2 vss vloc replica_well

* charge switches
* 650 ohm at vgs 0.6 v during start-up, from ron.csv
xms2 bot1 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
xms4 bot2 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
* gates on the other half's c2 top, which s7 holds near vloc, so they see vloc - pv.
* the other half's c1 top gave only pv of drive, 6 kohm for s3 at ff, 70 c.
xms1n pv other top1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
xms3 pv other top2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
* start-up path before the other half's stack has any swing
* the gate is c2 bottom, which s6 ties to c1 top during transfer, so the switch turns itself off
xms1p top1 bot2 pv top1 sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35

* transfer switches
* s5 has only pv of gate drive, 200 ohm at vsg 0.47 v, ff, 70 c
xms5 bot1 xfrb pv pv sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35
xms6 bot2 xfrb top1 top1 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35

* one-way output
* the gate is low during transfer, except when vloc is above the stack by a threshold,
* then the comparator pfet overrides the weak pull-down and opens the switch.
* s7 is about twice as strong as s5 and s6 in series, so the stack's top stays near vloc
* as the stack forms, where it would otherwise start each transfer near 3 pv.
xms7 vloc gout top2 vloc sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmgp gout xfr vctl vctl sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmgn gout xfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xmgc gout top2 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

.ends replica_half

* pwell to deep n-well and deep n-well to substrate of one capacitor, at 0.8 v and 1.3 v reverse bias.
* estimated parasitics from the kit's junction model, with the well's area and edge, as in the power stage.
* they stand in series, about 1.2 pf, and damp the kick of the switch gates into a floating stack.
.subckt replica_well pwell dnw vss bias
.param pw_area=0.0263e-6 pw_edge=0.65e-3 dnw_area=0.0265e-6 dnw_edge=0.655e-3
cpw pwell dnw {sw_pw_dnw_cj*pw_area/pow(1 + 0.8/0.58758, 0.33982) + 3.743e-10*sw_func_pw_dnw_cj*pw_edge/pow(1 + 0.8/0.5348, 0.23357)}
cdn dnw vss {sw_dnw_sub_cj*dnw_area/pow(1 + 1.3/0.5348, 0.49) + 8.1664e-10*sw_func_dnw_sub_cj*dnw_edge/pow(1 + 1.3/0.5348, 0.20024)}
xrbias bias dnw vss sky130_fd_pr__res_high_po w=0.35 l=4000
.ends replica_well
