* mppt front end: sampler, comparator and charge pump on a scripted climber sequence

* 1.8 mhz step grid from t0, 40 us after reset, 32 cycles a step; step 5 holds for 284 us
* before its strobe
.param tc=555.556n edge=2n tight=0
.param tforce=11.5u treset=21.5u t0=62.2u
.param tstrobe={t0+641*tc}
.param tstop={tstrobe+2*tc}
.param step=0.4m

* supply and bias
vsupply supply 0 {vdd}
vblocks supply supply_blocks 0
rsupply supply_blocks vdd 10
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vcomparator_meter vdd comparator_supply 0
rbiassupply supply bias_supply 10
xbias bias_supply 0 vbn vbp vref vbottom bias

* load rail: 1.3 v, 50 mv of ripple at the clock, and 0.4 mv steps as each step's sample ends
* steps 1 to 4 present rise, rise, fall and fall; step 5 holds vload constant
vload_steps load_steps 0 pwl(0 1.3 {t0+1*tc} 1.3 {t0+1*tc+edge} {1.3+step}
+ {t0+33*tc} {1.3+step} {t0+33*tc+edge} {1.3+2*step}
+ {t0+65*tc} {1.3+2*step} {t0+65*tc+edge} {1.3+step}
+ {t0+97*tc} {1.3+step} {t0+97*tc+edge} 1.3)
vload_ripple load_source load_steps pulse(0 0.05 {t0-110*tc} {tc/2} {tc/2} 0 {tc})
rload load_source vload 100

* digital inputs through 1 kohm with 2 ns edges
vfix_drive fix_drive 0 pwl(0 {vdd} {tforce} {vdd} {tforce+edge} 0)
rfix fix_drive fix 1k
vrst_drive rst_drive 0 pwl(0 0 {treset} 0 {treset+edge} {vdd})
rrst rst_drive rst_n 1k
* sample is high through reset, as the controller holds it
vsample_drive sample_drive 0 pwl(0 {vdd} {t0+1*tc} {vdd} {t0+1*tc+edge} 0
+ {t0+32*tc} 0 {t0+32*tc+edge} {vdd} {t0+33*tc} {vdd} {t0+33*tc+edge} 0
+ {t0+64*tc} 0 {t0+64*tc+edge} {vdd} {t0+65*tc} {vdd} {t0+65*tc+edge} 0
+ {t0+96*tc} 0 {t0+96*tc+edge} {vdd} {t0+97*tc} {vdd} {t0+97*tc+edge} 0
+ {t0+128*tc} 0 {t0+128*tc+edge} {vdd} {t0+129*tc} {vdd} {t0+129*tc+edge} 0)
rsample sample_drive sample 1k
vchop_drive chop_drive 0 pwl(0 0 {t0+32*tc} 0 {t0+32*tc+edge} {vdd} {t0+64*tc} {vdd} {t0+64*tc+edge} 0
+ {t0+96*tc} 0 {t0+96*tc+edge} {vdd} {t0+128*tc} {vdd} {t0+128*tc+edge} 0)
rchop chop_drive chop 1k
vup_drive up_drive 0 pwl(0 0 {t0+1*tc} 0 {t0+1*tc+edge} {vdd} {t0+2*tc} {vdd} {t0+2*tc+edge} 0
+ {t0+65*tc} 0 {t0+65*tc+edge} {vdd} {t0+66*tc} {vdd} {t0+66*tc+edge} 0)
rup up_drive up 1k
vdn_drive dn_drive 0 pwl(0 0 {t0+33*tc} 0 {t0+33*tc+edge} {vdd} {t0+34*tc} {vdd} {t0+34*tc+edge} 0
+ {t0+97*tc} 0 {t0+97*tc+edge} {vdd} {t0+98*tc} {vdd} {t0+98*tc+edge} 0)
rdn dn_drive dn 1k
vcoarse_drive coarse_drive 0 pwl(0 {vdd} {t0+32*tc} {vdd} {t0+32*tc+edge} 0 {t0+96*tc} 0 {t0+96*tc+edge} {vdd})
rcoarse coarse_drive coarse 1k
vstrobe_drive strobe_drive 0 pwl(0 0 {t0+30*tc} 0 {t0+30*tc+edge} {vdd} {t0+31*tc} {vdd} {t0+31*tc+edge} 0
+ {t0+62*tc} 0 {t0+62*tc+edge} {vdd} {t0+63*tc} {vdd} {t0+63*tc+edge} 0
+ {t0+94*tc} 0 {t0+94*tc+edge} {vdd} {t0+95*tc} {vdd} {t0+95*tc+edge} 0
+ {t0+126*tc} 0 {t0+126*tc+edge} {vdd} {t0+127*tc} {vdd} {t0+127*tc+edge} 0
+ {tstrobe} 0 {tstrobe+edge} {vdd} {tstrobe+tc} {vdd} {tstrobe+tc+edge} 0)
rstrobe strobe_drive strobe 1k

