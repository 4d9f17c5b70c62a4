clock span of the main phase generator over vctrl, both ranges, between the pump's end detectors

* local supply
vsupply supply 0 {vdd}
rsupply supply vloc 10
xdecap vloc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bias and charge pump as in the top level, pgood high and the pump idle
xbias vloc 0 vbn vbp vref vbottom bias
vpgood_drive pgood_drive 0 {vdd}
rpgood pgood_drive pgood 1k
xpump vloc 0 vbn vbp vbottom 0 0 0 pgood 0 vctrl top bot charge_pump
xmtopp top_load top vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmtopn top_load top 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmbotp bot_load bot vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmbotn bot_load bot 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* control voltage on the pump's 20 pf node, stepped through 10 kohm
* the first level is the bottom detector's trip, set from the dc sweep, and the last is the top
* detector's nominal trip
vcontrol control_drive 0 pwl(0 0.25 36u 0.25 36.01u 0.4 48u 0.4 48.01u 0.55 60u 0.55 60.01u 0.7 72u 0.7 72.01u 0.85 84u 0.85)
rcontrol control_drive vctrl 10k

* enable after the supply settles
ven enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
renable enable_drive en 1k

* two instances, one a range
xlow vloc 0 vctrl 0 en pa0 pr0 pb0 clk0 phase_gen
xhigh vloc 0 vctrl vloc en pa1 pr1 pb1 clk1 phase_gen

* next stage, the power-stage drivers' input
cpa0 pa0 0 50f
cpr0 pr0 0 50f
cpb0 pb0 0 50f
cclk0 clk0 0 20f
cpa1 pa1 0 50f
cpr1 pr1 0 50f
cpb1 pb1 0 50f
cclk1 clk1 0 20f

.save v(en) v(clk0) v(clk1) v(pa0) v(pr0) v(pb0) v(pa1) v(pr1) v(pb1) v(vctrl) v(top) v(bot)
.csparam vdd={vdd}

.control
set num_threads=1
let half = vdd/2

* end detectors, static
dc vcontrol 0.1 1.0 1m
meas dc bot_v find v(vctrl) when v(bot)=$&half fall=1
meas dc top_v find v(vctrl) when v(top)=$&half rise=1
set bottom = $&bot_v
alter @vcontrol[pwl] = [ 0 $bottom 36u $bottom 36.01u 0.4 48u 0.4 48.01u 0.55 60u 0.55 60.01u 0.7 72u 0.7 72.01u 0.85 84u 0.85 ]

* whole-ip settings: gear and klu from the configuration, 10 ns maximum step
tran 5n 84u 0 10n uic
let half = v(en)[length(v(en)) - 1] / 2

* frequency at each level, after 2 us of settling (14 us at the first)
meas tran low_sbottom when v(clk0)=$&half rise=1 td=14u
meas tran low_ebottom when v(clk0)=$&half rise=2 td=14u
meas tran low_s040 when v(clk0)=$&half rise=1 td=38u
meas tran low_e040 when v(clk0)=$&half rise=2 td=38u
meas tran low_s055 when v(clk0)=$&half rise=1 td=50u
meas tran low_e055 when v(clk0)=$&half rise=2 td=50u
meas tran low_s070 when v(clk0)=$&half rise=1 td=62u
meas tran low_e070 when v(clk0)=$&half rise=3 td=62u
meas tran low_s085 when v(clk0)=$&half rise=1 td=74u
meas tran low_e085 when v(clk0)=$&half rise=3 td=74u
meas tran high_sbottom when v(clk1)=$&half rise=1 td=14u
meas tran high_ebottom when v(clk1)=$&half rise=3 td=14u
meas tran high_s040 when v(clk1)=$&half rise=1 td=38u
meas tran high_e040 when v(clk1)=$&half rise=3 td=38u
meas tran high_s055 when v(clk1)=$&half rise=1 td=50u
meas tran high_e055 when v(clk1)=$&half rise=5 td=50u
meas tran high_s070 when v(clk1)=$&half rise=1 td=62u
meas tran high_e070 when v(clk1)=$&half rise=5 td=62u
meas tran high_s085 when v(clk1)=$&half rise=1 td=74u
meas tran high_e085 when v(clk1)=$&half rise=9 td=74u
let low_khz_bottom = 1e-3 / (low_ebottom - low_sbottom)
let low_khz_040 = 1e-3 / (low_e040 - low_s040)
let low_khz_055 = 1e-3 / (low_e055 - low_s055)
let low_khz_070 = 2e-3 / (low_e070 - low_s070)
let low_khz_085 = 2e-3 / (low_e085 - low_s085)
let high_mhz_bottom = 2e-6 / (high_ebottom - high_sbottom)
let high_mhz_040 = 2e-6 / (high_e040 - high_s040)
let high_mhz_055 = 4e-6 / (high_e055 - high_s055)
let high_mhz_070 = 4e-6 / (high_e070 - high_s070)
let high_mhz_085 = 8e-6 / (high_e085 - high_s085)
let low_fmin_khz = low_khz_bottom
let low_fmax_khz = low_khz_085
let high_fmin_mhz = high_mhz_bottom
let high_fmax_mhz = high_mhz_085
let high_fmid_mhz = high_mhz_055
print low_khz_bottom low_khz_040 low_khz_055 low_khz_070 low_khz_085
print high_mhz_bottom high_mhz_040 high_mhz_055 high_mhz_070 high_mhz_085
print low_fmin_khz low_fmax_khz high_fmin_mhz high_fmax_mhz high_fmid_mhz

