Design failures
===============

Each entry gives what was seen, its cause and the fix. The runs are schematic runs at the typical corner unless an entry names another.

Phase generator
---------------

Ring skipped states at 1.5 V
   The first ring held its state in two transparent latches, each loaded from the other latch's storage node. Charge shared through the opening pass gate flipped the far latch, so ph3 followed ph3. Each pass gate was then fed from a buffer, which moved the fault to 1.5 V only. The ring was replaced by a phase latch (set by the ph2 ramp, reset by the ph1/ph3 ramp) and a master-slave toggle that picks half A or B.

Toggle raced at the phase edges
   Master and slave were clocked by the phase latch and its inverse, so both pass gates were open for a gate delay and the toggle sometimes moved twice. The enables now come from the phase latch and its 10 ns delayed copy, which keeps them about 10 ns apart.

Latches flipped inside one time step
   With 5 ns steps and method gear the master latch flipped in a single accepted step. Its node holds under 10 fF, so the charge error stayed below chgtol and the step was not rejected. A 20 fF capacitor on each storage node fixed it, and the ramp resets are held for 10 ns so that every done pulse spans several steps.

Ramp never reset after the ramp capacitor grew
   At VLOC 1.0 V the ph1/ph3 ramp stayed near 0.6 V and the generator ran at tens of MHz. Its reset started 10 ns late through a slow RC edge and had only about 15 ns of ph2 left. The reset switch is stronger, the ramp takes a quarter of the mirror current, and each reset is two switches in series, one on the delayed and one on the undelayed signal, so a ramp is released as soon as its next phase starts.

Toggle slipped with a 10 ns maximum step
   The master and slave enables were only about 5 ns apart, so one long step crossed both. The toggle is replaced by a two-bit Gray counter (ph1, ph2, ph3, ph2) moved by the done pulses, which never overlap.

Latch flipped with no input change at reltol 1e-3
   Cross-coupled latches flipped even with 20 fF, and then 100 fF, on both nodes. The step control's charge tolerance grows with the capacitor current, so a flip inside one step was accepted. reltol 1e-4 did not flip. The state nodes are now moved only by set and reset devices and held by keepers of a few uA.

Half skipped at ff_hot, 1.5 V
   With ph2 at about 12 ns, done13 was still high when done2 fired. The second state bit now waits for done13 to fall.

Operating point failed at ss
   An nfet_01v8 of w=0.42 l=20 stopped the initial time point. Two l=8 devices in series are used instead.

pr and pa overlapped at ss_cold, 1.0 V
   The decode pulled prb up through two minimum pfets in series, and the gap driver's standard-vt second stage switched late. The decode pull-ups are wider, the second stage is lvt and its slow node has 20 fF.

Floor current sagged at low VLOC
   The floor current from a resistor to vdd moved by 2x between 1.0 and 1.5 V. It is now Vgs/R, and its devices are l=0.5 so that the two-Vgs stack does not starve at ss_cold, 1.0 V.

Power stage
-----------

Flying capacitors rejected by the model
   A single 74,500 um wide MOS capacitor is outside the model's 1 mm width limit. The capacitors are split into 80 fingers.

Gate drive rail sagged to 1.0 V
   The first gate-drive rail for S1, S3, S5 and S7 was max(VLOAD, VCTL) from two cross-coupled pfets. In steady state VLOAD and VCTL differ by less than a threshold, so neither pfet conducted, the rail fell to 1.0 V and the stage gave 0.92 V at 55% efficiency. The rail is now VLOAD behind 48 Ohm, and small start-up switches beside S1, S3 and S5, driven from VCTL, run the stage until VLOAD can drive the main ones.

Stage never started
   With the rail on VLOAD, the charge-phase ground switches S2 and S4 were driven from that rail too, so at 0 V nothing charged the flying capacitors. S2 and S4 are now driven from VCTL, where 1.2 V of gate drive is ample for a switch to ground.

Deep n-well junction diodes stalled the simulator
   With the kit's pw2dn and ps2dn junctions of 0.76 mm2 on each flying capacitor, ngspice took minutes per microsecond, whether the wells were biased through a resistor or a diode-connected pfet, and whether forward biased or not. Raising chgtol to 3e-13 cured it, but then the phase generator's latches flipped unseen again at 1.5 V. The junctions are simulated instead as the capacitance of the kit's junction model at its bias, marked beside each capacitor as an estimated parasitic.

Well junctions refused by sign-off LVS
   The estimated well-junction capacitors sat inside the drawn stage's schematic, and signoff's LVS refuses ideal elements. The stage is now split into power_stage_core, which holds only kit devices and is drawn, and power_stage, which adds the estimated junctions at the core's bottom-plate and deep n-well ports. signoff's own flat extraction of the core (18,136 devices, 2,391 capacitors) did not finish the stage testbench at tt within its 40 minutes, so signoff/power_stage.toml simulates make layout's extraction, whose parallel units are merged. Magic extracts 0.15 pF from each p-well to its deep n-well but 103 pF from the deep n-well to the substrate, so on the extraction power_stage counts that second junction twice (38.8 pF estimated at tt). In the run of signoff/power_stage.toml on the commit that added it, the stage testbench at tt gives 71.4% on the extraction against 81.6% on the schematic.

