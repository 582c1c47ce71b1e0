# First-stage gain

The first stage balances only where v1, the gate of the output driver, equals the mirror node. The mirror node sits a load's source-gate voltage and the degeneration drop below the supply, so it moves one to one with the supply and rises with temperature, while v1 is the driver's gate-source voltage and moves little. Once the code is frozen, the difference reaches the input divided by the first-stage gain A1. With the PMOS cascodes at L = 0.75 µm, A1 was 62.2 dB at tt and 59.4 dB to 60.0 dB at ff_hot and ss_hot, below the architecture's 66 dB and 62 dB. With the tt code frozen, the follower offset read +84 µV and −74 µV at 1.7 V and 1.9 V, and +68 µV and −115 µV at −40 °C and 105 °C.

Both sides of the output were weak. The lvt cascodes had a gm/gds of 33, and their loads sat 0.08 V past saturation. On the NMOS side the sinks, whose length must match the bench-current diode at 4 µm, sat 0.076 V past saturation and set most of the folded-node conductance. Each side gave 6 MΩ to 7.5 MΩ at tt.

The fix is in three parts, each measured on its own.

| Change | A1 at tt | Offset at 1.7 V, 1.9 V | Offset at −40 °C, 105 °C | Margin at ff_hot |
|---|---|---|---|---|
| none | 62.2 dB | +84 µV, −74 µV | +68 µV, −115 µV | 68.8° |
| PMOS cascodes and their bias replica at L = 1 µm | 63.3 dB | +77 µV, −64 µV | +61 µV, −102 µV | 67.7° |
| replica gap resistor one unit longer, giving the loads their drain voltage back | 65.0 dB | +62 µV, −54 µV | +50 µV, −89 µV | 68.2° |
| NMOS cascodes at W = 80 µm, which lifts the folded nodes by 31 mV | 66.3 dB | +55 µV, −45 µV | +44 µV, −73 µV | 66.2° |

The last line is the design. A1 is now 66.3 dB at tt, 67.3 dB at ss_cold, 62.4 dB at ss_hot and 63.3 dB at ff_hot. A longer cascode (L = 1.5 µm or 2 µm) tripled its gm/gds but gave at most 3 dB more, because the NMOS side then limits, and it cost 5° to 9° of margin at ff_hot through the poles of the cascode sources in the mirror path. Longer NMOS cascodes cost even more margin through the folded nodes.

The lifted folded nodes reach 0.30 V at ff_hot. With the input at 0.2 V the pair then keeps 0.05 V beyond saturation, and A1 at that input falls to 57.6 dB, which is still above the 57.2 dB of the old design there. Because the calibration at 0.45 V now takes out a smaller systematic offset, the follower at 0.2 V moves by about −190 µV from its calibrated value at ff_hot, against −90 µV before. At tt, ss_cold and ss_hot the move is below 20 µV, as before.

Runs: `signoff sim crossings/coifa_crossings.toml stage1 --corner tt --at code=0 --at vdd=1.7,1.8,1.9` and `--at temp=-40,27,105`, `stage1 --corner tt,ss_cold,ss_hot,ff_hot` and `--at input=0.2,0.45,0.7`, and `signoff sim signoff/coifa.toml loop --corner tt,ss_cold,ss_hot,ff_hot`, at each step. The calibration at tt froze code 0 at every step.

## Measuring A1

The first version of the stage-1 bench drove the follower's input with the AC source and divided v1 by the difference of the two gates. That difference is only the loop error, while both gates carry the full signal as a common mode, so the common-mode gain into v1 was counted as differential gain. It read 64.5 dB at tt and 68.9 dB at ff_hot for a stage whose output conductances give 62.2 dB and 59.4 dB. The AC source now sits in series with the feedback resistor, so that the gates carry almost no common mode, and the bench agrees with the device conductances within 0.3 dB and with the loop bench's gain less A2.
