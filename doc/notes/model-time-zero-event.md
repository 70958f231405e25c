# Model output missing at time zero

The first cut of the real-number model computed its output in an `always @*` block. The code sweep set the enables at time zero and read the output one step later, and every code read as unknown: Icarus had run the sweep's first assignment before the `always @*` block reached its event control, so the block never woke for it, and the table was still being read in the same time step. The model's `known` flag also came from `$isunknown` of a concatenation of the two enable buses, which Icarus 13 returned as unknown even when both buses were 0.

## Fix

The output block waits on the enables and on a `loaded` flag that the table reader sets when the table is complete, so the first code after the table arrives is always evaluated. `known` is taken from the reduction XOR of each bus compared with `1'bx`. The model's tests (tests/test_channel.py) sweep every code through Icarus and compare a linear table exactly.
