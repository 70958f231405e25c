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
     - The drain load is 39.6 ohms at 2.2 GHz (``network_ac`` at tt). The unit finger (4.2 um lv,
       9.8 um hv) was set by a width sweep at tt within the 420 mW supply
       row, because the cells turned out to be limited by the cascode's
       current rather than by their on-resistance.
     - ``output_power`` row, ``channel`` bench. Still open: 14.18 dBm at
       ss_hot and 15.11 dBm at ss_cold with the array extracted and vcas at
       0.72 x VDDH, met at tt (20.07 dBm), ff_hot and sf_cold.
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
       lv switch (1.43 V at 0.84 x VDDH), so vcas went to 0.745 x VDDH,
       and with the drawn array's wiring to 0.72 x VDDH.
     - ``overstress_hv`` and ``overstress_lv`` rows, ``stress --corner
       ff_hot --at temp=-40,85``. The lv row is met (1.269 V, extracted).
       The hv row is still open at 3.80 V (cascode Vds at -40 C). In the
       first cut, at
       1.7 GHz in the high-band state the drain bottoms at 0 V for a long
       part of the cycle and then peaks at 5 V with a third-harmonic
       shoulder, while the switch drain sits near 0.9 V (C2).
   * - R4
     - At ff with VDDL 1.32 V the cell driver's output overshoots its
       rail at every falling edge, so the lv switch Vgs exceeds 1.32 V.
     - high
     - The output inverter of each cell driver runs from its own rppd
       and cap_cmim rail with a bleeder. The overshoot measured 45 to
       60 mV, so the rail sits 64 to 80 mV below VDDL disabled and 93 to
       119 mV switching. The level shifter uses hv devices only.
     - ``overstress_lv`` row, ``stress`` bench including the code step
       from 0 to 255. Closed: 1.269 V at ff_hot and -40 C, extracted.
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
     - ``model_agreement`` row, ``channel`` bench, which builds the
       model's table from its own run at every corner. Met at every
       corner, 0.047 dB at worst (tt), in the clean-clone CI run of
       commit 0de0925 with the array extracted.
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
     - CI log. Measured on the schematic: 2000 CPU seconds for channel at
       tt, 2160 for each dnl sample, 2060 for band and stress. The whole
       ``make test`` run took 3198 s of wall time on 8 cores. Still open
       for a 2-core machine, where it would take about three hours.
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
     - Did not hold as simulated. With the plan's finger (5.5 um lv,
       12.85 um hv) short runs of codes 240 and 255 gave a last step of
       0.56 of the mean at tt and 0.38 at ff_hot, because the cascode
       limits the cell current and the cells are not resistive switches.
       The cells were still made smaller than the plan's (4.2 um and
       9.8 um), for the supply power row.
     - ``function_typical`` and ``function`` rows, ``channel`` bench.
       Met: 0.551 at tt, 0.316 at ff_hot, 0.750 at sf_cold and 0.915 at
       both slow corners, extracted.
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
     - The divider's Thevenin resistance is 43 ohms on 100 pF (4 ns). The
       dnl bench dwells 10 carrier cycles on code 16m-1 and 8 on the
       carry, and prints ``vcas_pair_mv``, the vcas change between the
       paired readings.
     - ``dnl`` bench at ss_cold, extracted: vcas_pair_mv 0.11 mV with
       both seeds and dnl_max_lsb 0.397 and 0.393, so the row is met.

Review of the first cut
-----------------------

