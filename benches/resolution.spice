* comparator resolution: 0.1 mv at the inputs (0.4 mv at vload), reversed at every step

.param vcm=0.325 tc=555.556n step=0.1m tight=0
.param t0=10u tstop={t0+128*tc}

* supply and bias
vsupply supply 0 {vdd}
vblocks supply supply_blocks 0
rsupply supply_blocks vdd 10
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
rbiassupply supply bias_supply 10
xbias bias_supply 0 vbn vbp vref vbottom bias

* inputs: the held and live sides as the sampler presents them, 12 pf and 30 pf behind 100 kohm
* the difference is +, -, +, - for 32 cycles each and is strobed at cycle 30; the preamplifiers
* are equalised in the first cycle of each step, as the controller's sample pulse does
vdiff difference 0 pwl(0 0 {t0} 0 {t0+2n} {step} {t0+32*tc} {step} {t0+32*tc+2n} {-step}
+ {t0+64*tc} {-step} {t0+64*tc+2n} {step} {t0+96*tc} {step} {t0+96*tc+2n} {-step})
bplus plus_drive 0 v={vcm+v(difference)/2}
bminus minus_drive 0 v={vcm-v(difference)/2}
rplus plus_drive inp 100k
rminus minus_drive inn 100k
xcplus inp 0 sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xcminus1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

vstrobe_drive strobe_drive 0 pulse(0 {vdd} {t0+30*tc} 2n 2n {tc} {32*tc})
rstrobe strobe_drive strobe 1k

veq_drive eq_drive 0 pulse(0 {vdd} {t0} 2n 2n {tc} {32*tc})
req eq_drive eq 1k

xcomparator vdd 0 vbn inp inn strobe eq cmp comparator

* next stage: the controller's input inverter
xmcmpp cmp_load cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmcmpn cmp_load cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cwires cmp 0 5f

.save v(cmp) v(strobe) i(vblocks)

.csparam vdd={vdd} tc={tc} t0={t0} tstop={tstop} tight={tight}

.control
set num_threads=1
* whole-ip settings unless tight is set
if tight > 0.5
  option reltol=1e-4 gmin=1e-15
end
tran 10n $&tstop 0 10n
let half = vdd/2

* reads one cycle after each strobe rises
let t_read = t0 + 31*tc
meas tran cmp1 find v(cmp) at=$&t_read
let t_read = t0 + 63*tc
meas tran cmp2 find v(cmp) at=$&t_read
let t_read = t0 + 95*tc
meas tran cmp3 find v(cmp) at=$&t_read
let t_read = t0 + 127*tc
meas tran cmp4 find v(cmp) at=$&t_read
let t_from = t0 + 61*tc
let t_to = t0 + 63*tc
meas tran decision_fall trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half fall=1 from=$&t_from to=$&t_to
let t_from = t0 + 93*tc
let t_to = t0 + 95*tc
meas tran decision_rise trig v(strobe) val=$&half rise=1 targ v(cmp) val=$&half rise=1 from=$&t_from to=$&t_to
meas tran supply_current avg i(vblocks) from=$&t0 to=$&tstop

let correct = (cmp1 gt half)*(cmp2 lt half)*(cmp3 gt half)*(cmp4 lt half)
let decision = 1e9*(decision_fall + decision_rise + abs(decision_fall - decision_rise))/2
let power = 1e6*vdd*supply_current
echo "resolution_correct = $&correct"
echo "decision_ns = $&decision"
echo "comparator_uw = $&power"
.endc

.end
