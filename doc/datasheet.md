# COIFA self-trimming precision operational amplifier

COIFA is a precision operational amplifier for SKY130 that removes its own input offset at power-up. It runs from 1.7 V to 1.9 V over −40 °C to 105 °C and drives 2 pF in parallel with 20 kΩ near ground, as the buffer of a sensor ADC. A folded-cascode first stage with a low-threshold PMOS pair drives a Miller-compensated common-source output stage. Two binary-weighted current DACs inject trim current into the folded nodes under a signed 9-bit code (sign and 8 bits), and a positive code pulls the output down. During calibration both input gates go to the common-mode pin, a StrongARM comparator compares the output with that pin, and a sign-error LMS controller steps the code until it freezes. The controller keeps the code and can re-trim from it, or from a code stored by the system, to follow temperature.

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

## Pins

The analog block `coifa` has these pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V, ground |
| inp, inn | analog input | non-inverting and inverting inputs, 0.2 V to 0.7 V in use |
| out | analog output | 2 pF in parallel with 20 kΩ to ground |
| vcm | analog input | 0.45 V calibration common mode and comparator threshold |
| ibias | analog input | 10 µA bench current into an NMOS diode |
| cal, hold, strobe | digital input | calibration switches and comparator clock, from the controller |
| trimp0..7, trimn0..7 | digital input | trim DAC bits on the non-inverting and inverting folded nodes |
| comp | digital output | comparator decision |

The controller `coifa_ctrl` drives the calibration pins.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 5 MHz calibration clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a calibration |
| gamma0[2:0] | input | starting step of 2^gamma0 LSB, values below 4 act as 4 |
| comp | input | comparator decision from `coifa` |
| cal, hold, strobe | output | to `coifa` |
| trimp[7:0], trimn[7:0] | output | DAC bits, sign and magnitude of the code |
| code[8:0] | output | signed trim code |
| done | output | asserted when the code is frozen |
| range_err | output | asserted when the code stays at full scale for four steps or after 27 steps without a freeze |
| retrim | input | a rising edge while `done` is high starts a re-trim from the present code |
| load | input | while no calibration runs, copies `code_in` into the code register and sets `done` |
| code_in[8:0] | input | stored code, sign and magnitude |
| period[3:0] | input | 0: no automatic re-trim, k > 0: a re-trim 2^(k+9) clocks after each `done` |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply voltage vdd | 1.7 | 1.8 | 1.9 | V |
| ambient temperature | −40 | 27 | 105 | °C |
| input common mode in use | 0.2 | | 0.7 | V |
| vcm | | 0.45 | | V |
| bias current into ibias | | 10 | | µA |
| calibration clock | | 5 | | MHz |
| load | | 2 pF ∥ 20 kΩ | | |

## Operation

After reset release the controller waits 64 clocks so that the bias and the trim reference settle, then calibrates in steps of nine clocks. In each step the output is held at vcm for one clock and released for eight, and the comparator decides the sign of the output at the end of the step. The step starts at 2^gamma0 LSB and halves at each sign reversal, and the code freezes after four steps of one LSB. Outside calibration `cal` and `hold` are low, the inputs reach the pair through the series gates, and the frozen code stays on the DAC bits. One LSB is about 36.4 µV at the input at tt. The trim reference current falls with temperature as the input pair's gm does, so that the LSB stays within 4% from −40 °C to 105 °C (36.7 µV to 35.0 µV at tt).

## Electrical characteristics