The first transistor-level cut was reviewed from its netlists, its CI run
and its waveforms. The figures in the last column come from the clean-clone CI run of
commit 0fa7e02, with the cell array and the tertiary switch extracted,
unless another source is given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cells act as current sources, so output and efficiency follow
       the corner: 14.86 dBm and 20.1% at ss_hot, 21.64 dBm at ff_hot.
     - high
     - Not closed. ``doc/load_line.md`` holds the finger's load line at
       six corners and the sizing runs. A 17.6 um cascode with smaller
       drivers and a retuned network met the slow corner (17.96 dBm,
       29.8% extracted) but gave up the function, overstress_lv and dnl
       rows, so the first-cut cells stay.
     - ``output_power`` and ``drain_efficiency`` rows, open: 14.18 dBm
       and 20.2% at ss_hot.
   * - C2
     - The drain peak overstresses the cascode, in band as well, because
       the third harmonic meets nearly the fundamental's drain impedance.
     - high
     - Not closed. A network retune holds the third harmonic at 0.2 of the
       fundamental at 2.2 GHz with 4.56 pF of Cd a drain
       (``doc/notes/network-third-harmonic.md``), and vcas is 0.72 x VDDH.
       The cascode Vds fell from 4.80 to 3.80 V at -40 C
       (``doc/notes/overstress-hv-drain-peak.md``).
     - ``overstress_hv`` row, open: 3.80 V at ff_hot and -40 C, met at 85 C
       (3.46 V). ``network_ac`` prints the third-harmonic impedance in both
       states at each band point.
   * - C3
     - The tertiary barely moves the band.
     - medium
     - Not closed. Two retunes of the network were searched for a
       crossover of the two states between 2.1 and 2.3 GHz; the best
       crossed at 2.7 GHz (``doc/notes/network-band-targets-conflict.md``).
       With the adopted retune the two states differ by 0.25 dB or less
       at every band point, and the band row reads 1.71 dB.
     - ``band_flatness`` row and ``band`` bench, which prints both states
       at every point.
   * - C4
     - CI would not land on a 2-core machine (about 340 CPU-minutes).
     - high
     - Dwells cut by count of carrier cycles against long-dwell runs, the
       start-up transient shortened to 600 ns, and the extracted array's
       fingers merged back into devices, which runs five times faster.
     - The CI log's CPU time and the README's CPU table.
   * - C5
     - VDDL power is mostly fixed overhead (27 mW of bleeders).
     - low
     - Tried and left: switching each bleeder off while its cell is
       enabled saved 24 mW at tt but let the lv gate reach 1.333 V at a
       burst start (``doc/notes/typical-supply-power.md``). The channel
       bench prints VDDH and VDDL power apart.
     - ``supply_power`` row, met: 360 mW at tt (VDDL 89 mW).
   * - C6
     - Code-zero figure has no coupling path.
     - low
     - No change to the bench. Supply, ground and substrate coupling are
       not modelled, which the datasheet must state.
     - ``code_zero`` row, met: -101.5 dBc at worst.
   * - C7
     - The upstream logic rings beyond its rails.
     - low
     - No change. The stress bench prints it.
     - ``logic_lv_max_v``: 1.452 V at ff_hot and -40 C.
   * - C8
     - Wider cells reach the slow corner but break typical power and the
       fast drain peak.
     - high
     - Confirmed with the drawn array: every set that met the slow corner
       broke a met row (``doc/load_line.md``).
     - ``doc/load_line.md``, runs A to M.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A resistive switch needs its drain bottom below the cascode knee.
     - high
     - Held. The ``load_line`` bench prints the knee at every corner
       (0.63 V and 0.30 mA a finger at ss_hot), and the ss_hot drain
       bottoms near 0.8 V, above it.
     - ``load_line`` bench, ``doc/load_line.md``.
   * - D2
     - The ss_hot targets did not follow from the budget rows.
     - high
     - Held. No size met 16.5 dBm and 27% together with the rows already
       met.
     - ``output_power`` and ``drain_efficiency`` rows, open.
   * - D3
     - A 50% gate duty into a sinusoidal drain caps drain efficiency.
     - high
     - Tried: a 40% clock duty raised tt efficiency by 3 points and cost
       1.6 dB and 1.9 points at ss_hot (``doc/load_line.md``, run E).
     - ``drain_efficiency`` row, open.
   * - D4
     - Separate Rdiff and passive-efficiency budgets admit more than 1 dB
       of ripple.
     - medium
     - ``network_ac`` prints the delivered power for a Thevenin and a
       current drive at each band point. The first-cut network stays.
     - ``band_flatness`` row.
   * - D5
     - The CPU budget had no mechanism.
     - medium
     - Dwells are counts of carrier cycles, checked against long-dwell
       runs of the same benches (README).
     - CI log, README CPU table.