Deep n-well junction counted twice on the extraction
   With the drawn core extracted, power_stage still added its estimate of each deep n-well's junction to the substrate (38.8 pF at tt), which the extraction already holds as a 103 pF capacitor from Magic's fixed per-area value. power_stage now adds only the p-well to deep n-well junction, which Magic extracts as 0.15 pF. The extracted runs therefore count the larger, bias-independent value, about 1.7% of C in series with the p-well junction against the plan's 1.5%, and a schematic-only run leaves that junction out. In the stage testbench at tt on the extraction (signoff sim of the stage testbench on the commit that made this change) the stage gives 1.295 V at 74.0% and a current ratio of 3.57, against 1.339 V at 81.6% on the schematic, and the charge reuse adds 9.6 points.

Stage held in a low state at ss_cold
   With S1, S3 and S5 driven from VLOAD, whose sources sit at PV, the stage had two stable states at ss_cold. In the system run VLOAD reached 1.34 V, a dip of VLOC to 1.05 V skipped a few cycles, VLOAD fell towards 1.0 V, and it then stayed near 0.79 V (15 of 51 decisions wrong, 36.6% efficiency), because with 0.2 V of gate drive the switches hardly conduct (even at 0.6 V ron.csv gives 199 kOhm um for nfet_01v8_lvt at ss, 0 C). The stage testbench at ss_cold and VLOC 1.0 V gave 0.337 V. Three attempts are recorded.

   The first was that design. The second, now in the design, runs every driver of S1 to S6 from vhi, the higher of VLOAD and VLOC, chosen by a small common-gate comparator. The stage testbench then gives 0.558 V at ss_cold with VLOC at 1.0 V and 1.409 V with VLOC at 1.2 V (1.339 V and 81.6% at tt, as before), and the system run at ss_cold reaches 1.084 V at 58.5% efficiency with 9 of 61 decisions wrong, still short of 1.10 V. The low state now lies below VLOC of about 1.1 V.

   The third drove S1, S3 and S5 from a boosted rail, PV plus vhi, made by a cross-coupled doubler with a comparator that stopped it near 1.85 V. On the stage testbench at ss_cold and VLOC 1.0 V it gave 1.394 V at 81% efficiency, and 1.349 V at tt. It was not kept. At a 1 MOhm load the doubler's tops rose to 2.15 V and the rail to 2.0 V, above the 1.95 V that any device may see, because a rising vhi lifts the top held high while the pump stands; with a lower stop (1.7 V), a larger reservoir and a clamp into vhi, the stage testbench ran 2.1 to 2.3 times slower, and the system run at ss_cold did not finish inside its 43 minutes. A boosted rail needs a regulator that bounds PV plus vhi without a comparator working near its threshold every cycle.

Doubler drained its own rail
   The boosted rail's doubler of the third attempt above was first driven from ph1 and ph3 alone. In ph2 both tops were low, so the output pfet of the top that had just fallen still conducted, and each cycle 30 pF of the rail went back into it. The rail sat at 1.45 V instead of 1.78 V at tt, and the cell delivered 0.28 mA more. Driving the two tops in antiphase cured it.

Bias and supervisor
-------------------

Bias transient stalled
   A reference built on the kit's p+ diode (diode_pd2nw_05v5) gave a failing operating point and a crawling transient, and the diode's forward voltage rose with its area. The CTAT element is now a diode-connected nfet_01v8.

Mirror currents half their design value
   The bias pMOS devices were standard-Vt, which need about 1.05 V of gate drive at l = 2 um. Every bias pMOS and every vbp consumer is now pfet_01v8_lvt.

Comparator thresholds moved by 100 mV
   The first supervisor switched divider taps onto one comparator through lvt pass switches, which were nearly off in mid transition and left the input floating. Each comparator now has its own divider, and hysteresis comes from an nMOS that shorts a bottom segment at full gate drive.

Init tripped at 0.37 V, or never
   Two subthreshold currents with both gates at vdd left no handle on the trip point. The detector now pulls its sense node down through an nfet on vdd in series with an lvt nfet on vref, against an 8 MOhm pull-up, with hysteresis. It also keeps rst_n low while vref is still rising at ss_cold.

MPPT front end
--------------

Hold droop was a simulator artefact
   About 5 mV of droop over 284 us came from ngspice's default gmin of 1e-12 S across each junction. The frontend testbench sets gmin to 1e-15, after which the static droop is about 2 uV.

Comparator decided at random below 3 mV
   At reltol 1e-3 the start of the latch's regeneration is integrated too loosely. The frontend testbench runs at reltol 1e-4.

Pump up current too small, vctrl drifting up
   The lvt pfet drain switches had about 0.6 V of gate drive and leaked 270 nA at ff, 70 C. The up switches moved into the sources as standard-Vt devices of l = 0.5 and 1 um, which leak about 6 pA.

Pump mirrors could not run from the bias
   The up mirrors were sized for a standard-Vt vbp, while the bias makes vbp for lvt devices, so the up step came out at 14 mV against 23 mV down. The mirrors are now lvt and sized for the 0.5 uA reference.