Each row is judged by the sign-off at tt (1.8 V, 27 °C), ss_cold (1.7 V, −40 °C, res and cap high), ss_hot (1.7 V, 105 °C, res and cap high) and ff_hot (1.9 V, 105 °C, res and cap low), with the clock at 5 MHz and the load of 2 pF in parallel with 20 kΩ. The figures come from the run of `make test` on a clean clone of commit 95519d4. Every block is drawn, and every run simulates the extracted netlists (the core and the bias merged), wired by the top schematic.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Offset after calibration, follower at 0.45 V | ≤ 150 µV | +2.9 µV | −10.8 µV | −4.7 µV | −11.2 µV | extracted blocks |
| Offset after calibration, nine mismatch samples | ≤ 150 µV | −31.5 to +34.6 µV | −31.1 to +31.0 µV | −11.6 to +13.8 µV | −30.1 to +49.6 µV | extracted blocks |
| Offset with the frozen code, follower at 0.2 V | ≤ 150 µV | +5.4 µV | −8.0 µV | +2.9 µV | −49.9 µV | extracted blocks |
| Offset with the frozen code at 0.2 V, nine samples | ≤ 150 µV | −48.3 to +50.3 µV | −56.5 to +50.8 µV | −21.0 to +22.1 µV | −60.0 to +4.7 µV | extracted blocks |
| Offset with the frozen code, follower at 0.7 V | ≤ 150 µV | +1.8 µV | −11.1 µV | −6.8 µV | −11.1 µV | extracted blocks |
| Offset with the frozen code at 0.7 V, nine samples | ≤ 150 µV | −30.3 to +21.0 µV | −22.7 to +45.7 µV | −19.6 to +25.2 µV | −22.5 to +67.7 µV | extracted blocks |
| Calibration cycles from `cal` rising | ≤ 250 | 100 | 109 | 100 | 91 | extracted blocks |
| Calibration cycles, nine mismatch samples | ≤ 250 | 91 to 118 | 82 to 127 | 91 to 127 | 91 to 118 | extracted blocks |
| Offset before trim, nominal (reported only) | none | +2.9 µV | +117.4 µV | +57.3 µV | −169.7 µV | extracted blocks |
| Trim reach over pre-trim offset, worst of 30 samples | ≥ 1.2 | 6.59 | 5.94 | 5.75 | 6.26 | extracted blocks |
| Open-loop DC gain, output at 0.45 V | ≥ 80 dB | 99.2 dB | 100.9 dB | 95.1 dB | 96.1 dB | extracted blocks |
| Unity-gain frequency, follower at 0.45 V, input driven through 100 Ω | ≥ 30 MHz | 45.6 MHz | 72.9 MHz | 43.8 MHz | 33.5 MHz | extracted blocks |
| Phase margin as a follower at 0.45 V, input driven through 100 Ω | ≥ 60° | 76.9° | 67.9° | 75.3° | 67.9° | extracted blocks |
| Settling of a 0.2 V to 0.7 V step to 0.1% | ≤ 100 ns | 50.0 ns | 62.1 ns | 62.2 ns | 67.4 ns | extracted blocks |
| Supply power outside calibration | ≤ 1.3 mW | 0.921 mW | | | | extracted blocks |
| Start-up, supply ramp to output within 1 mV, with the bench current present from the start of the ramp | ≤ 10 µs | 0.99 µs | 1.14 µs | 1.11 µs | 1.01 µs | extracted blocks |
| Input-referred noise at 1 kHz, follower at 0.45 V | ≤ 80 nV/√Hz | 52.5 nV/√Hz | | 52.9 nV/√Hz | 53.2 nV/√Hz | extracted blocks |
| Input-referred noise at 1 MHz | ≤ 18 nV/√Hz | 15.2 nV/√Hz | | 17.6 nV/√Hz | 17.7 nV/√Hz | extracted blocks |
| Frozen code moved by the amplifier's noise, largest of 100 seeds | ≤ 1 code | 0 | 0 | 0 | 0 | model with the density of the extracted blocks |
| Comparator decision, 5 mV about 0.45 V, other input 0.02 V to 1.6 V | ≤ 20 ns | 2.37 ns | 3.26 ns | 3.25 ns | 2.05 ns | extracted comparator |
| Frozen code, model against transistors | ≤ 2 codes | 0 | 0 | 0 | 0 | model and extracted blocks |
| Offset after a re-trim from the 27 °C code, follower at 0.45 V | ≤ 150 µV | −38.2 µV | +21.2 µV | +26.3 µV | −11.2 µV | extracted blocks |
| Offset after a re-trim, mismatch samples 1 and 2 | ≤ 150 µV | −46.6 to +20.3 µV | −30.5 to −12.1 µV | −35.0 to +10.2 µV | −27.8 to −6.9 µV | extracted blocks |
| Re-trim cycles from the `retrim` edge | ≤ 100 | 67 | 67 | 67 | 67 | extracted blocks |
| Re-trim cycles, mismatch samples 1 and 2 | ≤ 100 | 67 | 67 | 67 | 67 | extracted blocks |
| Code after a re-trim, model against transistors | ≤ 2 codes | 0 | 0 | 0 | 0 | model and extracted blocks |
| Input-referred trim LSB, mean of both DACs | 26.7 µV to 40 µV at tt | 36.40 µV | 31.92 µV | 30.85 µV | 39.57 µV | model bench, extracted blocks |
| DNL at the binary carries | ≤ 0.5 LSB at tt | 0.037 LSB | 0.062 LSB | 0.025 LSB | 0.024 LSB | model bench, extracted blocks |
| Offset drift after a 27 °C trim (stretch) | ≤ 5 µV/°C | 0.58 µV/°C | | | | extracted blocks |
| Offset drift, mismatch samples 1 and 2 (stretch) | ≤ 5 µV/°C | 0.99, 0.71 µV/°C | | | | extracted blocks |

