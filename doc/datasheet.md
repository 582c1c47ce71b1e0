# COIFA self-trimming precision operational amplifier

COIFA is a precision operational amplifier for SKY130 that removes its own input offset at power-up. It runs from 1.7 V to 1.9 V over −40 °C to 105 °C and drives 2 pF in parallel with 20 kΩ near ground, as the buffer of a sensor ADC. A folded-cascode first stage with a low-threshold PMOS pair drives a Miller-compensated common-source output stage. Two binary-weighted current DACs inject trim current into the folded nodes under a signed 9-bit code (sign and 8 bits), and a positive code pulls the output down. During calibration both input gates go to the common-mode pin, a StrongARM comparator compares the output with that pin, and a sign-error LMS controller steps the code until it freezes.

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

After reset release the controller waits 64 clocks so that the bias and the trim reference settle, then calibrates in steps of nine clocks. In each step the output is held at vcm for one clock and released for eight, and the comparator decides the sign of the output at the end of the step. The step starts at 2^gamma0 LSB and halves at each sign reversal, and the code freezes after four steps of one LSB. Outside calibration `cal` and `hold` are low, the inputs reach the pair through the series gates, and the frozen code stays on the DAC bits. One LSB is about 34.6 µV at the input over the whole temperature range at tt, because the trim reference current falls with temperature as the input pair's gm does.

## Electrical characteristics

Each row is judged by the sign-off at tt (1.8 V, 27 °C), ss_cold (1.7 V, −40 °C, res and cap high), ss_hot (1.7 V, 105 °C, res and cap high) and ff_hot (1.9 V, 105 °C, res and cap low), with the clock at 5 MHz and the load of 2 pF in parallel with 20 kΩ. The figures come from the run of `make test` on a clean clone of commit ec21e48. The core (stage 1 and both DACs) is its merged extracted netlist in every run, and the other blocks are schematics with estimated wire loads.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Offset after calibration, follower at 0.45 V | ≤ 150 µV | +0.5 µV | −35.2 µV | −38.8 µV | +2.4 µV | extracted core |
| Offset after calibration, mismatch samples 1 and 2 | ≤ 150 µV | −29.1, −40.0 µV | −30.3, −44.2 µV | −17.8, +18.1 µV | +38.6, −3.8 µV | extracted core |
| Calibration cycles from `cal` rising | ≤ 250 | 100 | 91 | 109 | 100 | extracted core |
| Calibration cycles, mismatch samples 1 and 2 | ≤ 250 | 109, 109 | 118, 100 | 100, 100 | 118, 127 | extracted core |
| Offset before trim, nominal (reported only) | none | +0.5 µV | +160.6 µV | +91.1 µV | −292.6 µV | extracted core |
| Trim reach over pre-trim offset, worst of 30 samples | ≥ 1.2 | 4.09 | 4.05 | 4.12 | 3.87 | extracted core |
| Open-loop DC gain, output at 0.45 V | ≥ 80 dB | 95.8 dB | 98.1 dB | 90.8 dB | 91.7 dB | extracted core |
| Unity-gain frequency | ≥ 30 MHz | 48.2 MHz | 65.4 MHz | 41.2 MHz | 42.1 MHz | extracted core |
| Phase margin as a follower | ≥ 60° | 78.9° | 87.9° | 82.0° | 64.6° | extracted core |
| Settling of a 0.2 V to 0.7 V step to 0.1% | ≤ 100 ns | 51.4 ns | 56.5 ns | 63.6 ns | 44.2 ns | extracted core |
| Supply power outside calibration | ≤ 1.3 mW | 0.821 mW | | | | extracted core |
| Start-up, supply ramp to output within 1 mV | ≤ 10 µs | 0.86 µs | 0.99 µs | 0.97 µs | 0.78 µs | extracted core |
| Comparator decision, 5 mV about 0.45 V, other input 0.02 V to 1.6 V | ≤ 20 ns | 1.90 ns | 2.50 ns | 2.59 ns | 1.70 ns | schematic |
| Frozen code, model against transistors | ≤ 2 codes | 0 | 0 | 0 | 0 | model and extracted core |
| Input-referred trim LSB, mean of both DACs | 26.7 µV to 40 µV at tt | 34.65 µV | 32.52 µV | 32.39 µV | 36.83 µV | model bench, extracted core |
| DNL at the binary carries | ≤ 0.5 LSB at tt | 0.030 LSB | 0.058 LSB | 0.024 LSB | 0.023 LSB | model bench, extracted core |
| Offset drift after a 27 °C trim (stretch) | ≤ 5 µV/°C | 0.95 µV/°C | | | | extracted core |
| Offset drift, mismatch samples 1 and 2 (stretch) | ≤ 5 µV/°C | 1.11, 0.47 µV/°C | | | | extracted core |