* one cycle traced edge by edge (pa, ph2, pb, ph2, pa), slowest in the low range, fastest in the high
meas tran low_e0 when v(pa0)=$&half rise=1 td=14u
meas tran low_e1 when v(pa0)=$&half fall=1 td=$&low_e0
meas tran low_e2 when v(pr0)=$&half rise=1 td=$&low_e1
meas tran low_e3 when v(pr0)=$&half fall=1 td=$&low_e2
meas tran low_e4 when v(pb0)=$&half rise=1 td=$&low_e3
meas tran low_e5 when v(pb0)=$&half fall=1 td=$&low_e4
meas tran low_e6 when v(pr0)=$&half rise=1 td=$&low_e5
meas tran low_e7 when v(pr0)=$&half fall=1 td=$&low_e6
meas tran low_e8 when v(pa0)=$&half rise=1 td=$&low_e7
meas tran low_anext when v(pa0)=$&half rise=1 td=$&low_e1
meas tran low_bnext when v(pb0)=$&half rise=1 td=$&low_e5
meas tran low_crise when v(clk0)=$&half rise=1 td=$&low_e4
let low_gap_ar = 1e9 * (low_e2 - low_e1)
let low_gap_rb = 1e9 * (low_e4 - low_e3)
let low_gap_br = 1e9 * (low_e6 - low_e5)
let low_gap_ra = 1e9 * (low_e8 - low_e7)
let low_gap_x = (low_gap_ar + low_gap_rb - abs(low_gap_ar - low_gap_rb)) / 2
let low_gap_y = (low_gap_br + low_gap_ra - abs(low_gap_br - low_gap_ra)) / 2
let low_gap_ns = (low_gap_x + low_gap_y - abs(low_gap_x - low_gap_y)) / 2
let low_ph2a_ns = 1e9 * (low_e3 - low_e2)
let low_ph2b_ns = 1e9 * (low_e7 - low_e6)
* 1 when pa and pb alternate with ph2 between them and clk rises while pb is high
let low_ring_ok = (low_anext gt low_e7) * (low_bnext gt low_e8) * (low_crise gt low_e4) * (low_crise lt low_e6)
let low_both_ab = ((v(pa0) lt v(pb0)) * v(pa0) + (v(pa0) ge v(pb0)) * v(pb0)) / (2 * half)
meas tran low_overlap_ab max low_both_ab from=2u to=84u
let low_both_ar = ((v(pa0) lt v(pr0)) * v(pa0) + (v(pa0) ge v(pr0)) * v(pr0)) / (2 * half)
meas tran low_overlap_ar max low_both_ar from=2u to=84u
let low_both_br = ((v(pb0) lt v(pr0)) * v(pb0) + (v(pb0) ge v(pr0)) * v(pr0)) / (2 * half)
meas tran low_overlap_br max low_both_br from=2u to=84u
meas tran low_first when v(pa0)=$&half rise=1
let low_start_ns = 1e9 * (low_first - 1u)
print low_gap_ar low_gap_rb low_gap_br low_gap_ra low_gap_ns low_ph2a_ns low_ph2b_ns low_ring_ok
print low_overlap_ab low_overlap_ar low_overlap_br low_start_ns
meas tran high_e0 when v(pa1)=$&half rise=1 td=74u
meas tran high_e1 when v(pa1)=$&half fall=1 td=$&high_e0
meas tran high_e2 when v(pr1)=$&half rise=1 td=$&high_e1
meas tran high_e3 when v(pr1)=$&half fall=1 td=$&high_e2
meas tran high_e4 when v(pb1)=$&half rise=1 td=$&high_e3
meas tran high_e5 when v(pb1)=$&half fall=1 td=$&high_e4
meas tran high_e6 when v(pr1)=$&half rise=1 td=$&high_e5
meas tran high_e7 when v(pr1)=$&half fall=1 td=$&high_e6
meas tran high_e8 when v(pa1)=$&half rise=1 td=$&high_e7
meas tran high_anext when v(pa1)=$&half rise=1 td=$&high_e1
meas tran high_bnext when v(pb1)=$&half rise=1 td=$&high_e5
meas tran high_crise when v(clk1)=$&half rise=1 td=$&high_e4
let high_gap_ar = 1e9 * (high_e2 - high_e1)
let high_gap_rb = 1e9 * (high_e4 - high_e3)
let high_gap_br = 1e9 * (high_e6 - high_e5)
let high_gap_ra = 1e9 * (high_e8 - high_e7)
let high_gap_x = (high_gap_ar + high_gap_rb - abs(high_gap_ar - high_gap_rb)) / 2
let high_gap_y = (high_gap_br + high_gap_ra - abs(high_gap_br - high_gap_ra)) / 2
let high_gap_ns = (high_gap_x + high_gap_y - abs(high_gap_x - high_gap_y)) / 2
let high_ph2a_ns = 1e9 * (high_e3 - high_e2)
let high_ph2b_ns = 1e9 * (high_e7 - high_e6)
* 1 when pa and pb alternate with ph2 between them and clk rises while pb is high
let high_ring_ok = (high_anext gt high_e7) * (high_bnext gt high_e8) * (high_crise gt high_e4) * (high_crise lt high_e6)
let high_both_ab = ((v(pa1) lt v(pb1)) * v(pa1) + (v(pa1) ge v(pb1)) * v(pb1)) / (2 * half)
meas tran high_overlap_ab max high_both_ab from=2u to=84u
let high_both_ar = ((v(pa1) lt v(pr1)) * v(pa1) + (v(pa1) ge v(pr1)) * v(pr1)) / (2 * half)
meas tran high_overlap_ar max high_both_ar from=2u to=84u
let high_both_br = ((v(pb1) lt v(pr1)) * v(pb1) + (v(pb1) ge v(pr1)) * v(pr1)) / (2 * half)
meas tran high_overlap_br max high_both_br from=2u to=84u
meas tran high_first when v(pa1)=$&half rise=1
let high_start_ns = 1e9 * (high_first - 1u)
print high_gap_ar high_gap_rb high_gap_br high_gap_ra high_gap_ns high_ph2a_ns high_ph2b_ns high_ring_ok
print high_overlap_ab high_overlap_ar high_overlap_br high_start_ns
* slips over whole cycles, from the first pa after 2 us to the first pa after 82 us
* (pa, pb and clk each rise once a cycle; clk is already high where the window opens)
meas tran low_from when v(pa0)=$&half rise=1 td=2u
meas tran low_to when v(pa0)=$&half rise=1 td=82u
let low_window = (time ge low_from) * (time lt low_to)
let low_a = (v(pa0) gt $&half) * low_window
let low_b = (v(pb0) gt $&half) * low_window
let low_c = (v(clk0) gt $&half) * low_window
let low_n = length(low_a)
let low_count_pa = floor(mean(low_a[1,low_n - 1] gt low_a[0,low_n - 2]) * (low_n - 1) + 0.5)
let low_count_pb = floor(mean(low_b[1,low_n - 1] gt low_b[0,low_n - 2]) * (low_n - 1) + 0.5)
let low_count_clk = floor(mean(low_c[1,low_n - 1] gt low_c[0,low_n - 2]) * (low_n - 1) + 0.5)
let low_slips = abs(low_count_pa - low_count_pb) + abs(low_count_pb + 1 - low_count_clk)
print low_count_pa low_count_pb low_count_clk low_slips
meas tran high_from when v(pa1)=$&half rise=1 td=2u
meas tran high_to when v(pa1)=$&half rise=1 td=82u
let high_window = (time ge high_from) * (time lt high_to)
let high_a = (v(pa1) gt $&half) * high_window
let high_b = (v(pb1) gt $&half) * high_window
let high_c = (v(clk1) gt $&half) * high_window
let high_n = length(high_a)
let high_count_pa = floor(mean(high_a[1,high_n - 1] gt high_a[0,high_n - 2]) * (high_n - 1) + 0.5)
let high_count_pb = floor(mean(high_b[1,high_n - 1] gt high_b[0,high_n - 2]) * (high_n - 1) + 0.5)
let high_count_clk = floor(mean(high_c[1,high_n - 1] gt high_c[0,high_n - 2]) * (high_n - 1) + 0.5)
let high_slips = abs(high_count_pa - high_count_pb) + abs(high_count_pb + 1 - high_count_clk)
print high_count_pa high_count_pb high_count_clk high_slips
.endc
.end
