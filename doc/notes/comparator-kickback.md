# Comparator kickback

The first comparator was a bare StrongARM with a large input pair (four 12/1 µm lvt units a side) and an 8 µm tail. Each rising strobe edge kicked both inputs up by about 85 mV through a 1 kΩ and 2 pF source at tt. With the same source on inp and a stiff source on inn, it decided inp = 0.435 V, inn = 0.45 V as high, so the kick amounted to more than 15 mV of offset. In calibration the comparator sees the amplifier output on one input and vcm on the other, whose source impedances differ, and that offset would reach the amplifier's input through the release gain (about 50 µV for 15 mV).

The charge comes from the pair's channel and gate-drain capacitance as the tail node rises by several hundred millivolts at the start of each evaluation. A smaller tail cut the kick only at the cost of the decision time, and a smaller pair would miss the offset target.

A static preamplifier now sits in front of the latch: the large lvt pair over a mirrored 11 µA tail, with 70 kΩ `res_high_po` loads (gain of about 5). The latch pair is small and driven from the preamplifier outputs, which have equal impedance, so its kick is mostly common mode there. Some of it still reached the inputs through the preamplifier's gate-drain capacitance and gave 4 mV of offset at ff_hot with one input stiff. A 5 µm by 5 µm MIM capacitor on each preamplifier output and a weaker latch tail (1/0.3 µm) bring that below the 0.5 mV resolution of the ramp test at tt and ff_hot. The preamplifier draws about 16 µA from the supply at all times, including outside calibration.