A figure left blank is not judged at that corner, because the specification names one corner for it. The model bench's LSB and DNL rows are held at tt alone, and their figures at the other corners are printed by the same bench. The stretch row on the calibrated offset (at most 100 µV) holds at every corner. Of the project's own rows, one is unmet: both fixed mismatch samples are negative before trim at every corner, so no calibration of the sign-off steps to positive codes, and the row that asks for a sample above +300 µV stays open until the sample count of the mismatch rows is raised.

The controller passes its self-checking bench around the model (16,409 cases, 0 failures) and its reset test in Icarus (0 outputs unknown after reset). Through the stock OpenROAD flow on sky130hd it has 57.709 ns of setup slack at the slow corner, 0.159 ns of hold slack at the fast corner with a 5% derate, and no routing, antenna or DRC violation, in 332 cells and 3,413 µm² (434 cells and 3,541 µm² with taps, fill and decaps).

## Calibration sequence

| Event | Clock from reset release | Pins |
|---|---|---|
| reset released, supply up | 0 | `rst_n` rises, `cal` low, code 0 |
| power-up wait ends | 64 | `cal` rises (with `start` high, or at a later rising edge of `start`) |
| settling clock | 64 to 65 | `hold` high |
| each LMS step | 9 clocks | `hold` high in clock 0, low in clocks 1 to 8, `strobe` rises in the middle of clock 8 |
| code frozen | at most 308, which is 244 after `cal` rises (the 27-step limit) | `done` rises, `cal` and `hold` fall |

The comparator's decision is sampled at the rising edge that starts the next step. The step starts at 2^gamma0 LSB (32 LSB with the default 5), halves at each sign reversal but never on the first decision, and the code freezes after four steps of 1 LSB. `range_err` rises with `done` when the code has stayed at full scale for four steps, or when 27 steps pass without a freeze. In the run above, with `rst_n` released at the end of the 1 µs supply ramp and gamma0 = 5, every calibration froze 155 to 191 clocks (31.0 µs to 38.2 µs) after reset release.

![Calibration of mismatch sample 2 at tt](calibration_tt.png)

The plot shows the output about vcm, the trim code and the comparator decisions of mismatch sample 2 at tt, made by `make plot` at commit b2b61f0, whose calibration of that sample gave the same figures as the run above (code −38, 109 cycles, −40.0 µV).

## Typical characteristics

Every curve below is made by `make curves`, which runs the testbenches of `datasheet/coifa_curves.toml` with `signoff sim` and plots them with `scripts/plot_curves.py`. The core (stage 1 and both DACs) is simulated from its merged extracted netlist, and the other blocks from their schematics. The figures come from the run of commit 091ff91. The corners are those of the sign-off: tt (1.8 V, 27 °C), ss_cold (1.7 V, −40 °C), ss_hot (1.7 V, 105 °C) and ff_hot (1.9 V, 105 °C).

### Loop gain and phase

The follower loop is broken by Middlebrook's voltage and current injection between the output and the inverting input, with the input at 0.45 V.

![Loop gain and phase at ff_hot, ss_hot and ss_cold](loop_gain.png)

| Corner | Unity-gain frequency | Phase margin |
|---|---|---|
| ff_hot | 42.1 MHz | 64.6° |
| ss_hot | 41.2 MHz | 82.0° |
| ss_cold | 65.4 MHz | 87.9° |

Run: `signoff sim datasheet/coifa_curves.toml loop --corner ff_hot,ss_hot,ss_cold`, commit 091ff91.

### Step response

The follower input steps from 0.2 V to 0.7 V at 2 µs and back at 3 µs, through 100 Ω with a 1 ns edge. The settling time is measured on the rising step to within 0.1% of the final value.

![Follower step response at tt, ss_hot and ff_hot](step_response.png)

| Corner | Settling to 0.1%, rising step |
|---|---|
| tt | 51.4 ns |
| ss_hot | 63.6 ns |
| ff_hot | 44.2 ns |

Run: `signoff sim datasheet/coifa_curves.toml step --corner tt,ss_hot,ff_hot`, commit 091ff91.

