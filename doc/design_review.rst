Design review findings
======================

The plan was reviewed before design work by reading and arithmetic, and a
second set of cases was raised later against the plan and the
specification. The table keeps every finding with its failing case, its
severity, the fix taken and the test or run that covers it. Runs named
here are ``signoff sim signoff/brovane.toml BENCH --corner CORNER`` on the
schematic unless another source is given, and the figures they printed are
in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot and 2.2 GHz a 60 to 80-ohm drain load with about
       5 ohms of switch resistance a half gives 15.4 to 16.4 dBm, under
       the 16 dBm row once band-edge loss is counted.
     - high
     - The load line was moved to a lower differential drain load. The
       second review (S1) moved it again, to about 34 ohms with weaker
       cells, to keep the last code step.
     - ``output_power`` row at every corner, ``channel`` bench.
       Status: RESULT_R1
   * - R2
     - 2.2 GHz sat on the crossover of the two tertiary states, so every
       2.2 GHz row was judged at a band edge.
     - medium
     - The states overlap (1.7 to 2.3 and 2.1 to 2.7 GHz), and 2.2 GHz is
       an AC design point and a band bench point.
     - ``benches/network_ac.sp``, ``band`` bench.
   * - R3
     - At ff, -40 C and 2.2 V the disabled cascode's source sits at vcas
       less a body-raised threshold, so the cascode Vds at a 4.4 V drain
       peak nears 3.63 V.
     - high
     - vcas from a divider, the drain peak held low by the weaker cells.
       The same node at ff_hot turned out to be the binding one for the
       lv switch (1.43 V at 0.84 x VDDH), so vcas is now 0.745 x VDDH.
     - ``overstress_hv`` and ``overstress_lv`` rows at ff_hot, -40 and
       85 C, ``stress`` bench with code 128. Status: RESULT_R3
   * - R4
     - At ff with VDDL 1.32 V the cell driver's output overshoots its
       rail at every falling edge, so the lv switch Vgs exceeds 1.32 V.
     - high
     - The output inverter of each cell driver runs from its own rppd
       and cap_cmim rail with a bleeder. The overshoot measured 45 to
       60 mV, so the rail sits 64 to 80 mV below VDDL disabled and 93 to
       119 mV switching. The level shifter uses hv devices only.
     - ``overstress_lv`` row, ``stress`` bench including the code step
       from 0 to 255. Status: RESULT_R4
   * - R5
     - With 2.8 V across the open tertiary switch its Vgd reaches 3.60 V.
     - medium
     - The AC design keeps the open-state peak across the switch at
       0.95 V for 1.4 V a drain.
     - ``overstress_hv`` row, ``stress`` bench in both states.
   * - R6
     - At sf, -40 C, VDDH 2.2 V and VDDL 1.08 V the level shifter may not
       flip.
     - medium
     - sf_cold corner. Latch pull-downs of 16 um (8 um still flipped,
       4 um did not).
     - ``startup`` row at every corner with VDDH 1.8 and 2.2 V and VDDL
       1.08 and 1.32 V.
   * - R7
     - Code 255 built as A(240) plus the LSB weights measured at codes 1
       to 8 reads 0.5 to 1.1 dB high.
     - high
     - The model scales the LSB contributions by the local segment step.
     - ``model_agreement`` row. Status: the model is not built yet and
       the row is pending.
   * - R8
     - One MSB step moves vcas by 2.5 mV with a 145 ns recovery.
     - medium
     - 100 pF of cap_cmim with a 40-ohm divider (4.1 ns). The dnl bench
       prints the vcas change between paired readings.
     - ``dnl`` row, figure ``vcas_pair_mv``.
   * - R9
     - DNL from magnitudes folds the code-zero residual into segment 1.
     - low
     - DNL from phasor differences.
     - ``tests/test_measure.py``.
   * - R10
     - The CPU budget assumed the schematic device count.
     - high
     - Every bench prints its own CPU seconds (``cpu_s``). The whole CI
       time is printed by ``.ci/run``.
     - CI log. Status: RESULT_R10
   * - R11
     - One 16-finger instance per MSB cell takes one L and W draw, so the
       DNL budget was optimistic.
     - medium
     - Each MSB cell is four instances of four fingers, and no netlist
       uses ``m`` on a matched device.
     - ``dnl`` row with two mismatch samples.
   * - R12
     - The code 0 to 255 gate-charge step needs 50 pF or more on vcas.
     - low
     - Covered by R8 (100 pF).
     - ``stress`` bench code step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With A = VDDH / (1 + pi Ron / Rdiff) and the plan's strong cells,
       the step from code 240 to 255 is about 0.19 of the mean step at
       ss_hot and 0.15 at the fast corner, under the 0.25 of the
       function rows.
     - high
     - Held. The unit finger was cut to 1.5 um lv and 3.5 um hv (about
       4.5 ohms a half at tt) and the drain load lowered to about
       34 ohms, so pi Ron / Rdiff is about 0.4 at tt.
     - ``function_typical`` and ``function`` rows, ``channel`` bench
       figure ``step_ratio_min``. Status: RESULT_S1
   * - S2
     - The plan's DNL takes the magnitude of the carry step, so a carry
       that goes backwards by 0.5 to 1.5 LSB reads as a healthy step.
     - high
     - Held. ``benches/measure.py`` projects the carry onto its segment's
       direction and keeps the sign.
     - ``tests/test_measure.py`` (reversed carry gives -2 LSB, a pure
       phase step is caught).
   * - S3
     - The cascode gate charge of the plan's cells sags vcas about 3.7 mV
       on 100 pF, and the dnl dwell is too short for the recovery.
     - medium
     - Held for the plan's cells. With the smaller cells the one-MSB step
       measured 0.5 to 1.5 mV on the cell bench (1.47 mV at ff_hot, over
       the 1 mV aim). The dnl bench dwells 14 carrier cycles a code and
       prints ``vcas_pair_mv``.
     - ``dnl`` bench. Status: RESULT_S3
