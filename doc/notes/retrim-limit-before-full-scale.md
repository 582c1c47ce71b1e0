# Re-trim past full scale ended at the step limit

The first run of the controller bench with the re-trim changes extended to 40 LSB gave 8 failures. Re-trims from code +216 with the null moved by +39.25 LSB to +40 LSB (and the mirror cases from −216) ended at code +254 with `range_err` after 247 clocks, while the bench expected the code at full scale.

The controller was right. Those nulls lie past full scale but more than 38 LSB away, so the 27-step limit ends the re-trim one code short of full scale, with `range_err` as the rule asks. The bench had carried over the sweep's rule for a null past full scale, which holds within 16 LSB because full scale is reached there in time. Past 16 LSB the bench now accepts any ending with `range_err` for such a null, and still requires `done` within the step limit.
