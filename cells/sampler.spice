* load-voltage sampler: attenuator, hold capacitor and chopping swap

.subckt sampler vdd vss vload sample chop inp inn

* attenuator, 1/4
* 2 mohm in all keeps the draw on vload under 0.8 ua at 1.6 v
xrtop vload live vss sky130_fd_pr__res_high_po w=0.35 l=1500
xrbot live vss vss sky130_fd_pr__res_high_po w=0.35 l=500

* live average
* 375 kohm with 10 pf gives 3.7 us, several switching cycles
xclive live vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sampling switch and hold
* lvt keeps the switch on at vdd = 1.0 v; off, its gate sits 0.3 v below both ends, so junctions set the droop
xmsw live sample held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmdum held sample_b held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmsbp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmsbn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* chopping swap
xmcp1 live chop_b inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcn1 held chop_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcp2 held chop inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcn2 live chop inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcbp chop_b chop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmcbn chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends sampler
