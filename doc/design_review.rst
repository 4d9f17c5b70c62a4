Design review
=============

The plan was reviewed before design by reading and hand arithmetic, and again after a second reading of the control sequence. Each finding below is a failing case, its severity, the fix now in the design and the test or run that covers it. Where that run does not exist yet, the table says so and the item is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 70 C and 100% AM1 the cell's Voc falls to about 0.55 V, and with the deep n-wells tied to a supply (bottom plate about 4% of C) VLOAD reaches only 1.08 to 1.13 V.
     - high
     - Deep n-wells biased through a high impedance so that the bottom plate is about 1% of C, C >= 4 nF at ss, 0 C, 0.4 V, switches <= 30 Ohm.
     - load_voltage and efficiency rows at ff_hot, on the extracted power stage, whose deep n-well junctions to the substrate come from the extraction, with the p-well junctions estimated in the level above.
   * - 2
     - The 3% replica has 5.7 to 6.5 kOhm of output resistance, so 12 pF of gate drive at 2 MHz plus static loads pull VLOC to 0.95 to 1.0 V at 70 C.
     - high
     - Replica area spent on capacitance, main gate capacitance <= 10 pF, the replica on its own fixed clock.
     - control_power row and the VLOC figure (vloc_v) of the system testbench at every corner.
   * - 3
     - At 20% AM1 the power stage holds the cell at about 0.2 V, so no tripler keeps VLOC up, and gating the stage from the reset made a relaxation oscillator.
     - high
     - Cycle skipping on vloc_low, 64-cycle climber steps while skipping, averaging in the sampler, start-up from 0.38 V.
     - tracking_low_light row on the model, not built yet. The lowlight record (runs/lowlight.txt, the light stepped from 100% to 20% AM1 on the extracted stage) shows VLOC held near 1.01 V with no reset, but the stage skips 70 to 90% of its cycles and VLOAD stays under 0.13 V, so the fix keeps the supply and not the load (low_light_skipping in signoff/pending).
   * - 4
     - At release the empty flying capacitors pull PV to about 0.15 V and a two-way replica drags VLOC through the reset threshold.
     - medium
     - One-way replica output, VLOC decoupling >= 2.5 nF, rst_n falling at 0.85 V, skipping as a soft start.
     - rst_falls and vloc_min_v, printed by the system and coldstart testbenches after the first release.
   * - 5
     - A 4 mV comparator offset outweighs the 0.4 to 4 mV change of a fine step near the maximum and walks the climber to one end.
     - high
     - Chopped comparison, fine step >= 5% in frequency, reversal at the ends of VCTRL.
     - tracking_mismatch row (6 samples, met at 99.02 to 99.87% on the extracted stage). The testbench with a deliberate offset source is not built yet.
   * - 6
     - The phase generator can power up with no token or two, stopping the replica or closing series and parallel switches together.
     - medium
     - Init near 0.6 V resets both phase generators, and the ring is self-correcting. The generator is now a phase latch with a toggle, which has no token to lose.
     - coldstart row at every corner and the pa_clk_ratio figure of the clockspan testbench.
   * - 7
     - The tracking run of 460 to 680 us takes 14 to 20 minutes at 1.8 s/us.
     - medium
     - Tracking settles from the sweep's last point, and the longest run is budgeted at 15 minutes.
     - cpu_s_per_us of the system runs in the README: 1.27 to 1.37 s/us on the extracted stage in the ci run of 9776cd2, against 1.8 s/us. That run's spec group took 62 minutes, so the ci budget is still open (speed in signoff/pending).
   * - 8
     - Block testbenches at ff_hot run at 1.5 V while VLOC at 70 C is about 1.1 V, so the clock span at ff, 70 C, 1.0 V was never run.
     - medium
     - Clock-span rows at VLOC 1.0 and 1.5 V at every corner.
     - clock_low_min, clock_low_max, clock_high_min and clock_high_max rows.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - An up-down counter that mirrors VCTRL counts every correction of pump leakage or up/down mismatch as movement, reaches its end while VCTRL is still at the optimum, and from then on reverses every up step, so leakage pulls the clock to the bottom of the range.
     - high
     - The controller has no position counter. The charge pump compares VCTRL with two levels (top near 0.85 V, bot near 0.24 V), and the controller reverses on those.
     - clockspan testbench (top_v, bot_v, read on a dc sweep). The 20 ms model run with drift and pump mismatch is not built yet (pending model).
   * - 10
     - The held VLOAD sample droops and takes charge injection in the same direction in both chop states, so chopping does not cancel it, and near the maximum it can exceed the change of a fine step over a 64-cycle step at 225 kHz.
     - medium
     - Droop plus injection, referred to VLOAD, must stay well below one fine step's change over 64 cycles at the lowest clock and 70 C.
     - frontend testbench droop_mv (0.29 mV tt, 0.85 mV ff_hot over 284 us). Injection is not measured on its own and the model does not hold it yet (pending sampler_budget).
   * - 11
     - A pump drift of one fine step per 200 us exceeds the climber's own step at 225 kHz with 64-cycle steps, so the clock falls whatever the comparator decides.
     - medium
     - Drift limited to a quarter of a fine step per 64 cycles at the lowest low-range clock at ff, 70 C.
     - frontend testbench drift_mv_per_ms (0.45 mV/ms at ff_hot, about 0.13 mV per 284 us against a quarter step of 5.6 mV). The model does not hold it yet.
   * - 12
     - A tracking sweep that ends near the flat maximum lets a dead climber read about 99%.
     - medium
     - The sweep runs from low to high frequency and ends at VCTRL = 0.85 V, where VLOAD must be at least 6% below the best, and the climber is released from there, at the fast end of the range.
     - tracking testbench, which prints sweep_end_pct beside ratio_pct.

