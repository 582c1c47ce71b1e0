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

The guaranteed characteristics are the rows of the sign-off, each with its limit and its worst figure over the corners, and their table is filled from the sign-off run of the release.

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
