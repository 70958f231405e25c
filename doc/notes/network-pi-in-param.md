# pi in parameter expressions

A winding resistance written as `{2*pi*fc*lp/q}` stops ngspice with "Undefined parameter [pi]".

## Cause

ngspice defines `pi` as a vector in the control language, but not as a parameter in netlist expressions unless a compatibility mode adds it.

## Fix

Write the constant as a number (`{6.283185307*fc*lp/q}`).
