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

Power stage
-----------

Flying capacitors rejected by the model
   A single 74,500 um wide MOS capacitor is outside the model's 1 mm width limit. The capacitors are split into 80 fingers.

Gate drive rail sagged to 1.0 V
   The first gate-drive rail for S1, S3, S5 and S7 was max(VLOAD, VCTL) from two cross-coupled pfets. In steady state VLOAD and VCTL differ by less than a threshold, so neither pfet conducted, the rail fell to 1.0 V and the stage gave 0.92 V at 55% efficiency. The rail is now VLOAD behind 48 Ohm, and small start-up switches beside S1, S3 and S5, driven from VCTL, run the stage until VLOAD can drive the main ones.

Stage never started
   With the rail on VLOAD, the charge-phase ground switches S2 and S4 were driven from that rail too, so at 0 V nothing charged the flying capacitors. S2 and S4 are now driven from VCTL, where 1.2 V of gate drive is ample for a switch to ground.

Deep n-well junction diodes stalled the simulator
   With the kit's pw2dn and ps2dn junctions of 0.76 mm2 on each flying capacitor, ngspice took minutes per microsecond, whether the wells were biased through a resistor or a diode-connected pfet, and whether forward biased or not. Raising chgtol to 3e-13 cured it, but then the phase generator's latches flipped unseen again at 1.5 V. The well junctions are left out of the schematic for now and listed in signoff/pending.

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
