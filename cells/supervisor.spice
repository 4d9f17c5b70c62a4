.subckt supervisor vdd vss vbn vref init rst_n vloc_low

* dividers of vdd
* one divider a comparator, so each hysteresis switch can short a bottom segment with its source at vss.
* the ratios allow for the reference's supply dependence near each threshold.
xrat vdd rstin vss sky130_fd_pr__res_high_po w=0.35 l=1061
xram rstin rstsw vss sky130_fd_pr__res_high_po w=0.35 l=1062
xras rstsw vss vss sky130_fd_pr__res_high_po w=0.35 l=288
xrlt vdd lowin vss sky130_fd_pr__res_high_po w=0.35 l=1237
xrlm lowin lowsw vss sky130_fd_pr__res_high_po w=0.35 l=1120
xrls lowsw vss vss sky130_fd_pr__res_high_po w=0.35 l=42.5

* power-on threshold
* init needs no reference, because the bias core starts only near 0.69 v at ss, 0 c.
* the pull-up's body is an n-well at vdd, so sense follows a fast supply ramp.
xrpu vdd sense vdd sky130_fd_pr__res_high_po w=0.35 l=8750
xmdet sense vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5

* init hysteresis
xmfb sense init vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9

* reference wait, high until vref is up
* the stack needs vref near its final value as well as vdd above one threshold voltage.
* until the reference has risen, both comparators report a supply above their thresholds.
xrpr vdd refwait vdd sky130_fd_pr__res_high_po w=0.35 l=8750
xmrdet refwait vdd foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5
* sized to pass the pull-up current only once vref is above about 0.37 v at ss, 0 c
xmref foot vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5

* init output
* the pfet is weak, so its leakage at ff, 70 c leaves init low from a supply of about 0.15 v
xmip init sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xmin init sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* reset comparator
xmra1 rstdiode vref rsttail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmra2 rstout rstin rsttail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmrl1 rstdiode rstdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmrl2 rstout rstdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmrt rsttail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2

* reset output, held low until the reference is up
xmrp1 rstmid rstout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmrp2 rst_n refwait rstmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmrn1 rst_n rstout vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmrn2 rst_n refwait vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xmrbp rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmrbn rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset hysteresis
* shorted while rst_n is low, which raises the threshold from 0.85 to 0.975 v
xmrsw rstsw rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* low-supply comparator
xmla1 lowdiode vref lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmla2 lowout lowin lowtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmll1 lowdiode lowdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmll2 lowout lowdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmlt lowtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2

* low-supply output, held high until the reference is up
xmlp1 lowmid lowout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmlp2 lowb refwait lowmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmln1 lowb lowout vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmln2 lowb refwait vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xmlbp vloc_low lowb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmlbn vloc_low lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* low-supply hysteresis
* shorted while vloc_low is high, which raises the threshold from 1.01 to 1.035 v
xmlsw lowsw vloc_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

.ends supervisor
