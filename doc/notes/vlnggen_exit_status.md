# vlnggen reports success on a failed build

A wrapper with a syntax error was given to `ngspice vlnggen`. Verilator stopped with an error, no library was written, and ngspice still exited with status 0. A make rule that trusted the status would have gone on with the library of an earlier build, and the calibration bench would then have simulated stale logic without a warning.

The cause is the generator script, which ends in `quit` on every path, so ngspice never sees the failure of the shell command.

The `cosim` target of `rtl/Makefile` therefore deletes the old library and the Verilator work folder before the build, and fails unless the library exists afterwards. The same check fails the build if `-march=native` appears in the compiler command lines of its log.
