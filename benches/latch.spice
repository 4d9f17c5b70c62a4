* comparator capture register under supply ripple at the whole-ip settings

.param tc=380n step_ns=5 tight=0 strobes=16 turn=0.5
.param period={32*tc} t0=20u tstop={t0+strobes*period}
.param vcm=0.325 difference=2m ripple=0.05 bounce=0.02 tripple=666.7n edge=1n

* whole-ip settings, with trtol as the whole-ip decks set it through xtrtol
.option reltol=2e-3 chgtol=1e-13 vntol=1e-5 trtol=14

* local supply and ground: 50 mv steps at the power stage's 1.5 mhz with 1 ns edges,
* and ground bounce a quarter cycle later
vsupply supply local_ground pulse({vdd} {vdd-ripple} 100n {edge} {edge} {tripple/2-edge} {tripple})
vbounce local_ground 0 pulse(0 {bounce} {100n+tripple/4} {edge} {edge} {tripple/8} {tripple})
rsupply supply vdd 10
xdecap vdd local_ground sky130_fd_pr__cap_mim_m3_1 w=20 l=20
rbiassupply supply bias_supply 10
xbias bias_supply local_ground vbn vbp vref vbottom bias

* inputs: the held and live sides as the sampler presents them, reversed at a fraction turn of
* every strobe period after its rising edge
vdiff difference 0 pulse({-difference} {difference} {t0+turn*period} 2n 2n {period-2n} {2*period})
bplus plus_drive 0 v={vcm+v(difference)/2}
bminus minus_drive 0 v={vcm-v(difference)/2}
rplus plus_drive inp 100k
rminus minus_drive inn 100k
xcplus inp 0 sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xcminus1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcminus3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* strobe: one clock high every 32, through two kit inverters on the local supply as the
* controller drives it
vstrobe_drive strobe_drive local_ground pulse(0 {vdd} {t0} 2n 2n {tc} {period})
xmsdp strobe_n strobe_drive supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmsdn strobe_n strobe_drive local_ground local_ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmsp strobe strobe_n supply supply sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xmsn strobe strobe_n local_ground local_ground sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* equalisation in the clock after each strobe, as the controller's sample pulse, which parks the
* decision node near its trip point while the master is open
veq_drive eq_drive local_ground pulse(0 {vdd} {t0+tc} 2n 2n {tc} {period})
xmedp eq_n eq_drive supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmedn eq_n eq_drive local_ground local_ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmep equalise eq_n supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmen equalise eq_n local_ground local_ground sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xcomparator vdd local_ground vbn inp inn strobe equalise cmp comparator

* next stage: the controller's input inverter
xmcmpp cmp_load cmp supply supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmcmpn cmp_load cmp local_ground local_ground sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cwires cmp 0 5f

.save v(cmp) v(local_ground) v(xcomparator.decision)

.csparam vdd={vdd} tstop={tstop} t0={t0} tc={tc} period={period} strobes={strobes} step_ns={step_ns} tight={tight}

.control
set num_threads=1
if tight > 0.5
  option reltol=1e-4
end
let tmax = step_ns*1e-9
tran $&tmax $&tstop 0 $&tmax
let state = v(cmp) - v(local_ground)
let level = v(xcomparator.decision) - v(local_ground)

* each strobe: the decision at its rising edge against the state 100 ns later, the decision
* time limit, then any change of the stored state while the strobe is high and while it is low
let wrong_captures = 0
let high_flips = 0
let low_flips = 0
let k = 0
while k < strobes
  let t_edge = t0 + k*period
  let t_captured = t_edge + 100n
  let t_fall = t_edge + tc
  let t_high_end = t_fall - 5n
  let t_low = t_fall + 30n
  let t_low_end = t_edge + period - 5n
  meas tran decided find level at=$&t_edge
  meas tran captured find state at=$&t_captured
  meas tran high_max max state from=$&t_captured to=$&t_high_end
  meas tran high_min min state from=$&t_captured to=$&t_high_end
  meas tran low_max max state from=$&t_low to=$&t_low_end
  meas tran low_min min state from=$&t_low to=$&t_low_end
  let half = vdd/2
  let wrong_captures = wrong_captures + ((decided gt half) ne (captured gt half))
  let high_flips = high_flips + (high_max gt half)*(high_min lt half)
  let low_flips = low_flips + (low_max gt half)*(low_min lt half)
  let k = k + 1
end
echo "wrong_captures = $&wrong_captures"
echo "high_flips = $&high_flips"
echo "low_flips = $&low_flips"
let capture_errors = wrong_captures + high_flips + low_flips
echo "capture_errors = $&capture_errors"
.endc

.end
