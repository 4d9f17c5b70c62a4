* two-phase-interleaved series-parallel tripler with bottom-plate charge reuse

.subckt power_stage pv vss vload vdrv pa pr pb skip_n vbn vref vload_high
xcore pv vss vload vdrv pa pr pb skip_n vbn vref vload_high c1ba c2ba c1bb c2bb c1wa c2wa c1wb c2wb
+ power_stage_core

* p-well junctions of the flying capacitors, estimated
xw1a c1ba c1wa power_stage_well
xw2a c2ba c2wa power_stage_well
xw1b c1bb c1wb power_stage_well
xw2b c2bb c2wb power_stage_well
.ends power_stage

* the drawn stage, kit devices only, with the flying capacitors' bottom plates and deep n-wells brought out
.subckt power_stage_core pv vss vload vdrv pa pr pb skip_n vbn vref vload_high c1ba c2ba c1bb c2bb
+ c1wa c2wa c1wb c2wb

* half a charges in ph1 and transfers in ph3, half b the other way round
xhalfa pv vss vload vhi chga tra trpa trpoa chgva trva c1ba c2ba c1wa c2wa power_stage_half
xhalfb pv vss vload vhi chgb trb trpb trpob chgvb trvb c1bb c2bb c1wb c2wb power_stage_half

* bottom-plate charge reuse in ph2
* 40 pf of bottom plate through 100 ohm settles in 4 ns of the 20 ns ph2, from ron.csv
xreuse1 c1ba gre c1bb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=6 as=6 pd=20 ps=20
xreuse2 c2ba gre c2bb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=6 as=6 pd=20 ps=20

* cycle skip
xskipa pa skip_n naskip vdrv vss power_stage_nand
xskipb pb skip_n nbskip vdrv vss power_stage_nand
xskipr pr skip_n nrskip vdrv vss power_stage_nand

* charge switches s1 and s3, transfer switch s5, active high
* their sources sit at pv, so their gates swing to vhi, the higher of vload and vdrv
xchga1 naskip chga_1 vhi vss power_stage_inv wn=1 wp=2
xchga2 chga_1 chga_2 vhi vss power_stage_inv wn=4 wp=8
xchga3 chga_2 chga vhi vss power_stage_inv wn=10 wp=20
xchgb1 nbskip chgb_1 vhi vss power_stage_inv wn=1 wp=2
xchgb2 chgb_1 chgb_2 vhi vss power_stage_inv wn=4 wp=8
xchgb3 chgb_2 chgb vhi vss power_stage_inv wn=10 wp=20
xtra1 nbskip tra_1 vhi vss power_stage_inv wn=1 wp=2
xtra2 tra_1 tra_2 vhi vss power_stage_inv wn=3 wp=6
xtra3 tra_2 tra vhi vss power_stage_inv wn=10 wp=20
xtrb1 naskip trb_1 vhi vss power_stage_inv wn=1 wp=2
xtrb2 trb_1 trb_2 vhi vss power_stage_inv wn=3 wp=6
xtrb3 trb_2 trb vhi vss power_stage_inv wn=10 wp=20

* middle switch s6, active low
xtrpa1 nbskip trpa_1 vhi vss power_stage_inv wn=3 wp=6
xtrpa2 trpa_1 trpa vhi vss power_stage_inv wn=16 wp=32
xtrpb1 naskip trpb_1 vhi vss power_stage_inv wn=3 wp=6
xtrpb2 trpb_1 trpb vhi vss power_stage_inv wn=16 wp=32

* output switch s7, active low, off level at vload
xtrpoa1 nbskip trpoa_1 vdrv vss power_stage_inv wn=1 wp=2
xtrpoa2 trpoa_1 trpoa vhi vss power_stage_inv wn=6 wp=12
xtrpob1 naskip trpob_1 vdrv vss power_stage_inv wn=1 wp=2
xtrpob2 trpob_1 trpob vhi vss power_stage_inv wn=6 wp=12

* start-up switches beside s1, s3 and s5, and the drive of s2 and s4
* the rail is vdrv while vload is low, so these run the stage from the start
xchgva1 naskip chgva_1 vhi vss power_stage_inv wn=1 wp=2
xchgva2 chgva_1 chgva_2 vhi vss power_stage_inv wn=2 wp=4
xchgva3 chgva_2 chgva vhi vss power_stage_inv wn=10 wp=20
xchgvb1 nbskip chgvb_1 vhi vss power_stage_inv wn=1 wp=2
xchgvb2 chgvb_1 chgvb_2 vhi vss power_stage_inv wn=2 wp=4
xchgvb3 chgvb_2 chgvb vhi vss power_stage_inv wn=10 wp=20
xtrva1 nbskip trva_1 vhi vss power_stage_inv wn=1 wp=2
xtrva2 trva_1 trva_2 vhi vss power_stage_inv wn=2 wp=4
xtrva3 trva_2 trva vhi vss power_stage_inv wn=4 wp=8
xtrvb1 naskip trvb_1 vhi vss power_stage_inv wn=1 wp=2
xtrvb2 trvb_1 trvb_2 vhi vss power_stage_inv wn=2 wp=4
xtrvb3 trvb_2 trvb vhi vss power_stage_inv wn=4 wp=8

* reuse switch drive
xgre1 nrskip gre vdrv vss power_stage_inv wn=1 wp=2

