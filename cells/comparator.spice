* strobed comparator: resistor-loaded preamplifier, pmos strongarm latch, nor output latch

.subckt comparator vdd vss vbn inp inn strobe out

* tail bias, 0.25 ua mirrored up to 0.5 ua
xmbn pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* preamplifier
* 150 um2 per side for 1.3 mv sigma of pair offset (sky130 pfet_01v8_lvt mismatch, 10.9 mv um per device)
* bodies on the tail keep the input range down to 0 v at vdd = 1.0 v
xminp pre_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=5
xminn pre_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=5
* 1.2 mohm loads: gain of about 7, output common mode near 0.3 v for the pmos latch
xrldn pre_n vss vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrldp pre_p vss vss sky130_fd_pr__res_high_po w=0.35 l=1200

* strobe inversion
xmstp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmstn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* strongarm latch, reset low while strobe is low
xmhead head strobe_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xmins rise_s pre_n head vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xminr rise_r pre_p head vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmxps latch_s latch_r rise_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmxpr latch_r latch_s rise_r vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmxns latch_s latch_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmxnr latch_r latch_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrls latch_s strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrlr latch_r strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrrs rise_s strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmrrr rise_r strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output latch
xmop1 out_n1 latch_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmop2 out out_b out_n1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmon1 out latch_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmon2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmbp1 out_b1 latch_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmbp2 out_b out out_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmbn1 out_b latch_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmbn2 out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends comparator
