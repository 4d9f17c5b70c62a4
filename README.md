# alrtripler

alrtripler is a hard IP on SKY130 that lifts one 1 cm2 amorphous-silicon cell near 0.4 V to a load rail of at least 1.1 V across 1.5 kOhm, with no external supply. A two-phase-interleaved series-parallel tripler does the conversion. During the middle phase the bottom plates of its two halves are joined, so each half hands half of its bottom-plate charge to the other before it is grounded. A replica tripler at 3% of the area makes the local supply VLOC for all control. It is clocked for good by a start-up ring oscillator that runs from the unloaded cell until the supervisor's init and from VLOC after it, so the local supply has no hand-over and no clock state without an exit. A hill-climbing loop moves the power stage's clock to maximise VLOAD.

```
        PV ──┬──────────────────────────────────────┐
   cell      │                                      │
  (bench) ┌──┴──────────┐  pa pr pb  ┌──────────────┴─┐
          │ power_stage │<───────────│ phase_gen      │<── VCTRL <── charge_pump <──┐
          │ A, B, reuse │  skip_n    │                │<── RANGE                    │
          │ Cin, Cout,  │<──┐        └──┬─────────────┘                             │
          │ rail limit  │   │           │ clk                                       │
          └──┬───────┬──┘   │        ┌──┴────────────┐  up dn coarse, preset        │
   VLOAD <───┘       └──────┼───────>│  mppt_ctrl    ├───────────────────────────────┘
       └─> sampler ─> comparator ───>│  (hd cells)   │── skip_n, pgood
                            vload_high└──┬───────────┘
                                        │ rst_n, vloc_low
   PV ─> startup ring ──> replica ─> VLOC ─> supervisor (init, rst_n, vloc_low)    bias ─> all
```

## Results

The figures below come from the run of .ci/run on a clean clone of commit d652d9f, with 8 testbench jobs on 8 cores, unless a paragraph names another run. Every whole-IP testbench (system, tracking, coldstart, coldramp, lightload) and the stage testbench simulate the power stage's core from its extraction (see the last paragraph of this section) and every other block from its schematic. The block testbenches simulate their block's schematic. The bench cell is described under Bench cell. Decks and logs are in build/signoff/alrtripler/spec/BENCH/CORNER/, and `signoff sim signoff/alrtripler.toml BENCH --corner CORNER` repeats one.

The table is written by scripts/results_table.py from that run's build/signoff/alrtripler/spec/values.csv. Each cell holds the worst value at that corner over the conditions and samples that the row judges there. Rows that are not met or not run are listed in signoff/pending with their reasons. In that run every row that was measured is met except frontend_top, the two planted faults were caught, signoff/alrtripler.toml ended SIGNOFF OPEN and signoff/power_stage.toml ended SIGNOFF PASS.

The end detectors are read on a dc sweep of VCTRL in the clockspan testbench, with the bias and the charge pump connected as in the top level, and the lowest clocks of both ranges are taken with VCTRL at the bottom detector's measured trip, which is the lowest VCTRL that the climber can set. The bottom detector compares VCTRL with vbottom, a tap at 0.47 of vref in the bias's divider, and trips at 0.230 to 0.247 V (schematic). The top detector trips at 0.782 to 0.864 V (schematic). It fails frontend_top at VLOC 1.0 V at tt (0.787 V) and ff_hot (0.782 V), because its trip rises by about 55 mV from VLOC 1.0 to 1.5 V, and it is listed in signoff/pending.

