# Phase margin at ff_hot

With the pair at W = 216 µm, L = 2 µm (432 µm² a device), loads at W = 64 µm, L = 1 µm, Cc of 1.2 pF and Rz of about 1.7 kΩ, the follower loop gave 62° at tt and 59° to 61° at ff_hot. The loop phase already lost 10° at 10 MHz.

The cause is the common-source node of the pair. Its wells are tied to it, so it carries most of the gate and well capacitance of both devices. Above the pole of that node the inverting device alone carries the signal, and all of it then passes through the PMOS mirror, so the mirror pole stops being a doublet and acts as a full pole near 40 MHz.

Attempts, in order, with the ff_hot margin reached:

| Change | ff_hot margin |
|---|---|
| 1 pF bypass across each load degeneration resistor | 59° (tt 62° to 69°) |
| Rz from 1.7 kΩ to 2.3 kΩ | 61° |
| loads at L = 0.5 µm | 62° |
| pair at L = 1 µm, W = 216 µm | 71° |
| pair at L = 1 µm, W = 300 µm, loads at L = 1 µm, W = 32 µm, Cc 1.35 pF | 69° |

The last line is the design. The pair is 300 µm² a device rather than 432 µm², which raises the pre-trim offset sigma to about 1.3 mV, still within the 1.35 mV budget, and the bypass capacitors stay because they keep the degeneration out of the mirror pole. An Rz of 3.6 kΩ was tried and rejected: at ss_cold the gain above the zero flattens near 0 dB and the crossover jumps to 140 MHz with 33° of margin.
