* start-up ring, the replica's only clock

.subckt startup pv vss vctl init pa pb

* ring rail, pv until init and vctl after it
* a max(pv, vctl) selector starves the ring while the two are within a threshold, which is where start-up spends its time
xmvp vring init pv vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmvl vring initb vctl vring sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmip initb init vctl vctl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmin initb init vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xcvring vss vring vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10

* init hold-down from pv
* the supervisor cannot drive init while vctl is near 0 v, and pv coupling through the rail
* switches' gates lifts it to about 0.15 v, which starves the rails at 20% am1. init is held
* low from pv until vctl is up to about half of pv.
xmep early vctl pv pv sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmen early vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xmhold init early vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* three-stage rc ring
* res_high_po into nfet_01v8 gate capacitance, about 80 ns a stage. the gate capacitance is
* partly depleted at low rails and at a high threshold, which offsets the slower inverters there,
* so the period holds within 1.7 to 2.7 mhz over corners and rails from 1.0 to 1.8 v
xsa ra vss vring cd startup_buffer
xra ra rad vss sky130_fd_pr__res_high_po w=0.35 l=600
xca vss rad vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=5.7
xsb b vss vring rad startup_buffer
xrb b bd vss sky130_fd_pr__res_high_po w=0.35 l=600
xcb vss bd vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=5.7
xsc c vss vring bd startup_inverter
xrc c cd vss sky130_fd_pr__res_high_po w=0.35 l=600
xcc vss cd vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=5.7

* complements for the decode
xmaip ab ra vring vring sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmain ab ra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmcip cb c vring vring sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmcin cb c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* phase outputs
* a.c and ab.cb each last a third of the period, with a sixth between them
xoa ra c pa vring vss startup_out
xob ab cb pb vring vss startup_out

.ends startup

* ring stages
* the input inverter is small and long, so the slow rc edge costs little crowbar current
.subckt startup_buffer out vss vdd in
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends startup_buffer

.subckt startup_inverter out vss vdd in
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xmp2 midb mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmn2 midb mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmp3 out midb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmn3 out midb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends startup_inverter

* out = in1.in2, with a driver for the replica's switches
.subckt startup_out in1 in2 out vdd vss
xmp1 outb in1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp2 outb in2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmn1 outb in1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmn2 n1 in2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmop out outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmon out outb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends startup_out