A figure left blank is not judged at that corner, because the specification or the project names fewer corners for it. The model bench's LSB and DNL rows are held at tt alone, and their figures at the other corners are printed by the same bench. The stretch row on the calibrated offset (at most 100 µV) holds at every corner. The offset rows at 0.2 V and 0.7 V, the noise rows and the noise row of the model are the project's own. The shift of the calibrated offset from 0.45 V to either end of the input range stays within 40 µV for the nominal circuit at every corner (−38.8 µV at ff_hot towards 0.2 V is the largest) and for every sample at tt, ss_cold and ss_hot, while four of the nine samples shift by 45 µV to 57 µV towards 0.2 V at ff_hot.

The re-trim rows at tt give the worse of the re-trims at −40 °C and 105 °C, and the stretch limit of 100 µV on the offset after a re-trim holds at every corner. The controller passes its self-checking bench around the model (16,431 cases, 0 failures, and none of the 65,919 re-trims of the sweep missed) and its reset test in Icarus (0 outputs unknown after reset). Through the stock OpenROAD flow on sky130hd it has 57.632 ns of setup slack at the slow corner, 0.159 ns of hold slack at the fast corner with a 5% derate, and no routing, antenna or DRC violation, in 627 cells and 6,136 µm².

## Calibration sequence

| Event | Clock from reset release | Pins |
|---|---|---|
| reset released, supply up | 0 | `rst_n` rises, `cal` low, code 0 |
| power-up wait ends | 64 | `cal` rises (with `start` high, or at a later rising edge of `start`) |
| settling clock | 64 to 65 | `hold` high |
| each LMS step | 9 clocks | `hold` high in clock 0, low in clocks 1 to 8, `strobe` rises in the middle of clock 8 |
| code frozen | at most 308, which is 244 after `cal` rises (the 27-step limit) | `done` rises, `cal` and `hold` fall |

The comparator's decision is sampled at the rising edge that starts the next step. The step starts at 2^gamma0 LSB (32 LSB with the default 5), halves at each sign reversal but never on the first decision, and the code freezes after four steps of 1 LSB. `range_err` rises with `done` when the code has stayed at full scale for four steps, or when 27 steps pass without a freeze. In the run above, with `rst_n` released at the end of the 1 µs supply ramp and gamma0 = 5, every calibration froze 146 to 191 clocks (29.2 µs to 38.2 µs) after reset release.

![Calibration of mismatch sample 2 at tt](calibration_tt.png)

The plot shows the output about vcm, the trim code and the comparator decisions of mismatch sample 2 at tt, made by `scripts/plot_calibration.py` from that sample's calibration in the run above (code −6, 91 cycles, −9.5 µV). From clock 335 the input steps to 0.2 V and then 0.7 V, which takes the output off the plot's scale.

## Re-trim

The calibrated offset moves with temperature (see the drift curve), so the controller keeps its code after a calibration and can re-trim from it. A re-trim runs the same nine-clock step as a calibration from the present code. Its step starts at 8 LSB and halves after every decision down to 1 LSB, and the code freezes after four consecutive steps of 1 LSB whose decisions hold at least one sign reversal. The first four steps search 15 LSB either way, and the steps of 1 LSB that follow carry the code further until it crosses the null. A re-trim ends with `range_err` when the code stays at full scale for four steps or when 27 steps pass without a freeze, as a calibration does. The system can also store a code and load it at power-up in place of a full calibration.

