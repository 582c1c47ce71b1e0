# Fault patch out of date with its file

The first clean-clone run of `make test` after the lvt trim reference copy ended SIGNOFF FAIL in the faults check, with `trim_reference_half_units: patch exited with 1: 1 out of 1 hunk FAILED`. The patch had been written against the bias file before the copy `xmirt` changed, and `xmirt` and its comment lie in the context of the hunk that changes `xunit`, so the hunk no longer matched. Every other row of that run was as in the next one.

The patch was written again against the current `spice/coifa_bias.spice` (commit ec21e48), and the next clean-clone run caught the fault with an LSB of 69.1 µV at tt. A change to a file that a planted fault patches must be followed by `patch -p1 --dry-run` of every patch in `tests/faults/`.
