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

Every figure below is from the schematic, with the bench cell described under Bench cell. The power stage is drawn and extracted, but the whole-IP runs still use the schematic stage with its estimated well junctions. The system and tracking rows come from the run of .ci/run on a clean clone of commit 39cd6b0, whose whole-IP testbenches run at trtol 14 and whose tracking sweep climbs to the fast end; the other rows come from the run on commit 539e6a4, at trtol 7. Decks and logs are in build/signoff/alrtripler/spec/BENCH/CORNER/, and `signoff sim signoff/alrtripler.toml BENCH --corner CORNER` repeats one. Rows that are not met are listed in signoff/pending with their figures.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| load_voltage (vload_v) | >= 1.10 V | 1.360 V | 1.414 V | 1.215 V | system, 100% AM1 |
| efficiency (efficiency_pct) | >= 50% | 83.8% | 83.4% | 78.3% | system |
| settle_time (settle_us) | <= 400 us | 457.6 us, not met | 422.7 us, not met | 38.0 us | system |
| control_power (control_uw) | <= 120 uW | 45.5 uW | 37.2 uW | 83.5 uW | system |
| charge_ratio (current_ratio) | >= 3.0 | 3.27 | 3.24 | 3.45 | system |
| decisions (wrong_decisions) | 0 | 0 of 24 | 8 of 54, not met | 1 of 7, not met | system |
| tracking (ratio_pct) | >= 97% | 99.95% | | | tracking, run of 39cd6b0 |
| tracking_sweep_end (sweep_end_pct) | <= 94% | 90.6% | | | tracking, run of 39cd6b0 |
| tracking_mismatch (ratio_pct) | >= 97%, 6 samples | 90.1 to 94.3% (samples 1 to 4), not met | | | tracking, run of 39cd6b0 |
| cold_start (vloc_up_us) | <= 200 us | 27.2 us | 34.9 us | 33.0 us | coldstart, 50% AM1 |
| cold_start_low_light (stretch) | <= 200 us | VLOC 0.57 V at most | 0.16 V | 0.28 V | coldstart, 20% AM1 |
| cold_ramp_supply (vloc_end_v) | >= 1.0 V | 1.060 V | 1.057 V | 1.029 V | coldramp, 0 to 50% AM1 over 300 us |
| light_load_rail (vload_max_v) | <= 1.95 V | 1.723 V | 1.766 V | 1.640 V | lightload, 1 MOhm |
| light_load_supply (vloc_max_v) | <= 1.8 V | 1.682 V | 1.719 V | 1.540 V | lightload |
| clock_low_min, clock_low_max | <= 225 kHz, >= 800 kHz | met | met | met | clockspan, VLOC 1.0 and 1.5 V (66 to 144 kHz, 1116 to 2502 kHz) |
| clock_high_min, clock_high_max | <= 0.8 MHz, >= 2.6 MHz | met | met | met | clockspan (0.25 to 0.70 MHz, 2.78 to 7.11 MHz) |
| bias_start (start_us) | <= 20 us | met | met | met | biasstart, 0 to 0.21 us |
| comparator_offset (offset_mv) | <= 4 mV, 3 sigma | 3.50 mV | | | offset, 30 samples |
| frontend_decision (cmp_correct) | 1 | 0, not met | 0, not met | 0, not met | frontend, 0.4 mV step, both settings and supplies |
| hold_error (hold_error_mv) | <= 0.1 mV | met | 0.102 mV, not met | met | frontend, 284 us step |
| frontend_top (top_v) | 0.80 to 0.90 V | met | met | met | frontend, 0.802 to 0.896 V |
| reuse_gain (reuse_gain_pct) | >= 1 point | 5.9 points (81.6% against 75.7%) | 2.4 points | 7.7 points | stage, VCTRL 0.55 V |

In the system run at tt PV sits at 0.499 V and VLOC at 1.40 V, rst_n never falls, and the efficiency stays below its lossless bound VLOAD / (3 PV) of 90.8%. No judged decision is wrong at tt, but the climber dithers across the flat maximum and last leaves the 1% band 458 us after release. At ss_cold VLOAD is 1.41 V at 83.4%, and 8 of 54 judged decisions are wrong. At ff_hot VLOC sits at 1.20 V under 84 uW of control and dips to 0.79 V at the first cycles, and 1 of 7 decisions is wrong. The comparator decides on the live-minus-held difference of about 3.5 us before its strobe, which is the likely cause of the wrong decisions (doc/failures.rst). The whole-IP runs take 3.3 to 4.3 s of CPU per simulated microsecond on a fully loaded machine (cpu_s_per_us of the system run), against the 1.2 s/us that the plan allows.

