# Extraction of a cell whose signed-off netlist is its own

`signoff extract` refused to run while the configuration named `extracted = "build/extracted/coifa_core_merged.spice"`, because that file did not exist yet: it is made from the netlist that the extraction writes. The path is now the variable `core_netlist` of both configurations, and `make extract` runs `signoff extract ... -D core_netlist=`, which leaves Magic's own netlist in force for that step, before `layout/merge_parallel.py` writes the merged file.
