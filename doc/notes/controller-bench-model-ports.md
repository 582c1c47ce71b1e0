# Controller bench and the model's noise ports

The model gained three inputs for the amplifier's noise (`noise_v`, `noise_points` and `noise_step_s`). The controller's self-checking bench connects the model by `.*`, so Verilator stopped at the bench's build with "Can't find definition of variable: 'noise_v'", and the `rtl` bench of the sign-off could not run. The model's own runner and its unit tests passed, because they never build the controller's bench.

Fix: the bench declares the three inputs with no noise (`noise_points` at 0, the samples at 0.0), since it checks the controller's rule. `make -C rtl bench` then gave 16,431 cases and 0 failures.
