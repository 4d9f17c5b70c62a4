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
     - load_voltage and efficiency rows at ff_hot. The well junctions are not yet in the schematic (pending power_stage_wells), so the bottom-plate loss is not simulated yet.
   * - 2
     - The 3% replica has 5.7 to 6.5 kOhm of output resistance, so 12 pF of gate drive at 2 MHz plus static loads pull VLOC to 0.95 to 1.0 V at 70 C.
     - high
     - Replica area spent on capacitance, main gate capacitance <= 10 pF, the replica on its own fixed clock.
     - control_power row and the VLOC figure (vloc_v) of the system testbench at every corner.
   * - 3
     - At 20% AM1 the power stage holds the cell at about 0.2 V, so no tripler keeps VLOC up, and gating the stage from the reset made a relaxation oscillator.
     - high
     - Cycle skipping on vloc_low, 64-cycle climber steps while skipping, averaging in the sampler, start-up from 0.38 V.
     - tracking_low_light row on the model, not built yet. No transistor run at 20% AM1 has been recorded yet.
   * - 4
     - At release the empty flying capacitors pull PV to about 0.15 V and a two-way replica drags VLOC through the reset threshold.
     - medium
     - One-way replica output, VLOC decoupling >= 2.5 nF, rst_n falling at 0.85 V, skipping as a soft start.
     - rst_falls and vloc_min_v, printed by the system and coldstart testbenches after the first release.
   * - 5
     - A 4 mV comparator offset outweighs the 0.4 to 4 mV change of a fine step near the maximum and walks the climber to one end.
     - high
     - Chopped comparison, fine step >= 5% in frequency, reversal at the ends of VCTRL.
     - tracking_mismatch row (6 samples). The testbench with a deliberate offset source is not built yet.
   * - 6
     - The phase generator can power up with no token or two, stopping the replica or closing series and parallel switches together.
     - medium
     - Init near 0.6 V resets both phase generators, and the ring is self-correcting. The generator is now a phase latch with a toggle, which has no token to lose.
     - coldstart row at every corner and the pa_clk_ratio figure of the clockspan testbench.
   * - 7
     - The tracking run of 460 to 680 us takes 14 to 20 minutes at 1.8 s/us.
     - medium
     - Tracking settles from the sweep's last point, and the longest run is budgeted at 15 minutes.
     - CPU time of each run in the README. The schematic runs at about 7.7 s/us, so this is still open (pending speed).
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
     - The controller has no position counter. The charge pump compares VCTRL with two levels (top near 0.85 V, bot near 0.2 V), and the controller reverses on those.
     - frontend testbench (top_v, bot_v). The 20 ms model run with drift and pump mismatch is not built yet (pending model).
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
     - The sweep runs from high to low frequency and ends at VCTRL = 0.25 V, where VLOAD must be at least 6% below the best, and the climber is released from there.
     - tracking testbench, which prints sweep_end_pct beside ratio_pct.
