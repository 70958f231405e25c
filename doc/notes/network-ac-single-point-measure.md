# Measures on a one-point AC sweep

The network AC deck runs one frequency a run, because the winding resistances follow fc. A `meas ac NAME find VECTOR at=F` on such a sweep fails with "out of interval", even when F is the swept frequency.

## Cause

The `find ... at=` form interpolates between two sweep points, and a one-point sweep has no interval.

## Fix

Measure with `max VECTOR`, which reads the single point and still fails when the vector is missing. The deck prints the value with its frequency (`name = value at= F`), and signoff reads the name and the value.