| Row (figure) | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| function_tt (system.vload_v) | >= 1.1 V | 1.339 |  |  | extracted stage |
| load_voltage (system.vload_v) | >= 1.1 V | 1.339 | 1.393 | 1.203 | extracted stage |
| settle_time (system.settle_us) | <= 400 us | 60.5 | 247.2 | 200.3 | extracted stage |
| efficiency (system.efficiency_pct) | >= 50 % | 81.46 | 80.2 | 78.52 | extracted stage |
| efficiency_stretch (system.efficiency_pct) | >= 65 % (stretch) | 81.46 | 80.2 | 78.52 | extracted stage |
| control_power (system.control_uw) | <= 120 uW | 44.76 |  |  | extracted stage |
| tracking (tracking.ratio_pct) | >= 97 % | 99.81 |  |  | extracted stage |
| tracking_mismatch (tracking.ratio_pct) | >= 97 % | 99.76 (worst of 6 samples) |  |  | extracted stage |
| tracking_low_light (model.tracking20_pct) | >= 97 % |  |  |  | not run |
| cold_start (coldstart.vloc_up_us) | <= 200 us | 27.24 | 34.93 | 33.35 | extracted stage |
| cold_start_low_light (coldstart.vloc_up_us) | <= 200 us (stretch) |  |  |  | not run |
| bias_start (biasstart.start_us) | <= 20 us | 0 (2 runs) | 0.2087 (2 runs) | 0 (2 runs) | schematic |
| clock_low_min (clockspan.low_fmin_khz) | <= 225 kHz | 95.05 (2 runs) | 79.13 (2 runs) | 140.8 (2 runs) | schematic |
| clock_low_max (clockspan.low_fmax_khz) | >= 800 kHz | 1594 (2 runs) | 1118 (2 runs) | 2300 (2 runs) | schematic |
| clock_high_min (clockspan.high_fmin_mhz) | <= 0.8 MHz | 0.4607 (2 runs) | 0.3239 (2 runs) | 0.6851 (2 runs) | schematic |
| clock_high_max (clockspan.high_fmax_mhz) | >= 2.6 MHz | 4.212 (2 runs) | 2.781 (2 runs) | 5.931 (2 runs) | schematic |
| model_agreement (model.agreement_pct) | <= 5 % |  |  |  | not run |
| logic_bench (logicbench.failures) | <= 0 |  |  |  | not run |
| logic_reset (logicbench.unknown_outputs) | <= 0 |  |  |  | not run |
| logic_setup_slack (logicflow.setup_slack_ns) | >= 0 ns |  |  |  | not run |
| logic_hold_slack (logicflow.hold_slack_ns) | >= 0 ns |  |  |  | not run |
| logic_route (logicflow.route_violations) | <= 0 |  |  |  | not run |
| charge_ratio (system.current_ratio) | >= 3 | 3.33 | 3.338 | 3.418 | extracted stage |
| decisions (system.wrong_decisions) | <= 0 | 0 | 0 | 0 | extracted stage |
| tracking_sweep_end (tracking.sweep_end_pct) | <= 94 % | 82.26 |  |  | extracted stage |
| tracking_decisions (tracking.wrong_decisions) | <= 0 | 0 |  |  | extracted stage |
| cold_start_resets (coldstart.rst_falls) | <= 0 | 0 | 0 | 0 | extracted stage |
| cold_ramp_supply (coldramp.vloc_end_v) | >= 1 V | 1.108 | 1.125 | 1.037 | extracted stage |
| cold_ramp_releases (coldramp.rst_releases) | >= 1, <= 1 | 1 | 1 | 1 | extracted stage |
| light_load_rail (lightload.vload_max_v) | <= 1.95 V | 1.748 | 1.808 | 1.62 | extracted stage |
| light_load_supply (lightload.vloc_max_v) | <= 1.8 V | 1.686 | 1.721 | 1.519 | extracted stage |
| stage_charge_ratio (stage.current_ratio) | >= 3 | 3.574 | 3.398 | 3.743 | extracted stage |
| cold_ramp_resets (coldramp.rst_falls) | <= 0 | 0 | 0 | 0 | extracted stage |
| reuse_gain (stage.reuse_gain_pct) | >= 1 % | 9.597 | 3.924 | 13.48 | extracted stage |
| clock_gap_low (clockspan.low_gap_ns) | >= 5 ns | 9.11 (2 runs) | 12.99 (2 runs) | 7.14 (2 runs) | schematic |
| clock_ph2a_low (clockspan.low_ph2a_ns) | >= 20 ns, <= 45 ns | 30.37 to 34.01 (2 runs) | 33.91 to 38.25 (2 runs) | 24.63 to 28.24 (2 runs) | schematic |
| clock_ph2b_low (clockspan.low_ph2b_ns) | >= 20 ns, <= 45 ns | 28.36 to 29.92 (2 runs) | 27.74 to 30.68 (2 runs) | 23.09 to 25.83 (2 runs) | schematic |
| clock_slips_low (clockspan.low_slips) | <= 0 | 0 (2 runs) | 0 (2 runs) | 0 (2 runs) | schematic |
| clock_gap_high (clockspan.high_gap_ns) | >= 5 ns | 9.23 (2 runs) | 13.14 (2 runs) | 7.24 (2 runs) | schematic |
| clock_ph2a_high (clockspan.high_ph2a_ns) | >= 20 ns, <= 45 ns | 29.95 to 34.57 (2 runs) | 34.09 to 38.65 (2 runs) | 25 to 28.51 (2 runs) | schematic |
| clock_ph2b_high (clockspan.high_ph2b_ns) | >= 20 ns, <= 45 ns | 28.64 to 30.16 (2 runs) | 29.07 to 29.95 (2 runs) | 23.3 to 25.05 (2 runs) | schematic |
| clock_slips_high (clockspan.high_slips) | <= 0 | 0 (2 runs) | 0 (2 runs) | 0 (2 runs) | schematic |
| replica_start (replica.vloc_up_us) | <= 200 us | 32.97 (3 runs) | 46.22 (3 runs) | 36.93 (3 runs) | schematic |
| replica_start_low_light (replica.vloc_up_us) | <= 200 us (stretch) |  |  |  | not run |
| replica_ramp (replica.vloc_final_v) | >= 1 V | 1.632 | 1.665 | 1.378 | schematic |
| replica_resets (replica.rst_falls) | <= 0 | 0 (4 runs) | 0 (4 runs) | 0 (4 runs) | schematic |
| replica_budget (replica.vloc_final_v) | >= 1.1 V | 1.654 | 1.672 | 1.501 | schematic |
| replica_vloc_max (replica.vloc_max_v) | <= 1.8 V | 1.685 (4 runs) | 1.719 (4 runs) | 1.592 (4 runs) | schematic |
| replica_stack_max (replica.vstack_max_v) | <= 1.95 V | 1.77 (2 runs) | 1.795 (2 runs) | 1.682 (2 runs) | schematic |
| replica_clock_min (replicaclock.clock_mhz) | >= 1.5 MHz | 2.264 (2 runs) | 1.743 (2 runs) | 2.514 (2 runs) | schematic |
| replica_clock_max (replicaclock.clock_mhz) | <= 3 MHz | 2.275 (2 runs) | 2.08 (2 runs) | 2.628 (2 runs) | schematic |
| replica_gap_ab (replicaclock.gap_ab_ns) | >= 5 ns | 83.57 (2 runs) | 93.54 (2 runs) | 67.32 (2 runs) | schematic |
| replica_gap_ba (replicaclock.gap_ba_ns) | >= 5 ns | 59.63 (2 runs) | 60.36 (2 runs) | 56.6 (2 runs) | schematic |
| supervisor_init (supervisor.init_on_v) | >= 0.5 V, <= 0.7 V | 0.5984 | 0.6642 | 0.5224 | schematic |
| supervisor_reset_rise (supervisor.rst_rise_v) | >= 0.95 V, <= 1 V | 0.9744 | 0.9802 | 0.978 | schematic |
| supervisor_reset_fall (supervisor.rst_fall_v) | >= 0.8 V, <= 0.9 V | 0.8508 | 0.8436 | 0.8565 | schematic |
| supervisor_low_release (supervisor.low_fall_v) | >= 1 V, <= 1.05 V | 1.035 | 1.041 | 1.039 | schematic |
| supervisor_low (supervisor.low_rise_v) | >= 1 V, <= 1.05 V | 1.01 | 1.011 | 1.015 | schematic |
| frontend_top (clockspan.top_v) | >= 0.8 V, <= 0.9 V | 0.7874 to 0.8409 (2 runs), not met | 0.8047 to 0.8637 (2 runs) | 0.7824 to 0.8334 (2 runs), not met | schematic |
| frontend_bot (clockspan.bot_v) | >= 0.2 V, <= 0.3 V | 0.2315 to 0.2435 (2 runs) | 0.2335 to 0.2465 (2 runs) | 0.2299 to 0.2423 (2 runs) | schematic |
| pump_ratio_fine (frontend.ratio_fine) | >= 0.8, <= 1.25 | 0.9545 to 0.9745 (2 runs) | 0.8402 to 0.946 (2 runs) | 0.9886 to 1.004 (2 runs) | schematic |
| pump_ratio_coarse (frontend.ratio_coarse) | >= 0.8, <= 1.25 | 0.9573 to 0.9585 (2 runs) | 0.8211 to 0.9155 (2 runs) | 1.02 to 1.043 (2 runs) | schematic |
| preset_error (frontend.preset_error_mv) | <= 50 mV | 25.12 (2 runs) | 35.96 (2 runs) | 28.16 (2 runs) | schematic |
| preset_time (frontend.preset_us) | <= 10 us | 2.05 (2 runs) | 3.047 (2 runs) | 1.476 (2 runs) | schematic |
| pump_drift (frontend.drift_fine_steps) | <= 1 | 0.0008243 (2 runs) | 0.0007851 (2 runs) | 0.1249 (2 runs) | schematic |
| hold_error (frontend.hold_error_mv) | <= 0.1 mV | 0.0616 (2 runs) | 0.086 (2 runs) | 0.0752 (2 runs) | schematic |
| frontend_decision (frontend.cmp_correct) | >= 1 | 1 (4 runs) | 1 (4 runs) | 1 (4 runs) | schematic |
| comparator_resolution (resolution.resolution_correct) | >= 1 | 1 (4 runs) | 1 (4 runs) | 1 (4 runs) | schematic |
| capture_register (latch.capture_errors) | <= 0 | 0 (8 runs) |  | 0 (8 runs) | schematic |
| comparator_decision_time (resolution.decision_ns) | <= 100 ns | 4.701 | 33.4 | 1.991 | schematic |
| comparator_power (resolution.comparator_uw) | <= 2 uW | 1.633 |  |  | schematic |
| comparator_offset (offset.offset_mv) | <= 4 mV, 3sigma | -3.702 to 3.689 (mean and 3sigma of 30 samples) |  |  | schematic |