* external vctrl source, 10 kohm through a tester relay that opens before fix falls
vforce force 0 0.15
rforce force forced 10k
vrelay relay 0 pwl(0 1 11.2u 1 {11.2u+edge} 0)
srelay forced vctrl relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

* blocks
xsampler vdd 0 vload sample chop inp inn sampler
xcomparator comparator_supply 0 vbn inp inn strobe sample cmp comparator
xpump vdd 0 vbn vbp vbottom up dn coarse rst_n fix vctrl top bot charge_pump

* next stages: controller inputs and the phase generator's vctrl device
xmcmpp cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmcmpn cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmtopp top_load top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmtopn top_load top 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmbotp bot_load bot vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmbotn bot_load bot 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmvctrl 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
cwires cmp 0 5f

.save v(vctrl) v(cmp) v(strobe) v(xsampler.held) v(xsampler.live) i(vblocks)
+ i(vload_steps) i(vcomparator_meter)

.csparam vdd={vdd} tc={tc} t0={t0} tstrobe={tstrobe} tstop={tstop} tight={tight}
.csparam tforce={tforce} treset={treset}

.control
set num_threads=1
* whole-ip settings unless tight is set, which checks that no decision moves with them
if tight > 0.5
  option reltol=1e-4 gmin=1e-15
end
tran 10n $&tstop 0 10n
let half = vdd/2
let hold_difference = v(xsampler.live) - v(xsampler.held)

* preset
let t_preset = treset - 0.1u
meas tran preset_v find v(vctrl) at=$&t_preset
meas tran t_settled when v(vctrl)=0.5 cross=last from=$&tforce to=$&treset

* pump steps, read before each pulse and 1.5 cycles after it starts
let t_coarse_up = t0 + tc
let t_fine_dn = t0 + 33*tc
let t_fine_up = t0 + 65*tc
let t_coarse_dn = t0 + 97*tc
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

* comparator reads, one cycle after each strobe rises, with the live-minus-held difference
* at the strobe as the sign the decision must follow
let t_read = t0 + 31*tc
meas tran cmp1 find v(cmp) at=$&t_read
let t_read = t0 + 63*tc
meas tran cmp2 find v(cmp) at=$&t_read
let t_read = t0 + 95*tc
meas tran cmp3 find v(cmp) at=$&t_read
let t_read = t0 + 127*tc
meas tran cmp4 find v(cmp) at=$&t_read
let t_sense = t0 + 30*tc
meas tran diff1 find hold_difference at=$&t_sense
let t_sense = t0 + 62*tc
meas tran diff2 find hold_difference at=$&t_sense
let t_sense = t0 + 94*tc
meas tran diff3 find hold_difference at=$&t_sense
let t_sense = t0 + 126*tc
meas tran diff4 find hold_difference at=$&t_sense
* a decision that does not come leaves its 1 s preset, which the decision figure then shows
let decision_fall = 1
let decision_rise = 1
let t_from = t0 + 61*tc
let t_to = t0 + 63*tc
meas tran decision_fall trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half fall=1 from=$&t_from to=$&t_to
let t_from = t0 + 125*tc
let t_to = t0 + 127*tc
meas tran decision_rise trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half rise=1 from=$&t_from to=$&t_to

