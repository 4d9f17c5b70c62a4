* mppt front end: sampler, comparator and charge pump on a scripted climber sequence

* 1.8 mhz step grid from t0; steps 1 to 3 last 16 cycles, step 4 holds for 284 us before its strobe
.param tc=555.556n t0=18.5u edge=2n
.param tstrobe={t0+561*tc}
.param tstop={tstrobe+2*tc}

* supply and bias
vsupply supply 0 {vdd}
vblocks supply supply_blocks 0
rsupply supply_blocks vdd 10
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
rbiassupply supply bias_supply 10
xbias bias_supply 0 vbn vbp vref bias

* load rail: 1.3 v with +-2 mv steps and 50 mv of ripple at the clock
vload_steps load_steps 0 pwl(0 1.3 {t0+3*tc} 1.3 {t0+3*tc+edge} 1.302 {t0+19*tc} 1.302 {t0+19*tc+edge} 1.304
+ {t0+35*tc} 1.304 {t0+35*tc+edge} 1.302 {t0+52*tc} 1.302 {t0+52*tc+edge} 1.3)
vload_ripple load_source load_steps pulse(0 0.05 {t0-33*tc} {tc/2} {tc/2} 0 {tc})
rload load_source vload 100

* digital inputs through 1 kohm with 2 ns edges
vfix_drive fix_drive 0 pwl(0 {vdd} 11.5u {vdd} {11.5u+edge} 0)
rfix fix_drive fix 1k
vrst_drive rst_drive 0 pwl(0 0 18u 0 {18u+edge} {vdd})
rrst rst_drive rst_n 1k
* sample is high through reset, as the controller holds it
vsample_drive sample_drive 0 pwl(0 {vdd} {t0+1*tc} {vdd} {t0+1*tc+edge} 0
+ {t0+16*tc} 0 {t0+16*tc+edge} {vdd} {t0+17*tc} {vdd} {t0+17*tc+edge} 0
+ {t0+32*tc} 0 {t0+32*tc+edge} {vdd} {t0+33*tc} {vdd} {t0+33*tc+edge} 0
+ {t0+48*tc} 0 {t0+48*tc+edge} {vdd} {t0+49*tc} {vdd} {t0+49*tc+edge} 0)
rsample sample_drive sample 1k
vchop_drive chop_drive 0 pwl(0 0 {t0+16*tc} 0 {t0+16*tc+edge} {vdd} {t0+32*tc} {vdd} {t0+32*tc+edge} 0
+ {t0+48*tc} 0 {t0+48*tc+edge} {vdd})
rchop chop_drive chop 1k
vup_drive up_drive 0 pwl(0 0 {t0+1*tc} 0 {t0+1*tc+edge} {vdd} {t0+2*tc} {vdd} {t0+2*tc+edge} 0
+ {t0+33*tc} 0 {t0+33*tc+edge} {vdd} {t0+34*tc} {vdd} {t0+34*tc+edge} 0)
rup up_drive up 1k
vdn_drive dn_drive 0 pwl(0 0 {t0+17*tc} 0 {t0+17*tc+edge} {vdd} {t0+18*tc} {vdd} {t0+18*tc+edge} 0
+ {t0+49*tc} 0 {t0+49*tc+edge} {vdd} {t0+50*tc} {vdd} {t0+50*tc+edge} 0)
rdn dn_drive dn 1k
vcoarse_drive coarse_drive 0 pwl(0 {vdd} {t0+16*tc} {vdd} {t0+16*tc+edge} 0 {t0+48*tc} 0 {t0+48*tc+edge} {vdd})
rcoarse coarse_drive coarse 1k
vstrobe_drive strobe_drive 0 pwl(0 0 {t0+14*tc} 0 {t0+14*tc+edge} {vdd} {t0+15*tc} {vdd} {t0+15*tc+edge} 0
+ {t0+30*tc} 0 {t0+30*tc+edge} {vdd} {t0+31*tc} {vdd} {t0+31*tc+edge} 0
+ {t0+46*tc} 0 {t0+46*tc+edge} {vdd} {t0+47*tc} {vdd} {t0+47*tc+edge} 0
+ {tstrobe} 0 {tstrobe+edge} {vdd} {tstrobe+tc} {vdd} {tstrobe+tc+edge} 0)
rstrobe strobe_drive strobe 1k

* external vctrl source, 10 kohm through a tester relay that opens before fix falls
vforce force 0 pwl(0 0.15 1.5u 0.15 5.5u 0.95 5.8u 0.95 6.8u 0.4 11u 0.15)
rforce force forced 10k
vrelay relay 0 pwl(0 1 11.2u 1 {11.2u+edge} 0)
srelay forced vctrl relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

* blocks
xsampler vdd 0 vload sample chop inp inn sampler
xcomparator vdd 0 vbn inp inn strobe cmp comparator
xpump vdd 0 vbn vbp up dn coarse rst_n fix vctrl top bot charge_pump

* next stages: controller inputs and the phase generator's vctrl device
xmcmpp cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmcmpn cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmtopp top_load top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmtopn top_load top 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmbotp bot_load bot vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmbotn bot_load bot 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmvctrl 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
cwires cmp 0 5f