In the system run at tt PV sits at 0.498 V and VLOC at 1.39 V, the loop settles 60.5 us after rst_n's release at a clock of 0.95 MHz, rst_n never falls after its release, and no judged decision is wrong. The efficiency stays below its lossless bound VLOAD / (3 PV) at every corner (81.5% against 89.6% at tt, 80.2% against 88.5% at ss_cold, 78.5% against 88.5% at ff_hot), and the cell delivers 3.33 to 3.42 times the load current. At ff_hot the climber settles at VCTRL 0.315 V (0.91 MHz), below the 0.43 V at which the earlier bottom detector turned it back, VLOC sits at 1.21 V under 67 uW into VCTL and dips to 0.79 V at the first cycles, and 0.37 uW of gate drive comes from VLOAD. The whole-IP runs took 2.17 to 2.32 s of CPU per simulated microsecond (cpu_s_per_us of the system runs), against the plan's 1.8 s/us for runs on the extracted stage. In .ci/run on a clean clone of 382299a, which runs the two configurations side by side, they took 1.80 to 2.07 s/us, the spec group of signoff/alrtripler.toml took 75 minutes and the whole run 91, against the 60 minutes of the budget (speed in signoff/pending). In that run settle_time at ss_cold read 472.9 us, over its 400 us, on an extraction whose capacitor lines Magic had written in another order; the extraction's capacitors are now sorted, so that every build gives the same netlist, and the system deck on the sorted extraction settles in 59.1 us at tt, 246.0 us at ss_cold and 173.3 us at ff_hot with no wrong decision (wholeip.py system-run on the cells of that run with the capacitors sorted, extracted stage; doc/failures.rst, Settling at ss_cold followed Magic's capacitor order, and settle_ss_cold_order in signoff/pending).