The switches S1, S3 and S5 have their sources at PV, and their drivers run from the higher of VLOAD and VLOC. The stage testbench, which holds VLOC at 1.0 V, therefore delivers only 0.558 V at ss_cold (27.5%), while the whole IP, whose replica holds VLOC near 1.4 V, delivers 1.41 V there (doc/failures.rst, Stage held in a low state at ss_cold).

The power stage has two levels in cells/power_stage.spice. power_stage_core holds every kit device and is drawn, with the bottom plates and deep n-wells of the four flying capacitors brought out as ports. power_stage places it and adds, as an estimated parasitic, the junction from each flying capacitor's p-well to its deep n-well (244 pF from the kit's model at tt, of which Magic extracts 0.15 pF). The junction from each deep n-well to the substrate comes from the extraction (103 pF, Magic's fixed per-area value). scripts/draw_power_stage.py draws power_stage_core (doc/power_stage_layout.png, `make layout`), with the flying capacitors, Cin, Cout and the rail capacitor as arrays of 141 units and halves A and B as mirror images, in one row of 9.47 by 0.75 mm (7.08 mm2). Magic and KLayout find no DRC error, netgen matches the core's 131 kit devices and 19 ports against cells/power_stage.spice, and each array extracts within 0.9% of the schematic's capacitance (flying capacitor 4.294 nF drawn against 4.266 nF at tt, 0.4 V). The extraction that the testbenches simulate is Magic's, with capacitors under 1 fF left out, parallel units merged, resistor segments joined and the rail resistor given its schematic name, because the system testbench reads the gate-drive current in it. signoff/power_stage.toml checks the core alone, and signoff/alrtripler.toml lists the core as a leaf with its layout, so every whole-IP testbench runs on the extraction and includes the levels above (alrtripler and power_stage) itself.

## Bench cell

benches/pv_cell.spice is a single-diode model generated by scripts/fit_pv_cell.py. It is fitted at 25 C and 100% AM1 to Isc 5.9 mA, Voc 652 mV and 1775 uW at 403 mV with n = 1.5, which gives Iph 6.471 mA, I0 2.18e-10 A, Rs 38.75 Ohm and Rsh 400.7 Ohm. Its temperature terms are fitted to assumed thin-film coefficients of -0.3%/K for Voc, +0.1%/K for Isc and -0.2%/K for maximum power. Iph scales with the instance parameter sun (1.0 is 100% AM1), and the light ramps in linearly over the instance parameter rise (seconds from time 0; 0 steps it in). These are assumptions of the testbench, not properties of a measured cell.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole IP from 0 V at 100% AM1 and the typical corner on the extracted power stage, and prints VLOAD, efficiency, PV power, control power, settling time and the comparator's decisions. It takes about 30 minutes on one core: 5 minutes to draw, check and extract the stage, about 8 for signoff's own extraction and match of it, and 17 for the run. The second runs the tests, and .ci/run calls it. Both build the Python venv (build/venv, from scripts/requirements.txt) and the controller's views from source first, and the first also draws and extracts the power stage.

```
make system
make test
```

signoff is a tool that the project needs (it is installed on the machine, not in the repository). `make signoff` runs `signoff run signoff/alrtripler.toml`, whole. signoff/power_stage.toml, of kind analog, judges the drawn core alone by DRC, LVS, extraction and the stage_charge_ratio row, on a testbench (benches/stage_drawn.spice) that includes the level above. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending. .ci/run installs what it uses, builds from source, runs the tests, the layout checks and the sign-off, and prints signoff/pending.

| Target | What it does |
|---|---|
| `make layout` | draws the power stage's core (build/layout/power_stage_core.gds) and runs Magic and KLayout DRC, netgen LVS of each capacitor array and of the whole core, and Magic's capacitance extraction |
| `make tight` | reruns the system deck of the last `make system` at reltol 1e-4, chgtol 1e-14 and vntol 1e-6 with no time limit, into runs/system-tt-reltol1e-4.txt |
| `make steplimit` | reruns the system deck of the last `make system` with a 5 ns largest time step, into runs/system-tt-step5n.txt |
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
