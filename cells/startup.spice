* start-up ring on pv and phase drivers for the replica

.subckt startup pv vss vloc init rpa rpr rpb spa spr spb

* driver rail, pv until init and vloc after it
* a max(pv, vloc) selector starves the drivers while the two are within a threshold, which is where start-up spends its time
xmvp vmax init pv vmax sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmvl vmax initb vloc vmax sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xmip initb init vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmin initb init vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xcvmax vss vmax vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=10

* three-stage ring
* the ring runs on the driver rail, so its levels match the decode after init
* each stage drives an rc of about 70 ns, so the stage outputs stay sharp and the decoded phases are clean
* stop forces a and b low and c high, so both decoded phases are low
xmap1 ra1 stop vmax vmax sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmap2 ra cd ra1 vmax sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xman1 ra cd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
xman2 ra stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
xra ra rad vss sky130_fd_pr__res_high_po w=0.35 l=250
xca vss rad vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=10
xmbp1 rb1 stop vmax vmax sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmbp2 b rad rb1 vmax sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
xmbn1 b rad vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
xmbn2 b stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
xrb b bd vss sky130_fd_pr__res_high_po w=0.35 l=250
xcb vss bd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=10
xmcp c bd vmax vmax sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xmcn c bd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xrc c cd vss sky130_fd_pr__res_high_po w=0.35 l=250
xcc vss cd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=10

* complements for the decode
xmaip ab ra vmax vmax sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmain ab ra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmbip bb b vmax vmax sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmbin bb b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* hand-over latch, set by the first rpb pulse after init
* rpb comes only after the phase generator has stepped through ph1 and ph2, so it has started
* held clear while init is low, and stop has a weak pull-down from pv because the
* latch is undefined while vloc is below a threshold
xmrst stopb init vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmset stopb rpb set1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xmseti set1 init vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xmlp stopb stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xmln stopb stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmkp stop stopb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmkn stop pv vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10

* phase outputs, ring phase or replica phase generator
* a.bb and ab.b are each a third of the ring period with a sixth between, the middle phase comes from the phase generator only
xoa ra bb rpa stop spa vmax vss startup_out
xor vss vss rpr stop spr vmax vss startup_out
xob ab b rpb stop spb vmax vss startup_out

.ends startup

* out = in1.in2 + sel.stop
* the phase generator's outputs float up with its supply until vloc passes a threshold,
* so they are ignored until stop
.subckt startup_out in1 in2 sel stop out vdd vss
xmp1 nb sel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp2 nb stop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp3 outb in1 nb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmp4 outb in2 nb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmn1 outb in1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmn2 n1 in2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmn3 outb sel n3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmn4 n3 stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xmop out outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xmon out outb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends startup_out
