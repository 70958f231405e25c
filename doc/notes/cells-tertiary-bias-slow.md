# Tertiary switch nodes slow to reach VDDH

After the switch opened, the Ct nodes a and b took about 100 ns to reach VDDH at ss_cold.

## Cause

The outb buffer had a 4u pull-up. It charges the two Ct halves and the switch junctions (about 9 pF in all) through the two 1 kohm resistors, and it was current-limited at about 0.2 mA.

## Fix

The outb buffer is 16u/8u, so the nodes follow the 1 kohm and 4.5 pF time constant. They now settle within about 40 ns in both directions at ss_cold, and the level shifter draws under 1 nA from either supply at rest.
