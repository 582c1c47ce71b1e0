# Re-trim reach of 12 LSB

The controller's bench re-trims from every code with the null moved by up to 16 LSB either way in quarter steps. Every change of up to 11.75 LSB freezes within 1 LSB of the new null in at most 94 clocks, but from 12 LSB on almost every case needs more than 100 clocks (16,387 of 65,919 cases), and the row `retrim_sweep` fails.

This follows from the step rule. From the `retrim` edge the synchroniser and the settling clock take 4 clocks, and each step takes 9, so 100 clocks hold 10 steps. A re-trim starts at 2 LSB and halves only at a sign reversal, and it freezes after four steps of 1 LSB, so at most six steps of 2 LSB fit, which is 12 LSB. Dropping the settling clock would not add an eleventh step.

Two other step rules were tried on copies of the controller with the same bench (`make retrim-attempts`, whose patches and sweeps are in the model records), and neither was kept.

| Re-trim step | Misses of the sweep | Longest re-trim, no change | Longest re-trim, 6 LSB |
|---|---|---|---|
| starts at 2 LSB, halves at a reversal (as built) | 16,387, every one at 12 LSB or more | 49 clocks | 76 clocks |
| starts at 4 LSB, halves at a reversal | 495, every one at exactly 16 LSB (103 clocks) | 67 clocks | 76 clocks |
| starts at 2 LSB and doubles up to 8 LSB until the first reversal | 16,387, from 6.25 LSB on | 49 clocks | 94 clocks |

A starting step of 4 LSB comes closest, but it keeps the amplifier off line longer for the small drift that a re-trim is for, and it is not the re-trim that the architecture specifies, which starts at 2 LSB. The drift that the re-trim is sized for, at most 6 LSB, takes at most 76 clocks as built. The row stays open in `signoff/pending` with these figures.

The third release replaced the rule (architecture, section Third release, and Design review, R5.3). A re-trim now starts at 8 LSB, halves after every decision down to 1 LSB, and freezes after four consecutive steps of 1 LSB whose decisions hold at least one reversal. The same sweep then has no miss, so the row `retrim_sweep` is met, and every change within 16 LSB freezes within 1 LSB in at most 67 clocks, which is also the time of a re-trim whose null has not moved. Without the reversal condition every re-trim would freeze after its seventh step, so a null moved by 20 LSB or more would be frozen 18 LSB from the starting code, 2 LSB or more short of it. The planted fault `retrim_freezes_without_reversal` removes the condition, and the controller bench fails 83,212 of its cases with it.
