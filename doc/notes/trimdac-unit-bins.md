# Trim DAC units and model bins

The first DAC drew each bit as one long device of width 2^k µm with 2^k fingers. The operating point failed at bit 2 with "Vsat at current temperature is not positive", because ngspice bins `pfet_01v8` on the total width and the bin from 3 µm to 5 µm at lengths of 8 µm to 20 µm gives a negative saturation velocity. The bins next to it also disagree with each other, so a 2 µm device and an 8 µm device at 20 µm length carried 0.68 nA and 2.97 nA instead of a ratio of four.

Every bit now uses the 1 µm unit, repeated with `m = 2^k` and `mult = 2^k`. All bits then sit in one bin, and `mult` scales the mismatch draw of the shared instance to that of 2^k independent units, so the bit current has the right spread. The reference diode in `coifa_bias` is the same unit with `m = mult = 64`.
