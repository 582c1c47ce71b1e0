# A measure named error_flag in the model bench

When the model bench moved onto the shared ngspice runner, its transistor calibration failed at once with an error line in the log. The deck is the calibration testbench adapted by the bench, and that testbench has a measure named `error_flag`. ngspice prints every measure's name with its value, and the runner voids a log that has "error" on any line, so the log of a good run was rejected.

The adapted deck renames the measure to `range_flag`. The runner's rule stays as strict as it was.