| Input | Effect |
|---|---|
| `retrim` | a rising edge while `done` is high starts a re-trim. An edge during the power-up wait is held until the wait ends. An edge while `cal` is high or `done` is low is ignored. |
| `load`, `code_in` | while `load` is high and no calibration runs, `code_in` is copied into the code register and onto the DAC bits, and `done` is set. `load` is ignored while `cal` is high. |
| `period` | k > 0 starts a re-trim 2^(k+9) clocks after `done` rose, or 2^(k+9) + 2 clocks after `load` fell at the pin, and again after each re-trim. 0 turns the timer off. |
| `start` | a rising edge still runs a full calibration from code 0, and wins over a `retrim` edge on the same clock |

`retrim` and `load` pass a two-flop synchroniser. `load` is a level and must be held high for at least three clocks, with `code_in` steady, and then released. While it stays high the stored code is copied again as soon as a re-trim ends. `start` must stay low when a stored code is used, because a `start` edge after the power-up wait clears the loaded code and calibrates from zero.

| Event | Clock | Time at 5 MHz |
|---|---|---|
| `retrim` rises at the pin | 0 | 0 |
| `cal` rises, the inputs are disconnected | 3 | 0.6 µs |
| code frozen, `done` rises and `cal` falls, null unmoved or moved by up to 16 LSB | at most 67 | 13.4 µs |
| the same, null moved by 20 LSB | at most 103 | 20.6 µs |
| the same, null moved by up to 36.75 LSB | at most 247 | 49.4 µs |
| `done` and `range_err` rise, null moved by 37.25 LSB or more | at most 247 | 49.4 µs |
| next re-trim with `period` = k | 2^(k+9) after `done` | 205 µs (k = 1) to 3.36 s (k = 15) |

The amplifier is off line while `cal` is high, which is at most 64 clocks (12.8 µs) whether the null has stayed put or moved by up to 16 LSB. A stored code that is loaded in the power-up wait, with `retrim` pulsed in the wait as well, gives a calibrated amplifier 128 clocks (25.6 µs) after reset release for a change of up to 16 LSB, against 146 to 191 clocks for a full calibration in the sign-off runs. The clock counts come from the controller's bench (`make -C rtl bench`), which re-trims every code with the null moved by up to 40 LSB in quarter steps. A change of exactly 37 LSB ends either way, depending on the code.

`range_err` after a re-trim means that the null has moved further than a re-trim can follow, or beyond full scale, and the code that it leaves is the last one reached, not a trimmed one. The system must then pulse `start`, which calibrates from code 0 with the full search. A `range_err` from that calibration means that the offset lies beyond the trim range.

On the transistors the `retrim` testbench finds the 27 °C code of each corner's process and supply with the drift bench's trim search, loads it through `load` and `code_in` in the power-up wait, and pulses `retrim` after the wait at the corner's temperature. At tt it runs at −40 °C and at 105 °C, and the rows take the worse of the two.

| Corner | Code at 27 °C | Offset with that code | Code after the re-trim | Offset after the re-trim | Cycles |
|---|---|---|---|---|---|
| tt, −40 °C | 0 | +35.3 µV | +2 | −38.2 µV | 67 |
| tt, 105 °C | 0 | −42.4 µV | −2 | +27.6 µV | 67 |
| ss_cold | +3 | +21.2 µV | +3 | +21.2 µV | 67 |
| ss_hot | +3 | −35.6 µV | +1 | +26.3 µV | 67 |
| ff_hot | −2 | −90.4 µV | −4 | −11.2 µV | 67 |

Mismatch samples 1 and 2 re-trim to within −46.6 µV to +20.3 µV in 67 cycles at the four corners, from stored-code offsets as large as −111.6 µV (ff_hot, sample 2). Run: the `retrim` bench in `make test` on the clean clone of commit 95519d4.

![Offset after a 27 C trim against temperature for 30 mismatch samples at tt, with the 27 C code held and with the code nearest the null at each temperature](retrim_drift.png)