Review of the first transistor cut
----------------------------------

The first cut was read block by block and its decks were rerun on copies with the simulator settings changed one at a time. The table keeps the numbering of the review. Where the run that covers a finding does not exist yet, or misses its row, the item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With bypass=1 the stage bench at tt reads 94.4% against a lossless bound of 91.0%, and the cell delivers 2.89 times the load current. The hold node droops 11.4 mV and the comparator decides wrongly.
     - high
     - No run uses bypass. Every whole-IP testbench prints the ratio of PV current to load current, and the stage testbench prints its lossless bound (VLOAD / 3 PV) beside the efficiency.
     - charge_ratio (system.current_ratio >= 3.0) and stage_charge_ratio at every corner.
   * - 10
     - At reltol 1e-3 the latch resolves nothing below about 3 mV at its input, and the default gmin drooped the hold node by 5 mV per 284 us, so the climber's moves were set by the simulator.
     - high
     - The front end is sized to resolve a 0.4 mV change of VLOAD at the whole-IP settings. A climber step lasts 32 cycles, 64 when it ends with the top detector set, and the preamplifiers are equalised while the hold samples, so VLOAD, the live filter and the preamplifiers settle before each strobe, and the capture register holds its state on keepers against 0.2 pF. The whole-IP testbenches log each decision against the sign of the live-minus-held difference.
     - decisions (system.wrong_decisions = 0) at every corner, tracking_decisions, the frontend testbench at both settings, and capture_register (latch testbench at four step limits and two tolerances, tt and ff_hot).
   * - 11
     - The system run ended 133 us after release and centred the band on its own last 20 us, so a load voltage still climbing read as settled.
     - high
     - The run lasts 500 us past release. Settled means inside a 1% band of the mean of the last 100 us, and a last exit inside those 100 us fails the row.
     - settle_time at every corner; tests/test_wholeip.py holds the measure to known answers.
   * - 12
     - The top end detector never tripped, so the upward reversal did not exist.
     - high
     - The top detector senses VCTRL through a device with a source resistor and trips at 0.78 to 0.86 V.
     - frontend_top, read on a dc sweep in the clockspan testbench at every corner and at VLOC 1.0 and 1.5 V. It misses 0.80 V at VLOC 1.0 V (signoff/pending).
   * - 13
     - At ss_cold and VLOC 1.0 V the pump stepped 11.6 mV up against 25.4 mV down, and the preset had reached only 0.18 V after 6.4 us.
     - high
     - Up and down steps matched at every corner and supply, and a preset that reaches the middle of the high range within 10 us.
     - frontend testbench rows on the step ratios and the preset, at every corner and at 1.0 and 1.5 V.
   * - 14
     - The replica's phase generator stopped in its middle phase after the hand-over, with VLOC at 0.82 V for good.
     - high
     - No hand-over. The start-up ring clocks the replica for good, on a rail that moves from PV to VLOC.
     - cold_start and cold_start_resets at every corner, the coldramp testbench (light ramped in over 300 us), and the coldstart deck at 5, 10 and 20 ns time steps (`make timesteps`, runs/timesteps.md: VLOC above 1.0 V after 27.2 to 35.2 us, rst_n released once and never falling, in all nine runs on the schematic).
   * - 15
     - The replica's drive rail, its clamp and the start-up drivers drew 2.9 uA from VLOC outside the VCTL meter.
     - low
     - Everything that the control draws from the local supply hangs on VCTL.
     - control_power; the system testbench prints the VCTL power and the controller's transistor-level power as figures of their own.
   * - 16
     - Whole-IP runs took 5.3 s of CPU per simulated microsecond, 890 of their 1,418 MOS devices in the controller.
     - high
     - The controller is co-simulated from its synthesised netlist (d_cosim on Icarus) behind kit buffers on VCTL, and its power is measured on its kit transistor cells at the settled supply and clock.
     - cpu_s_per_us printed by the system testbench and listed in the README (1.27 to 1.37 s/us in the ci run of 9776cd2).
   * - 17
     - With the load at 1 MOhm VLOAD rose to about 2.05 V and VLOC to 1.79 V.
     - high
     - A load-rail limit in the power stage trips near 1.65 V, and the controller skips cycles while it is high.
     - light_load_rail and light_load_supply at every corner.

Testbench findings
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hidden by a fast ramp, the bottom detector tripped at 0.41 to 0.45 V, so the lowest clocks missed 225 kHz and 0.8 MHz.
     - high
     - VCTRL compared with vbottom, 0.47 of vref.
     - frontend_bot, clock_low_min and clock_high_min at the dc-swept trip.