* hold error over the long step: injection as the sample ends, then droop to the strobe,
* against live just before the switch opens (same ripple phase as the strobe)
let t_open = t0 + 129*tc
let t_before = t_open - 1n
let t_after = t_open + tc
meas tran live_open find v(xsampler.live) at=$&t_before
meas tran held_open find v(xsampler.held) at=$&t_after
meas tran held_strobe find v(xsampler.held) at=$&tstrobe
meas tran live_strobe find v(xsampler.live) at=$&tstrobe
let t_quiet = t0 + 130*tc
let t_drifted = t_quiet + 200e-6
meas tran vctrl_0 find v(vctrl) at=$&t_quiet
meas tran vctrl_1 find v(vctrl) at=$&t_drifted

* power of the three blocks and of the comparator alone, and the draw on vload
meas tran supply_current avg i(vblocks) from=$&t0 to=$&tstop
meas tran comparator_current avg i(vcomparator_meter) from=$&t0 to=$&tstop
meas tran load_current avg i(vload_steps) from=$&t0 to=$&tstop

let pump_fine_up = 1000*(v_up_f1 - v_up_f0)
let pump_fine_dn = 1000*(v_dn_f0 - v_dn_f1)
let pump_coarse_up = 1000*(v_up_c1 - v_up_c0)
let pump_coarse_dn = 1000*(v_dn_c0 - v_dn_c1)
let pump_fine = (pump_fine_up + pump_fine_dn)/2
let pump_coarse = (pump_coarse_up + pump_coarse_dn)/2
let ratio_fine = pump_fine_up/pump_fine_dn
let ratio_coarse = pump_coarse_up/pump_coarse_dn
let preset_us = 1e6*(t_settled - tforce)
let preset_error = 1000*abs(preset_v - 0.55)
let expected = (cmp1 gt half)*(cmp2 lt half)*(cmp3 lt half)*(cmp4 gt half)
let follows = ((cmp1 gt half) eq (diff1 gt 0))*((cmp2 gt half) eq (diff2 lt 0))*((cmp3 gt half) eq (diff3 gt 0))*((cmp4 gt half) eq (diff4 lt 0))
let correct = expected*follows
let decision = 1e9*(decision_fall + decision_rise + abs(decision_fall - decision_rise))/2
let injection = 4000*(held_open - live_open)
let droop = 4000*(held_strobe - held_open)
let hold_error = 4000*abs(held_strobe - live_open)
let signal_12 = (abs(diff1) + abs(diff2) - abs(abs(diff1) - abs(diff2)))/2
let signal_34 = (abs(diff3) + abs(diff4) - abs(abs(diff3) - abs(diff4)))/2
let signal_min = 2000*(signal_12 + signal_34 - abs(signal_12 - signal_34))
let drift = 1000*(vctrl_1 - vctrl_0)
let drift_steps = abs(drift)/pump_fine
let power = 1e6*vdd*supply_current
let comparator_power = 1e6*vdd*comparator_current
let attenuator = -1e6*load_current

echo "preset_v = $&preset_v"
echo "preset_error_mv = $&preset_error"
echo "preset_us = $&preset_us"
echo "pump_fine_mv = $&pump_fine"
echo "pump_fine_up_mv = $&pump_fine_up"
echo "pump_fine_dn_mv = $&pump_fine_dn"
echo "pump_coarse_mv = $&pump_coarse"
echo "pump_coarse_up_mv = $&pump_coarse_up"
echo "pump_coarse_dn_mv = $&pump_coarse_dn"
echo "ratio_fine = $&ratio_fine"
echo "ratio_coarse = $&ratio_coarse"
echo "drift_mv_per_200us = $&drift"
echo "drift_fine_steps = $&drift_steps"
echo "cmp_correct = $&correct"
echo "signal_min_mv = $&signal_min"
echo "decision_ns = $&decision"
echo "injection_mv = $&injection"
echo "droop_mv = $&droop"
echo "hold_error_mv = $&hold_error"
echo "comparator_uw = $&comparator_power"
echo "frontend_uw = $&power"
echo "attenuator_ua = $&attenuator"
.endc

.end