The curve shows the offset of 30 mismatch samples at tt from −40 °C to 105 °C, on the left with the code of a 27 °C trim held, and on the right with the code nearest the null at each temperature. The right-hand curves stand in for a re-trim at each temperature. They are not transient re-trims, but the codes that a static trim search over the codes around the 27 °C code finds at each temperature, and a re-trim freezes within 1 LSB of that null. With the 27 °C code held, 29 of the 30 samples stay within 100 µV and every one within 150 µV over the range, the worst by −112.9 µV (sample 6, code −39). With the second release's first stage 15 samples stayed within 100 µV and the worst reached −276.5 µV. With the nearest code at each temperature every sample stays within 20.3 µV. The code moves by at most 3 LSB from its 27 °C value (sample 6), and a re-trim of up to 16 LSB takes at most 67 clocks. Run: `signoff sim datasheet/coifa_curves.toml retrim_drift --corner tt --samples 30 -j 6` (the bench of `make curves`), commit 95519d4.

## Typical characteristics

Every curve below is made by `make curves`, which runs the testbenches of `datasheet/coifa_curves.toml` with `signoff sim` and plots them with `scripts/plot_curves.py`. Every block is simulated from its extracted netlist, as in the sign-off. Each curve names the run that made it. The corners are those of the sign-off: tt (1.8 V, 27 °C), ss_cold (1.7 V, −40 °C), ss_hot (1.7 V, 105 °C) and ff_hot (1.9 V, 105 °C).

### Loop gain and phase

The follower loop is broken by Middlebrook's voltage and current injection between the output and the inverting input, with the input at 0.45 V, driven through 100 Ω. Unity-gain frequency and phase margin fall as the source resistance at inp rises, because the input pair's gate capacitance is part of the loop, so the rows hold for the 100 Ω source of the loop testbench.

![Loop gain and phase at ff_hot, ss_hot and ss_cold](loop_gain.png)

| Corner | Unity-gain frequency | Phase margin |
|---|---|---|
| ff_hot | 33.5 MHz | 67.9° |
| ss_hot | 43.8 MHz | 75.3° |
| ss_cold | 72.9 MHz | 67.9° |

Run: `signoff sim datasheet/coifa_curves.toml loop --corner ff_hot,ss_hot,ss_cold`, commit 95519d4.

### Step response

The follower input steps from 0.2 V to 0.7 V at 2 µs and back at 3 µs, through 100 Ω with a 1 ns edge. The settling time is measured on the rising step to within 0.1% of the final value.

![Follower step response at tt, ss_hot and ff_hot](step_response.png)

| Corner | Settling to 0.1%, rising step |
|---|---|
| tt | 50.0 ns |
| ss_hot | 62.2 ns |
| ff_hot | 67.4 ns |

Run: `signoff sim datasheet/coifa_curves.toml step --corner tt,ss_hot,ff_hot`, commit 95519d4.

### Supply and common-mode rejection

Both are taken on the follower at 0.45 V. For PSRR the AC source is on vdd. For CMRR the same AC source drives the input and sits in series with the feedback, so that both inputs move together while the differential input stays the loop error. Because the follower's gain is one, the output in each case is the error referred to the input.

![PSRR and CMRR against frequency at tt, ss_cold and ff_hot](rejection.png)

| Corner | PSRR at DC | CMRR at DC |
|---|---|---|
| tt | 69.3 dB | 105.9 dB |
| ss_cold | 65.5 dB | 96.7 dB |
| ff_hot | 69.9 dB | 92.8 dB |

Run: `signoff sim datasheet/coifa_curves.toml rejection --corner tt,ss_cold,ff_hot`, commit 95519d4.

### Input-referred noise

The noise of the follower at 0.45 V outside calibration, code 0, comes from a small-signal `.noise` analysis on the extracted blocks, referred to the input source. The folding sinks still give most of the noise power, but the first stage's gm has doubled with its tail current, so their input-referred noise power has fallen to about a third of the second release's at 1 MHz and a sixth at 1 kHz. The noise testbench (`benches/noise.sp`) reads the density at 1 kHz and 1 MHz from a sweep that has points at both, integrates it from 0.1 Hz to 10 Hz, and sums the contributions of the two sinks.

| Corner | Density at 1 kHz | Density at 1 MHz | 0.1 Hz to 10 Hz | Sinks' share at 1 kHz, 1 MHz |
|---|---|---|---|---|
| tt | 52.5 nV/√Hz | 15.2 nV/√Hz | 2.05 µV rms | 79%, 82% |
| ss_hot | 52.9 nV/√Hz | 17.6 nV/√Hz | 2.04 µV rms | 78%, 81% |
| ff_hot | 53.2 nV/√Hz | 17.7 nV/√Hz | 2.05 µV rms | 78%, 81% |