The tracking run releases the climber at the sweep's fast end, at 82.3% of the sweep's best (1.343 V), and the climber walks VCTRL from 0.850 to 0.432 V in 24 steps with 3 reversals. The six fixed-seed mismatch samples end at 99.76 to 100.00%, with no wrong decision. On the schematic stage, with an earlier front end and other draws, one sample of three stopped at 91.5% with VCTRL under the top detector (doc/failures.rst), so the six samples do not bound the yield of that case.

At 20% AM1 the IP does not start from 0 V (cold_start_low_light, a stretch row, reaches VLOC 0.566 V at tt, 0.163 V at ss_cold and 0.277 V at ff_hot). With the light stepped from 100% to 20% AM1 in the low-light range (runs/lowlight.txt, `make lowlight`), VLOC holds near 1.01 V without a reset, but the stage skips 70 to 90% of its cycles and VLOAD is 0.07 to 0.13 V, because the replica cannot hold VLOC above vloc_low while the stage holds PV near 0.37 V.

Start-up has no dead state at the three largest time steps: the coldstart deck at 5, 10 and 20 ns at each corner (runs/timesteps.md, `make timesteps`, schematic stage, commit 3ef3283) raised VLOC above 1.0 V after 27.2 to 35.2 us with one release of rst_n and no fall. Before the bottom detector was changed, the climber's decisions did not follow the simulator's settings, and these two records were not repeated after the change. The system run at reltol 1e-4, chgtol 1e-14 and vntol 1e-6 on the cells of the ci run of 9776cd2 (runs/system-tt-reltol1e-4.txt, make tight's command, extracted stage, 10.2 s of CPU per us) gave VLOAD 1.3406 V and 80.96% against 1.3406 V and 80.86% at the ci settings of that run, settled in 61.2 against 59.8 us, and judged none of its 6 decisions wrong. The system run with a 5 ns step limit (runs/system-tt-step5n.txt, extracted stage, commit 1cac59c) gave 1.3386 V and 80.36% against 1.3391 V and 80.31% at the usual 10 ns, with the same 18 decisions.

The switches S1, S3 and S5 have their sources at PV, and their drivers run from the higher of VLOAD and VLOC. The stage testbench, which holds VLOC at 1.0 V, therefore delivers only 0.523 V at ss_cold (24.2%), while the whole IP, whose replica holds VLOC near 1.39 V, delivers 1.39 V there (doc/failures.rst, Stage held in a low state at ss_cold).

The power stage has two levels in cells/power_stage.spice. power_stage_core holds every kit device and is drawn, with the bottom plates and deep n-wells of the four flying capacitors brought out as ports. power_stage places it and adds, as an estimated parasitic, the junction from each flying capacitor's p-well to its deep n-well (244 pF from the kit's model at tt, of which Magic extracts 0.15 pF). The junction from each deep n-well to the substrate comes from the extraction (103 pF, Magic's fixed per-area value). scripts/draw_power_stage.py draws power_stage_core (doc/power_stage_layout.png, `make layout`), with the flying capacitors, Cin, Cout and the rail capacitor as arrays of 141 units and halves A and B as mirror images, in one row of 9.47 by 0.75 mm (7.08 mm2). Magic and KLayout find no DRC error, netgen matches the core's 131 kit devices and 19 ports against cells/power_stage.spice, and each array extracts within 0.9% of the schematic's capacitance (flying capacitor 4.294 nF drawn against 4.266 nF at tt, 0.4 V). The extraction that the testbenches simulate is Magic's, with capacitors under 1 fF left out, parallel units merged, resistor segments joined and the rail resistor given its schematic name, because the system testbench reads the gate-drive current in it. signoff/power_stage.toml checks the core alone, and signoff/alrtripler.toml lists the core as a leaf with its layout, so every whole-IP testbench runs on the extraction and includes the levels above (alrtripler and power_stage) itself.

## Bench cell

benches/pv_cell.spice is a single-diode model generated by scripts/fit_pv_cell.py. It is fitted at 25 C and 100% AM1 to Isc 5.9 mA, Voc 652 mV and 1775 uW at 403 mV with n = 1.5, which gives Iph 6.471 mA, I0 2.18e-10 A, Rs 38.75 Ohm and Rsh 400.7 Ohm. Its temperature terms are fitted to assumed thin-film coefficients of -0.3%/K for Voc, +0.1%/K for Isc and -0.2%/K for maximum power. Iph scales with the instance parameter sun (1.0 is 100% AM1), and the light ramps in linearly over the instance parameter rise (seconds from time 0; 0 steps it in). With the parameters dim and dim_at the light moves to dim times sun over 1 us from dim_at seconds, which the lowlight testbench uses. These are assumptions of the testbench, not properties of a measured cell.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole IP from 0 V at 100% AM1 and the typical corner on the extracted power stage, and prints VLOAD, efficiency, PV power, control power, settling time and the comparator's decisions. It takes about 30 minutes on one core: 5 minutes to draw, check and extract the stage, about 8 for signoff's own extraction and match of it, and 17 for the run. The second runs the tests, and .ci/run calls it. Both build the Python venv (build/venv, from scripts/requirements.txt) and the controller's views from source first, and the first also draws and extracts the power stage.

```
make system
make test
```

signoff is a tool that the project needs (it is installed on the machine, not in the repository). `make signoff` runs `signoff run signoff/alrtripler.toml`, whole. signoff/power_stage.toml, of kind analog, judges the drawn core alone by DRC, LVS, extraction and the stage_charge_ratio row, on a testbench (benches/stage_drawn.spice) that includes the level above. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending. .ci/run installs what it uses, builds from source, runs the tests beside the drawing of the stage, the layout checks, and the sign-off of both configurations side by side, and prints signoff/pending.

| Target | What it does |
|---|---|
| `make layout` | draws the power stage's core (build/layout/power_stage_core.gds) and runs Magic and KLayout DRC, netgen LVS of each capacitor array and of the whole core, and Magic's capacitance extraction |
| `make tight` | reruns the system deck of the last `make system` at reltol 1e-4, chgtol 1e-14 and vntol 1e-6 with no time limit, into runs/system-tt-reltol1e-4.txt |
| `make steplimit` | reruns the system deck of the last `make system` with a 5 ns largest time step, into runs/system-tt-step5n.txt |
| `make lowlight` | the whole IP with the light stepped from 100% to 20% AM1 in the low-light range at each corner, into runs/lowlight.txt |
| `make timesteps` | the coldstart deck at 5, 10 and 20 ns largest time step at each corner, into runs/timesteps.md |
| `make logic` | the controller's Icarus testbench (tests/cases/tb_mppt_ctrl.sv) on the RTL |

## Controller in the whole-IP runs

rtl/mppt_ctrl.sv is synthesised by Yosys onto sky130_fd_sc_hd (scripts/netlist_ctrl.py). In whole-IP runs the synthesised netlist is co-simulated by ngspice's d_cosim in Icarus, at a 10 ns precision (the shim reports an error whenever ngspice backs up by more than one tick), behind kit inverters on VCTL (scripts/cosim_ctrl.py writes build/rtl/mppt_ctrl_cosim.spice and build/rtl/mppt_ctrl.vvp). The system testbench then runs the kit's transistor-level cells of the same netlist alone (benches/ctrlpower.spice) at the settled VLOC and clock and adds their power to control_uw, which also holds the power into VCTL and the gate drive taken from VLOAD.

The whole-IP decks run at reltol 2e-3, chgtol 1e-13 and vntol 1e-5. scripts/wholeip.py measures them from their vectors: settling over 400 us after rst_n plus a 100 us dwell inside a 1% band, the ratio of PV current to load current, and every comparator decision after release against the sign of the live-minus-held difference where that difference exceeds 1 mV at VLOAD.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell alrtripler |
| rtl/ | the controller, synthesisable SystemVerilog for sky130_fd_sc_hd |
| benches/ | ngspice testbenches, one a specification row or block, and the bench cell |
| scripts/ | sizing tables, the cell fit, the controller's netlister and co-simulation view, the whole-IP and stage measurements, the power stage's drawing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | sizing tables, design review, design failures and the layout picture |
| runs/ | recorded runs outside CI |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults (tests/faults) |

## Ports

| Port | Direction | Description |
|---|---|---|
| pv | input | cell positive terminal |
| vss | ground | cell negative terminal and substrate |
| vload | output | load rail, with Cout inside |
| vloc | output | local supply, replica output |
| vctl | supply | control-domain supply, tied to vloc outside the block |
| range | input | 0 selects 225 to 800 kHz, 1 selects 0.8 to 2.6 MHz |
| fix | input | 1 freezes the climber, tied to vss in use |
| vctrl | inout | oscillator control, forced through >= 10 kOhm only while fix = 1 |
| pgood | output | high while the controller is out of reset, four cycles after rst_n |
