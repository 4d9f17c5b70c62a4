* alrtripler top level

.subckt alrtripler pv vss vload vloc vctl range fix vctrl pgood

* local supply
* the start-up ring clocks the replica for good, first from pv and from vctl after init
xreplica pv vss vloc vctl vbn vref init spa spb replica
xstartup pv vss vctl init spa spb startup

* bias and supervision
xbias vctl vss vbn vbp vref vbottom bias
xsupervisor vctl vss vbn vref init rst_n vloc_low supervisor

* power path
* the main generator waits for rst_n, so that it does not load vloc while the replica
* is still bringing it up
xgen vctl vss vctrl range rst_n pa pr pb clk phase_gen
xstage pv vss vload vctl pa pr pb skip_n vbn vref vload_high power_stage

* climber
xsampler vctl vss vload sample chop inp inn sampler
xcomparator vctl vss vbn inp inn strobe sample cmp comparator
* pgood releases the pump's preset four cycles after rst_n, so the preset runs on a settled supply
xpump vctl vss vbn vbp vbottom up dn coarse pgood fix vctrl top bot charge_pump
xctrl clk rst_n cmp vloc_low vload_high fix top bot sample strobe chop up dn coarse skip_n pgood vctl vss mppt_ctrl_cosim

* estimated wire loads of the long control nets
cwclk clk vss 30f
cwskip skip_n vss 30f

.ends alrtripler