* the default gmin of 1e-12 s across every junction discharges the 1 pf hold node by about
* 3 pa, a thousand times its junction leakage, so it is lowered for the droop figure
.option gmin=1e-15
* at the default reltol of 1e-3 the latch resolves nothing below about 3 mv at its input in
* simulation; 1e-4 brings that under 0.1 mv
.option reltol=1e-4

.save v(vctrl) v(cmp) v(strobe) v(top) v(bot) v(xsampler.held) i(vblocks) i(vload_steps)

.csparam vdd={vdd} tc={tc} t0={t0} tstrobe={tstrobe} tstop={tstop}

.control
set num_threads=1
tran 2n $&tstop
let half = vdd/2

* end detectors and preset
meas tran top_v find v(vctrl) when v(top)=$&half rise=1 from=1.5u to=5.8u
meas tran bot_v find v(vctrl) when v(bot)=$&half rise=1 from=5.8u to=11.2u
meas tran preset_v find v(vctrl) at=17.9u

* pump steps, read before each pulse and 1.5 cycles after it starts
let t_coarse_up = t0 + tc
let t_fine_dn = t0 + 17*tc
let t_fine_up = t0 + 33*tc
let t_coarse_dn = t0 + 49*tc
let t_before = t_coarse_up - 0.1*tc
let t_after = t_coarse_up + 1.5*tc
meas tran v_up_c0 find v(vctrl) at=$&t_before
meas tran v_up_c1 find v(vctrl) at=$&t_after
let t_before = t_fine_dn - 0.1*tc
let t_after = t_fine_dn + 1.5*tc
meas tran v_dn_f0 find v(vctrl) at=$&t_before
meas tran v_dn_f1 find v(vctrl) at=$&t_after
let t_before = t_fine_up - 0.1*tc
let t_after = t_fine_up + 1.5*tc
meas tran v_up_f0 find v(vctrl) at=$&t_before
meas tran v_up_f1 find v(vctrl) at=$&t_after
let t_before = t_coarse_dn - 0.1*tc
let t_after = t_coarse_dn + 1.5*tc
meas tran v_dn_c0 find v(vctrl) at=$&t_before
meas tran v_dn_c1 find v(vctrl) at=$&t_after

* comparator reads, one cycle after each strobe rises
let t_read = t0 + 15*tc
meas tran cmp1 find v(cmp) at=$&t_read
let t_read = t0 + 31*tc
meas tran cmp2 find v(cmp) at=$&t_read
let t_read = t0 + 47*tc
meas tran cmp3 find v(cmp) at=$&t_read
let t_read = tstrobe + tc
meas tran cmp4 find v(cmp) at=$&t_read
let t_from = t0 + 29*tc
let t_to = t0 + 31*tc
meas tran decision_fall trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half fall=1 from=$&t_from to=$&t_to
let t_from = tstrobe - tc
meas tran decision_rise trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half rise=1 from=$&t_from to=$&tstop

* hold droop and vctrl drift over the long step
* start after the pump pulse, whose kick on vbn moves the comparator tail and so the hold node
let t_hold = t_coarse_dn + 1.8*tc
let t_held = t_hold + 284e-6
meas tran held_0 find v(xsampler.held) at=$&t_hold
meas tran held_1 find v(xsampler.held) at=$&t_held
let t_quiet = t0 + 55*tc
let t_drifted = t_quiet + 200e-6
meas tran vctrl_0 find v(vctrl) at=$&t_quiet
meas tran vctrl_1 find v(vctrl) at=$&t_drifted

* power of the three blocks and draw on vload
meas tran supply_current avg i(vblocks) from=$&t0 to=$&tstop
meas tran load_current avg i(vload_steps) from=$&t0 to=$&tstop

let pump_coarse = 500*(v_up_c1 - v_up_c0 + v_dn_c0 - v_dn_c1)
let pump_fine = 500*(v_up_f1 - v_up_f0 + v_dn_f0 - v_dn_f1)
let pump_fine_up = 1000*(v_up_f1 - v_up_f0)
let pump_fine_dn = 1000*(v_dn_f0 - v_dn_f1)
let correct = (cmp1 gt half)*(cmp2 lt half)*(cmp3 lt half)*(cmp4 gt half)
let decision = 1e9*(decision_fall + decision_rise + abs(decision_fall - decision_rise))/2
let droop = 4000*abs(held_1 - held_0)
let drift = abs(vctrl_1 - vctrl_0)/200e-6
let drift_sign = (vctrl_1 gt vctrl_0) - (vctrl_1 lt vctrl_0)
let power = 1e6*vdd*supply_current
let attenuator = -1e6*load_current

echo "pump_fine_mv = $&pump_fine"
echo "pump_fine_up_mv = $&pump_fine_up"
echo "pump_fine_dn_mv = $&pump_fine_dn"
echo "pump_coarse_mv = $&pump_coarse"
echo "preset_v = $&preset_v"
echo "decision_ns = $&decision"
echo "cmp_correct = $&correct"
echo "droop_mv = $&droop"
echo "drift_mv_per_ms = $&drift"
echo "drift_sign = $&drift_sign"
echo "frontend_uw = $&power"
echo "attenuator_ua = $&attenuator"
echo "top_v = $&top_v"
echo "bot_v = $&bot_v"
.endc

.end
