# Design notes

One note for each design failure met on the way, with its cause and its fix. The figures in the notes come from working simulations during design, of the netlist of that time; their command lines were not kept, and later changes may have moved them, except where a note names its run. Figures of the design as it stands are in the README's results and in the design review, each with the run that made it.