The rows `noise_1k` (at most 80 nV/√Hz) and `noise_1m` (at most 18 nV/√Hz) are held at tt, ss_hot and ff_hot. The second release read 123.5 nV/√Hz at 1 kHz and 26.4 nV/√Hz at 1 MHz at tt, 4.83 µV rms from 0.1 Hz to 10 Hz, and 30.4 nV/√Hz at 1 MHz at ff_hot, with 91% and 87% of the power from the sinks. Run: the `noise` bench in `make test` on the clean clone of commit 95519d4.

![Input-referred noise density, estimate from .noise](noise.png)

The curve is a `.noise` sweep of the same follower from 0.1 Hz to 100 MHz. The density is flicker noise below about 100 kHz and flattens near 15 nV/√Hz at tt above it. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of the clocked comparator and of the switches during calibration is not included. Run: `signoff sim datasheet/coifa_curves.toml noise --corner tt,ss_hot,ff_hot`, commit 95519d4.

### Calibration under the amplifier's own noise

Because the devices are silent in a transient, the effect of the amplifier's noise on a calibration comes from the real-number model. At each corner the model bench sweeps `.noise` of the follower on the extracted blocks from 0.01 Hz to 10 MHz, and a seeded generator (`benches/noise_sequence.py`) makes 100 sequences with that input-referred density from 0.01 Hz to 5 MHz at 100 ns points. Log-spaced tones with random phases and Rayleigh amplitudes carry the flicker noise down to 0.01 Hz, and one Gaussian sample a point carries the white floor. The model adds each sequence to its offset, integrates it through every release as it integrates the offset, and calibrates once for each seed. The seeds and the generator's settings are in `tests/cases/noise_seeds.txt`.

| Corner | Noiseless code | Seeds on the noiseless code, 1 code off, 2 or more off | Largest distance | Second release, seeds 0 / 1 / 2 or more off |
|---|---|---|---|---|
| tt | 0 | 100 / 0 / 0 | 0 | 91 / 0 / 9 |
| ss_cold | +4 | 100 / 0 / 0 | 0 | 96 / 0 / 4 |
| ss_hot | +2 | 100 / 0 / 0 | 0 | 76 / 0 / 24 |
| ff_hot | −4 | 100 / 0 / 0 | 0 | 86 / 0 / 14 |

A power-up calibration freezes only even codes away from full scale, because every step above 1 LSB is even and exactly four steps of 1 LSB precede the freeze. A seed that moves the code therefore moves it by 2 codes. With the second release's first stage 4% to 24% of the seeds moved the code, while with the present first stage none of the 400 did, and the row `cal_noise_code_error` (at most 1 code) holds at every corner. Note that the row holds only while no seed moves the code, and a null that lies close to the middle between two even codes can still be moved by the noise.

