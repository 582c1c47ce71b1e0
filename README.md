# COIFA

COIFA is a precision operational amplifier for SKY130 at 1.7 V to 1.9 V and −40 °C to 105 °C that removes its own input offset at power-up. A folded-cascode first stage with a low-threshold PMOS pair drives a Miller-compensated common-source output stage. Two binary-weighted current DACs inject trim current into the folded nodes. During calibration both input gates go to the common-mode pin, a StrongARM comparator compares the output with that pin, and a sign-error LMS controller in SystemVerilog steps a signed 9-bit trim code until it freezes. The controller keeps the code, can load a code stored by the system, and re-trims from it on request or by its own timer to follow temperature. The amplifier drives 2 pF in parallel with 20 kΩ near ground.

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
     retrim load code_in ─►│                                                   │
                  period ─►│                                                   │
                           └───────────────────────────────────────────────────┘
```

`coifa_core` holds `coifa_stage1` and both DACs. Every block is drawn by a script, and every row simulates the extracted netlists.

## Results

Every row of the specification with its limit and the worst figure over its corners. Every analog block is drawn, and every bench simulates the extracted netlists with Magic's capacitance: the core and the bias as merged netlists (`make extract`), and stage 2, the switches and the comparator as Magic extracts them. Only the top `spice/coifa.spice`, which wires the blocks together with its estimated wire loads, stays a schematic. Signoff's table of values (`build/signoff/coifa/spec/values.csv`) labels the runs of `signoff/coifa.toml` `schematic`, because that configuration judges a top that is not drawn, while the netlist of each run (`cells.spice` in its run folder) holds every block as its extracted netlist, and each block's own configuration labels its rows `layout`. The run is `make test` on a clean clone of commit 95519d4 on 2026-12-25, which ends in `signoff run` on the five block configurations and on `signoff/coifa.toml`, every one SIGNOFF PASS.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| function_tt (calibrated offset, tt) | ≤ 150 µV | +2.9 µV | tt | extracted blocks |
| offset_cal | ≤ 150 µV | −11.2 µV | ff_hot | extracted blocks |
| offset_cal_mismatch (9 samples) | ≤ 150 µV | +49.6 µV | ff_hot, sample 6 | extracted blocks |
| cal_cycles | ≤ 250 | 109 | ss_cold | extracted blocks |
| cal_cycles_mismatch (9 samples) | ≤ 250 | 127 | ss_cold and ss_hot, sample 5 | extracted blocks |
| offset_pre (reported only) | none | −169.7 µV to +117.4 µV nominal | ff_hot, ss_cold | extracted blocks |
| offset_cal_stretch (stretch) | ≤ 100 µV | −11.2 µV | ff_hot | extracted blocks |
| trim_cover (30 samples) | ≥ 1.2 | 5.75 | ss_hot, sample 6 | extracted blocks |
| dc_gain | ≥ 80 dB | 95.1 dB | ss_hot | extracted blocks |
| ugf (follower at 0.45 V, input driven through 100 Ω) | ≥ 30 MHz | 33.5 MHz | ff_hot | extracted blocks |
| phase_margin (follower at 0.45 V, input driven through 100 Ω) | ≥ 60° | 67.9° | ss_cold, ff_hot | extracted blocks |
| settling | ≤ 100 ns | 67.4 ns | ff_hot | extracted blocks |
| supply_power | ≤ 1.3 mW | 0.921 mW | tt | extracted blocks |
| startup (with the bench current present from the start of the ramp) | ≤ 10 µs | 1.14 µs | ss_cold | extracted blocks |
| drift (stretch) | ≤ 5 µV/°C | 0.58 µV/°C | tt | extracted blocks |
| model_agreement | ≤ 2 codes | 0 at every corner | | model against extracted blocks |
| logic_bench | 0 errors | 0 of 16,431 cases | | model and RTL |
| logic_reset | 0 unknown outputs | 0 | | RTL |
| logic_setup_slack | ≥ 0 ns | 57.632 ns | slow cells | routed controller |
| logic_hold_slack | ≥ 0 ns | 0.159 ns | fast cells | routed controller |
| logic_route | 0 violations | 0 | | routed controller |
| noise_1k (the project's own row) | ≤ 80 nV/√Hz at tt, ss_hot, ff_hot | 53.2 nV/√Hz | ff_hot | extracted blocks |
| noise_1m (the project's own row) | ≤ 18 nV/√Hz at tt, ss_hot, ff_hot | 17.7 nV/√Hz | ff_hot | extracted blocks |
| cal_noise_code_error (the project's own row, 100 noise seeds) | ≤ 1 code | 0 at every corner | | model with the density of `.noise` on the extracted blocks |
| offset_cal_low (the project's own row) | ≤ 150 µV at 0.2 V | −49.9 µV | ff_hot | extracted blocks |
| offset_cal_high (the project's own row) | ≤ 150 µV at 0.7 V | −11.1 µV | ss_cold | extracted blocks |
| offset_cal_low_mismatch (the project's own row, 9 samples) | ≤ 150 µV at 0.2 V | −60.0 µV | ff_hot, sample 9 | extracted blocks |
| offset_cal_high_mismatch (the project's own row, 9 samples) | ≤ 150 µV at 0.7 V | +67.7 µV | ff_hot, sample 6 | extracted blocks |
| comparator_decision (the project's own row) | ≤ 20 ns | 3.26 ns | ss_cold | extracted blocks |
| cal_sample_positive (the project's own row) | at least one sample above +300 µV before trim | 1 of 9 | ff_hot | extracted blocks |
| cal_sample_negative (the project's own row) | at least one sample below −300 µV before trim | 3 of 9 | tt, ss_cold, ss_hot | extracted blocks |
| model_lsb (the project's own row, tt) | 26.7 µV to 40 µV | 36.40 µV | tt | extracted blocks |
| model_dnl_carries (the project's own row, tt) | ≤ 0.5 LSB | 0.037 LSB | tt | extracted blocks |
| drift_mismatch (the project's own stretch row, 2 samples) | ≤ 5 µV/°C | 0.99 µV/°C | tt, sample 1 | extracted blocks |
| retrim_offset (the project's own row) | ≤ 150 µV | −38.2 µV | tt at −40 °C | extracted blocks |
| retrim_offset_mismatch (the project's own row, 2 samples) | ≤ 150 µV | −46.6 µV | tt, sample 2 | extracted blocks |
| retrim_offset_stretch, retrim_offset_stretch_mismatch (the project's own stretch rows) | ≤ 100 µV | −38.2 µV, −46.6 µV | tt | extracted blocks |
| retrim_cycles (the project's own row) | ≤ 100 | 67 | every corner | extracted blocks |
| retrim_cycles_mismatch (the project's own row, 2 samples) | ≤ 100 | 67 | every corner | extracted blocks |
| model_retrim_agreement (the project's own row) | ≤ 2 codes | 0 at every corner | | model against extracted blocks |
| retrim_sweep (the project's own row) | 0 re-trims over 1 LSB or 100 clocks | 0 of 65,919 | | model and RTL |

The noise rows hold the input-referred density of the follower at 0.45 V outside calibration, from a `.noise` run of the extracted blocks. At tt it is 52.5 nV/√Hz at 1 kHz and 15.2 nV/√Hz at 1 MHz, and 2.05 µV rms from 0.1 Hz to 10 Hz, against 123.5 nV/√Hz, 26.4 nV/√Hz and 4.83 µV rms with the second release's first stage, and the folding sinks give 79% and 82% of the noise power. The model calibrates 100 noise seeds with that density at each corner, and no seed moves the frozen code (see the datasheet's noise section).

The calibration testbench reads the offset of the frozen code at 0.45 V, then moves the follower's input to 0.2 V and to 0.7 V in the same transient. The offset rows at 0.2 V and 0.7 V hold the nominal circuit and the nine samples at 150 µV. The shift from 0.45 V to either end is budgeted at 40 µV, so that the worst residual of 90 µV keeps margin. The nominal circuit stays within that budget at every corner (worst −38.8 µV at ff_hot towards 0.2 V), and so does every sample at tt, ss_cold and ss_hot, but four of the nine samples pass it at ff_hot, the worst by −56.5 µV (sample 2). That miss is listed in `signoff/pending` (see the design review, R4.7).

Each drawn block has a configuration of its own, of kind analog, that judges its DRC in KLayout and Magic, its LVS and its extraction, and holds one row on the block alone. Each ends SIGNOFF PASS in the same run.

| Block | Configuration | Row on the block alone | Limit | Figure | Worst corner | Area (LVS) |
|---|---|---|---|---|---|---|
| coifa_core | `signoff/coifa_core.toml` | core_reach_pos, core_reach_neg (offset that each full-scale DAC cancels) | ≥ 6.8 mV | 7.66 mV, 7.64 mV | ss_hot | 53,813 µm² |
| coifa_stage2 | `signoff/coifa_stage2.toml` | stage2_gain (DC gain into 20 kΩ ∥ 2 pF at 0.45 V) | ≥ 22 dB | 28.4 dB | ss_hot | 3,485.7 µm² |
| coifa_switches | `signoff/coifa_switches.toml` | switch_on_resistance (series gate at 0.7 V) | ≤ 200 Ω | 104.0 Ω | ss_cold | 699.7 µm² |
| coifa_comparator | `signoff/coifa_comparator.toml` | comparator_decision_time | ≤ 20 ns | 3.26 ns | ss_cold | 2,132.5 µm² |
| coifa_bias | `signoff/coifa_bias.toml` | bias_supply_current (10 µA into ibias) | ≤ 60 µA | 44.8 µA | ff_hot | 31,593 µm² |

Every planted fault is caught:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| Miller capacitor tied past the nulling resistor, in the schematic and the drawn stage 2 | phase_margin | 25.6° at ff_hot |
| trim reference with 256 units instead of 512, in the schematic and the drawn bias | model_lsb | 72.1 µV at tt |
| first decision halves the step | logic_bench | 3,886 failed cases |
| a load that leaves `done` low | logic_bench | 123,169 failed cases |
| a re-trim that freezes after four steps of 1 LSB without a reversal | logic_bench | 83,212 failed cases |
| fold wire that misses bit 7 of each DAC (`signoff/coifa_core.toml`) | LVS | mismatch |

Every block configuration and `signoff/coifa.toml` end SIGNOFF PASS. Only SIGNOFF PASS is signed off. In a clone with nothing beside it the lock comparison has no locked files to read and reports N/A. `signoff/pending`, which `make test` prints first, holds the shift budget that is missed, with its reason. The budget is no row of a configuration.

## Layout

Each block is drawn by a script in `layout/` with `klayout.db`, from rectangles and straight wires on the primitives of `layout/devices.py`, and `make layout` writes every GDS under `build/layout/`. Each script takes its device sizes from one table that follows the block's schematic, and draws every finger at the schematic's finger width, since the extracted netlist is simulated finger by finger and the kit's models are binned by width.

![Layout of coifa_core](doc/coifa_core_layout.png)

`coifa_core` (`layout/coifa_core.py`) is 168.36 µm by 319.63 µm. The two DACs share one array of 4 rows by 128 columns of 0.8 µm by 20 µm units at the bottom, with a ring of dummy units. Columns alternate P N N P, so both DACs have one centroid, and the units of each bit are placed in point-symmetric pairs about the array centre. The cascodes, steering pairs and bit inverters of the 16 bits sit in a strip along the array's top edge, and a channel above it carries the trim bits, `vbt` and `vbpc` to the side edges. Stage 1 sits above, mirrored about the array's centre line. Its input pair is one row of two-finger units in ABBA order with a dummy finger at each end, in an n-well on the common source. The sinks are drawn in three rows of 25 µm fingers with a p-tap strip between rows, which keeps every finger within the latch-up distance of a tap. The sinks, cascodes, loads, degeneration resistors and bypass capacitors are drawn as mirrored pairs about the same line, and the folded-node wires from the DAC strip to stage 1 are mirror images of equal length. The stage-1 sizes come from `layout/stage1.py`.

![Layouts of coifa_stage2, coifa_switches, coifa_comparator and coifa_bias, left to right](doc/coifa_blocks_layout.png)

| Block | Script | Size | Placement |
|---|---|---|---|
| coifa_stage2 | `layout/coifa_stage2.py` | 80.45 µm by 43.33 µm | the source in its own well, then the driver, the nulling resistor and the Miller capacitor beside it, with short `v1` and `out` wires |
| coifa_switches | `layout/coifa_switches.py` | 26.53 µm by 26.38 µm | the `gp` gates and the `gn` gates as mirror images about the axis, the kit's drive cells placed from the kit's GDS in one row on the axis |
| coifa_comparator | `layout/coifa_comparator.py` | 38.05 µm by 56.05 µm | preamplifier units in two rows, ABBA over BAAB, with dummy fingers, the latch's input, regeneration and reset devices mirrored, `inp` and `inn` routed side by side, the SR latch from the kit's cells |
| coifa_bias | `layout/coifa_bias.py` | 187.00 µm by 168.95 µm | the 512 trim reference units in the DAC's array with a dummy ring, the reference diode and its two copies in one row in mirrored order between two p-tap strips, the replica resistors in a bank beside the rows |

The PNGs are made by `make layout-plot` (`scripts/plot_layout.py`).

The drc check of the sign-off runs the kit's KLayout deck `sky130A_mr.drc` and Magic's full rules. That deck has no rule for lvtn around a gate (lvtn.4b, 0.18 µm) or for npc around a poly contact (licon.15, 0.1 µm), and Magic's rules do not report either. `make layout-rules` (`scripts/check_layout_rules.py`), which `make test` runs before the sign-off, checks both rules on every block's GDS, with the values of the kit's periphery rules. `layout/devices.py` and `layout/stage1.py` draw lvtn 0.18 µm past the diffusion edges that the gates cross, and npc 0.115 µm around every poly contact.

Magic extracts every unit and finger as a device of its own (1,030 devices in the core, 814 in the bias), which makes a calibration transient too slow for CI. `make extract` therefore runs `signoff extract` on both and merges each set of parallel transistors into one device with `m` and `mult` equal to their count (`layout/merge_parallel.py`, 114 devices in the core and 21 in the bias), keeping every extracted capacitor. The three small blocks are simulated from Magic's netlist as it is.

## Calibration at the typical corner

`make calibrate` runs the calibration testbench at tt for the nominal circuit and for mismatch samples 1 to 4, on the extracted blocks, and prints their figures. Sample 4 is positive before trim and sample 3 well negative, so both DACs step. The table comes from the same runs in `make test` on the clean clone of commit 95519d4, with sample 5, the other positive one at tt.

| Run | Pre-trim offset | Frozen code | Cycles from cal | Cycles from reset | Offset at 0.45 V | at 0.2 V | at 0.7 V |
|---|---|---|---|---|---|---|---|
| nominal | +2.9 µV | 0 | 100 | 164 | +2.9 µV | +5.4 µV | +1.8 µV |
| sample 1 | −95.6 µV | −2 | 109 | 173 | −21.9 µV | −12.9 µV | −30.3 µV |
| sample 2 | −228.3 µV | −6 | 91 | 155 | −9.5 µV | −9.8 µV | −8.9 µV |
| sample 3 | −1003.2 µV | −28 | 91 | 155 | −30.4 µV | −48.3 µV | −10.6 µV |
| sample 4 | +417.4 µV | +12 | 118 | 182 | −18.3 µV | −27.2 µV | −6.7 µV |
| sample 5 | +1316.9 µV | +34 | 118 | 182 | +34.6 µV | +50.3 µV | +21.0 µV |

Over the four corners and nine samples the pre-trim offsets range from −1632 µV to +1429 µV, and every corner holds at least one sample above +300 µV and three below −300 µV, so the calibrations of the sign-off step both DACs (see the design review, R4.1 and R5.10).

![Calibration of mismatch sample 2 at tt](doc/calibration_tt.png)

The plot shows the output about vcm, the trim code and the comparator decisions of sample 2. From clock 335 the input steps to 0.2 V and then 0.7 V, which takes the output off the plot's scale. It is made by `scripts/plot_calibration.py` (`make plot`, which runs `make calibrate` first) from the calibration of sample 2 in the clean-clone run of commit 95519d4.

## Real-number model

`model/coifa_model.sv` models the analog part around the unchanged controller `rtl/coifa_ctrl.sv`. The input-referred offset at the applied code is the offset at code 0 plus the weight of every trim bit that is on, plus the offset that the release adds. In hold the output follows vcm plus that offset and the amplifier's input-referred noise, and after `hold` falls it integrates open loop as vcm + Vos (1 + A (1 − exp(−2π f_u t / A))), plus the open-loop response to the noise, which is held over each 100 ns point, all clipped to the rails. The comparator compares the output with vcm plus its own offset at the rising edge of `strobe`, and an SR latch holds the decision.

| Parameter | Meaning | Taken from |
|---|---|---|
| `offset_v` | input-referred offset at code 0 | operating point of the follower in calibration hold |
| `weight_p0..7`, `weight_n0..7` | offset change with each trim bit alone | one operating point a bit |
| `dc_gain` | open-loop DC gain | loop gain of the follower (the deck of the `loop` bench) |
| `ugf_hz` | unity-gain frequency that gives the release gain | release transients at two codes, four LSB either side of the superposed null |
| `release_offset_v` | offset added by the release | the same two transients |
| `comp_offset_v` | comparator threshold about vcm | staircase of ±4 mV in 200 µV steps, up and down |
| `vdd`, `clock_hz` | supply and bench clock | the corner, 5 MHz |
| `noise_v`, `noise_step_s` | input-referred noise, one value every 100 ns | a seeded sequence with the density of a `.noise` run of the follower at the corner, from 0.01 Hz to 5 MHz (`benches/noise_sequence.py`) |

The `model` bench (`benches/model.py`, a command bench) runs these simulations at each corner on the same netlists as the other benches, calibrates the model with its parameters (`build/model/coifa_model_run`, built by `make model`), runs the transistor calibration deck at the same corner, and prints `code_error`. It also prints every parameter it took, the LSB of each DAC and the DNL at the binary carries. The input-referred LSB must lie between 26.7 µV, which gives the 6.8 mV reach with 255 codes, and 40 µV, with which 1.5 LSB and the comparator term fill the residual budget at ss_hot. The DNL at the carries must be at most 0.5 LSB. Both rows are held at tt alone, so that a planted fault that reruns them costs one corner.

The sign-off run of `make test` on the clean clone of commit 95519d4 gave, on the extracted blocks:

| Corner | Offset at code 0 | LSB | Carry DNL | Release gain | Comparator threshold | Model code | Transistor code |
|---|---|---|---|---|---|---|---|
| tt | +2.9 µV | 36.40 µV | 0.037 LSB | 291 | +0.1 mV | 0 | 0 |
| ss_cold | +117.4 µV | 31.92 µV | 0.062 LSB | 297 | +0.5 mV | +4 | +4 |
| ss_hot | +57.3 µV | 30.85 µV | 0.025 LSB | 239 | +0.7 mV | +2 | +2 |
| ff_hot | −169.7 µV | 39.57 µV | 0.024 LSB | 296 | +0.3 mV | −4 | −4 |

The bench also sweeps `.noise` of the follower from 0.01 Hz to 10 MHz at the corner, makes 100 noise sequences with that density from the seeds of `tests/cases/noise_seeds.txt`, and calibrates the model once for each. It prints the largest distance of a frozen code from the noiseless one, which the row `cal_noise_code_error` holds at 1 code, and how many seeds land 0, 1 and 2 or more codes away. In the run above every one of the 100 seeds froze at the noiseless code at every corner, and the 100 calibrations with their sequences took 4.3 s to 6.3 s a corner. The generator and the integration of the noise through each release are described in the datasheet's noise section.

Both mismatch samples at tt (`signoff sim signoff/coifa.toml model --corner tt --samples 2`, commit c974614, before the trim reference change of the design review's case R3.5 redrew the samples) also froze at the transistors' codes (−12 and −28). They read a carry DNL of 0.27 LSB and 0.45 LSB. These are true draws of the bit currents. The merged netlist gives each bit's parallel units one device, but the kit's mismatch terms divide by the square root of l·w·mult, so a bit with `mult` equal to its unit count carries the mismatch of that many units (see the design review, R4.8). No row holds the samples' DNL.

The model has the controller's re-trim mode as well. The runner takes `+load=CODE +retrim`, loads the code in the power-up wait and pulses `retrim` after it. The model bench moves the transistors' calibrated code 6 LSB toward zero (a code of 0 to +6), re-trims from there both in the model and in a transistor transient at the corner (the deck of the `retrim` bench), and prints `retrim_code_error`, which the row `model_retrim_agreement` holds at 2 codes. In the clean-clone run of commit 95519d4 both re-trimmed to the calibrated code at every corner, an error of 0. The release fit fails when either excursion takes the output outside 0.35 V to vdd − 0.3 V, where the output stage's gain is within 15% of its gain at 0.45 V, rather than fitting a low gain on a saturated output.

`make model-records` runs the records that are too long for CI. The controller's bench sweeps every pre-trim offset of the range in quarter-LSB steps at every gamma0 and the re-trim sweep, and `model/dac_linearity.py` gives the INL and DNL of every code of both DACs from the bit weights of the model bench at tt. It also runs the `weights` bench of `datasheet/coifa_records.toml` on 30 mismatch samples at tt and records the worst INL and DNL of each sample's DACs. With the first stage resized for noise the worst DNL is +0.754 LSB and the worst INL −0.418 LSB, both on trimn of sample 5 near the carry into bit 7, and the design review's R4.8 gives what such a DNL does to the residual. The results are in `doc/records/`.

## Controller

| Check | Command | Result |
|---|---|---|
| self-checking bench in Verilator around the model | `make -C rtl bench` | 16,431 cases, 0 failures, and 65,919 re-trims of the sweep, none missed |
| reset test in Icarus, unknown inputs held in reset and released | `make -C rtl reset` | 0 outputs unknown after reset |
| stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate | `make flow` (`flow/run.sh`) | setup slack 57.632 ns (slow), hold slack 0.159 ns (fast), 0 violations, 627 cells, 6,135.9 µm² |

The `rtl` bench of the sign-off runs the first two and the `flow` bench runs the flow. The bench covers every quarter-LSB offset from −254.75 LSB to +254.75 LSB on both DACs at every gamma0 from 0 to 7, and the cases of the design review's DR5: the first decision keeps the starting step, gamma0 below 4 acts as 4, a freeze wins over the step limit on the same step, and offsets beyond the range end with `range_err` after four full-scale steps. It also asserts reset and pulses `start` in the middle of a calibration. An in-range calibration passes when it freezes within 1 LSB of the null in at most 250 cycles without `range_err`.

The re-trim cases are those of the design review's R4.3: a load followed by `retrim`, `retrim` and the timer during the power-up wait, `start` and `retrim` on the same clock, reset in a re-trim, re-trims to full scale, the timer at periods 1 and 2, loads during a calibration and a re-trim, `retrim` with `done` low, and a stored negative zero. A re-trim searches from the present code with a step of 8 LSB that halves after every decision down to 1 LSB, and freezes after four steps of 1 LSB whose decisions hold at least one reversal. The sweep re-trims from each of the 511 codes with the null moved by −16 LSB to +16 LSB in quarter steps, and a re-trim passes when it freezes within 1 LSB of the new null in at most 100 clocks from the `retrim` edge. Every one of the 65,919 re-trims passes, and the longest takes 67 clocks, with the null unmoved as with a change of 6 LSB or 16 LSB. The row `retrim_sweep` holds the misses at 0. Beyond the sweep the bench moves the null by 17 LSB to 40 LSB either way from every code (98,112 re-trims), and each must end within 1 LSB of the null or with `range_err`. Every change up to 36.75 LSB freezes within 1 LSB, and from 37 LSB on the re-trim ends with `range_err` at the 27-step limit (see the design review, R5.11). The flow's cell count and area leave out taps, fill and decaps.

## Usage

Each command builds what it needs from source on a fresh machine.

| Command | What it does |
|---|---|
| `make calibrate` | builds the cosimulation library of the controller, draws and extracts the blocks, and calibrates at tt (nominal circuit and samples 1 to 4), printing the pre-trim offset, frozen code, cycles and calibrated offset of each |
| `make test` | builds the controller, lints and synthesises it, runs the unit tests, draws every block, checks lvtn.4b and licon.15 on them, extracts the core and the bias, prints `signoff/pending` and runs `signoff run` on the five block configurations and on `signoff/coifa.toml` |
| `make layout`, `make layout-rules`, `make extract` | every block's GDS, the check of lvtn.4b and licon.15 on them, and the merged extracted netlists of the core and the bias |
| `make plot`, `make layout-plot` | the calibration plot and the layout plots in `doc/` |
| `make model`, `make model-records` | the model's runner, and the model's records in `doc/records/`, which include the DAC linearity of 30 mismatch samples (outside CI, about 2 minutes on 2 cores) |
| `make -C rtl bench`, `make -C rtl reset`, `make flow` | the controller's bench around the model, its reset test, and its OpenROAD flow into `build/flow` |
| `make crossings` | the shortest bench of each block at the crossings of the specified ranges (outside CI, about 12 minutes on 2 cores) |
| `make curves` | the datasheet's curves from `datasheet/coifa_curves.toml` (loop gain, step, PSRR and CMRR, noise estimate, offset before and after trim over 30 samples, drift, offset against temperature with and without a new code for 30 samples), plotted into `doc/` (outside CI, about 11 minutes on 2 cores before the re-trim curve, whose 30 samples took 63 minutes of CPU, so about 45 minutes in all on 2 cores, an estimate not run there) |

The controller keeps its code after a calibration. A system that stores the code (read from `code` once `done` is high) holds `start` low, loads the stored code with `load` and `code_in` during the power-up wait and pulses `retrim`, and has a calibrated amplifier at most 128 clocks after reset release for a null that has moved by up to 16 LSB, in place of up to 308. With `period` at k > 0 the controller re-trims by itself every 2^(k+9) clocks, from 205 µs to 3.36 s at 5 MHz. While `cal` is high the amplifier is off line, for at most 64 clocks (12.8 µs) when the null has moved by up to 16 LSB. The sequence and its timing are in the datasheet's re-trim section.

`.ci/run` installs the distribution packages that the build needs and calls `make test`. The whole CI took 2,584 s on 8 cores with an empty HOME, on a clean clone of commit 95519d4 on 2026-12-25, with 17,468 s of CPU time, and every configuration ended SIGNOFF PASS. This machine is slower than the one of the second release's run (1,177 s): one calibration transient of the second release's netlists took 171 s here on an idle machine and that of the present netlists 164 s, and with eight running at once each took about 5 minutes, where the earlier machine took 78 s to 111 s. The rows of `signoff/coifa.toml` took 2,204 s and its five planted faults 271 s. A run on 2 cores was not made. Each transient there would run alone on a core, at about 164 s for a calibration, and the CPU time of the runs measured alone comes to roughly 150 minutes, which puts a 2-core machine of this speed near 80 minutes, an estimate.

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
| KLayout's Python module (`$PYTHON_EXE`) | draws every block and the layout plots, and checks lvtn.4b and licon.15 on the blocks |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Python 3 | merges the extracted netlists; `make plot` installs matplotlib and NumPy into `build/venv` |

## Blocks

| Cell | File | Contents |
|---|---|---|
| coifa_bias | `spice/coifa_bias.spice` | sink, cascode and load bias from the 10 µA bench current, and the trim reference, whose current scales with the tail's |
| coifa_stage1 | `spice/coifa_stage1.spice` | `pfet_01v8_lvt` pair of 600 µm by 1 µm with its well on the common source, 100 µA tail, 100 µA sinks of 600 µm by 6 µm, degenerated lvt loads |
| coifa_trimdac | `spice/coifa_trimdac.spice` | 8-bit binary PMOS current DAC, one cascode a bit, NMOS steering |
| coifa_core | `spice/coifa_core.spice` | stage 1 and both DACs |
| coifa_stage2 | `spice/coifa_stage2.spice` | common-source output, 3.5 pF MIM Miller capacitor (42 µm square) and a `res_high_po` nulling resistor |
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

The controller runs from a 5 MHz clock. After reset release it waits 64 clocks, then calibrates in steps of nine clocks with a starting step of 2^gamma0 LSB (pin values below 4 act as 4). From reset release to a frozen code the calibration testbench (gamma0 = 5) took 146 to 191 clocks over the four corners, the nominal circuit and the nine mismatch samples, at most 191 clocks (38.2 µs), in the clean-clone run above. The supply ramp of 1 µs comes before the release. The step halves at each sign reversal, and the code freezes after four steps of one LSB. `range_err` is raised when the code stays at full scale for four steps or after 27 steps without a freeze.

The datasheet, with the typical curves and the runs that made them, is `doc/datasheet.md`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.

## References

- J. C. Iglesias-Rojas, F. Gómez-Castañeda, J. A. Moreno-Cadenas, "Offset Reduction in Operational Amplifiers using Floating Gate Technology and LMS Algorithm", 8th International Conference on Electrical Engineering, Computing Science and Automatic Control, 2011, sections IV and V.
- J. C. Iglesias Rojas, "Circuits for offset reduction in operational amplifiers by floating-gate CMOS technology in electron injection and tunnelling mode" (in Spanish), doctoral thesis, Cinvestav-IPN, 2017.
