# Extracted cell array simulates five times slower

Magic writes one device a finger, so the extracted cell array had 1150 MOS devices against the schematic's 268. A 10 ns transient of the array alone took 152 s against 30 s for the schematic, which would have put every channel, dnl, band and stress run over the CI budget.

## Cause

The kit's MOS model evaluates each extracted finger as its own instance. The fingers of one schematic device share all four nets, so nothing is gained by simulating them apart.

## Fix

`make extract` runs `signoff extract` on the array and then `tools/merge_fingers.py`, which merges fingers that share model, gate, bulk, length and diffusion nets into one device with the summed width, the finger count as ng and the summed areas and perimeters of each diffusion net. The merged netlist keeps every extracted capacitance and has 269 devices, and signoff uses it as the array's `extracted` netlist. The same 10 ns transient took 43 s. Each merged device is one schematic instance of four fingers or fewer, so the mismatch draws stay those of the schematic and of the common-centroid segments.