A transistor calibration at tt with seeds 1, 16 and 73 as PWL sources in series with `gp` (in a copy of the top made at build time) froze at the model's code and took the model's cycles in all three (codes 0, +2 and −2 with the second release's first stage). Runs: the `model` bench in `make test` on the clean clone of commit 95519d4 (4.3 s to 6.3 s for the 100 seeds of a corner), and on the second release's first stage `signoff sim signoff/coifa.toml model --corner tt,ss_cold,ss_hot,ff_hot` at commit d5c9c2b, where the noiseless codes were 0, +6, +4 and −8; the cross-check `make noise-crosscheck` at commit 8449520, on the second release's first stage.

### Offset before and after trim

The drift testbench searches for the code that nulls the follower's offset at 27 °C by bisection over the signed code, from the operating point at each code, and ends at the code of least offset. The offset at code 0 is the offset before trim.

![Offset before and after trim over 30 mismatch samples at tt](offset_trim.png)

Over 30 mismatch samples at tt the offset before trim spans −1.43 mV to +1.32 mV, and after trim −19.9 µV to +16.7 µV. The residual is the quantisation of one LSB. Note that this is the static optimum of the code, while the LMS controller freezes within about one LSB of it. The spread before trim is 0.71 mV rms, against 1.17 mV with the second release's first stage, because the pair and the sinks have two and three times the area.

Run: `signoff sim datasheet/coifa_curves.toml drift --corner tt --samples 30` on the netlists of commit 2602d15, which the later commits leave unchanged.

### Offset drift

With the code of the 27 °C search held, the operating point is taken from −40 °C to 105 °C in steps of 5 °C. The drift is the largest |offset(T) − offset(27 °C)| / |T − 27 °C| over those temperatures.

![Offset after a 27 C trim against temperature, nominal circuit and mismatch samples 1 and 2](drift.png)

| Run | Code | Offset at −40 °C, 27 °C, 105 °C | Drift |
|---|---|---|---|
| nominal | 0 | +35.3 µV, +2.9 µV, −42.4 µV | 0.58 µV/°C |
| sample 1 | −3 | +80.9 µV, +14.7 µV, −48.5 µV | 0.99 µV/°C |
| sample 2 | −6 | +26.8 µV, −9.5 µV, −65.0 µV | 0.71 µV/°C |

Over the 30 samples at tt the drift spans 0.08 µV/°C to 1.55 µV/°C (sample 6, code −39), with a mean of 0.65 µV/°C, against 0.25 µV/°C to 3.59 µV/°C with the second release's first stage. The stretch limit of 5 µV/°C holds for every sample. A trimmed sample drifts by its own offset's drift and by the drift of its code's weight. The LSB falls by about 4% from 25 °C to 105 °C (36.5 µV to 35.0 µV at tt), so the weight of a code drifts by about 0.02 µV/°C a code. The second release's worst sample (−3.38 mV before trim, code −89) drifted by 3.59 µV/°C, of which 2.19 µV/°C came from its code's weight, and the smaller spread of the present first stage keeps the codes below 40. The drift testbench prints both parts (`untrimmed_uv_per_c` and `trim_uv_per_c`), and the design note on the drift of the trimmed samples gives the trace. The nominal circuit drifts by the first stage's own balance error, since its code is 0. The re-trim section shows 30 samples with the code held and with a new code at each temperature.

Runs: `signoff sim datasheet/coifa_curves.toml drift --corner tt` (nominal, commit 95519d4) and `--samples 30` (netlists of commit 2602d15).

## Real-number model

`model/coifa_model.sv` holds the amplifier around the unchanged controller. The input-referred offset is the offset at code 0 plus the weight of every trim bit that is on, plus the offset added by the release. In hold the output follows vcm plus that offset and the amplifier's input-referred noise, and after `hold` falls it runs as vcm + Vos (1 + A (1 − exp(−2π f_u t / A))) plus the open-loop response to the noise, clipped to the rails. The noise is a seeded sequence with the density of a `.noise` run at the corner (see the noise section). The comparator decides the sign of the output less vcm and its own threshold at the rising edge of `strobe`. The `model` testbench of the sign-off takes every parameter from block simulations at the same corner and prints them, and the model's frozen code equals the transistors' at all four corners in the run above. The model's records (`make model-records`) are in `doc/records/`.

## Layout

Every analog block is drawn, and each is signed off by a configuration of its own (DRC in KLayout and Magic, LVS, extraction and one row on the block alone). The areas are the LVS figures of the clean-clone run above.

| Block | Size | Area |
|---|---|---|
| coifa_core (stage 1 and both trim DACs) | 168.36 µm by 319.63 µm | 53,813 µm² |
| coifa_bias | 187.00 µm by 168.95 µm | 31,593 µm² |
| coifa_stage2 | 80.45 µm by 43.33 µm | 3,485.7 µm² |
| coifa_comparator | 38.05 µm by 56.05 µm | 2,132.5 µm² |
| coifa_switches | 26.53 µm by 26.38 µm | 699.7 µm² |

The DACs share one common-centroid array of 0.8 µm by 20 µm units with a dummy ring, and the input pair is drawn in ABBA order with dummy fingers, mirrored about the array's centre line. The 512 trim reference units of the bias sit in an array of the same unit with a dummy ring. The comparator's preamplifier units are in two rows, ABBA over BAAB, and the gates of the two switch sides are mirror images, so that their charge injection into the pair matches. The blocks are not yet placed together in a drawn top.

![Layout of coifa_core](coifa_core_layout.png)

![Layouts of coifa_stage2, coifa_switches, coifa_comparator and coifa_bias, left to right](coifa_blocks_layout.png)
