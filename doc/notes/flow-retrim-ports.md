# Flow constraints without the re-trim ports

The first `make flow` after the controller gained `retrim`, `load`, `period` and `code_in` stopped in the report step at the slow corner: `check_setup` found 15 input ports without an input delay and 2 unconstrained endpoints (the first flops of the `retrim` and `load` synchronisers). The ports had been added to the RTL but not to `flow/coifa_ctrl.sdc`, whose input list named `rst_n`, `start` and `gamma0` by hand.

The constraint file now lists the new ports with the other control inputs, launched on `clk` with a fifth of the period, and the flow was run again. The synchronised inputs are timed as if they were synchronous, which is stricter than they need.
