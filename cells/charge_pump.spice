* vctrl charge pump: one-shot gated currents, reset preset, end detectors

.subckt charge_pump vdd vss vbn vbp up dn coarse rst_n fix vctrl top bot

xcctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* one-shot
* an up or dn pulse lasts one clock (0.38 to 4.4 us), so the currents are gated for a fixed
* 220 ns from the rising edge; fix holds the one-shot fired, which keeps the pump off
xmnrp1 pump_1 up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmnrp2 pump_2 dn pump_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmnrp3 pump_b fix pump_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmnrn1 pump_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnrn2 pump_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnrn3 pump_b fix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrshot pump_b shot vss sky130_fd_pr__res_high_po w=0.35 l=500
xcshot shot vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xmfdp fired shot vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xmfdn fired shot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xmfbp fired_b fired vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmfbn fired_b fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmugp1 up_pulse_b up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmugp2 up_pulse_b fired_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmugn1 up_pulse_b up up_gate_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmugn2 up_gate_1 fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmcbp coarse_b coarse vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmcbn coarse_b coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* up currents, about 2.3 ua fine and 9 ua coarse from the 0.5 ua vbp reference
* the mirrors are lvt, as is the bias's own vbp diode
* 2.3 ua for the 220 ns window on 20 pf is the 25 mv fine step
* the switches sit in the sources: a drain switch can't conduct with vctrl near 0.25 v, and an
* off lvt pfet leaks up to 0.3 ua at ff, 70 c; wide standard-vt switches keep the mirror error small
xmups up_top up_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.2 as=3.2 pd=25 ps=25
xmupk coarse_top coarse_b up_top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.7 as=1.7 pd=13 ps=13
xmupf vctrl vbp up_top vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=0.3 as=0.3 pd=2.8 ps=2.8
xmupc vctrl vbp coarse_top vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=3 as=3 pd=23 ps=23

* down currents from the 0.5 ua vbn reference, switches in the drain
xmdnf src_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmdnc big_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2
xmdnk big_dn coarse src_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmdns mid_dn dn src_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmdnt vctrl fired_b mid_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.5 ps=2.5

* reset preset
* vctrl is pulled up through 200 kohm onto a diode that sits near 0.6 v at 3 ua, so the
* preset follows the nfet threshold, as the phase generator input does, and hardly vdd
xmprn1 preset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprn2 preset fix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprp1 preset_1 rst_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmprp2 preset fix preset_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmpsp1 feed_1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xmpsp2 feed fix feed_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xrfeed feed vctrl vss sky130_fd_pr__res_high_po w=0.35 l=200
* 0.35 ua/um at 0.6 v, from gmid_nfet_01v8.csv
xmdiode vctrl vctrl foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.2 as=2.2 pd=17 ps=17
xmfoot foot preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

* end detectors
* top trips near 0.85 v against 0.5 ua; bot trips near 0.25 v against about 30 na
xmtref top_sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmtsen top_sense vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
xmtip top top_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmtin top top_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmbref bot_sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7
xmbsen bot_sense vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1
xmbip bot_b bot_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmbin bot_b bot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmbop bot bot_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmbon bot bot_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends charge_pump