* gate-drive rail, the higher of vload and vdrv
* the resistor and 50 pf keep the drivers' spikes off vload and let the testbench
* read the gate-drive current taken from vload
xrhi vload vlr vss sky130_fd_pr__res_high_po w=10 l=1.5
xrail vlr vdrv vhi vss power_stage_rail
xhicap vss vhi vss vss sky130_fd_pr__nfet_01v8 w=625 l=10

* load-rail limit, trips near 1.6 v
* the controller skips cycles while it is high, so no device on vload sees more than 1.95 v
* with the load removed
xlimit vdrv vss vload vbn vref vload_high power_stage_limit

* input and output capacitors
* cin 2.2 nf at 0.4 v, ss, 0 c, from moscap_nfet_01v8_lvt.csv
xcin vss pv vss vss sky130_fd_pr__nfet_01v8_lvt w=41000 l=10 nf=45
* cout 5.5 nf, strongly inverted at vload
xcout vss vload vss vss sky130_fd_pr__nfet_01v8 w=69000 l=10 nf=75

.ends power_stage_core

.subckt power_stage_rail vload vdrv vhi vss
* common-gate comparator, high when vload is 50 mv or more above vdrv
* the diode side is four times wider, so near balance sense stays low and vdrv keeps the rail
xmref bias bias vdrv vhi sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmsense sense bias vload vhi sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xrref bias vss vss sky130_fd_pr__res_high_po w=0.35 l=4000
xrsense sense vss vss sky130_fd_pr__res_high_po w=0.35 l=4000
xinv1 sense sense_b vhi vss power_stage_inv wn=0.42 wp=0.84
xinv2 sense_b sense_d vhi vss power_stage_inv wn=0.42 wp=0.84

* rail switches, about 15 ohm at 1.2 v
xmload vload sense_b vhi vhi sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=15 as=15 pd=105 ps=105
xmdrv vdrv sense_d vhi vhi sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=7.5 as=7.5 pd=55 ps=55
.ends power_stage_rail

.subckt power_stage_limit vdd vss vload vbn vref high
* 4 mohm divider, 0.31 of vload against the 0.5 v reference
xrtop vload tap vss sky130_fd_pr__res_high_po w=0.35 l=2750
xrbot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=1250
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
xmref ref_d vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmtap out tap tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmlref ref_d ref_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmlout out ref_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
* out falls as vload rises through the trip
xmip high out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xmin high out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends power_stage_limit

.subckt power_stage_half pv vss vload vhi chg tr trp trpo chgv trv c1b c2b c1w c2w
* flying capacitors, 4.0 nf each at 0.4 v, ss, 0 c, from moscap_nfet_01v8_lvt.csv
* fingers keep each one inside the model's 1 mm width limit
xc1 c1b c1t c1b c1b sky130_fd_pr__nfet_01v8_lvt w=74500 l=10 nf=80
xc2 c2b c2t c2b c2b sky130_fd_pr__nfet_01v8_lvt w=74500 l=10 nf=80

* deep n-wells, each held near vload through 4 mohm, so it follows its bottom plate
xrw1 vload c1w vss sky130_fd_pr__res_high_po w=0.35 l=4000
xrw2 vload c2w vss sky130_fd_pr__res_high_po w=0.35 l=4000

* charge, both capacitors across pv
* s1, s3 11 ohm at vgs 0.86 v; s2, s4 14 ohm at vgs 1.2 v, from ron.csv
xs1 pv chg c1t vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.15 ad=36 as=36 pd=260 ps=260
xs2 c1b chgv vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=15 as=15 pd=105 ps=105
xs3 pv chg c2t vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.15 ad=36 as=36 pd=260 ps=260
xs4 c2b chgv vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=15 as=15 pd=105 ps=105

* transfer, pv + c1 + c2 onto vload
* s5 7 ohm at vgs 0.86 v; s6 16 ohm at vsg 1.0 v; s7 12 ohm at vsg 1.45 v
xs5 pv tr c1b vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 ad=58 as=58 pd=410 ps=410
xs6 c1t trp c2b c1t sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=87 as=87 pd=610 ps=610
xs7 c2t trpo vload vload sky130_fd_pr__pfet_01v8 w=400 l=0.15 ad=58 as=58 pd=410 ps=410

* start-up switches, 100 ohm at vgs 0.7 v
xs1v pv chgv c1t vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=15 as=15 pd=105 ps=105
xs3v pv chgv c2t vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=15 as=15 pd=105 ps=105
xs5v pv trv c1b vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=15 as=15 pd=105 ps=105
.ends power_stage_half

* estimated parasitic: the p-well to deep n-well junction of one flying capacitor, with the drawn
* array's area and edge, as a capacitor from the kit's pw2dn model at 0.8 v of reverse bias and the
* corner's junction capacitance. the kit's diode on this area stalled ngspice, and magic extracts
* under 0.2 pf of it, so it sits in the level above the drawn cell. the deep n-well to substrate
* junction is in the extraction (103 pf each, magic's fixed per-area value, against 38.8 pf from the
* kit's model at 1.3 v), so a schematic-only run leaves it out
.subckt power_stage_well pwell dnw
.param pw_area=0.851e-6 pw_edge=3.909e-3
cpw pwell dnw {sw_pw_dnw_cj*pw_area/pow(1 + 0.8/0.58758, 0.33982) + 3.743e-10*sw_func_pw_dnw_cj*pw_edge/pow(1 + 0.8/0.5348, 0.23357)}
.ends power_stage_well

.subckt power_stage_inv in out vdd vss wn=1 wp=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends power_stage_inv

.subckt power_stage_nand a b out vdd vss
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends power_stage_nand
