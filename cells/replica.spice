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
xmiap pab pa drv drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmian pab pa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xmibp pbb pb drv drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmibn pbb pb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* half a, charged on pa
xhalfa pv vss vloc vctl pa pab pb pbb ta1 ta2 tb1 replica_half

* half b, charged on pb
xhalfb pv vss vloc vctl pb pbb pa pab tb1 tb2 ta1 replica_half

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
* the pv-side nfets take their gates from the other half's c1 top,
* which sits at 2 pv while this half charges and near pv while it transfers
.subckt replica_half pv vss vloc vctl chg chgb xfr xfrb top1 top2 other

* flying capacitors
* 5.4 ff/um2 at 0.4 v, from moscap_nfet_01v8_lvt.csv, so 124 pf each
xc1 bot1 top1 bot1 bot1 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23
xc2 bot2 top2 bot2 bot2 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23

* charge switches
* 650 ohm at vgs 0.6 v during start-up, from ron.csv
xms2 bot1 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
xms4 bot2 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
* not from the other half's c2 top, so that no gate oxide sees its 3 pv
xms1n pv other top1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xms3 pv other top2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
* start-up path before the other half's stack has any swing
* the gate is c2 bottom, which s6 ties to c1 top during transfer, so the switch turns itself off
xms1p top1 bot2 pv top1 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35

* transfer switches
xms5 bot1 xfrb pv pv sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35
xms6 bot2 xfrb top1 top1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35

* one-way output
* the gate is low during transfer, except when vloc is above the stack by a threshold,
* then the comparator pfet overrides the weak pull-down and opens the switch
xms7 vloc gout top2 vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmgp gout xfr vctl vctl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmgn gout xfr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
xmgc gout top2 vctl vctl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

.ends replica_half
