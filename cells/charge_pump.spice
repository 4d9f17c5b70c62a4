* vctrl charge pump: one-shot gated mirror currents, reset preset, end detectors

.subckt charge_pump vdd vss vbn vbp vbottom up dn coarse rst_n fix vctrl top bot

xcctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* local bias filters
* each pulse swings the mirror drains and kicks the gate line through their overlap; the kick
* lands on 2 pf here and reaches the shared vbn and vbp lines, which also bias the comparator,
* about 30 times smaller
xrfilter_p vbp bias_p vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcfilter_p bias_p vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrfilter_n vbn bias_n vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcfilter_n bias_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* one-shot
* an up or dn pulse lasts two clocks, 0.28 us or more up to the fastest clock of 7.1 mhz, so
* the currents are gated for a fixed 280 ns from the rising edge. fix holds the one-shot
* fired, which keeps the pump off.
xmnrp1 pump_1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnrp2 pump_2 dn pump_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnrp3 pump_b fix pump_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnrn1 pump_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnrn2 pump_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnrn3 pump_b fix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrshot pump_b shot vss sky130_fd_pr__res_high_po w=0.35 l=350
xcshot shot vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xmfdp fired shot vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xmfdn fired shot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xmfbp fired_b fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmfbn fired_b fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pulse gates
xmugp1 up_pulse_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmugp2 up_pulse_b fired_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmugn1 up_pulse_b up up_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmugn2 up_gate fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdgp1 dn_pulse_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmdgp2 dn_pulse_b fired_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmdgn1 dn_pulse_b dn dn_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdgn2 dn_gate fired_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmdip dn_pulse dn_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmdin dn_pulse dn_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmcbp coarse_b coarse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmcbn coarse_b coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* up currents, 1.8 ua fine and 7.5 ua coarse, from the bias's 0.25 ua vbp diode
* the mirrors repeat the diode's own w=1 l=2 device: wider devices fall in another model bin
* and mirrored 1.25 ua where 2 ua was meant. 7 up units against 4 down units balance the
* bias's 0.46 ua vbn branch (1.8 times vbp); the coarse path has two units more, which its
* switches' drop at ss, 0 c, 1.0 v takes back. 1.8 ua for the 280 ns window on 20 pf is a
* 25 mv step.
* the mirrors stay on and the switches sit in their drains: a source switch swings the
* mirror's source by half a volt, and its gate-source charge then kicks vbp and shrinks the step.
* each path to vctrl has two switches in series, l=0.18, because one w=16 l=0.15 pmos with a
* volt across it leaks 37 na at ff, 70 c, a fine step every 14 us
xmupf1 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf2 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf3 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf4 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf5 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf6 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupf7 up_fine bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc1 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc2 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc3 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc4 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc5 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc6 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc7 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc8 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc9 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc10 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc11 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc12 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc13 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc14 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc15 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc16 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc17 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc18 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc19 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc20 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc21 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc22 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmupc23 up_coarse bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmups1 up_fine up_pulse_b fine_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.3 as=4.3 pd=33 ps=33
xmups2 fine_mid up_pulse_b vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.3 as=4.3 pd=33 ps=33
xmupk up_coarse coarse_b coarse_mid vdd sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=8.6 as=8.6 pd=65 ps=65
xmupsc coarse_mid up_pulse_b vctrl vdd sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=8.6 as=8.6 pd=65 ps=65

* down currents from the vbn diode, the same device repeated
xmdnf1 dn_fine bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnf2 dn_fine bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnf3 dn_fine bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnf4 dn_fine bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc1 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc2 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc3 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc4 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc5 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc6 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc7 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc8 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc9 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc10 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc11 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnc12 dn_coarse bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmdnk dn_fine coarse dn_coarse vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.55 as=0.55 pd=4.6 ps=4.6
xmdns vctrl dn_pulse dn_fine vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.55 as=0.55 pd=4.6 ps=4.6

* reset preset
* a 10 ua mirror pulls vctrl up against a diode with a resistor in its source; the diode's
* falling vgs and the resistor's rising ptat drop roughly cancel over temperature
xmprn1 preset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprn2 preset fix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmprp1 preset_1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmprp2 preset fix preset_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpbp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpbn preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfeed feed bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2
xmfeeds1 feed preset_b feed_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.3 as=4.3 pd=33 ps=33
xmfeeds2 feed_mid preset_b vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.3 as=4.3 pd=33 ps=33
xmclamp vctrl vctrl clamp_source vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=27 as=27 pd=201 ps=201
xrclamp clamp_source clamp_foot vss sky130_fd_pr__res_high_po w=0.35 l=17
xmfoot clamp_foot preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5

* top detector
* trips where the sense device carries the 0.46 ua reference: its weak-inversion vgs plus
* 0.38 v across the source resistor, again with opposite temperature slopes
xmtref top_sense bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmtsen top_sense vctrl top_source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xrtop top_source vss vss sky130_fd_pr__res_high_po w=0.35 l=806
xmtip top top_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmtin top top_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* bottom detector
* vctrl is compared with the bias's vbottom tap, so the trip follows vref and not a threshold
* voltage. the pair sits in its own well, in weak inversion, for headroom at vdd = 1.0 v with
* its gates near 0.24 v, and its size holds the offset near 3 mv (1 sigma)
xmbtail bot_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmbin bot_first vctrl bot_tail bot_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.2 as=2.2 pd=17 ps=17
xmbref bot_mirror vbottom bot_tail bot_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.2 as=2.2 pd=17 ps=17
xmbmd bot_mirror bot_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.1 as=1.1 pd=8.6 ps=8.6
xmbmo bot_first bot_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.1 as=1.1 pd=8.6 ps=8.6

* gain stage
* twice the mirror's width against one bias unit, so it balances where the pair does
xmbg1 bot_sense bot_first vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.1 as=1.1 pd=8.6 ps=8.6
xmbg2 bot_sense bot_first vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.1 as=1.1 pd=8.6 ps=8.6
xmbload bot_sense bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.27 pd=2.5 ps=2.5
xmbop bot bot_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
xmbon bot bot_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends charge_pump