### Supply and common-mode rejection

Both are taken on the follower at 0.45 V. For PSRR the AC source is on vdd. For CMRR the same AC source drives the input and sits in series with the feedback, so that both inputs move together while the differential input stays the loop error. Because the follower's gain is one, the output in each case is the error referred to the input.

![PSRR and CMRR against frequency at tt, ss_cold and ff_hot](rejection.png)

| Corner | PSRR at DC | CMRR at DC |
|---|---|---|
| tt | 66.1 dB | 108.3 dB |
| ss_cold | 61.3 dB | 96.6 dB |
| ff_hot | 65.5 dB | 84.4 dB |

Run: `signoff sim datasheet/coifa_curves.toml rejection --corner tt,ss_cold,ff_hot`, commit 091ff91.

### Input-referred noise

The noise is an estimate from a small-signal `.noise` analysis of the follower outside calibration, referred to the input source. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise that the clocked comparator and the switches add during calibration, and the dither of the frozen code, are not included.

![Input-referred noise density, estimate from .noise](noise.png)

| Corner | Density at 1 kHz (estimate) | Output noise, 0.1 Hz to 100 MHz (estimate) |
|---|---|---|
| tt | 151 nV/√Hz | 208 µV rms |
| ss_hot | 151 nV/√Hz | 252 µV rms |
| ff_hot | 150 nV/√Hz | 272 µV rms |

The density is flicker noise below about 100 kHz and flattens near 25 nV/√Hz above it.

Run: `signoff sim datasheet/coifa_curves.toml noise --corner tt,ss_hot,ff_hot`, commit 091ff91.

### Offset before and after trim

The drift testbench searches for the code that nulls the follower's offset at 27 °C by bisection over the signed code, from the operating point at each code, and ends at the code of least offset. The offset at code 0 is the offset before trim.

![Offset before and after trim over 30 mismatch samples at tt](offset_trim.png)

Over 30 mismatch samples at tt the offset before trim spans −2.13 mV to +1.87 mV, and after trim −15.5 µV to +17.9 µV. The residual is the quantisation of one LSB. Note that this is the static optimum of the code, while the LMS controller freezes within about one LSB of it.

Run: `signoff sim datasheet/coifa_curves.toml drift --corner tt --samples 30`, commit 091ff91.

### Offset drift

With the code of the 27 °C search held, the operating point is taken from −40 °C to 105 °C in steps of 5 °C. The drift is the largest |offset(T) − offset(27 °C)| / |T − 27 °C| over those temperatures.

![Offset after a 27 C trim against temperature, nominal circuit and mismatch samples 1 and 2](drift.png)

| Run | Code | Offset at −40 °C, 27 °C, 105 °C | Drift |
|---|---|---|---|
| nominal | 0 | +44.7 µV, +0.5 µV, −73.3 µV | 0.95 µV/°C |
| sample 1 | −33 | −68.5 µV, +5.6 µV, +28.4 µV | 1.11 µV/°C |
| sample 2 | −39 | +21.7 µV, −5.6 µV, −42.2 µV | 0.47 µV/°C |

Over the 30 samples at tt the drift spans 0.47 µV/°C to 2.17 µV/°C. The nominal circuit drifts by the first stage's own balance error, since its code is 0.

Runs: `signoff sim datasheet/coifa_curves.toml drift --corner tt` (nominal) and `--samples 30`, commit 091ff91.

## Real-number model

`model/coifa_model.sv` holds the amplifier around the unchanged controller. The input-referred offset is the offset at code 0 plus the weight of every trim bit that is on, plus the offset added by the release. In hold the output follows vcm plus that offset, and after `hold` falls it runs as vcm + Vos (1 + A (1 − exp(−2π f_u t / A))), clipped to the rails. The comparator decides the sign of the output less vcm and its own threshold at the rising edge of `strobe`. The `model` testbench of the sign-off takes every parameter from block simulations at the same corner and prints them, and the model's frozen code equals the transistors' at all four corners in the run above. The model's records (`make model-records`) are in `doc/records/`.

## Layout

The core (`coifa_stage1` and both trim DACs) is 168.36 µm by 258.08 µm. The DACs share one common-centroid array of 0.8 µm by 20 µm units with a dummy ring, and the input pair is drawn in ABBA order with dummy fingers, mirrored about the array's centre line.

![Layout of coifa_core](coifa_core_layout.png)
