# Comparison in the calibration testbench

The sign flags of the calibration testbench were first written as `let pre_pos = offset_pre_uv > 300`. In the ngspice control language `>` and `<` redirect output, so the line wrote the value of `offset_pre_uv` to a file named `300` in the run folder, `pre_pos` took the offset itself, and the `<` line ended in "no such variable". Every figure of the calibration testbench was then lost, because the run stopped at the error.

The flags now use the operators `gt` and `lt`, and a comment beside them says why. Found with `signoff sim signoff/coifa.toml calibration --corner tt --samples 2`.
