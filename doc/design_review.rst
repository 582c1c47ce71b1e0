Design review
=============

The architecture was reviewed before design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the controller's sequences, and the CPU time of the longest run). Nothing was simulated in that review, so its capacitances and poles were estimates. Every finding below was fixed in the architecture, and each is covered by the bench or run in the last column. A second reading of the plan added one case (R2.1), which restates DR6 from the side of the sign-off rows. The review of the first landing added the cases R3.1 to R3.10, and the review of the first release and of the second release plan added R4.1 to R4.10, of which R4.3, R4.9 and R4.10 and the DAC records of R4.8 belong to the retained code and its periodic re-trim. The review of the second release and of the third release plan added R5.1 to R5.12. The rows below enter the cases on the first stage's noise, the calibration under that noise, the re-trim reach and the controller's wiring (R5.1 to R5.6, R5.8, R5.10 to R5.12). R5.7 and R5.9 concern the drawn macro with the controller, which is not built yet.

Figures of the rows DR1 to R2.1 were first taken on the schematic with estimated wire loads. Where the row now gives an extracted figure, it comes from the clean-clone run of commit ce8e739 (``make test``), which simulates the drawn core's merged extracted netlist, or, where the row names it, from the clean-clone run of commit ec21e48, after the trim reference change of R3.5. The rows R4.1 to R4.8 take their figures from the clean-clone run of commit b019085 (``make test``), in which every analog block is drawn and every bench simulates the extracted netlists. The rows R4.3, R4.9 and R4.10, and the parts of R4.5 and R4.8 on the retained code, take theirs from the clean-clone run of commit 39e05ce, which adds it. The rows R5.1 to R5.12 take their figures from the clean-clone run of commit 95519d4 (``make test``), where they name no other run. Other figures name the command that produced it, run from the project root after ``make cosim``, ``make layout`` and ``make extract``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DR1
     - The phase budget counted only the output pole. The folded node, the PMOS mirror doublet and the series input switch gave an estimated 43° to 48° of follower margin at ff_hot, where the MIM capacitor is 12% low.
     - serious
     - Phase budget with every pole named, 50 µA in each cascode branch, one DAC cascode a bit, series switches sized at ss_cold. The built core uses a 300 µm² pair at L = 1 µm, Cc = 1.35 pF and Rz about 2.3 kΩ (see the phase margin note).
     - ``signoff sim signoff/coifa.toml loop --corner ff_hot`` and ``--corner ss_cold``: 68.8° at ff_hot and 92.6° at ss_cold on the schematic (limit 60°). After the first-stage gain change (R3.1) 66.2° at ff_hot on the schematic, and 64.6° at ff_hot on the extracted core (row phase_margin in ``make test``, 87.9° at ss_cold).
   * - DR2
     - An NMOS-input StrongARM runs in weak inversion at 0.45 V at ss_cold and decides in 100 ns to 300 ns, later than the sampling edge.
     - serious
     - PMOS-input StrongARM (``pfet_01v8_lvt`` pair over a clocked PMOS tail) with an SR latch.
     - ``signoff sim signoff/coifa.toml comparator --corner ss_cold``: 2.50 ns (limit 20 ns). The same bench runs at every corner in ``signoff run`` (row comparator_decision).
   * - DR3
     - A trim reach of 6.5 mV against a pre-trim sigma of 2.0 mV covers 2.7 sigma, and one of the 30 fixed samples misses the 20% margin with odds of 18%.
     - serious
     - Pre-trim sigma at most 1.35 mV and a reach of at least 6.8 mV at ss_cold.
     - ``signoff sim signoff/coifa.toml trim --corner ss_cold --samples 30``: worst cover 3.35 (sample 12, limit 1.2), pre-trim offsets from −2.03 mV to +2.31 mV with a sigma of 1.08 mV, and a reach from 7.42 mV to 8.21 mV on the schematic. On the extracted core the worst cover is 2.19 (ss_cold, sample 7, row trim_cover in ``make test``), and 3.87 (ff_hot, sample 15) in the run of commit ec21e48.
   * - DR4
     - One LSB of dither, one LSB of DNL and the comparator offset over the release gain add to 82 µV at tt and 104 µV at ss_hot, above the stretch row.
     - minor
     - DNL at most 0.5 LSB at the major carries.
     - ``calibration`` at ss_hot with both mismatch samples in ``signoff run`` (row offset_cal_stretch). The model bench prints the bit weights at every corner, and the row model_dnl_carries holds the DNL at the binary carries at tt: 0.030 LSB in the run of commit ec21e48 on the extracted core, where the same bench gave 0.058 LSB at ss_cold, 0.024 LSB at ss_hot and 0.023 LSB at ff_hot. The full linearity from the tt weights is in the model records (``make model-records``): worst DNL 0.030 LSB and worst INL 0.027 LSB.
   * - DR5
     - With a starting step below 16 LSB, or a first decision counted as a reversal, the controller freezes at wrong codes or raises a false range error.
     - minor
     - The first decision never halves the step, pin values below 4 act as 4, a freeze wins over the step limit on the same step, and the limit is 27 steps.
     - ``make -C rtl bench`` (row logic_bench through the ``rtl`` bench): every quarter-LSB offset from −254.75 LSB to +254.75 LSB at every gamma0, +100 LSB at gamma0 = 0, −244.9 LSB at gamma0 = 4 (frozen on step 26), two offsets with a weakened bit 4 that freeze on step 27 and reach the limit there, and offsets beyond the range. 16,409 cases, 0 failures. The planted fault ``first_decision_halves_step`` gives 3,885 failures.
   * - DR6
     - The two fixed mismatch samples can share a sign, so that no calibration exercises the other DAC.
     - minor
     - Report the sign of the pre-trim offset of the nominal circuit and of both samples.
     - ``signoff sim signoff/coifa.toml calibration --corner tt --samples 2``: −2.1 µV for the nominal circuit, −780.5 µV for sample 1 and +1600.7 µV for sample 2 on the schematic. On the extracted core both samples are negative (R3.6).
   * - DR7
     - Reset released during the supply ramp calibrates an amplifier whose bias is not up.
     - minor
     - The controller waits 64 clocks with ``cal`` low after reset release.
     - ``calibration`` at every corner with ``rst_n`` released at the end of the 1 µs supply ramp.
   * - DR8
     - About 20 calibration transients may not fit the CI time.
     - minor
     - One DAC cascode a bit, a 1 ns time step limit (5 ns since R4.5) and a transient that ends after the frozen code's offset is measured.
     - One calibration run on the extracted core takes 195 s at ss_hot on one thread, and the whole CI took 410 s on 8 cores (clean clone of commit ce8e739, 2026-12-25), and 648 s with the model bench, the flow, the drift bench and the planted faults added (commit ec21e48). See R3.7.
   * - R2.1
     - The mismatch rows ask for two samples without choosing their signs. If both share a sign, a fault on the other DAC or in the recovery from the other rail passes every row.
     - minor
     - The sample count stays as locked. The calibration testbench flags a pre-trim offset above +300 µV (``pre_pos``) and one below −300 µV (``pre_neg``), about 8 LSB of trim, and the project's own rows ``cal_sample_positive`` and ``cal_sample_negative`` require each flag on at least one sample (a mean above zero) at all four corners, so the sign-off fails if the samples come to share a sign.
     - The two rows in ``signoff run signoff/coifa.toml``. The pre-trim offsets of the two samples on the schematic, from ``signoff sim signoff/coifa.toml trim --corner CORNER --samples 2`` at the four corners, were clearly of opposite sign at every corner. The extracted core is in R3.6.

       ======= ========== ==========
       corner  sample 1   sample 2
       ======= ========== ==========
       tt      −780.5 µV  +1600.7 µV
       ss_cold −566.9 µV  +1914.2 µV
       ss_hot  −594.8 µV  +1649.4 µV
       ff_hot  −1217.2 µV +1060.7 µV
       ======= ========== ==========
   * - R3.1
     - The first stage's gain A1 was 62 dB at tt, so the balance error between the mirror node and v1, which follows the supply and the temperature, reached the input once the code froze: +84 µV and −74 µV at 1.7 V and 1.9 V, +68 µV and −115 µV at −40 °C and 105 °C (tt, code 0), about −807 µV of offset per volt of (mirror − v1).
     - serious
     - PMOS cascodes and their bias replica at L = 1 µm (was 0.75), the replica's gap resistor lengthened from 36 µm to 72 µm so the loads get their drain voltage back, and NMOS cascodes at W = 80 µm (was 40), which lifts the folded nodes by 31 mV. Three recorded attempts, the third kept (see the first-stage gain note). A1 is now 66.3 dB at tt, 67.3 dB at ss_cold, 62.4 dB at ss_hot and 63.3 dB at ff_hot.
     - ``signoff sim crossings/coifa_crossings.toml stage1 --corner tt --schematic`` with ``--at vdd=1.7,1.8,1.9`` and ``--at temp=-40,27,105`` (code 0, the code of the 27 °C, 1.8 V calibration at tt), schematic: +55.7 µV and −45.0 µV at 1.7 V and 1.9 V, +44.6 µV and −73.3 µV at −40 °C and 105 °C, −524 µV per volt. Between 1.7 V and 1.9 V at ss with res and cap low, 111 µV at −40 °C and 130 µV at 105 °C (was 177 µV and 200 µV). Phase margin at ff_hot 66.2° on the schematic. With the input at 0.2 V at ff_hot the pair keeps 0.05 V beyond saturation and the calibrated follower moves by about −190 µV from its value at 0.45 V (−90 µV before). No row covers that input, so it is reported here and not judged.
   * - R3.2
     - ``cycles`` counts from ``cal`` rising, while a user budgets the time from reset release.
     - minor
     - The calibration testbench also prints ``cycles_from_reset``, from ``rst_n`` rising to ``done``, and the README gives its worst case.
     - ``make test``: 146 to 182 clocks over the four corners and both samples, at most 182 clocks (36.4 µs) at tt with sample 1, on the extracted core. In the run of commit ec21e48, on the samples of the lvt trim reference (R3.5), 155 to 191 clocks, at most 191 clocks (38.2 µs) at ff_hot with sample 2.
   * - R3.3
     - ``make plot`` imports matplotlib, which nothing installs.
     - minor
     - The target makes a virtual environment under ``build/venv`` and installs matplotlib and NumPy into it before plotting.
     - ``make plot`` on this machine, which has no matplotlib of its own: the environment was built and the plot written.
   * - R3.4
     - The four corners do not cross the specified ranges, so a block could fail at fast and hot with a low supply, or with the passives against the transistors.
     - minor
     - ``make crossings`` runs the shortest bench of each block (loop, step, startup, comparator and trim with two samples, and calibration at two crossings) at nine added corners from ``crossings/coifa_crossings.toml``: ff at 105 °C and 1.7 V, ss with res and cap low and ff with res and cap high, each at 1.7 V and 1.9 V and at −40 °C and 105 °C. It is not part of CI.
     - ``make crossings`` on the schematic of the gain change (R3.1), 10 min 39 s. Every row met at every crossing. Least phase margin 65.6° (ss, res and cap low, 105 °C, 1.7 V), least UGF 40.8 MHz (ff, res and cap high, 105 °C, 1.7 V), longest settling 62.7 ns (same), longest start-up 0.94 µs, most power 0.879 mW, longest comparator decision 2.75 ns, least trim cover 4.29 with two samples. Trim with 30 samples at the two crossings of least reach gave a worst cover of 3.32 (ss, res and cap low, −40 °C, 1.9 V). The calibrations at ss, res and cap low, −40 °C, 1.7 V and at ff, 105 °C, 1.7 V froze every run without a range error, within 36.2 µV and 118 cycles. Rerun with ``make crossings`` on the extracted core (commit ce8e739), 11 min 35 s: every row met at every crossing except ``cal_sample_positive``, which fails at both calibrated crossings as at the four corners (R3.6), so the target ends with an error. Least phase margin 64.3° (ss, res and cap low, 105 °C, 1.7 V), least UGF 40.9 MHz and longest settling 64.5 ns (ff, res and cap high, 105 °C, 1.7 V), least gain 89.9 dB (ff_hot at 1.7 V), least trim cover 7.60 with two samples, and calibrated offsets within 23.6 µV and 109 cycles. Rerun after the trim reference change of R3.5 (commit 2ca117a), 11 min 41 s with 21 min 55 s of CPU: again every row met at every crossing except ``cal_sample_positive``. Least phase margin 64.3° (ss, res and cap low, 105 °C, 1.7 V), least UGF 41.0 MHz and longest settling 65.1 ns (ff, res and cap high, 105 °C, 1.7 V), least gain 89.9 dB (ff_hot at 1.7 V), most power 0.885 mW, longest start-up 0.94 µs, longest comparator decision 2.75 ns, least trim cover 5.72 with two samples (reach at least 8.26 mV), and calibrated offsets within 34.7 µV and 118 cycles. Rerun after the first-stage resize of R4.6 with every block drawn (commit b019085), 12 min 29 s beside other runs: every row met at every crossing except the two sign rows, which the crossings judge on two samples only. ``cal_sample_positive`` fails at both calibrated crossings and ``cal_sample_negative`` at ss, res and cap low, −40 °C, 1.7 V, where samples 1 and 2 read +231 µV and −272 µV before trim, so the target ends with an error. Least phase margin 63.5° (ff, res and cap low, 105 °C, 1.7 V), least UGF 33.7 MHz and longest settling 80.8 ns (ff, res and cap high, 105 °C, 1.7 V), least gain 90.0 dB (ff_hot at 1.7 V), most power 0.868 mW, longest start-up 1.01 µs, longest comparator decision 3.81 ns (ss, res and cap low, −40 °C, 1.7 V), least trim cover 12.7 with two samples, calibrated offsets within 46.2 µV and 109 cycles, and offsets with the frozen code within 69.0 µV at 0.2 V and 45.5 µV at 0.7 V.
   * - R3.5
     - The DAC unit current and the tail are copies of one bench current, while the pair's gm per ampere falls with temperature, so the LSB grew from 30.3 µV at −40 °C to 37.7 µV at 105 °C (tt). A part trimmed at 27 °C drifts by its code times that change, and over 30 mismatch samples at tt two samples drifted by 5.5 µV/°C and 5.6 µV/°C (codes −110 and +90), above the stretch row.
     - serious (stretch row)
     - The copy that feeds the trim reference diode is an lvt NMOS of 2.36 µm by 3 µm on the bench-current diode's gate (was a standard NMOS of 13.6 µm by 8.5 µm), whose current falls with temperature, so the LSB reads 34.6 µV, 34.7 µV and 34.5 µV at −40 °C, 25 °C and 105 °C. One attempt, kept (see the trim reference note). The model change redrew every mismatch sample.
     - The drift command bench (``benches/drift.py``, trim search at 27 °C, then −40 °C to 105 °C in steps of 5 °C) with ``--samples 30`` at tt: worst 2.17 µV/°C and mean 1.10 µV/°C (was 5.56 µV/°C and 1.50 µV/°C), nominal 0.95 µV/°C, samples 1 and 2 at 1.11 µV/°C and 0.47 µV/°C. Every row was rerun at the four corners with ``signoff sim`` on the new netlist and held (trim cover at least 3.87, reach at least 7.85 mV over 30 samples, calibrated offsets within 44.2 µV in at most 127 cycles).
   * - R3.6
     - Once the core is extracted, every finger and DAC unit is a device with its own mismatch draw, so the two fixed samples are new draws and may share a sign.
     - minor
     - Read the pre-trim offsets of both samples on the extracted core right after the first LVS match. The project's rows ``cal_sample_positive`` and ``cal_sample_negative`` ask for at least one sample of each sign (a mean above zero), so they keep their meaning if the sample count grows.
     - ``signoff sim signoff/coifa.toml trim --corner CORNER --samples 2 -D core_netlist=build/extracted/coifa_core.spice`` on Magic's netlist with every unit and finger its own device, at the four corners. The samples keep opposite signs at every corner, so the two rows stay as they are.

       ======= ========== ==========
       corner  sample 1   sample 2
       ======= ========== ==========
       tt      −632.5 µV  +1960.0 µV
       ss_cold −401.5 µV  +2131.9 µV
       ss_hot  −394.7 µV  +2078.2 µV
       ff_hot  −1013.0 µV +1632.4 µV
       ======= ========== ==========

       The sign-off simulates the merged netlist of R3.7, whose draws differ again, and there both samples are negative at every corner (``signoff sim signoff/coifa.toml trim --corner CORNER --samples 2``).

       ======= ========== ==========
       corner  sample 1   sample 2
       ======= ========== ==========
       tt      −419.5 µV  −1008.1 µV
       ss_cold −215.1 µV  −731.7 µV
       ss_hot  −373.3 µV  −962.4 µV
       ff_hot  −773.3 µV  −1402.1 µV
       ======= ========== ==========

       The lvt trim reference copy of R3.5 redrew both samples once more, and both stay negative at every corner (``signoff sim signoff/coifa.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 30``, samples 1 and 2).

       ======= ========== ==========
       corner  sample 1   sample 2
       ======= ========== ==========
       tt      −1149.3 µV −1385.4 µV
       ss_cold −1150.5 µV −1245.8 µV
       ss_hot  −987.1 µV  −1232.7 µV
       ff_hot  −1300.2 µV −1657.3 µV
       ======= ========== ==========

       No calibration of the sign-off therefore exercises the DAC of positive codes, and the row ``cal_sample_positive`` fails at every corner. It stood in the pending list with this reason, because only a larger sample count in the locked mismatch rows can restore a sample of each sign. The row ``cal_sample_negative`` holds at every corner. Resolved by R4.1: with nine samples both rows hold at every corner.
   * - R3.7
     - The extracted core has about six times the devices of the schematic core, and a calibration transient grows with them.
     - serious
     - The core is signed off on Magic's netlist with parallel transistors merged (``make extract``, ``layout/merge_parallel.py``): devices that share nets, model, W and L become one device with ``m`` and ``mult`` equal to their count, and every extracted capacitor is kept. Signoff accepts it because it matches the schematic and holds Magic's capacitance.
     - A calibration at ss_hot with every DAC unit as its own device did not finish within 10 minutes. On the merged netlist (958 devices into 114) it took 195 s on one thread (``signoff sim signoff/coifa.toml calibration --corner ss_hot --samples 0``), against 154 s on the schematic. The sign-off runs twelve calibrations, and the model's bench will add four more. The clean-clone run of commit ce8e739 took 410 s on 8 cores with 2,585 s of CPU time, so the four added calibrations (about 13 minutes of CPU) keep it well inside 30 minutes on 8 cores, and a 2-core machine is estimated at about 30 minutes. The planted circuit fault reruns only the loop bench and the layout fault only LVS. The calibration bench keeps its limit of 10 minutes a run, three times the longest run measured.
   * - R3.8
     - Drawing the first stage before its sizes settle costs a redraw for every resize.
     - minor
     - The DAC array was drawn first, since it keeps its sizes. The stage-1 script takes W, L and fingers from one table that follows the stage-1 schematic, so a resize is a one-line change.
     - ``signoff run signoff/coifa_core.toml``: DRC, LVS and extraction of the whole core. A redraw with the earlier cascode sizes from the same table also passed DRC and LVS against that schematic.
   * - R3.9
     - A slip in the drawn DAC alone breaks LVS, which is no catch for a model figure, and the model takes its bit weights from the same netlist, so the agreement of the codes would hold with a faulty DAC.
     - serious
     - The circuit fault that must move a model figure is planted in the trim reference of ``coifa_bias`` (256 reference units instead of 512, which doubles every unit current). The model bench prints the input-referred LSB, held by the row model_lsb (26.7 µV to 40 µV at tt), and the DNL at the carries has a row of its own.
     - ``signoff sim signoff/coifa.toml model --corner tt`` on a copy with ``tests/faults/trim_reference_half_units.patch`` applied: LSB 69.1 µV, row model_lsb missed (34.6 µV without the fault), while model_agreement still holds (0 codes). In ``signoff run`` the fault is the entry ``trim_reference_half_units``, caught in the run of commit ec21e48 with 69.136 µV at tt.
   * - R3.10
     - A figure is named by its bench, so the locked logic figures ``rtl.failures`` and ``rtl.unknown_outputs`` must come from one bench named ``rtl``, and the flow's three figures from one named ``flow``.
     - serious
     - ``benches/rtl.sh`` runs ``make -C rtl bench`` (Verilator) and ``make -C rtl reset`` (Icarus) and prints both figures. It fails when either part prints no figure. ``flow/run.sh`` is the ``flow`` bench.
     - ``signoff sim signoff/coifa.toml rtl --corner tt``: failures 0, unknown outputs 0. The run of commit ec21e48: setup slack 57.709 ns, hold slack 0.159 ns, 0 violations, and the planted ``first_decision_halves_step`` caught with 3,885 failed cases.

   * - R4.1
     - Samples 1 and 2 read −1149 µV and −1385 µV before trim at tt and are negative at every corner on the extracted core, so no signed-off calibration froze at a positive code.
     - serious
     - The locked mismatch rows ask for nine samples, and the sign rows ``cal_sample_positive`` and ``cal_sample_negative`` read the same nine calibrations. Each newly drawn block redrew the samples, so their signs were read with ``signoff sim signoff/coifa.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 9`` after each block's LVS match (table below, samples 1 to 9). Merging the fingers of stage 2, the switches and the comparator as well, which was tried for simulation time, drew the samples once more and left ss_cold with no sample below −300 µV (``calibration --samples 9`` at tt, ss_cold and ff_hot). Those three blocks need no merge for time (R4.5), so they are simulated from Magic's netlist as extracted.
     - ``make test``: offset_cal_mismatch −46.2 µV to +26.6 µV (worst ss_hot, sample 2), cal_cycles_mismatch 82 to 118 cycles, cal_sample_positive at least one sample of nine at every corner (ff_hot: sample 5 at +393.7 µV), cal_sample_negative at least two of nine. The calibration testbench's pre-trim offsets of the nine samples:

       ======= ====== ====== ====== ====== ====== ====== ====== ====== ======
       corner  1      2      3      4      5      6      7      8      9
       ======= ====== ====== ====== ====== ====== ====== ====== ====== ======
       tt      −4     −452   +354   −267   +693   −1138  −193   −889   −440
       ss_cold +84    −231   +655   −54    +848   −929   +6     −752   −125
       ss_hot  +80    −411   +330   −167   +751   −937   −110   −788   −286
       ff_hot  −167   −783   −72    −549   +394   −1436  −530   −1138  −857
       ======= ====== ====== ====== ====== ====== ====== ====== ====== ======

       Values in µV. The trim bench's reading in calibration hold agrees within 1 µV. At the intermediate steps the draws were: with the resized first stage (core redrawn, other blocks as schematics) and with the comparator drawn, tt −920, +1580, −68, +225, +351, +725, −740, −63, −602; with stage 2 drawn, within 2 µV of that; with the switches drawn, tt −1058, +1956, −374, −769, −1051, −62, +666, +2241, −259; with the bias drawn, the final draws above after the bias's finger fix (see the bias finger note). Every set held a sample beyond +300 µV and one beyond −300 µV at every corner, except the merged small blocks named in the fix.
   * - R4.2
     - With the code of a 0.45 V calibration frozen, the follower at 0.2 V read −182.5 µV at ff_hot (nominal, extracted core), a shift of −185 µV, because the folded nodes left the pair 0.05 V of saturation.
     - serious
     - The calibration testbench steps its input source to 0.2 V at 67 µs and to 0.7 V at 70 µs, after the longest calibration that the cycle limit allows, and prints ``offset_low_uv`` and ``offset_high_uv``. The rows ``offset_cal_low`` and ``offset_cal_high`` (nominal) and ``offset_cal_low_mismatch`` and ``offset_cal_high_mismatch`` (nine samples) hold both at 150 µV at every corner. The transient grew from 67 µs to 73 µs (9%). The first stage was repaired first (R4.6).
     - ``make test``: offset_cal_low from −19.9 µV to +6.2 µV, offset_cal_high from −34.0 µV to +14.3 µV, offset_cal_low_mismatch from −79.6 µV (ff_hot, sample 9) to +44.7 µV, offset_cal_high_mismatch from −47.2 µV to +30.7 µV. The shifts from 0.45 V are in R4.7.
   * - R4.3
     - Reset clears ``done`` and a load did not set it, so a ``retrim`` after a load was ignored. With ``start`` tied high the launch after the wait cleared the loaded code, and without the wait the first re-trim decision fell 2.6 µs after reset, while the trim reference line settles in about 13 µs.
     - serious
     - ``load`` sets ``done`` and clears ``range_err``. A ``retrim`` edge or a timer expiry during the power-up wait is held and acts when the wait ends, if ``done`` is high by then. A ``start`` edge has priority over a ``retrim`` edge on the same clock and clears the code. The timer runs only while ``done`` is high and no calibration runs, and restarts at a load and at every launch.
     - ``make -C rtl bench`` (row logic_bench): 16,426 cases, 0 failures. A load then a ``retrim`` edge (``cal`` on the third edge, first step from +40 to +42), a load and a ``retrim`` edge in the wait (``cal`` on edge 64, the end of the wait), a timer expiry in the wait (the bench sets the counter to its last count after a load, because the shortest period of 1,024 clocks cannot pass in the 64-clock wait), ``start`` and ``retrim`` on one clock (the code and cycles of a calibration alone), reset in a re-trim, re-trims to full scale, the timer at period 1 (1,024 clocks after ``done``, twice) and period 2 (2,048), loads during a calibration and a re-trim (ignored), ``retrim`` with ``done`` low (ignored) and a negative zero. The sweep re-trims from all 511 codes with the null moved by −16 LSB to +16 LSB in quarter steps (65,919 cases). Every change up to 11.75 LSB freezes within 1 LSB in at most 94 clocks (76 for 6 LSB), and 16,387 cases of 12 LSB or more take longer than 100 clocks, so the row ``retrim_sweep`` stays open (see the note on the re-trim reach). The planted fault ``load_leaves_done_low`` gives 25,052 failures. ``make -C rtl reset``: 0 outputs unknown, with the new inputs unknown in reset, then a load, a re-trim and a timer re-trim. ``make flow``: setup slack 57.662 ns (slow), hold slack 0.145 ns (fast), 0 violations, 681 cells and 6,412.4 µm². On the transistors the ``retrim`` bench loads the 27 °C code in the wait and re-trims after it (rows ``retrim_offset`` and ``retrim_cycles``, nominal and two samples): offsets after the re-trim from −28.3 µV (ss_hot) to +16.1 µV (ff_hot) for the nominal circuit and from −48.2 µV (ff_hot, sample 2) to +41.3 µV (tt, sample 1) for the samples, in 49 to 67 cycles, from stored-code offsets as large as −202.6 µV (ff_hot, sample 2). At tt each run re-trims at −40 °C and at 105 °C, and the rows take the worse.
   * - R4.4
     - Once stage 2 and the bias are drawn, a patch to their schematics alone changes only LVS, and the circuit faults stop being caught by their rows.
     - serious
     - ``miller_cap_past_nulling_resistor`` patches ``spice/coifa_stage2.spice`` and the Miller plate's net in ``layout/coifa_stage2.py`` (build ``make layout``), and ``trim_reference_half_units`` patches ``spice/coifa_bias.spice`` and the unit count of ``layout/coifa_bias.py`` (build ``make extract``, which redraws the bias and merges its netlist). A copy of the stage-2 layout with the capacitor on v1 passed DRC, matched the patched schematic and failed LVS against the clean one.
     - ``make test``: both caught, phase_margin 36.6° at ff_hot with the Miller fault, model_lsb 71.1 µV at tt with the reference fault.
   * - R4.5
     - 28 added calibrations, a longer calibration transient and four more drawn blocks could push CI past 30 minutes on 8 cores.
     - serious
     - The calibration transient's time step limit went from 1 ns to 5 ns, which gave the same figures to five digits at ss_hot. Only the core and the bias, with their hundreds of parallel units, are simulated from merged netlists.
     - One calibration at ss_hot on one thread (``signoff sim signoff/coifa.toml calibration --corner ss_hot --samples 0``), with every block drawn, before the last Miller and bias-finger changes and with nothing else running: 187 s with a 1 ns limit and the three small blocks merged, 76 s with a 5 ns limit and merged, and 113 s with a 5 ns limit and the small blocks as Magic extracts them. On the final design the same command took 164 s while seven other simulations ran on the machine. In ``make test`` the 40 calibrations took 90 s to 160 s each (119 s on average) with eight in parallel, and the whole CI took 1,137 s on 8 cores with 6,815 s of CPU time, against 598 s in the review's run of the first release. The final clean-clone run (commit 1e449ae, the same figures) took 1,164 s with 6,965 s of CPU time. The retained code adds the ``retrim`` bench (12 runs in the sign-off, two transients and a trim search each at tt, one transient and a trim search elsewhere) and a re-trim transient to each model run. ``signoff sim signoff/coifa.toml retrim --corner ss_cold,ss_hot,ff_hot --samples 2 -j 4`` took 2 min 21 s for nine runs, and its nominal run at ss_hot 47 s with four runs at once. The final clean-clone run of the retained code (commit 39e05ce) took 1,177 s on 8 cores with 6,995 s of CPU time: the 40 calibrations took 78 s to 111 s each (90 s on average) with eight in parallel, the 12 ``retrim`` runs 67 s to 89 s at ss_cold, ss_hot and ff_hot and 122 s to 147 s at tt, the rows of ``signoff/coifa.toml`` 866 s and its four planted faults 224 s.
   * - R4.6
     - Lowering the folded nodes alone costs first-stage gain, because the sinks were only about 0.1 V past saturation.
     - serious
     - The sinks and their bias copies are four times wider at the same length (300 µm and 40 µm at 4 µm), the weak diode on vbnc is 1.6 µm wide (was 1 µm), which lowers the folded nodes by 80 mV, and the Miller capacitor is 27 µm square (was 26 µm) for the phase margin that the sinks' drain capacitance took. The trim reference copy was resized to 2.6/1 µm for its temperature slope, since the reference diode's gate voltage fell. Three attempts, all recorded in the note on the offset near ground.
     - ``signoff sim crossings/coifa_crossings.toml stage1 --schematic --at input=0.2,0.45`` at the four corners: sinks at least 0.100 V past saturation (ss_cold), the pair 0.123 V past saturation at 0.2 V at ff_hot, A1 at least 62.6 dB. R3.1 shifts at tt with the code frozen: +52.3 µV and −43.8 µV at 1.7 V and 1.9 V, +44.5 µV and −68.8 µV at −40 °C and 105 °C (were +55.2, −45.5, +44.2 and −73.8 µV). ``make test``: phase margin 63.8° at ff_hot on the drawn blocks (budget 62°), UGF 34.4 MHz at ss_hot. ``make crossings`` afterwards is in R3.4.
   * - R4.7
     - A row with samples judges only the samples, the nominal circuit was the worst known case near ground, and a 60 µV shift budget added to the 90 µV worst residual reaches 150 µV.
     - serious
     - Rows for the nominal run and for the nine samples, and a budget of 40 µV for the shift from 0.45 V to either end.
     - ``make test``, shift of the calibrated offset from 0.45 V, nominal and worst of the nine samples:

       ======= ============= ============= ================== ==================
       corner  to 0.2 V      to 0.7 V      to 0.2 V, samples  to 0.7 V, samples
       ======= ============= ============= ================== ==================
       tt      +4.8 µV       −3.0 µV       +17.4 µV           −16.6 µV
       ss_cold +5.1 µV       −2.6 µV       +21.2 µV           −21.0 µV
       ss_hot  +12.8 µV      −5.8 µV       +23.0 µV           −17.1 µV
       ff_hot  −36.0 µV      −1.8 µV       −58.1 µV           −12.2 µV
       ======= ============= ============= ================== ==================

       The budget is met by the nominal circuit at every corner and by every sample at tt, ss_cold and ss_hot. At ff_hot six of the nine samples shift by more than 40 µV towards 0.2 V (worst sample 3), because each carries its own imbalance between the mirror node and v1, which the fall of A1 near ground turns into offset. This miss is listed in the pending list. The rows hold, with the worst offset at 0.2 V at −79.6 µV.
   * - R4.8
     - The project said that the merged netlist's mismatch DNL of 0.27 LSB and 0.45 LSB on two samples was pessimistic.
     - minor
     - The kit's mismatch terms divide by the square root of l·w·mult, so a merged bit with ``mult`` equal to its unit count carries the mismatch of that many units, and the figures are true draws. The README says so. ``make model-records`` records the DNL and INL of both DACs over 30 mismatch samples at tt, from the bit weights of the ``weights`` bench's operating points.
     - ``make model-records`` (commit 39e05ce): worst DNL −0.756 LSB (sample 11, trimp, code 128) and +0.725 LSB (sample 29, trimp, code 128), worst INL 0.475 LSB (sample 30, trimp, code 87). Nine of the 30 samples pass 0.5 LSB on one DAC, every one at the carry into bit 6 or bit 7. A negative DNL narrows the step and does not add to the residual. A positive DNL of 0.725 LSB widens the step at the carry to 1.725 LSB, so a calibration that freezes beside it can be up to 0.725 LSB (26 µV at tt) further from the null than one LSB of dither. The residual budget of DR4 already allowed one LSB of DNL (82 µV at tt, 104 µV at ss_hot), so the worst case stays inside it. The carries into bit 7 and bit 6 are met only by pre-trim offsets near 4.6 mV and 2.3 mV, 3.9 and 1.9 times the spread of the 30 samples (1.19 mV). No row holds the samples' DNL.
   * - R4.9
     - The release fit of the model bench read the gain from two transients about the guessed null, and a far-off guess saturated the output and gave a low gain with no error.
     - minor
     - The bench fails when either release excursion takes the output outside 0.35 V to vdd − 0.3 V. A dc sweep of the extracted output stage at the four corners (the circuit of the ``stage2`` testbench, its slope read at 0.35 V, 0.45 V and vdd − 0.3 V) keeps the gain within 15% of its value at 0.45 V inside that range (0.853 of it at 0.35 V at ss_hot and ff_hot). Unit tests: a far guess below the null, one excursion past the floor, and the top of the range that follows the supply.
     - ``make check`` and ``make test`` (row model_agreement at four corners): the release excursions stay within −47.7 mV and +62.7 mV of vcm at every corner. The frozen code and the re-trim code of the model equal the transistors' at every corner (rows model_agreement and model_retrim_agreement, 0 codes), and both re-trims take 67 cycles.
   * - R4.10
     - ``benches/model.py`` and ``benches/drift.py`` each ran ngspice, and one failed only on lines that begin with "error" while the other scanned every line and had a time-out.
     - minor
     - One runner, ``benches/ngspice_run.py``, for every command bench (drift, retrim, model, weights and the datasheet's re-trim curve). It writes NAME.sp and NAME.log, fails on a non-zero exit, on any line with an error word, on a figure that is missing, printed twice or not a finite number, and on a time-out, which ends the simulator's process group. The model bench's adapted calibration deck renames its measure ``error_flag``, which the stricter rule rejected (see the note on that measure).
     - ``make check``: tests/test_ngspice_run.py runs a good log, a log with an error line, a missing or garbled figure, a failed simulator, a run past its time, and a bench that is ended while its simulator runs, with stand-in simulators. ``make test``: every command bench passes through it.
   * - R5.1
     - The folding sinks, not the input pair, set the noise. The noise bench on the second release's extracted blocks read 123.5 nV/√Hz at 1 kHz and 26.4 nV/√Hz at 1 MHz at tt (30.4 nV/√Hz at ff_hot), with 91% and 87% of the noise power from the two sinks.
     - serious
     - The noise bench (``benches/noise.sp``) and the rows ``noise_1k`` (80 nV/√Hz) and ``noise_1m`` (18 nV/√Hz) at tt, ss_hot and ff_hot. The tail runs at 100 µA, each sink carries 100 µA at 600/6 µm with its reference at 60/6 µm, the pair is 600/1 µm, the trim reference copy ``xmirt`` is 5.8/1 µm so that the DAC current scales with gm1, and the Miller capacitor is 42 µm square with the nulling resistor at 1 µm by 5 µm. The core, the bias and stage 2 are redrawn (see the note on the first stage resized for noise).
     - ``make test`` (rows noise_1k and noise_1m): 52.5, 52.9 and 53.2 nV/√Hz at 1 kHz and 15.2, 17.6 and 17.7 nV/√Hz at 1 MHz at tt, ss_hot and ff_hot, 2.05 µV rms from 0.1 Hz to 10 Hz at tt, and the sinks' share 79% and 82% at tt. The core's poly resistors make noise (0.20% and 2.4% of the power at tt). The baseline on the second release, ``signoff sim signoff/coifa.toml noise --corner tt,ss_cold,ss_hot,ff_hot`` at commit 44f4079: 123.5, 120.8, 123.1 and 123.2 nV/√Hz at 1 kHz, 26.4, 21.7, 30.3 and 30.4 nV/√Hz at 1 MHz, 4.83 µV rms at tt. Every other budget holds: supply power 0.921 mW at tt (budget 1.05 mW), phase margin 67.9° and UGF 33.5 MHz at ff_hot, DC gain at least 95.1 dB, reach 7.64 mV (core configuration, ss_hot), LSB 36.40 µV at tt, trim cover 5.75 (ss_hot, sample 6), and in ``signoff sim crossings/coifa_crossings.toml stage1 --schematic`` the sinks 0.101 V past saturation at ss_cold, the pair 0.123 V at 0.2 V at ff_hot and A1 at least 66.0 dB. The drift of 30 samples at tt fell from 3.59 µV/°C to 1.55 µV/°C at worst (see the note on the drift of the trimmed samples).
   * - R5.2
     - Every signed-off calibration was noiseless, because ngspice's devices make no noise in a transient. With noise added in series with the pair's gate, one of three calibrations froze 2 LSB from the noiseless code.
     - serious
     - The model takes an input-referred noise term, sized at each corner from a ``.noise`` run of the follower on the same netlists, made by a seeded generator from 0.01 Hz to 5 MHz at 100 ns points, added to the offset and integrated through every release. The model bench calibrates 100 seeds at each corner and the row ``cal_noise_code_error`` holds the largest distance from the noiseless code at 1 code.
     - ``make test`` (row cal_noise_code_error): 100 of 100 seeds on the noiseless code at every corner (codes 0, +4, +2 and −4). On the second release's first stage (``signoff sim signoff/coifa.toml model --corner tt,ss_cold,ss_hot,ff_hot``, commit d5c9c2b) 9, 4, 24 and 14 of 100 seeds moved the code by 2 codes at tt, ss_cold, ss_hot and ff_hot, and none by 1 code. ``make check``: the generator returns a known density within 25% at 13 frequencies from 0.2 Hz to 4 MHz over 40 seeds and catches a factor of 2, and the runner treats a constant noise as an offset.
   * - R5.3
     - The plan's re-trim starts at 2 LSB and halves only at a reversal, so 100 clocks reach 11.75 LSB, and 16,387 of the re-trim sweep's 65,919 cases missed.
     - serious
     - A re-trim starts at 8 LSB and halves its step after every decision down to 1 LSB, and freezes after four steps of 1 LSB whose decisions hold a reversal. The power-up calibration keeps its rule. A planted fault (``retrim_freezes_without_reversal``) freezes a re-trim after four steps of 1 LSB without the reversal.
     - ``make -C rtl bench`` (rows logic_bench and retrim_sweep through the ``rtl`` bench): 16,431 cases, 0 failures, 0 of the sweep's 65,919 re-trims missed, the longest 67 clocks with the null unmoved, moved by 6 LSB or by 16 LSB. The planted fault gives 83,212 failed cases on a patched copy and is caught by logic_bench in ``make test``. The transistor re-trims of the ``retrim`` bench take 67 cycles at the four corners, nominal and both samples (row retrim_cycles). Every calibration sweep record of ``make model-records`` is unchanged by the new rule. ``make flow``: setup slack 57.632 ns, hold slack 0.159 ns, 0 violations, 627 cells.
   * - R5.4
     - The first noise budget (50 nV/√Hz and 15 nV/√Hz, the sinks at 30%) could not be met within the headroom, reach, phase and power budgets, and the plan's own sizing (attempt 1: tail 100 µA, sinks 600/6 µm, pair 300/1 µm, Cc 38 µm) still read 18.9 nV/√Hz and 19.2 nV/√Hz at 1 MHz at ss_hot and ff_hot on the schematic, because the hot corners carry about 40% more white noise power than tt, not 15%.
     - serious
     - Budgets of 80 nV/√Hz and 18 nV/√Hz, the sinks' share reported, the trim reference scaled with the tail, and the power budget at 1.05 mW. Attempt 2 doubles the pair's width at the same current, which raises gm1 by 9% in moderate inversion, and takes the phase back with a larger Miller capacitor.
     - The design note on the first stage resized for noise: attempt 1 read 60.1 nV/√Hz at 1 kHz and 16.1, 18.9 and 19.2 nV/√Hz at 1 MHz at tt, ss_hot and ff_hot on the schematic; attempt 2 read 51.9 nV/√Hz and 14.7, 17.2 and 17.3 nV/√Hz on the schematic, and the figures of R5.1 drawn. Two further levers on attempt 1 were dropped: sinks at W/L 75 (18.96 nV/√Hz at ff_hot, 9 mV less sink margin at ss_cold) and a tail and sinks of 120 µA (18.15 nV/√Hz). The margin of noise_1m at ff_hot is 1.6%.
   * - R5.5
     - A drawn top has no node where a bench can add a source in series with the pair's gate, and a transistor run with noise at 10 ns points costs about twice a calibration.
     - serious
     - The statistics come from the model. One transistor cross-check at tt runs outside CI (``make noise-crosscheck``) in a bench-only copy of the top made at build time from the top's netlist, with three of the model's seeds as PWL sources in series with ``gp``, the noise ending after the 250-cycle bound and the offset read 1 µs to 3 µs after it.
     - ``make noise-crosscheck`` at commit 8449520 (second release's first stage): seeds 1, 16 and 73 froze at codes 0, +2 and −2 in 127, 100 and 100 cycles on the transistors, the model's codes and cycles for the same seeds, and the noiseless run froze at code 0 in 100 cycles in both (record in the model records).
   * - R5.6
     - The residual budget (90 µV) and the shift budget (40 µV) leave 20 µV of the 150 µV limit, so a noise error of 2 LSB (77 µV at ff_hot) would take the worst sample near ground past the limit.
     - serious
     - The row ``cal_noise_code_error`` at 1 code at every corner. A power-up calibration freezes only even codes away from full scale, because every step above 1 LSB is even and exactly four steps of 1 LSB come before the freeze, so a code that noise moves moves by 2 codes, and the row holds only where no seed moves the code (see the note on noise moving the frozen code).
     - ``make test``: row cal_noise_code_error 0 codes at every corner, which holds because no seed moved the code. With the second release's first stage every corner read 2 codes (see R5.2). The calibrated offsets of the nine samples stay within 60.0 µV at 0.2 V and 67.7 µV at 0.7 V.
   * - R5.8
     - The second release's CI took 1,057 s on 8 cores, and transistor noise calibrations would have added 8 to 12 minutes.
     - serious
     - The noise statistics run in the model, within the model bench, and the noise bench is one ``.noise`` run at three corners.
     - ``.ci/run`` on a clean clone of commit 95519d4 with an empty HOME: 2,584 s on 8 cores, 17,468 s of CPU time, every configuration SIGNOFF PASS. The 25-minute aim is missed on this machine. One calibration transient took 164 s alone and about 5 minutes with eight at once, and the second release's netlists took 171 s alone, so the design did not slow the run, while the second release's own clean-clone run (1,057 s) was made on a faster machine. The noise statistics cost 4.3 s to 6.3 s a corner, and the noise bench about 20 s a corner. The flow bench, which starts after the transistor benches and shares the cores with them, passed its 10-minute limit in a first run of commit 1f74b1d, and its limit is now 30 minutes.
   * - R5.10
     - Every change of stage 1 redraws the mismatch samples, and a sign row failed once after such a redraw.
     - minor
     - The signs of the nine samples were read with the trim testbench at the four corners right after the first LVS match of the redrawn core and bias, before other work. No size was chosen for the draws.
     - ``signoff sim signoff/coifa.toml trim --corner tt,ss_cold,ss_hot,ff_hot --samples 9`` after the first LVS match of the redrawn core and bias (commit 2602d15): at least one sample above +300 µV at every corner (sample 5 at +1317 µV, +1429 µV, +1396 µV and +1134 µV; sample 4 at +417 µV, +453 µV and +490 µV at tt, ss_cold and ss_hot) and at least three below −300 µV. The rows cal_sample_positive and cal_sample_negative in ``make test``: at least 1 of 9 samples above +300 µV (ff_hot, sample 5) and at least 3 of 9 below −300 µV at every corner.
   * - R5.11
     - The search and 23 steps of 1 LSB reach 38 LSB within the 27-step limit, and a stored code far from the null ended after 247 clocks with ``range_err`` and a code far from the null.
     - minor
     - The controller's bench re-trims every code with the null moved by 17 LSB to 40 LSB either way in quarter steps, each of which must end within 1 LSB of the null or with ``range_err``. The datasheet tells the system to pulse ``start`` after a re-trim's ``range_err``.
     - ``make -C rtl bench``: 98,112 re-trims from every code with the null moved by 17 LSB to 40 LSB either way, 0 failures. Every change up to 36.75 LSB freezes within 1 LSB, and every one of the 11,800 ``range_err`` endings is at 37 LSB or more, after 247 clocks at the step limit. A null beyond full scale and more than 38 LSB away stops one code short of full scale with ``range_err`` (see the note on the step limit before full scale).
   * - R5.12
     - The controller's bridges, ``d_cosim`` instance and buffers were written twice, in the calibration testbench and in the ``retrim`` bench's deck. The README repeats the datasheet, and shared layout helpers live in a block's script.
     - minor
     - ``benches/controller.inc`` holds the bridges, the instance and the buffers for the calibration testbench, the ``retrim`` bench and the noise cross-check. The ``d_cosim`` model line stays in each deck, because only the sign-off completes ``$ROOT`` in an included file and the command benches hand their decks to ngspice (see the note on the controller include). The README and the layout helpers belong to the drawn macro and are not changed here.
     - ``signoff sim signoff/coifa.toml calibration --corner tt --samples 2`` before and after the include: the same pre-trim offset, code, cycles and offsets at 0.45 V, 0.2 V and 0.7 V for the nominal circuit and both samples (for example sample 2: −451.722 µV, code −12, 100 cycles, −19.7288 µV). The ``retrim`` bench at tt gave the same figures before and after, and the model bench at tt passes its rows with the include.