Pump mirrors 40% low
   A w=8 mirror copying the bias's w=1 vbp diode gave 1.25 uA where 2 uA was meant, because the two widths fall in different model bins. The mirrors are now repeated w=1 l=2 unit devices.

Source-switched up mirror kicked vbp
   The switch swings the mirror's source, and its gate-source charge pushed vbp. The switches moved into the drains, with local 1 MOhm and 2 pF filters on the bias lines.

VCTRL drifted 200 to 260 mV per 200 us at ff_hot
   One off pfet of w=16 l=0.15 with 1 V across it leaks 37 nA at ff, 70 C. Each path now has two switches in series at l=0.18, and the drift is 3.3 mV per 200 us. At l=0.25 the switches starved the up path and the preset at ss_cold, 1.0 V.

Coarse up step weak at ss_cold, 1.0 V
   The coarse current passed through the fine path's switches, and the up/down ratio was 0.57. The coarse path has its own pair of w=32 switches and two more mirror units, and the ratio is 0.82.

Top end detector never tripped
   A 0.42/16 sense device needs more than 1 V of gate drive for 0.5 uA. The detectors now sense VCTRL through a device with a source resistor, and the top one trips at 0.81 to 0.90 V.

Bottom detector spread and power
   The bare sense device tripped at 0.20 to 0.29 V across corners. Source degeneration (w=50, 6 MOhm) gives 0.223 to 0.244 V. At 9 MOhm the detector's gain fell so low that its sense node rested mid-rail and the front end drew 10 to 13 uW at ff_hot.

Bottom detector tripped near 0.43 V
   The frontend testbench read the end detectors while VCTRL ramped at 60 to 200 mV/us. The bottom detector's sense device had its source on 6 MOhm, and its gate-source capacitance dragged that node along with VCTRL, so the ramp read 0.22 to 0.24 V, and the top detector 0.80 to 0.90 V, as in the two entries above. Read on a dc sweep of VCTRL (clockspan testbench on commit 803d824, every corner, VLOC 1.0 and 1.5 V, schematic) the bottom detector tripped at 0.408 to 0.446 V and the top one at 0.782 to 0.864 V. The 26 nA reference dropped about 0.16 V across the source resistor on top of a gate-source voltage near 0.27 V. The climber turns upward whenever bot is set, so the lowest clock that it could set was 227 to 265 kHz (low range) and 0.83 to 1.23 MHz (high range) at tt, and up to 541 kHz and 2.37 MHz at ff_hot, against 225 kHz and 0.8 MHz. With the resistor shorted the bare device tripped at 0.172 V at ff_hot and 0.283 V at ss_cold (a dc sweep of the bias and pump alone, not kept), so a smaller resistor could not hold the process and temperature spread inside 0.20 to 0.30 V. The detector now compares VCTRL with vbottom, a tap at 0.47 of vref in the bias's divider, through a weak-inversion pMOS pair and a gain stage. On commit 49914b1 it trips at 0.230 to 0.247 V, and the lowest clocks are at most 141 kHz and 0.685 MHz (ff_hot, VLOC 1.5 V). The top detector was not changed, and frontend_top is listed in signoff/pending.

Well diode under the hold switches leaked
   The kit's pw2dn diode on the isolated well of the hold switches drew about 1 uA at the default gmin and moved the live node from 0.326 to 0.42 V. It is left out, and the sampler says so.

Standard-vt input pair at 1.0 V
   A standard-vt pfet pair needs about 0.9 V of gate drive in weak inversion, so it does not work from a 1.0 V supply. The pair is lvt.

Continuous comparator against a snapshot hold
   The comparator averages the live node's ripple while the held node is taken at one phase, which gave a wrong decision with 50 mV of ripple on VLOAD. A second filter section on the live node fixed it at 1.8 MHz. At 225 kHz about 2 mV of ripple is left on the live node, which is not simulated yet.

Hold node dragged by the input pair's tail
   Pump kicks on vbn, kicks of the later stages on a shared bias line, and a 10 us bias filter that turned the kicks into a slow drift each moved the held node by 0.1 to 0.3 mV. The pump's bias lines are filtered, the later stages have their own bias line, and the hold capacitor is 6 pF.

Input pair's well on a filtered node
   With the pair's well on its tail through a 25 us filter, or on vdd through 10 us, the held node drooped 2.4 to 5.2 mV (VLOAD-referred) per 284 us. The well is back on the tail.

0.4 mV step not decided through the sampler
   The comparator alone resolves 0.1 mV at its input at both the whole-IP and the tight settings, but the sampler delivers only 13 to 79 uV for a 0.4 mV step of VLOAD by the strobe, so the frontend testbench decides it wrongly at every corner. The live filter, the 6 pF hold capacitor and the 9 pF of input gates settle in about 8 us, and the held node follows the input pair's tail through the gate capacitance. Not fixed yet. Two more attempts follow.

