# Trim reference spread

The first DAC reference copied the tail bias through a 1 µm by 1.5 µm PMOS and a pair of 1 µm by 4 µm NMOS mirrors. Over 30 samples at tt the trim reach spread from 5.96 mV to 7.84 mV, because those small devices set the full scale of both DACs.

The reference is now one long NMOS (2 µm by 8.5 µm) on the bench-current diode, which feeds the 64-unit PMOS diode directly. The reach over the same 30 samples spreads by a sigma of 0.19 mV, and its nominal value is 8.8 mV at tt and 7.3 mV at ss_cold.
