# COIFA

COIFA is a precision operational amplifier for SKY130 at 1.7 V to 1.9 V and −40 °C to 105 °C that removes its own input offset at power-up. A folded-cascode first stage with a low-threshold PMOS pair drives a Miller-compensated common-source output stage. Two binary-weighted current DACs inject trim current into the folded nodes. During calibration both input gates go to the common-mode pin, a StrongARM comparator compares the output with that pin, and a sign-error LMS controller in SystemVerilog steps a signed 9-bit trim code until it freezes. The amplifier drives 2 pF in parallel with 20 kΩ near ground.

## Block diagram

```
  inp ─┐                                          ┌────────────────────┐
  inn ─┤ coifa_switches ── gp, gn ──►┌──────────┐ │    coifa_stage2    │
  vcm ─┤ series, shunt and hold TGs  │ coifa_   │ │ Miller Cc + Rz     ├──┬──► out
       └──────────▲──────────────────┤ stage1   ├►│ common source      │  │
                  │ cal hold         │ folded   │ └────────────────────┘  │
                  │                  │ cascode  │                         │
 ibias ─► coifa_bias ─ vbp vbpc ────►│          │          ┌──────────────▼───┐
          (trim reference vbt)       └─┬──────┬─┘          │ coifa_comparator │◄── vcm
                    │            foldp │      │ foldn      │ StrongARM + SR   │
                    │      ┌───────────┴─┐ ┌──┴──────────┐ └───┬──────────▲───┘
                    └─────►│coifa_trimdac│ │coifa_trimdac│     │ comp     │ strobe
                           └──────▲──────┘ └──────▲──────┘     │          │
                              trimp[7:0]      trimn[7:0]       │          │
                           ┌──────┴───────────────┴────────────▼──────────┴───┐
  clk rst_n start gamma0 ─►│ coifa_ctrl (sign-error LMS, SystemVerilog)        ├─► code done range_err
                           └───────────────────────────────────────────────────┘
```

`coifa_core` holds `coifa_stage1` and both DACs. It is drawn by a script, and every row that uses it simulates its extracted netlist.

## Results