Auto-zeroed first stage and alternating hold capacitors
   A second front end was tried for the 0.4 mV decision. The live filter had three small sections (1, 1 and 4 pF behind 100 kOhm each), because the two old sections loaded each other and the attenuator, so the live path's dominant pole sat near 6 us and live reached only two thirds of a step by the strobe. Two 3 pF hold capacitors alternated with chop, one holding while the other tracked live through 500 kOhm, and the comparator's first stage was a small pair behind 1 pF coupling capacitors, auto-zeroed at every strobe. It decided the 0.4 mV step correctly in 11 of the 12 frontend runs (not at ss_cold, tight settings, 1.0 V, where the operating point failed to converge). It was not kept. The offset rose to 9.8 mV (3 sigma, 25 of 30 samples, five outside the bench's span) against 4 mV, because the joined coupling plates float while the stage is zeroed and the switches' charge steps them by about 6 mV; the hold error rose to 3.25 mV at ff_hot and 1.5 V with the default gmin; and the system run at tt with it and the stronger replica did not finish inside 43 minutes, whereas a 120 us probe with the old front end and the stronger replica ran at 4.0 s of CPU per us. The frontend rows stay as they were, with frontend_decision unmet.

Sampler with a live dummy, a 12 pF hold and a filtered attenuator
   The third attempt at the 0.4 mV decision changed the sampler alone. Live had no dummy switch, so the sampling switch's charge pulled it down by about 20 uV as the sample ended, and a dummy was added on live. Held couples to the input pair's tail through the pair's gate-to-well capacitance (about 26 pF, estimated from the waveforms), and with 6 pF it moved by a third to a half of live's motion after a step, so the hold became 12 pF. Held is a snapshot at one phase of the ripple while the comparator, whose latency from an input reversal to its decision node is about 3.5 us, follows live's mean, so a 6 pF capacitor was placed at the midpoint of the attenuator's top resistor, which cut live's ripple five- to eightfold. The frontend testbench then decided the step correctly in all 12 runs, hold_error was met at every corner and the offset stayed at 3.50 mV. It was not kept. In the whole-IP system run at tt the slower live path and the comparator's latency let each step's settling leak into the next comparison at the 5 us steps above VCTRL 0.55 V: 19 of 72 judged decisions were wrong, in a repeating pattern of one wrong decision after two reversals, the climber wandered between VCTRL 0.41 and 0.74 V, and VLOAD never settled (ff_hot 44 of 97 wrong, ss_cold 11 of 67). The comparator's latency, not the sampler, is the limit, and a faster comparator inside the 2 uW power and 4 mV offset limits, or a climber step that lasts long enough for VLOAD to settle at the fast end, is still needed.

Faster live path raised the hold error
   With the hold at 12 pF, the live path was made faster for the steps at the top of the high range. The attenuator was cut to a third (150 and 50 kOhm, 6.1 uA from VLOAD), the tap capacitor tripled to 30 pF and the second section's resistor shortened to 35 kOhm, which moves the live path's dominant pole from about 5.8 us to 2.9 us and passes 1.6 times the ripple at 1.8 MHz. The frontend testbench still decided the 0.4 mV step correctly in all 12 runs, but hold_error rose to 0.103 mV at ff_hot at the tight settings (0.074 mV with the old live path), with both the injection and the droop larger, and a half attenuator (225 and 75 kOhm, a 20 pF tap, 35 kOhm) gave 0.104 mV at ss_cold. The live path was left as it was, and the tracking testbench was not run with it.

Local supply and start-up
-------------------------

VLOC stalled at 0.76 V with VCTRL held high
   The main phase generator was released by init at VLOC = 0.6 V. With VCTRL forced to 0.8 V (the tracking testbench's first point) it ran at full speed and drew more than the replica could give at that level, so VLOC stopped at 0.76 V and rst_n never rose. The main generator is now released by rst_n, since the power stage is held off by skip_n until then anyway.

MOS capacitors wired as junctions
   The first replica had its capacitors' top plates on the drain pin, so VLOC stayed at 0 V. The gate is now the top plate.

Seed switches emptied the stack
   Seed pfets from PV, gated at PV level, turned on in the transfer phase because the stack sits at two and three times PV. S1's seed gate is now taken from C2's bottom plate, so S6 turns it off.

Driver rails sagged during start-up
   A plain max(PV, VLOC) selector turns both pfets off while PV and VLOC are within a threshold, which is where start-up spends its time. The start-up rail is switched on init, and the replica's drive rail is recharged from the phases.

Ring and decode on different rails
   With the ring on PV and the decode on VLOC, the phase windows shrank to about 0.1 us and VLOC stopped at 0.86 V. Both now run on the same rail.

Hand-over into a stalled generator
   Hand-over on the first edge of the replica's generator, while it was still stalled at low VLOC, collapsed VLOC and dropped init. The hand-over latch is now set by rpb and cleared while init is low.

Replica stalled at 0.46 to 0.50 V at ff_hot
   The replica's drive rail, taken as the higher of PV and VLOC and recharged from the phases, sagged about 70 mV below PV, and the PV-side pfets leaked through the charge switches. S3p also clamped C2's top to PV plus a threshold. The drive rail is now switched on init, and S3p is gone.

Hand-over left the replica without a clock
   The replica's own phase generator could stop in its middle phase after the start-up ring had handed over, with VLOC at 0.82 V for good, and six of thirteen simulator settings of the system deck stopped that way. There is no hand-over now. The start-up ring clocks the replica for good, from PV until init and from vctl after it.

init floated to about 0.15 V at power-up
   PV coupled into init through the rail switches' gates while the supervisor had no supply to hold it low, and at 20% AM1 this starved both rails and stopped the ring. init is held low from PV until vctl reaches about half of PV.

init rose at 0.719 V at ss_cold
   init waited for the reference, whose core starts only near 0.69 V at ss, 0 C. init now trips on the supply alone, and a separate detector that waits for the reference holds rst_n low and vloc_low high.

Ring frequency spread 1.24 to 3.44 MHz with MIM capacitors
   res_high_po varies by 12.5% and the MIM capacitors by 11% over corners, and the inverters are slow at ss, 1.0 V. The ring's capacitors are now nfet_01v8 gates, whose depletion at a high threshold or a low rail offsets the slow inverters, and the ring runs at 1.74 to 2.67 MHz.

Ring crowbar current
   Single inverters on the slow RC edges drew 16 to 25 uA at 1.8 V. Each stage is now a small, long input inverter followed by a driver.

Clamp tripped near 1.82 V at ss_cold
   The reference rises from 0.49 V to 0.534 V as the supply goes from 1.0 to 1.76 V. The clamp's divider ratio is 3.1.

Shunt clamp on VLOC
   The shunt clamp let the stack sit at three times PV and counted as control current. The clamp now loads PV.

Charge-switch gates at three times PV
   The PV-side switches took their gates from the other half's C2 top. They take them from C1's top (twice PV) now, which costs about 0.1 V of VLOC (tt, 50% AM1: 1.543 to 1.408 V).

Replica stack above 1.95 V at ss_cold
   At 100% AM1 and 0 C the top of C2 reached 2.03 V, and 2.11 V with the load at 1 MOhm. The stack floats in every gap between phases, and the netlist gave the bottom plates no capacitance to ground, so the charge of the S5 and S6 gates rising at the end of each transfer lifted the whole stack about 0.35 V above VLOC in every gap. The flying capacitors' well junctions are now in the schematic as estimated capacitors of about 1.2 pF each, which cuts the lift to about 0.06 V, and S7 is wider, so that the top follows VLOC while the stack forms. The top of C2 now reaches 1.80 V at ss_cold with the load at 1 MOhm (replica testbench).

Replica too weak at ff_hot
   With PV held at 0.47 V at ff, 70 C, the replica's output resistance was about 9 kOhm. S3 took its gate from the other half's C1 top and so had only PV of gate drive, about 6 kOhm, and C2 never recharged in its third of a period. S1n and S3 take their gates from the other half's C2 top again, which S7 holds near VLOC and which stays below 1.80 V now that the stack no longer lifts. The transfer switches are wider, and MIM capacitors over the MOS capacitors add 37% of capacitance on the same area. The output resistance is about 2.5 kOhm, near the capacitors' 1/(fC) limit, and VLOC is 1.24 V under 67 uA with PV at 0.47 V (a deck of the replica alone, not a row).

Replica does not start at 20% AM1
   At a Voc of 0.43 to 0.50 V the ring and the drive rail run from PV. The ground switches S2 and S4 then see less than 0.5 V of gate drive (over 10 kOhm at tt), and the ring's edges take about 0.3 us. C2's bottom plate never reaches ground, S1p stays off, and VLOC stops at 0.20 V at tt, 0.22 V at ff_hot and 0.06 V at ss_cold. Not fixed. Ground switches gated from the other half's C2 bottom, which sits at twice PV during its transfer, are a candidate.

Whole IP
--------

Co-simulation errors voided the runs
   With the controller's Icarus image at a 1 ns time unit, the shim printed a time-reversal error whenever ngspice rejected a step after Icarus had run ahead, and any ngspice error voids a run. The image now runs at a 10 ns unit, no shorter than the whole-IP runs' largest time step, so no backup exceeds one unit. Each cell still takes 1 ns.

Generator frequency followed the simulator's tolerances
   On the stage testbench at tt with VCTRL held at 0.55 V, the first-cut generator ran at 2.11 MHz at ngspice's default tolerances, at 1.89 MHz with reltol 2e-3, chgtol 1e-13 and vntol 1e-5, and at 2.04 MHz with trapezoidal integration.

VCTRL at 0.03 V when the climber started
   In the whole IP the local supply passes the reset threshold while the pump's preset is still starved, so the preset had not moved VCTRL when rst_n rose, and the generator started at the bottom of its range. pgood now rises four cycles after rst_n, and the pump's preset follows pgood.

First comparisons after start-up wrong
   At tt (reltol 2e-3) the first two comparisons after the stage started were wrong: the stage's start moves VLOC and the bias, the first preamplifier's tail follows, and the held node follows the tail through 9 pF of gate against 6 pF of its own. The first climber step after reset is now a long one (64 cycles). At ff_hot the first comparison is still wrong, and the item is listed in signoff/pending.

Trapezoidal integration changed the climb
   With method=trap the system run at tt took 1.5 s of CPU per us against 2.7 s with gear, but it reached a different VCTRL, made 5 wrong decisions of 48 and did not settle. The whole-IP runs stay on gear.

Whole-IP runs timed out
   At ngspice's default tolerances the system run did not finish 600 us in 28 minutes. At reltol 2e-3, chgtol 1e-13 and vntol 1e-5 it takes about 27 minutes at tt, so its time limit is 43 minutes and the runs are listed under speed in signoff/pending.

VLOC at 1.03 V at ff_hot
   At ff, 70 C and 100% AM1 the control draws 59 uW and the replica holds VLOC at only 1.03 V, against the 1.10 V budget and at the vloc_low threshold. The stage then skips cycles on and off, and the load voltage (1.14 V) does not settle inside 1%. The cause was the replica's weak charge switches (Replica too weak at ff_hot, under Local supply and start-up).

Climber released at the slow end of the tracking sweep
   The tracking testbench swept VCTRL downward and released the climber at 0.15 V, where the generator's floor current holds the clock near 0.3 MHz. The load voltage there was 95.6% of the sweep's best (at most 94% is allowed), and the climber made only 11 steps of about 50 us in its 400 us and ended at 95.6%. The sweep now climbs from 0.15 to 0.85 V, whose point reads about 91% of the best, and the climber is released at the fast end, where a step takes about 5 us. In the ci run of 39cd6b0 the climber then took 86 steps from 0.85 to 0.46 V and ended at 99.95% of the best (sweep end 90.6%), but 13 of its decisions were wrong, because at 5 us steps the comparator's latency of about 3.5 us lets the last step's settling decide, and mismatch samples 2 to 4 ended at 91.6, 90.1 and 94.3%.

Tracking runs timed out with the release at the fast end
   With the climber near the maximum at about 1 MHz instead of 0.3 MHz for its 420 us, the seven tracking runs did not finish inside 75 minutes with ten simulations on eight cores. The testbench's time limit is now 100 minutes, the whole-IP testbenches run at trtol 14 (below), and the run time stays listed under speed in signoff/pending.

Whole-IP runs spent their time in the transistors
   On the system testbench at tt from 0 V to 80 us (one ngspice thread), 76% of the CPU time went into the device loads, 12% into KLU factorisation and 4% into the solves. The Icarus co-simulation took 0.03% and exchanged 142 clock events and at most five other events per port in 50 us. Each time point took 7.3 Newton iterations and a third of the points were rejected for truncation error. None reached the iteration limit, since itl4=30 gave the same run bit for bit. About 31% of the points fall within 150 ns of an edge of the start-up oscillator that keeps clocking the replica, and the rest around the stage's phases. A largest step of 5, 20 or 2.5 ns in place of 10 ns changed the Newton iterations by -9%, +7% and +7%, so the step limit stays at 10 ns. With trtol at 14 in place of 7 the iterations fell by 42% at tt and 35% at ss_cold, every comparator decision and clock edge stayed, and VLOAD, VLOC and the cell current over the last 20 us moved by at most 0.13%. On the light-load testbench (0 to 100 us at tt) the iterations fell by 26% and the maxima and end averages moved by at most 0.45%. The whole-IP testbenches now set xtrtol=14. The system run still does not meet the 1.2 s/us budget (2.1 to 2.9 s/us on the probe).

Ci past its two-hour limit
   .ci/run on a clean clone of d652d9f took 128 minutes, and the same commit's ci elsewhere did not finish inside 120. The configurations ran one after the other: signoff/alrtripler.toml took 104 minutes (spec 88, faults 16) and signoff/power_stage.toml 18 more. In a run of signoff/alrtripler.toml on the tree of 966e525 with its processes logged every 15 s, signoff's own extraction of the drawn core held one core for 7.5 minutes before the first simulation and about 7 minutes again in the faults while the other cores stood idle, and the seven tracking runs took 286 of the 610 CPU-minutes of simulation (about 4 s of CPU per simulated us with eight jobs, against 2.5 s/us for the system runs). Mismatch samples 5 and 6 started only when the system runs ended, at 36 minutes, and ended at 71. The two configurations now run side by side, so that the drawn core's one-core checks overlap the whole-IP runs, the stage testbench runs its decks with and without reuse side by side, and the tests run beside the drawing. .ci/run on a clean clone of 382299a then took 91 minutes (spec 75, faults 11, power_stage beside them in 22). A shorter sweep for the mismatch samples, three points about the best and the fast end, was tried on copies of the samples' decks that had lost their co-simulation link, so it was not shown to work and was not kept.

Settling at ss_cold followed Magic's capacitor order
   In that run settle_time at ss_cold read 472.9 us against at most 400 us, while two earlier runs of the same cells had read 247.2 and 245.9 us. The extractions differed only in the order of their 310 capacitor lines, which Magic writes differently each time; the order of the equations changes the rounding, and near the flat maximum at ss_cold that moves the climber's path (VLOAD 1.3754 against 1.3885 V, efficiency 77.7 against 80.2%, no wrong decision in either). The capacitor lines are now sorted by their nets, so every build gives the same netlist and the same run; on the sorted extraction the system deck settles in 246.0 us at ss_cold (wholeip.py system-run on the cells of the ci run of 382299a with the capacitors sorted). The spread shows that the ss_cold settling figure is met on some equation orders and not on others (settle_ss_cold_order in signoff/pending).

Stage start at ss_cold moved by a clock cycle
   At ss_cold the stage started 0.65 us earlier with trtol 10 and 1.1 us earlier with trtol 14 (VLOAD passing 0.5 V at 35.8 and 35.3 us against 36.4 us), so the 40 to 60 us averages of VLOAD and the cell current moved by up to 1.4%. A run with the tighter 2.5 ns step limit moved them by 1.0% and started the stage at 35.6 us, so the start-up instant at ss_cold is known only to about a microsecond at the whole-IP tolerances. The settled figures and the reset release (within 31 ns) are not affected.

Comparator master latch flipped between two time points
   On the system testbench at tt with a 5 ns step limit, the comparator's master latch held 1.38 V for 180 ns with the strobe high and its input steady, then fell to 0 V within one 3.3 ns time point at 60.36 us while no saved node moved. The read decision came out rising with live 37.8 mV below held, the climber took the other branch, and VCTRL ended 23% lower. The same probe at 10 ns and 2.5 ns kept the state. The latch nodes are a few femtofarads, so at chgtol 1e-13 the truncation-error test does not see a jump on them, and Newton most likely settled in the latch's other stable state. This breaks the rule that no latch decision may depend on the simulator settings. The register was redesigned (next entry).

Capture register flipped with the step limit
   The capture register was a master-slave pair of minimum cross-coupled inverters with a few femtofarads on each storage node, so at chgtol 1e-13 a flip inside one time point passed the truncation test. The latch testbench (the comparator alone, 50 mV supply steps at 1.5 MHz with 1 ns edges, 20 mV ground bounce and one strobe every 32 clocks) showed it in schematic runs, but in the slave rather than the master. With the strobe low the slave flipped in the same time point in which the master's output switched, in 0 to 2 of 16 strobe periods at tt and 0 to 3 at ff_hot, depending on the step limit (2.5 to 20 ns) and reltol (2e-3 or 1e-4). Each storage node is now moved only by a clocked stack and holds 0.2 pF against keepers of at most 2.2 uA, so one 20 ns step can move it by about 0.2 V, and the same runs showed no flip and no wrong capture at tt (1.2 and 1.4 V) and ff_hot. At ss_cold the testbench stalls with either register while the ground bounces, and without the bounce the old register flipped in 3 of the 8 settings and the new one in neither of the two settings that finished (2.5 and 5 ns at reltol 2e-3).

Settling at tt followed the simulator's tolerances
   In the ci run of the system testbench at trtol 14 the load voltage at tt last left its 1% band 457.6 us after release, against 37.7 us at trtol 7, with no wrong decision of 24 judged. Near the flat maximum most differences fall under the 1 mV that is judged, so the climber's path follows small numerical changes, and one excursion late in the run decides the row. At ff_hot the same change gave 37.9 us where trtol 7 had never settled. The whole-IP runs keep trtol 14 for run time, and settle_time stayed listed in signoff/pending until the longer steps below.

Climber steps shorter than the front end's settling
   With 16-cycle steps a step lasted 6 to 10 us in the upper high range and 6.4 us at VCTRL 0.85 V, where the clock runs near 5 MHz. VLOAD, the sampler's two-section live filter and the comparator's preamplifiers (about 3.5 us from an input reversal to the decision node) had not settled from one step when the next was strobed. In the ci run of 39cd6b0, 8 of 54 judged decisions at ss_cold, 1 of 7 at ff_hot and 13 in the tracking climb were wrong, and VLOAD left its 1% band 457.6 us (tt) and 422.7 us (ss_cold) after release. A step is now 32 cycles, 64 when a cycle of it is skipped. With that change alone the system runs settled in 39.3, 163.0 and 67.9 us (tt, ss_cold, ff_hot) with 0, 1 and 1 wrong decisions, and the tracking climb made 1 wrong decision of 24.

First comparison read the front end's start-up
   At ss_cold with 32-cycle steps the first comparison was still wrong. The hold had been taken as pgood rose, before the stage started, and while VLOC and the bias settled the held node rose from 0.10 to 0.49 V against 0.38 V on live, because it follows the first preamplifier's tail through the input pair's gate capacitance. The first step now makes no pump, and the hold follows VLOAD for its first 32 cycles. Its comparison still reads the held node's drift (held 120 mV above live at the tap at tt), so the climber always turns down at its first decision, but no decision disagrees with its difference.

A strong decision outvoted the next weak one
   The comparator's inputs are swapped every step, so two steps in the same direction need opposite comparator outputs. In the tracking climb at 6.4 us steps, the first decision after release came out rising with live 3 mV below held, because the preamplifiers still held the previous step's larger difference of the other sign. The preamplifiers' outputs are now shorted while the hold samples (eq = sample), so every comparison starts from balance. With both changes the system runs settled in 165.9, 293.0 and 38.0 us with no wrong decision at any corner, the tracking climb made none of 24, and the frontend testbench decided the 0.4 mV step correctly in all 12 runs.

Mismatch samples stayed at the fast end
   With 32-cycle steps and the equalised preamplifiers, the tracking run without mismatch ended at 99.91% of the sweep's best with no wrong decision, but mismatch samples 1 to 4 ended at 91.5, 89.8, 91.4 and 100.0%, three of them with VCTRL still between 0.80 and 0.87 V (samples 5 and 6 were stopped unfinished). At VCTRL 0.85 V the clock runs near 5 MHz, so a step lasts 6.4 us, and a fine step moves VLOAD by only 1 to 2 mV by the strobe, of which the comparator sees about a third. A sample's offset of a few millivolts referred to VLOAD then sets every decision, and with the chopped inputs the climber turns at every other step and stays where it is (sample 2: 19 wrong decisions). The step at the top of the high range is still too short for the front end, and tracking_mismatch stayed listed in signoff/pending.

Pump pulses cut short at the fast end
   The up and dn pulses lasted one clock, while the pump gates its currents for 280 ns, so above 3.6 MHz the pulse ended first. In the tracking run without mismatch a fine step at VCTRL 0.83 to 0.85 V (4.9 to 5.0 MHz) was 18 to 21 mV against 25 mV lower in the range, and it moved the clock by only 1.8% (4.87 MHz at 0.830 V, 4.96 MHz at 0.848 V), against the plan's 5%. The generator's own gain falls towards the top of the range: a full 25 mV step moves the clock by 3 to 4% above VCTRL 0.75 V and by about 20% near 0.46 V. The held node also followed about 45% of live's motion through the input pair's gate capacitance (live up 7.7 mV and held up 3.5 mV, referred to VLOAD, 7.5 us into a step at 0.75 V). Up and dn now last two cycles, and the hold is 12 pF, with which held follows 29% of live. In the tracking run without mismatch the fine step at the top became 24 to 25 mV (3.3% of the clock), the compared difference in a run of steps in one direction grew from about 4 mV to 7 to 8 mV, and the run ended at 100.04% with no wrong decision. Mismatch sample 2 ended at 99.67% (91.0% before), but sample 1 still ended at 90.96%, and sample 3 was stopped unfinished. The frontend testbench gave hold_error 0.096 mV at ss_cold, 0.059 mV at tt and 0.074 mV at ff_hot, and the system run at ss_cold settled in 295.5 us with no wrong decision of 11 judged.

Mismatch sample held under the top detector
   In mismatch sample 1 of the run above, the climber reversed at 62 of its 65 steps, between VCTRL 0.806 and 0.847 V. Every up step ended with top set and was turned downward, and each of the 27 down steps that followed read falling, although VLOAD rose by 3.5 mV on average between strobes. When the hold was taken, live was still moving from the up step, so the compared difference was only 0.35 mV on average (-0.67 to +1.20 mV, referred to VLOAD). With a reversal at every step the down steps always fell in the same chop state, so the chopping could not cancel the sample's offset. A step that ends with top set now lasts 64 cycles, which costs one term in the strobe's condition (the controller stays at 60 cells), and the step after the forced reversal then starts once live has nearly settled. In the tracking run at tt with three samples the run without mismatch then ended at 100.03% and samples 1 and 2 at 100.05 and 99.67%, with no wrong decision in the run without mismatch and one of 26 judged in sample 2. Sample 3 still ended at 91.53% with VCTRL at 0.858 V and 19 of 20 judged decisions wrong. Its top detector was set from 0.83 V, so every step lasted 64 cycles, but its fine step was only 16 to 18 mV, and with VLOAD rising by about 4 mV between strobes the compared difference of the down steps was 0.7 to 2.2 mV, which the sample's offset outweighed in the same chop state at every other step. In sample 1 top stayed set down to VCTRL 0.747 V, about 70 mV lower than without mismatch, so that sample made its first six steps at 64 cycles. The system run at ss_cold, in which no step ended with top set, settled in 295.5 us with no wrong decision of 11 judged, as before, and the comparator's offset over the mismatch run at tt is 3.58 mV (3 sigma). Samples 4 to 6 were not run on the schematic stage. In the ci run of 9776cd2, on the extracted stage, the six samples ended at 99.87, 99.02, 99.74, 99.79, 99.81 and 99.81%, with at most one wrong decision each, so tracking_mismatch is met there. The extracted core changes the device list ahead of the comparator, so these samples most likely draw other offsets than the schematic runs above.

Load starved at 20% AM1
   In the lowlight testbench (make lowlight, runs/lowlight.txt for the low-light range on the tree of commit 460a272; the whole IP on the extracted stage, the light stepped from 100% to 20% AM1 at 300 us and held for 400 us) VLOC stayed near 1.01 V and rst_n never fell, but the stage skipped most cycles and the load got almost nothing. With the high range the stage skipped 75% (tt), 76% (ss_cold) and 94% (ff_hot) of the main cycles and VLOAD fell to 0.100, 0.059 and 0.045 V. With the low-light range, which the testbench now selects, it skipped 70, 71 and 90% and VLOAD was 0.128, 0.079 and 0.066 V, and 3 of 8 judged decisions at tt and 1 of 7 at ff_hot were wrong. Whenever the stage runs it pulls PV to about 0.37 V, where three times PV is 1.1 V, so the replica's output falls under the vloc_low level once it carries the control's 40 to 70 uW, and the stage is held off until PV recovers. The replica, not the main stage's clock, sets this limit. It is not fixed, and low_light_skipping in signoff/pending lists it.
