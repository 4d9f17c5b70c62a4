synthetic signals for the system testbench's measurements
* vload rises to 1.40 V, then settles at 1.35 V; rst_n is released at 28 us and falls
* once at 70.5 us while vloc dips to 0.8 V
vvload vload 0 pwl(0 0 40u 1.30 60u 1.40 100u 1.35 160u 1.35)
rfilter vload vfilter 100k
cfilter vfilter 0 10p
vvloc vloc 0 pwl(0 0 30u 1.2 70u 1.2 71u 0.8 72u 1.2 160u 1.2)
vrst xdut.rst_n 0 pwl(0 0 28u 0 28.1u 1.2 70.5u 1.2 70.6u 0 75u 0 75.1u 1.2 160u 1.2)
vpvsource pvsource 0 0.5
vpv pvsource pv 0
rpv pv 0 1k
vctlsource ctlsource 0 1.2
vctlmeter ctlsource vctl 0
rctl vctl 0 12k
vvctrl vctrl 0 0.5
rload vload 0 1.5k