A later finding came from the drawn array itself. The 38 gate tracks ran
side by side, 55 fF of each gate line coupled to its neighbours, and every
carry read about -0.65 LSB (0.77 and 1.05 LSB on the two seeds). A vss
shield now runs between every two tracks
(``doc/notes/gate-track-coupling-dnl.md``), and the dnl row reads 0.397 and
0.393 LSB. The array's drain-to-source wiring also lifts an idle switch
drain at a burst start, which moved vcas to 0.72 x VDDH
(``doc/notes/lv-overstress-burst-start.md``).

Review of the built specification
---------------------------------

The built specification was reviewed from a clean-clone CI run, its
netlists and notes, with a one-finger trial of a replica bias and an AC
study of the output network. The findings below are those of the cells.
The network findings (E3, E-R3, E-R5) are taken up with the band work and
are not closed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With vcas a fixed fraction of VDDH, the supply and process corners
       add in the cascode's overdrive: the knee current of one finger
       spread 2.75 from ss_hot to ff_hot, and ss_hot gave 14.18 dBm and
       20.2%.
     - high
     - The divider's lower leg is a diode-connected replica of the cascode
       (``doc/notes/replica-cascode-bias.md``). The spread is 2.11, and
       the slow corners meet 16 dBm and 25%.
     - ``output_power`` and ``drain_efficiency`` rows at every corner,
       ``function`` at ff_hot, ``load_line`` bench.
   * - E2
     - The overstress_lv row had been narrowed to the unit cells and the
       tertiary switch. The tapers and NAND2 gates reached 1.452 V at ff,
       -40 C.
     - high
     - The row covers every sg13_lv device again, and the stress bench
       measures each one between its own terminals. The NAND2 gates and
       the tapers run on local rails.
     - ``overstress_lv`` row, ``stress`` bench at ff_hot, -40 and 85 C.
   * - E4
     - The level shifter's output buffer had been removed so that a
       planted fault would be caught.
     - medium
     - Buffer restored. The start-up figure holds the latch nodes at their
       rails, so the swapped-gates fault still fails it
       (``doc/notes/cells-level-shifter-hidden-fault.md``).
     - ``startup`` row, ``level_shifter_gates_swapped`` fault.
   * - E5
     - The results table judged signoff's figures again.
     - medium
     - ``tools/results_table.py`` takes each row's status from signoff's
       report and its source from signoff's notes.
     - README and datasheet tables, ``tests/test_results_table.py``.
   * - E6
     - Every carry read about -0.25 LSB, and the yield run passed 38 of
       40 seeds.
     - medium
     - The LSB cells' gate-load dummies lacked the Miller charge of a real
       switch, so the LSB drivers switched faster. The dummies are 1.35
       times the missing fingers (``doc/notes/dnl-yield-carry-offset.md``).
     - ``dnl`` row, ``lsb_weights`` row, ``make yield``.
   * - E7
     - Records no longer matched the design (drain load, third-harmonic
       ratio, band slope).
     - low
     - Corrected from the ``network_ac`` run at tt.
     - The notes named in the fix.
   * - E8
     - ``make`` was silent for 14 minutes, and the README's opening did
       not say which rows miss.
     - low
     - Each long target says what it runs and how long it takes, and the
       README opens with the rows met and open.
     - ``make``, README.
   * - E9
     - A trial of the replica bias stopped at ff_hot with "timestep too
       small" at 4.09 ns on t_p.
     - medium
     - Not reproduced: four runs of the channel at ff_hot (array extracted
       and schematic, two top resistor lengths) ran to the end. No shunt
       was added.
     - ``channel`` bench at ff_hot.
   * - E-R1
     - The hv and lv cascode budgets leave a narrow window for the
       cascode's gate less its threshold.
     - high
     - A diode-connected keeper from each switch drain to VSS holds a
       disabled switch drain near 0.9 V (``doc/notes/lv-keeper.md``).
     - ``overstress_lv`` and ``overstress_hv`` rows.
   * - E-R2
     - The NAND2 gates and tapers swing on VDDL, which is 1.32 V at ff.
     - high
     - Local rails for each cell driver's NAND2 and each clock taper.
     - ``overstress_lv`` row.
   * - E-R4
     - vcas sagged about 30 mV at the step from code 0 to 255.
     - medium
     - A cap_cmim from each enable to vcas cancels most of the charge
       (``doc/notes/vcas-charge-cancellation.md``).
     - ``channel`` bench, vcas_step_mv.

