# Flow bench past its time limit

In the first clean-clone run with the first stage resized for noise (commit 1f74b1d), `signoff/coifa.toml` ended SIGNOFF FAIL because the `flow` bench gave no slack or violation figure: "the command of bench flow had not finished after 10 minutes". The flow starts after the transistor benches and shares the eight cores with the model and `retrim` runs still going, and on this machine it took longer than 10 minutes there (about 9.5 minutes under the load of design work). The flow itself was not at fault, since the controller did not change between that run and the next.

Fix: the bench may take 30 minutes (`minutes = 30` in `signoff/coifa.toml`). The second clean-clone run (commit 95519d4) gave setup slack 57.632 ns, hold slack 0.159 ns and 0 violations.
