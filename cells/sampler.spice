* load-voltage sampler: attenuator, hold capacitor and chopping swap

.subckt sampler vdd vss vload sample chop inp inn

* attenuator, 1/4
xrtop vload tap vss sky130_fd_pr__res_high_po w=0.35 l=450
xrbot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* live average, two sections
* the comparator follows live's mean while held is a snapshot, so live's ripple must be small
* at its sampling phase too: two sections (1.1 and 1.8 us alone) leave 0.05 mv of a 50 mv
* ripple at 1.8 mhz. the 30 pf is large against the hold side (12 pf plus the comparator's
* input gate) so that sampling moves live by little.
xcfirst tap vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrsecond tap live vss sky130_fd_pr__res_high_po w=0.35 l=60
xclive1 live vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclive2 live vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclive3 live vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sampling switch and hold
* every switch touching held sits in a deep n-well p-well tied to live, so its junctions
* see only the few mv between held and live: neither junction leakage nor the simulator's
* gmin can discharge the hold node. the dummy has the switch's overlap and, since the held
* side is the smaller one, a little more than half its channel (l=0.42 against 0.3).
xmsw live sample held live sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.22 as=0.22 pd=2.2 ps=2.2
xmdum held sample_b held live sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.11 as=0.11 pd=1.4 ps=1.4
* held couples to the input pair's tail through about 26 pf of gate and follows part of every
* move of live, which shrinks the compared difference. 12 pf cuts that share to about 0.3
* (0.45 with 6 pf) in the whole-ip climb.
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xmsbp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmsbn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* chopping swap
xmcp1 live chop_b inp live sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcn1 held chop_b inn live sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcp2 held chop inp live sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcn2 live chop inn live sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.4 ps=1.4
xmcbp chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmcbn chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* the well's junction to the deep n-well hangs on live, which the attenuator drives, so it
* is left out: the kit's pw2dn diode scales gmin by its area and would draw about 1 ua here

.ends sampler