Review of the corner-tracking cells
-----------------------------------

The cells with the replica bias, keepers, local-rail drivers and charge
cancellation were reviewed from a clean-clone CI run, their netlists and
three timings of the channel deck. The switched third-harmonic trap, the
band table, the encoder's band sequence and the CPU budget answer these
findings. The last column names the bench or run that covers each one, and
its figures are those of the CI run under Results in the README unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E3
     - Closing Ct alone moved the drains' susceptance by under 1 mS
       against the tank's 32 to 52 mS, so the tertiary could not move the
       band (1.37 dB at tt).
     - high
     - A differential series Ln-Cn trap across the drains, its Cn switched
       by an sg13_hv switch (``cells/trap_switch.sch``) that band_sel
       drives with the tertiary switch, and new transformer values
       (``doc/notes/network-trap.md``). The tertiary stays active.
     - ``band_flatness`` row; ``network_ac``.
   * - E-R3
     - A band change at full code half-switches both switches.
     - medium
     - The encoder registers band_sel and holds every enable low for 4
       code periods (16 ns) around a change, with band_sel moving one
       period after the enables fall.
     - ``encoder`` bench; the band-change run of the ``stress`` bench.
   * - E-R5
     - The band run used 1141 of its 1200 CPU-s before the trap.
     - medium
     - The band row is judged in the band table's state at the six
       points, with both states only at 2.3 and 2.5 GHz (8 runs instead
       of 14), at reltol 1e-3 after a run at both tolerances.
     - ``band`` bench; ``doc/notes/solver-tolerance.md``.
   * - G1
     - 16 dBm over the band was shown at tt only.
     - medium
     - ``make band-slow`` runs the band bench at ss_hot and ss_cold; the
       datasheet gives both, and the README says where each figure is
       shown.
     - ``make band-slow``; datasheet band table.
   * - G2
     - The bias's MIM plates exceeded the kit's 75 x 75 um device, and
       the macro holds about 2.6 times the kit's recommended MIM for a
       chip.
     - medium
     - The vcas decoupling is twelve plates of 74.5 um. The macro's MIM
       area is stated in the datasheet. Moving the rail decoupling to MOS
       capacitors waits for the drawing of the drivers, tapers and bias,
       and is not done.
     - Datasheet; open.
   * - G3
     - A carrier stopped high with a nonzero code holds one half on at DC.
     - medium
     - The ``stopped`` bench holds clk_p high and clk_n low at full code
       and prints the VDDH current and every device's peak; the
       datasheet states that the code must be 0 whenever the carrier
       stops.
     - ``stopped_carrier_hv`` and ``stopped_carrier_lv`` rows.
   * - G4
     - The flow timed the enables with a 0.1 pF load.
     - low
     - The SDC sets each load from the netlist (0.198 pF on en_t, the
       binary fractions on en_b, 0.137 pF on band_sel).
     - ``encoder_setup_slack`` and ``encoder_hold_slack`` rows.
   * - G5
     - The stress bench left the bias replica out.
     - low
     - The stress decks measure the replica, the trap switch and its level
       shifter.
     - ``overstress_hv`` row.
   * - G6
     - The startup text named only the tertiary switch gate.
     - low
     - Locked text copied; the bench requires both switch gates and all
       four latch nodes at their rails.
     - ``startup`` row.
   * - G7
     - CI took 215 CPU minutes, over its budget.
     - medium
     - KLU in every transient deck, reltol 1e-3 for the channel, dnl and
       band benches after runs at both tolerances (the stress bench keeps
       1e-4, its hv peak moved 5.4 mV), and CI prints its CPU time as
       multiples of a 12-ns reference deck.
     - CI log; ``doc/notes/solver-tolerance.md``.
   * - G8
     - Code zero lost 30 dB of margin.
     - low
     - None needed for the row. Gating the clock inverter waits for the
       drawn drivers.
     - ``code_zero`` row.
   * - G9
     - VDDL power sets the efficiency at back-off.
     - low
     - The channel bench prints output over all supply power at full code
       and code 128 (total_eff_pct, total_eff128_pct), and the datasheet
       gives both.
     - ``channel`` bench.
   * - G10
     - No switched trap holds the third harmonic in the state that does
       not serve a carrier.
     - high
     - Every row is judged in the band table's state. The wrong state at
       1.7 and 2.7 GHz runs in the ``misuse`` bench against the stretch
       row ``hv_wrong_state``, and the datasheet makes the band table an
       absolute-maximum condition.
     - ``hv_wrong_state`` (stretch); overstress rows.
   * - G11
     - The first trap set rang at the fifth harmonic.
     - high
     - The search and ``network_ac`` weigh the 5f and 7f drain impedances
       (3/5 and 3/7) on a 10 MHz carrier grid.
     - ``network_ac``.
   * - G12
     - A trap set chosen over 1f to 7f closes the band but not the hv row.
     - high
     - Three network candidates were run in transient and recorded with
       the causes read from the waveforms (``doc/notes/network-trap.md``).
       No set brings the steady drain under the 4.45 V the cascode needs
       at ff and -40 C, so the row stays open with its best figure.
     - ``overstress_hv`` row, open.
   * - G-R1
     - Seven carriers cannot see a harmonic resonance between them.
     - high
     - ``network_ac`` prints the worst carrier of each state on a 10 MHz
       grid (1.9 GHz for band_sel 1, 2.31 GHz for band_sel 0), and the
       stress bench runs both.
     - ``network_ac``; ``stress`` bench.
   * - G-R2
     - The better state at 2.2 GHz changed with the corner.
     - medium
     - One state per carrier from the band table (band_sel 1 up to
       2.3 GHz), checked by the measurement for every row.
     - ``channel``, ``band`` and ``stress`` benches.
   * - G-R3
     - A CPU budget read on one machine does not hold on another.
     - medium
     - CI times the reference deck and prints the whole run and the
       longest run as multiples of it.
     - CI log.
   * - G-R4
     - The stress bench would grow past one run's budget.
     - medium
     - The 16-ns hold, the wrong state and the stopped carrier in benches
       of their own, and 11 cycles after each code step, where the peaks
       of 20-cycle runs fell in the first two.
     - CI log.
   * - G-R5
     - The MIM budget cannot hold with vcas on MIM.
     - medium
     - Not done. The vcas decoupling moves to sg13_hv MOS capacitors
       with the drawing of the bias.
     - Open.
   * - H1
     - The stress bench's band change took every cell from full code to
       code 0 at once, and a disabled driver's stack node rose 0.16 V
       above its rail (1.41 V across MP3 at ff and -40 C).
     - high
     - A 2 um nMOS holds the stack node of a disabled driver at the
       bleeder's mid point (``doc/notes/cell-driver-stack-node.md``).
     - ``overstress_lv`` row.
   * - H2
     - The texts said both band switches settle within the hold; only
       their gates do, and the node bias settles after the code returns.
     - low
     - The texts name the gates alone.
     - No bench; the node bias stays open as ``switch_bias_settling``
       in signoff/pending.
   * - H3
     - The band bench read cycles 10 to 12, before the tapers' rail had
       settled: 0.89 dB high at 2.7 GHz and ss_cold.
     - medium
     - Settling counts by carrier; each point read again 15 ns later.
     - ``band_settling``, ``band_other_settling`` rows.
