* series-parallel tripler for the local supply, halves a and b

.subckt replica pv vss vloc pa pr pb

* gate-drive rail, the higher of pv and vloc
xmdrp drv vloc pv drv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
xmdrl drv pv vloc drv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
* neither pfet conducts while pv and vloc are within a threshold, so the phases
* themselves recharge the rail through switches closed by the inverted phase
xmdra drv pab pa drv sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmdrb drv pbb pb drv sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xcdrv vss drv vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10

* phase inverters on the drive rail
xmiap pab pa drv drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmian pab pa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xmibp pbb pb drv drv sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmibn pbb pb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* half a, charged on pa
xhalfa pv vss vloc pa pab pb pbb ta1 ta2 tb1 tb2 replica_half

* half b, charged on pb
xhalfb pv vss vloc pb pbb pa pab tb1 tb2 ta1 ta2 replica_half

* vloc decoupling
* 7.6 ff/um2 at 1.1 v, from moscap_nfet_01v8_lvt.csv, so 2.5 nf
xcdec vss vloc vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=330

* shunt clamp
* two lvt diodes and 0.64 mohm put the trip near 1.7 v with about 1 ua at 1.4 v
xmcl1 cl1 cl1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmcl2 clg clg cl1 cl1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xrcl clg vss vss sky130_fd_pr__res_high_po w=0.35 l=700
xmcls vloc clg vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5

.ends replica

* one tripler half
* charge: c1 and c2 across pv; transfer: pv, c1 and c2 in series onto vloc
* the pv-side switches s1 and s3 take their gates from the other half's stack,
* which sits at 2 pv and 3 pv while this half charges and near pv while it transfers
.subckt replica_half pv vss vloc chg chgb xfr xfrb top1 top2 other1 other2

* flying capacitors
* 5.4 ff/um2 at 0.4 v, from moscap_nfet_01v8_lvt.csv, so 124 pf each
xc1 bot1 top1 bot1 bot1 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23
xc2 bot2 top2 bot2 bot2 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=23

* charge switches
* 650 ohm at vgs 0.6 v during start-up, from ron.csv
xms2 bot1 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
xms4 bot2 chg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15
* 440 ohm at vgs 1.0 v, from ron.csv
xms1n pv other2 top1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xms3n pv other2 top2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* c1 top of the other half swings first at start-up, because s1p needs no swing
xms3s pv other1 top2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
* leaks c2 back to pv in transfer while the drive rail is below 3 pv by a threshold, which only clamps the stack during start-up
xms3p top2 chgb pv top2 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35
* start-up path before the other half's c2 top has any swing
* the gate is c2 bottom, which s6 ties to c1 top during transfer, so the switch turns itself off
xms1p top1 bot2 pv top1 sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35

* transfer switches
xms5 bot1 xfrb pv pv sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35
xms6 bot2 xfrb top1 top1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35

* one-way output
* the gate is low during transfer, except when vloc is above the stack by a threshold,
* then the comparator pfet overrides the weak pull-down and opens the switch
xms7 vloc gout top2 vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.3 as=2.3 pd=16.6 ps=16.6
xmgp gout xfr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmgn gout xfr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
xmgc gout top2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

.ends replica_half