Every row of the specification with its limit and the worst figure over its corners. The core (`coifa_stage1` and both DACs) is drawn, and every bench that uses it simulates its extracted netlist with Magic's capacitance. The other blocks are simulated from their schematics with estimated wire loads. Signoff's table of values (`build/signoff/coifa/spec/values.csv`) labels these mixed runs `schematic`, while the netlist of each run (`cells.spice` in its run folder) holds `coifa_core` as the merged extracted netlist, and the core's own configuration labels its rows `layout`. The run is `make test` on a clean clone of commit ec21e48 on 2026-12-25, which ends in `signoff run signoff/coifa_core.toml` and `signoff run signoff/coifa.toml`.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| function_tt (calibrated offset, tt) | ≤ 150 µV | +0.5 µV | tt | extracted core |
| offset_cal | ≤ 150 µV | −38.8 µV | ss_hot | extracted core |
| offset_cal_mismatch (2 samples) | ≤ 150 µV | −44.2 µV | ss_cold, sample 2 | extracted core |
| cal_cycles | ≤ 250 | 109 | ss_hot | extracted core |
| cal_cycles_mismatch (2 samples) | ≤ 250 | 127 | ff_hot, sample 2 | extracted core |
| offset_pre (reported only) | none | −292.6 µV to +160.6 µV nominal | ff_hot, ss_cold | extracted core |
| offset_cal_stretch (stretch) | ≤ 100 µV | −38.8 µV | ss_hot | extracted core |
| trim_cover (30 samples) | ≥ 1.2 | 3.87 | ff_hot, sample 15 | extracted core |
| dc_gain | ≥ 80 dB | 90.8 dB | ss_hot | extracted core |
| ugf | ≥ 30 MHz | 41.2 MHz | ss_hot | extracted core |
| phase_margin | ≥ 60° | 64.6° | ff_hot | extracted core |
| settling | ≤ 100 ns | 63.6 ns | ss_hot | extracted core |
| supply_power | ≤ 1.3 mW | 0.821 mW | tt | extracted core |
| startup | ≤ 10 µs | 0.99 µs | ss_cold | extracted core |
| drift (stretch) | ≤ 5 µV/°C | 0.95 µV/°C | tt | extracted core |
| model_agreement | ≤ 2 codes | 0 at every corner | | model against extracted core |
| logic_bench | 0 errors | 0 of 16,409 cases | | model and RTL |
| logic_reset | 0 unknown outputs | 0 | | RTL |
| logic_setup_slack | ≥ 0 ns | 57.709 ns | slow cells | routed controller |
| logic_hold_slack | ≥ 0 ns | 0.159 ns | fast cells | routed controller |
| logic_route | 0 violations | 0 | | routed controller |
| comparator_decision (the project's own row) | ≤ 20 ns | 2.59 ns | ss_hot | schematic |
| cal_sample_positive (the project's own row) | at least one sample above +300 µV before trim | 0 at every corner, unmet and pending | every corner | extracted core |
| cal_sample_negative (the project's own row) | at least one sample below −300 µV before trim | 1 (both samples) | every corner | extracted core |
| model_lsb (the project's own row, tt) | 26.7 µV to 40 µV | 34.65 µV | tt | extracted core |
| model_dnl_carries (the project's own row, tt) | ≤ 0.5 LSB | 0.030 LSB | tt | extracted core |
| drift_mismatch (the project's own stretch row, 2 samples) | ≤ 5 µV/°C | 1.11 µV/°C | tt, sample 1 | extracted core |
| core_reach_pos (`signoff/coifa_core.toml`) | ≥ 6.8 mV | 8.27 mV | ss_hot | extracted core |
| core_reach_neg (`signoff/coifa_core.toml`) | ≥ 6.8 mV | 8.25 mV | ss_hot | extracted core |

The core's own configuration ends SIGNOFF PASS, with zero DRC errors in KLayout and Magic, an LVS match and 43,450 µm² of core. Every planted fault is caught:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| Miller capacitor tied past the nulling resistor | phase_margin | 37.0° at ff_hot |
| trim reference with 256 units instead of 512 | model_lsb | 69.1 µV at tt |
| first decision halves the step | logic_bench | 3,885 failed cases |
| fold wire that misses bit 7 of each DAC (`signoff/coifa_core.toml`) | LVS | mismatch |

The run of `signoff/coifa.toml` ends SIGNOFF OPEN, with only the row `cal_sample_positive` open, while `signoff/coifa_core.toml` ends SIGNOFF PASS. Only SIGNOFF PASS is signed off. In a clone with nothing beside it the lock comparison has no locked files to read and reports N/A. The open items, each with its reason, are in `signoff/pending`, which `make test` prints first.

## Layout of the core

`layout/coifa_core.py` draws `coifa_core` with `klayout.db` from rectangles and straight wires (`make layout` writes `build/layout/coifa_core.gds`). The core is 168.36 µm by 258.08 µm, 43,450 µm² (the LVS figure of `signoff run signoff/coifa_core.toml`).

![Layout of coifa_core](doc/coifa_core_layout.png)

The two DACs share one array of 4 rows by 128 columns of 0.8 µm by 20 µm units at the bottom, with a ring of dummy units. Columns alternate P N N P, so both DACs have one centroid, and the units of each bit are placed in point-symmetric pairs about the array centre. The cascodes, steering pairs and bit inverters of the 16 bits sit in a strip along the array's top edge, and a channel above it carries the trim bits, `vbt` and `vbpc` to the side edges. Stage 1 sits above, mirrored about the array's centre line. Its input pair is one row of two-finger units in ABBA order with a dummy finger at each end, in an n-well on the common source. The sinks, cascodes, loads, degeneration resistors and bypass capacitors are drawn as mirrored pairs about the same line, and the folded-node wires from the DAC strip to stage 1 are mirror images of equal length. The stage-1 sizes come from one table in `layout/stage1.py` that follows `spice/coifa_stage1.spice`. The PNG is made by `make layout-plot` (`scripts/plot_layout.py`).

Magic extracts every unit and finger as a device of its own (958 devices), which makes a calibration transient too slow for CI. `make extract` therefore runs `signoff extract` and merges each set of parallel transistors into one device with `m` and `mult` equal to their count (`layout/merge_parallel.py`, 114 devices), keeping every extracted capacitor. `signoff/coifa_core.toml` judges DRC, LVS and extraction of the core and holds two rows of its own on the core alone (the input offset that each full-scale DAC cancels, from `benches/core.sp`). `signoff/coifa.toml` simulates the same merged netlist in every bench that uses the core.

## Calibration at the typical corner

`make calibrate` runs the calibration testbench at tt for the nominal circuit and for mismatch samples 1 and 2, on the extracted core, and prints their figures. The table comes from `signoff sim signoff/coifa.toml calibration --corner tt --samples 2` at commit b2b61f0, after the trim reference change of the design review's case R3.5, which redrew both samples.

| Run | Pre-trim offset | Frozen code | Cycles from cal | Cycles from reset | Calibrated offset |
|---|---|---|---|---|---|
| nominal | +0.5 µV | 0 | 100 | 164 | +0.5 µV |
| sample 1 | −1149.3 µV | −32 | 109 | 173 | −29.1 µV |
| sample 2 | −1385.4 µV | −38 | 109 | 173 | −40.0 µV |

On the extracted core both samples are negative before trim at every corner, so the calibrations of the sign-off never step to positive codes (see the design review, case R3.6). The row `cal_sample_positive` therefore stands in `signoff/pending`. On the schematic the two samples had opposite signs.

![Calibration of mismatch sample 2 at tt](doc/calibration_tt.png)

The plot shows the output about vcm, the trim code and the comparator decisions of sample 2. It is made by `make plot` (`scripts/plot_calibration.py`) from the run of `make calibrate`, here the run of the table. The output sits 1.4 mV below vcm during the wait after reset, steps with the code from clock 79, and stays within one LSB (about 35 µV) once the code freezes.

## Real-number model

`model/coifa_model.sv` models the analog part around the unchanged controller `rtl/coifa_ctrl.sv`. The input-referred offset at the applied code is the offset at code 0 plus the weight of every trim bit that is on, plus the offset that the release adds. In hold the output follows vcm plus that offset, and after `hold` falls it integrates open loop as vcm + Vos (1 + A (1 − exp(−2π f_u t / A))), clipped to the rails. The comparator compares the output with vcm plus its own offset at the rising edge of `strobe`, and an SR latch holds the decision.

| Parameter | Meaning | Taken from |
|---|---|---|
| `offset_v` | input-referred offset at code 0 | operating point of the follower in calibration hold |
| `weight_p0..7`, `weight_n0..7` | offset change with each trim bit alone | one operating point a bit |
| `dc_gain` | open-loop DC gain | loop gain of the follower (the deck of the `loop` bench) |
| `ugf_hz` | unity-gain frequency that gives the release gain | release transients at two codes, four LSB either side of the superposed null |
| `release_offset_v` | offset added by the release | the same two transients |
| `comp_offset_v` | comparator threshold about vcm | staircase of ±4 mV in 200 µV steps, up and down |
| `vdd`, `clock_hz` | supply and bench clock | the corner, 5 MHz |

The `model` bench (`benches/model.py`, a command bench) runs these simulations at each corner on the same netlists as the other benches, calibrates the model with its parameters (`build/model/coifa_model_run`, built by `make model`), runs the transistor calibration deck at the same corner, and prints `code_error`. It also prints every parameter it took, the LSB of each DAC and the DNL at the binary carries. The input-referred LSB must lie between 26.7 µV, which gives the 6.8 mV reach with 255 codes, and 40 µV, with which 1.5 LSB and the comparator term fill the residual budget at ss_hot. The DNL at the carries must be at most 0.5 LSB. Both rows are held at tt alone, so that a planted fault that reruns them costs one corner.

The sign-off run of `make test` at commit ec21e48 gave, on the extracted core:

| Corner | Offset at code 0 | LSB | Carry DNL | Release gain | Comparator threshold | Model code | Transistor code |
|---|---|---|---|---|---|---|---|
| tt | +0.5 µV | 34.65 µV | 0.030 LSB | 406 | −0.1 mV | 0 | 0 |
| ss_cold | +160.6 µV | 32.52 µV | 0.058 LSB | 415 | +0.1 mV | +6 | +6 |
| ss_hot | +91.1 µV | 32.39 µV | 0.024 LSB | 328 | −0.1 mV | +4 | +4 |
| ff_hot | −292.6 µV | 36.83 µV | 0.023 LSB | 412 | +0.1 mV | −8 | −8 |

Both mismatch samples at tt (`signoff sim signoff/coifa.toml model --corner tt --samples 2`, commit c974614, before the trim reference change of the design review's case R3.5 redrew the samples) also froze at the transistors' codes (−12 and −28). They read a carry DNL of 0.27 LSB and 0.45 LSB, because the merged netlist gives each bit's parallel units one shared mismatch draw (see the design review, R3.7), so a bit's current error is that of one unit rather than the average of its units. No row holds the samples' DNL.

`make model-records` runs the records that are too long for CI. The controller's bench sweeps every pre-trim offset of the range in quarter-LSB steps at every gamma0, and `model/dac_linearity.py` gives the INL and DNL of every code of both DACs from the bit weights of the model bench at tt. Their results are in `doc/records/`.

## Controller

| Check | Command | Result |
|---|---|---|
| self-checking bench in Verilator around the model | `make -C rtl bench` | 16,409 cases, 0 failures |
| reset test in Icarus, unknown inputs held in reset and released | `make -C rtl reset` | 0 outputs unknown after reset |
| stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate | `make flow` (`flow/run.sh`) | setup slack 57.709 ns (slow), hold slack 0.159 ns (fast), 0 violations, 332 cells, 3,413 µm² |

The `rtl` bench of the sign-off runs the first two and the `flow` bench runs the flow. The bench covers every quarter-LSB offset from −254.75 LSB to +254.75 LSB on both DACs at every gamma0 from 0 to 7, and the cases of the design review's DR5: the first decision keeps the starting step, gamma0 below 4 acts as 4, a freeze wins over the step limit on the same step, and offsets beyond the range end with `range_err` after four full-scale steps. It also asserts reset and pulses `start` in the middle of a calibration. An in-range calibration passes when it freezes within 1 LSB of the null in at most 250 cycles without `range_err`. The flow's cell count and area leave out taps, fill and decaps (434 cells and 3,541 µm² with them).

## Usage

Each command builds what it needs from source on a fresh machine.

| Command | What it does |
|---|---|
| `make calibrate` | builds the cosimulation library of the controller and the extracted core, and calibrates at tt (nominal circuit and samples 1 and 2), printing the pre-trim offset, frozen code, cycles and calibrated offset of each |
| `make test` | builds the controller, lints and synthesises it, runs the unit tests, draws and extracts the core, prints `signoff/pending` and runs `signoff run` on `signoff/coifa_core.toml` and `signoff/coifa.toml` |
| `make layout`, `make extract` | the core's GDS, and its merged extracted netlist |
| `make plot`, `make layout-plot` | the calibration plot and the layout plot in `doc/` |
| `make model`, `make model-records` | the model's runner, and the model's records in `doc/records/` |
| `make -C rtl bench`, `make -C rtl reset`, `make flow` | the controller's bench around the model, its reset test, and its OpenROAD flow into `build/flow` |
| `make crossings` | the shortest bench of each block at the crossings of the specified ranges (outside CI, about 11 minutes on 2 cores) |
| `make curves` | the datasheet's curves from `datasheet/coifa_curves.toml` (loop gain, step, PSRR and CMRR, noise estimate, offset before and after trim over 30 samples, drift), plotted into `doc/` (outside CI, about 7 minutes on 2 cores) |

`.ci/run` installs the distribution packages that the build needs and calls `make test`. The whole CI took 648 s on 8 cores with an empty HOME (clean clone of commit ec21e48, 2026-12-25). Its CPU time was not measured in that run. From the CPU time of the previous whole run (2,585 s) and the benches added since (the model bench at four corners, about 900 s, its fault at tt, about 190 s, and the flow, about 170 s), it is estimated at about 3,900 s, which puts a 2-core machine at about 35 minutes (not run there). One calibration run on the extracted core takes 195 s at ss_hot on one thread.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every testbench at every corner and judges the figures against the locked limits |
| ngspice 45 | every testbench, with the controller in `d_cosim` |
| Verilator | builds the controller for `d_cosim` (through ngspice's `vlnggen`), the model's runner and the controller's self-checking bench, and lints them |
| Icarus Verilog | the controller's reset test |
| Yosys with `read_slang` | synthesis check of the controller, and synthesis in the flow |
| OpenROAD and its flow scripts under `$FLOW_HOME` | place and route of the controller on sky130hd, timed at the slow and fast corners |
| SKY130 PDK under `$PDK_ROOT` | transistor models, and the `sky130_fd_sc_hd` cells that drive the switches and, in the calibration testbench, the trim bits |
| KLayout's Python module (`$PYTHON_EXE`) | draws the core and the layout plot |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Python 3 | merges the extracted netlist; `make plot` installs matplotlib and NumPy into `build/venv` |

## Blocks

| Cell | File | Contents |
|---|---|---|
| coifa_bias | `spice/coifa_bias.spice` | sink, cascode and load bias from the 10 µA bench current, and the trim reference |
| coifa_stage1 | `spice/coifa_stage1.spice` | `pfet_01v8_lvt` pair with its well on the common source, 50 µA tail, 75 µA sinks, degenerated lvt loads |
| coifa_trimdac | `spice/coifa_trimdac.spice` | 8-bit binary PMOS current DAC, one cascode a bit, NMOS steering |
| coifa_core | `spice/coifa_core.spice` | stage 1 and both DACs |
| coifa_stage2 | `spice/coifa_stage2.spice` | common-source output, 1.35 pF MIM Miller capacitor and a `res_high_po` nulling resistor |
| coifa_comparator | `spice/coifa_comparator.spice` | lvt preamplifier, PMOS-input StrongARM and SR latch |
| coifa_switches | `spice/coifa_switches.spice` | input, calibration and hold transmission gates with kit-cell drives |
| coifa | `spice/coifa.spice` | the top |
| coifa_ctrl | `rtl/coifa_ctrl.sv` | the calibration controller |
| coifa_model | `model/coifa_model.sv` | real-number model of the amplifier around the controller |

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V, ground |
| inp, inn | analog input | 0.2 V to 0.7 V in use |
| out | analog output | 2 pF in parallel with 20 kΩ to ground |
| vcm | analog input | 0.45 V calibration common mode and comparator threshold |
| ibias | analog input | 10 µA bench current into an NMOS diode |
| cal, hold, strobe | digital input | calibration switches and comparator clock, from the controller |
| trimp0..7, trimn0..7 | digital input | DAC bits on the non-inverting and inverting folded nodes |
| comp | digital output | comparator decision |

The controller runs from a 5 MHz clock. After reset release it waits 64 clocks, then calibrates in steps of nine clocks with a starting step of 2^gamma0 LSB (pin values below 4 act as 4). From reset release to a frozen code the calibration testbench (gamma0 = 5) took 155 to 191 clocks over the four corners and both mismatch samples, at most 191 clocks (38.2 µs) at ff_hot with sample 2, in the clean-clone run above. The supply ramp of 1 µs comes before the release. The step halves at each sign reversal, and the code freezes after four steps of one LSB. `range_err` is raised when the code stays at full scale for four steps or after 27 steps without a freeze.

The datasheet, with the typical curves and the runs that made them, is `doc/datasheet.md`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.

## References

- J. C. Iglesias-Rojas, F. Gómez-Castañeda, J. A. Moreno-Cadenas, "Offset Reduction in Operational Amplifiers using Floating Gate Technology and LMS Algorithm", 8th International Conference on Electrical Engineering, Computing Science and Automatic Control, 2011, sections IV and V.
- J. C. Iglesias Rojas, "Circuits for offset reduction in operational amplifiers by floating-gate CMOS technology in electron injection and tunnelling mode" (in Spanish), doctoral thesis, Cinvestav-IPN, 2017.
