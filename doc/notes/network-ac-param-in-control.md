# Netlist parameters in .control

The network AC deck first computed the available source power with `let pavail = 1/(8*3.141592654*ron)`, and every output power measure failed because the vector `ron` did not exist.

## Cause

A `.param` is known to the netlist only. The .control section sees vectors, not parameters.

## Fix

Pass the value with `.csparam rsource = {3.141592654*ron}`, which creates a vector of that name before the control section runs.
