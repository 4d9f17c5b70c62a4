* comparator offset: a slow differential ramp up and back down, strobed every microsecond

.param vcm=0.325 span=2.5m tramp=100u tstart=10u
.param tstop={tstart+2*tramp+2u}

* supply and bias
vsupply supply 0 {vdd}
vblocks supply supply_blocks 0
rsupply supply_blocks vdd 10
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
rbiassupply supply bias_supply 10
xbias bias_supply 0 vbn vbp vref vbottom bias

* inputs: the held and live sides as the sampler presents them, 12 pf and 30 pf behind 10 kohm
vdiff difference 0 pwl(0 {-span} {tstart} {-span} {tstart+tramp} {span} {tstart+2*tramp} {-span})
bplus plus_drive 0 v={vcm+v(difference)/2}
bminus minus_drive 0 v={vcm-v(difference)/2}
rplus plus_drive inp 10k
rminus minus_drive inn 10k
xcplus inp 0 sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xcminus1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

vstrobe_drive strobe_drive 0 pulse(0 {vdd} 0.5u 2n 2n 250n 1u)
rstrobe strobe_drive strobe 1k

* the equalisation stays off, so the preamplifiers follow the ramp
veq eq 0 0
xcomparator vdd 0 vbn inp inn strobe eq cmp comparator

* next stage: the controller's input inverter
xmcmpp cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmcmpn cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cwires cmp 0 5f

.save v(cmp) v(difference)

.csparam vdd={vdd} tstart={tstart} tramp={tramp} tstop={tstop}

.control
set num_threads=1
tran 10n $&tstop 0 10n
let half = vdd/2
let t_turn = tstart + tramp
meas tran t_up when v(cmp)=$&half rise=1 from=$&tstart to=$&t_turn
meas tran t_down when v(cmp)=$&half fall=1 from=$&t_turn to=$&tstop
meas tran trip_up find v(difference) at=$&t_up
meas tran trip_down find v(difference) at=$&t_down
let offset_input = 1000*(trip_up + trip_down)/2
let offset = 4*offset_input
let hysteresis = 1000*(trip_up - trip_down)
echo "offset_input_mv = $&offset_input"
echo "offset_mv = $&offset"
echo "ramp_lag_mv = $&hysteresis"
.endc

.end
