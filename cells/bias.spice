.subckt bias vdd vss vbn vbp vref vbottom

* ptat core
* weak-inversion beta multiplier, i = n vt ln(8) / r1, about 0.25 ua a branch
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xp2 core vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xn1 core core vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xn2 vbp core degen vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1
xr1 degen vss vss sky130_fd_pr__res_high_po w=0.35 l=281

* nmos mirror gate
* w=2 l=2 at vbp gives 0.5 ua into a diode of the consumers' size
xp5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2

* reference
* a divided gate-source voltage plus a ptat current into the divider's tap
* the lower leg is tapped at vbottom (0.47 of vref) for the pump's bottom detector, which
* loads it with gates only
xp3 junction vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xnj junction junction vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xra junction vref vss sky130_fd_pr__res_high_po w=0.35 l=767
xrb1 vref vbottom vss sky130_fd_pr__res_high_po w=0.35 l=898
xrb2 vbottom vss vss sky130_fd_pr__res_high_po w=0.35 l=808
xp4 vref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up
* kick holds its charge from the supply ramp and injects current until the core runs.
* the sense device then empties it, so no current is left once started.
xcst vdd kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmst vbp kick core vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xmsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

.ends bias
