* strobed comparator: three resistor-loaded preamplifiers, a differential-to-single-ended stage
* and an edge-triggered capture register

.subckt comparator vdd vss vbn inp inn strobe eq out

* bias
* the input pair's tail follows its current, and held follows the tail through the pair's gate
* against 12 pf of its own, so nothing but the bias may touch the first stage's tail line
xmbn pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xcbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the later stages swing their tails and drains by up to a volt, so they have a bias line of
* their own and cannot kick the first stage's tail
xmbn2 pbias_late vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmbp2 pbias_late pbias_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xcbias2 pbias_late vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* first preamplifier
* 4000 um2 a side for 0.24 mv sigma of pair offset (pfet_01v8_lvt vth0 slope 10.9 mv um);
* standard-vt devices would be a third of the size but need 0.9 v of gate drive at 6 na/um
* (gmid_pfet_01v8.csv). the resistor loads drop 0.4 v, which keeps the pair saturated from
* ss, 0 c, 1.0 v to ff, 70 c, so the stage gains only about 7.
xmt1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4
xmi1 first_n inp tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=200 l=20
xmi2 first_p inn tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=200 l=20
xrl1 first_n vss vss sky130_fd_pr__res_high_po w=0.7 l=2700
xrl2 first_p vss vss sky130_fd_pr__res_high_po w=0.7 l=2700

* second preamplifier
* 750 um2 a side: the first stage's low gain leaves this pair's offset visible, and its gate
* capacitance on the first stage's 1.3 mohm loads sets the comparator's speed
xmt2 tail2 pbias_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4
xmi3 second_n first_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=50 l=15
xmi4 second_p first_n tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=50 l=15
xrl3 second_n vss vss sky130_fd_pr__res_high_po w=0.35 l=2700
xrl4 second_p vss vss sky130_fd_pr__res_high_po w=0.35 l=2700

* third preamplifier
xmt3 tail3 pbias_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi5 third_n second_p tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=20 l=5
xmi6 third_p second_n tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=20 l=5
xrl5 third_n vss vss sky130_fd_pr__res_high_po w=0.35 l=4000
xrl6 third_p vss vss sky130_fd_pr__res_high_po w=0.35 l=4000

* preamplifier equalisation
* the first stage settles in about 3.5 us, so a strong decision lingers into the next step and,
* with the inputs swapped every step, outvotes a weak one of the same sign. eq shorts each
* stage's outputs while the hold samples, and every comparison starts from balance.
xmeq1 first_n eq first_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmeq2 second_n eq second_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmeq3 third_n eq third_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* single-ended stage
xmt4 tail4 pbias_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi7 mirror third_n tail4 tail4 sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmi8 single third_p tail4 tail4 sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xml7 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
xml8 single mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2

* output stage
* twice the mirror device against twice a branch current, so it trips where the pair balances
xmo1 decision pbias_late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmo2 decision single vss vss sky130_fd_pr__nfet_01v8 w=1 l=2

* strobe buffers
* standard-vt pmos in the logic: an off lvt pmos leaks about 0.2 ua at ff, 70 c
xmcbp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmcbn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmckp clock strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmckn clock strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* capture register, master open while strobe is low
* each storage node is moved only by its clocked stack and held against 0.2 pf by a keeper of
* at most 2.2 ua (ff, 70 c, 1.5 v). a keeper can then move its node by about 0.2 v in one
* 20 ns time step, so no solution of a step has the stored state flipped. minimum
* cross-coupled inverters on a few ff flipped inside one step at the whole-ip settings, since
* the truncation test does not see so little charge.
xmdip decision_b decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmdin decision_b decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* master
xmmsp1 master_up decision_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmmsp2 master clock master_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmmsn2 master strobe_b master_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmmsn1 master_down decision_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcmaster master vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmmbp master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmmbn master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the nfet keeper is two l=8 devices in series, because an nfet of l=20 stops the transient at ss
xmmkp master master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xmmkn1 master master_b master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmmkn2 master_keep master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8

* slave
* w=4 pull-up for a decision in about 35 ns at ss_cold, 1.0 v (55 ns at w=2)
xmssp1 slave_up master_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmssp2 slave strobe_b slave_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmssn2 slave clock slave_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmssn1 slave_down master_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcslave slave vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmsbp slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmsbn slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmskp slave slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xmskn1 slave slave_b slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xmskn2 slave_keep slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8

* output
xmop out slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmon out slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends comparator
