Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and the findings
were folded into the plan. The table keeps each failing case, how bad it was, what we
changed, and the test or run of this project that now covers it. Rows and benches are
named as in ``signoff/sugrix.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The half-step cell was on while comparing, so the search stopped half a step to
       a step and a half low (40.6 mV off at slow_hot, 432 mV).
     - Blocks cal_error.
     - ``bias_cal`` searches with ``half`` low and raises it on both arms, and in both
       cascode replicas, once the search ends.
     - ``wakeup`` at every corner and target (rows cal_error, cal_error_mismatch). The
       logic bench with targets beside every step boundary is not built yet and is in
       ``signoff/pending``.
   * - R2
     - The reference reached its divider through 1 kohm, so its tap sagged by up to
       147 mV.
     - Blocks cal_error.
     - ``ref`` arrives through 50 ohm, as from a reference DAC, and both dividers are
       near 50 kohm.
     - ``wakeup`` at typical 660 mV and fast_cold 420 mV, among the cal_error runs.
   * - R3
     - The mod code of each corner lived only in the channel bench, so the wake-up deck
       ran a fixed code and missed by up to 143 mV.
     - Blocks cal_error as benched.
     - One DC trim rule under ``hold`` (``sugrix.trim``, run by
       ``sugrix.bench.trim_mod_code``) at each bench's own corner and sample.
     - ``channel``, ``headroom`` and ``wakeup`` each run the trim and print ``modcode``.
   * - R4
     - The headroom sweep took every mod code, and mod code 15 at slow_hot cannot fit
       two HBTs and the DAC.
     - Made vce_min unpassable.
     - The sweep covers the trimmed mod code and its two neighbours only.
     - ``headroom`` at every corner, printing ``modcode``.
   * - R5
     - At bias code 0 the idle arm carried no current and its switch saw 1.75 V.
     - Blocks vce_max.
     - 0.3 mA standing current in each bias DAC, and a cascode base that follows about
       0.7 of the code shift.
     - ``headroom`` at slow_hot and fast_cold, codes 0 and 31 (rows vce_min, vce_max).
   * - R6
     - Seven 100 uA references kept flowing in power-down.
     - Blocks powerdown_current.
     - ``pd`` opens every ``iref`` input. The bench feeds each from a PMOS mirror on
       ``vdd`` whose copies are counted.
     - ``powerdown`` at 100 C at every corner.
   * - R7
     - The calibration error was read in the held state that the loop had just nulled.
     - Weakened cal_error and cal_time.
     - After ``done`` the data path is clocked at 1 GHz through the states +1, 0, 0, -1
       and the mean level is judged. cal_time ends at the later of ``done`` and both
       arms settling within 5 mV.
     - ``wakeup`` (rows cal_error, cal_error_mismatch, cal_time).
   * - R8
     - A single-instance comparator pair has 17 mV of offset at 3 sigma.
     - Blocks cal_error_mismatch.
     - The comparator's input pair and the output switch pair are built from five or
       more instances a side.
     - ``comparator`` (stretch row comparator_offset, sigma of 8 samples) and
       cal_error_mismatch.
   * - R9
     - A predriver common mode of vdd less two Vbe moves the switch emitters out of
       their 0.27 to 0.40 V window.
     - Risks vce_min and vce_max.
     - The predriver's output common mode is ground-referenced.
     - ``headroom`` prints the switch-emitter node's range at every corner.
   * - R10
     - The CPU budget did not add up and risked the CI time-out.
     - Risks CI.
     - Trim and headroom run in DC, and the benches' CPU time is recorded.
     - A whole ``signoff run`` in CI, and the CPU-time table in the README.
   * - R11
     - The reset row asked for 11 outputs where ``bias_cal`` has 14.
     - Weakened reset_outputs.
     - The locked row asks for 14.
     - The reset test, which comes with the logic's benches. It is not built yet and is
       in ``signoff/pending``.

Second review
-------------

A second reading of the plan raised five more cases. Each was checked against the circuits
as built, and the shortest run that shows it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One cascode-base generator for two independent bias codes. At slow_hot with
       bp = 31 and bn = 0 the idle arm's cascode would see about 2.0 V, and equal
       targets in every wake-up run hide crossed code or comparator wiring.
     - Risks vce_max and cal_error.
     - Each arm has its own generator, fed by a copy of its own bias DAC.
     - ``headroom`` sweeps the code pairs (0, 31) and (31, 0) at every corner. The
       project row cal_error_unequal runs ``wakeup`` at slow_hot with 420 mV on arm p
       and 900 mV on arm n.
   * - S2
     - Eye, errors and swing were judged only at bias code 16, where the cascodes are
       fast. At the code that calibration picks for 420 mV at slow_hot, the idle
       cascode carries 0.5 mA and its emitter node is several times slower.
     - Could hide a closed eye after a valid calibration.
     - ``channel`` takes a parameter ``bias_target_mv`` and then runs at the codes
       (with ``half`` high) that the search would pick for that target.
     - Project rows prbs_errors_calibrated, eye_upper_calibrated, eye_lower_calibrated
       and swing_calibrated at slow_hot, for 420 and 900 mV. Power stays at code 16.
   * - S3
     - No run puts the extracted precoder and encoder together inside the whole
       channel, so a skew between their extracted clock paths would pass every row.
     - Risks the PRBS7 and eye rows after layout.
     - A configuration that runs both extracted blocks and their connecting wiring in
       the whole channel, held to the PRBS7, eye and swing rows at every corner.
     - Not built yet, since the core is not drawn. It stands in ``signoff/pending`` as
       ``extracted-channel``.
   * - S4
     - The calibration budget left out the adder, predriver pair and follower offsets,
       which move the middle data level but not the held level (about 24 mV at slow_hot
       with single instances).
     - Risks cal_error_mismatch.
     - The adder pairs, the predriver's input pair and its followers are built from
       five separate instances a side, like the comparator and switch pairs.
     - cal_error_mismatch at typical. The larger mismatch run at slow_hot judged at
       3 sigma is not run yet and stands in ``signoff/pending``.
   * - S5
     - Latch A on the raw clock and latch B on the dummy gate's clock left about zero
       hold margin, so new data could race through both latches.
     - Risks the eye width and errors.
     - Both encoder latches are clocked from the dummy gate's output, like the
       precoder's flip-flop.
     - ``channel`` (rows prbs_errors_typical, prbs_errors, eye rows).

Review of the first cut
-----------------------

The first cut was read as a review reads a circuit, with its netlists, waveforms and
short runs at one corner. Cases B1 to B7 concern the benches and cases C1 to C10 the
circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The channel deck had ``.meas`` lines and a ``.control`` block with ``run`` and
       no ``quit``, so ``ngspice -b`` ran its transient twice (941 s of CPU where
       497 s would do, typical).
     - Doubles the CPU time of a sign-off.
     - The command benches now drive ngspice as a shared library from Python
       (``sugrix.ngshared``) and hold no ``.control`` block. Every block bench that
       has one ends it with ``quit``.
     - ``tests/test_ngshared.py``; every bench's run log holds one transient a phase.
   * - B2
     - The trim ran on a deck of the driver alone, so under mismatch it read another
       chip than the wake-up transient (typical, seed 1: trim 15.8 and 16.2 mA, the
       transient 18.7 mA, error 75.1 mV).
     - Voids cal_error_mismatch.
     - The trim and the transient that uses it run on one loaded circuit, the whole
       channel, in one ngspice session: a staircase transient under ``hold``, then
       ``reset`` (which keeps the mismatch draw) and the transient. The wake-up bench
       takes its second bias code from ``bias_cal``'s first trial (code 16).
     - ``channel``, ``headroom`` and ``wakeup`` print ``modcode``;
       ``tests/test_ngshared.py`` shows an alter reaching the next transient.
   * - B3
     - cal_error was read 4 to 12 ns into data after 39 ns in one outer state, so it
       carried a thermal tail of about 12 mV.
     - Inflates cal_error.
     - Data starts 2 ns after ``done``, so the channel never rests long in an outer state,
       and the level is the mean over whole periods of the +1, 0, 0, -1 pattern.
     - ``wakeup`` at every corner (rows cal_error, cal_error_mismatch).
   * - B4
     - ``done`` was taken at its first crossing, a glitch during the vlogic ramp at
       slow_cold, so ``done_ns`` read -3.1 ns.
     - Wrong cal_time.
     - ``done`` is read as its first rise after ``en``, and the bench fails if it
       rises after the data clock starts.
     - ``wakeup`` (row cal_time).
   * - B5
     - The precoder's toggle flip-flop resolved from balance, so the upper and lower
       eyes swapped between runs that differed only in step control.
     - Figures that do not repeat.
     - The benches pull ``yp`` down with 100 uA until 18 ns, before any clock edge,
       so the flip-flop always starts in one state.
     - ``channel`` and ``headroom``.
   * - B6
     - ``hold``, ``half``, ``pd`` and the codes came from ideal voltage sources.
     - Controls unlike the silicon's.
     - Each static control comes from a register level through a kit buffer
       (sg13g2_buf_1) on vlogic, in the channel, headroom, wake-up, power-down and
       comparator benches.
     - Every bench.
   * - B7
     - ``make sim`` stopped at ``import matplotlib`` on a fresh machine.
     - The README's command fails.
     - ``make sim`` and ``make test`` install the Python packages they import first.
     - ``.ci/run`` in a fresh clone.
   * - C1
     - The middle symbol did not settle within the bit: exits from +1 or -1 into 0 took
       21 ps from 20 to 80 %, and 0.21 to 0.26 Vpp of ripple stood on runs of middle
       symbols (typical).
     - Blocks the middle-level rows.
     - Stiffer cascode bases (2 pF, 1 mA followers) in the second cut of the output
       stage. The degenerated switch pair and the cascoded mod DAC of the plan were not
       built (D2, D3). Latch B was aligned with y in the encoder's second cut (27 fF on its
       outputs), which is not in the main line.
     - Rows middle_offset and middle_ripple, open in ``signoff/pending``.
   * - C2
     - The held level sat 13 to 16 mV above the data mean with no mismatch.
     - Risks cal_error.
     - In hold, 3 of the 5 hold-pair instances a side collect from the loads, so each load
       carries the middle state's current. Its only figure (-32.7 mV) was read before the
       blocks settled, so the case is not closed.
     - ``wakeup`` (cal_error).
   * - C3
     - Offsets moved the middle state more than hold, about 12 mV sigma per arm.
     - Risks cal_error_mismatch.
     - Not fixed: the degenerated pair that would halve the gain near balance waits for a
       rail that regulates at slow_cold.
     - ``wakeup`` under mismatch (cal_error_mismatch) and ``make mismatch-slow-hot``,
       which gave 46.9 mV at 3 sigma at slow_hot over 59 finished runs. The held level
       there lay 21.6 mV (sigma) from the midpoint of the outer levels, and the error in
       data followed it.
   * - C4
     - Code 0 with half gave 416 to 421 mV, so a 420 mV target had no room.
     - Risks cal_error at 420 mV.
     - 0.05 mA standing current, ``half`` gated off at code 0 on each arm, and a trim
       target of 1.585 V. The floor is 396 to 406 mV, half a step or more under 420 mV at
       every corner and crossing.
     - ``benches/blocks/outstage_steps.sp`` at every corner and crossing; ``wakeup`` at
       420 mV.
   * - C5
     - The comparator starved at wake-up: ``on_hv`` rose only through a 0.3/2 um keeper,
       the latch's off clock switch left ``tracke`` or ``holde`` floating, and three
       wake-up runs stopped in the kit's self-heated HBT model.
     - Blocks cal_error and cal_time.
     - An inverter on vdd drives ``on_hv`` from ``off_hv``, and 1 uA from ``bias`` bleeds
       each of ``tracke`` and ``holde``.
     - ``wakeup`` at every corner and target. Typical 660 mV and slow_cold 900 mV ran
       through with this fix, and some runs still stopped in the latch follower ``xefm``.
       That stop came from steps of 180 ps into a clock edge, not from a starved device
       (``doc/failures.md``), and the trims and the wake-up transient now step at most
       50 ps. Every corner run and mismatch sample then finished, and with a still clock
       during the trims and the KLU solver the unequal-target run at slow_hot finished
       too (14.9 mV). The same stop then came at the crossing fast_devices_slow_passives
       (420 mV) and in one of the 60 runs of ``make mismatch-slow-hot``, so the case is
       not closed.
   * - C6
     - Coding-core HBTs below 0.5 V at every corner: a cross-coupled device has Vce equal
       to Vbe less the swing, and pairs that were not selected floated one small-current
       Vbe under their base (least 0.279 V at slow_hot).
     - Blocks vce_min.
     - Not fixed in the main line, which keeps the first cut's core. A second cut with
       200 mV latches, a bleed on every pair's emitter node and levels set by common
       resistors reached 0.501 V at slow_hot and 0.465 V at the fast crossing, but took
       the channel's slow_hot eye to 53 % and missed the 420 mV calibrated rows, so it was
       not adopted. A Schottky or resistor level shift in the latch feedback was planned
       and reviewed (K1 to K6) and not built. The attempts are recorded in
       ``doc/plans/coding-core.md``.
     - Open, in ``signoff/pending`` under vce_min. ``headroom`` in sign-off.
   * - C7
     - Comparator HBTs below 0.5 V: the preamplifier cascodes whenever the pair is fully
       steered, and the latch devices.
     - Blocks vce_min.
     - A cascode base divided from the rail, lower latch swing and filtered preamplifier
       outputs met 0.5 V in the comparator's own bench (least 0.511 V at slow_hot), but
       stopped the channel's trim in the latch follower. With 50 ps steps the trim runs,
       but the wake-up at typical and 420 mV still stops, so the first comparator stays.
     - Open, in ``signoff/pending`` under vce_min.
   * - C8
     - The predriver data pair reached 1.746 V in data at slow_cold.
     - Blocks vce_max.
     - The data-pair bases are lifted 0.25 V above their input followers by 0.2 mA into
       1.25 kohm, bypassed by a MIM capacitor.
     - ``benches/blocks/drive_headroom.py`` (1.444 V at slow_cold, DC); ``headroom``.
   * - C9
     - At fast MOS, bcs HBTs and wcs passives (100 C, low rails) the swing was 1.868 V at
       mod code 0 and an output cascode fell to 0.216 V: the NMOS mirrors' Vds mismatch
       made the DAC 25 to 29 % high.
     - Blocks swing and vce_min at that crossing.
     - DAC currents from a reference that tracks the back-termination, Vds-matched
       entry and cells, and a wider mod range.
     - Channel at fast_devices_slow_passives by hand: 1.562 V, 0 errors, eyes 77 and
       79 %; ``drive_headroom`` there: least 0.512 V.
   * - C10
     - At slow MOS, wcs HBTs and bcs passives (0 C, high rails) the cascode-gate follower
       reached 1.667 V.
     - Blocks vce_max at that crossing.
     - A 700 ohm resistor in its collector.
     - ``drive_headroom`` at slow_devices_fast_passives: 1.284 V.

Review of the second cut's coding-core plan
-------------------------------------------

The plan to shift every latch base down through a Schottky diode was reviewed before it
was built. The findings, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The shifters' own 0.5 mA through each 125 ohm load was left out of the clock-pair
       budget, which leaves 0.52 to 0.54 V in data, not the 0.64 V planned.
     - Risks vce_min.
     - Every current through the loads is now counted. The shift was not built.
     - ``benches/blocks/coding_headroom.py``.
   * - K2
     - The diode's own capacitance slows the shifted node: in a toggle cell at slow_hot
       y reaches 61 % of its swing in a run of zeros against 89 % with direct drive.
     - Risks errors and the adder skew.
     - The shift was not built.
     - None needed.
   * - K3
     - An rppd shift bypassed by a MIM was not compared. It is fast at the edge but has
       a tail of about 90 ps.
     - Design choice.
     - Neither shift was built. Sizes and levels gave 0.501 V at slow_hot.
     - None needed.
   * - K4
     - At slow_cold the tail sinks run at 0.36 V and give 1.80 mA against 1.93 mA.
     - Risks the gated clock's swing.
     - Measured, not mended: a sink twice as wide gives only 1.86 mA, because the loss is
       output conductance. The coding bench passes at slow_cold.
     - ``benches/blocks/coding.sp`` at slow_cold.
   * - K5
     - The kit's KLayout LVS counts Schottky units by m and ignores Nx, and signoff needs
       the project's own extraction for them.
     - Blocks LVS of the drawn core.
     - The shift was not built, so the core holds no Schottky diode.
     - DRC and LVS of ``precoder`` and ``encoder``.
   * - K6
     - In power-down the shifted nodes float to 2.28 V over low-voltage sinks.
     - Reliability.
     - The shift was not built.
     - None needed.

Review of the second cut's output-stage plan
--------------------------------------------

The plan for the second cut of the predriver and output stage was reviewed before it was
built. The findings, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The DAC error at the crossings comes from the NMOS mirrors' Vds mismatch (entry
       diode at 0.197 V against its copy at 0.343 V), not from the PMOS doubler: the mod
       base cell gave 13.50 mA for 10.5 mA at the hot crossing.
     - Blocks swing and the calibration range at the crossings.
     - Entry diode under an HV cascode like its copy, bias cells' gate stack ending in a
       replica of the reference diode. Entry and copy now within -3.4 to 8.5 mV.
     - ``benches/blocks/outstage_steps.sp`` at every corner and crossing.
   * - D2
     - The 5.9 kohm Vbe multiplier raises the drive by 20 to 50 mV, not 80 mV, because its
       feed has too little Vds, which starves the cascoded mod DAC.
     - Blocks the DAC cascode's headroom.
     - The raise and the cascoded DAC were dropped.
     - ``benches/blocks/drive_headroom.py``.
   * - D3
     - At slow_cold the rail cannot reach 2.56 Vbe under a 2.375 V feed, so the tail sits
       at 0.21 to 0.33 V.
     - Blocks the cascoded DAC at slow_cold.
     - As D2. The switch emitters measure 0.186 to 0.266 V at slow_cold, which leaves the
       uncascoded mod cells at the edge of saturation.
     - ``drive_headroom`` at slow_cold.
   * - D4
     - The middle-level budget counted each offset on one arm: three sigma is 30 mV
       differential, and 67 mV with latch B not aligned, against 40 mV.
     - Blocks middle_offset until latch B is aligned.
     - Budget redone with both arms. Latch B's alignment is not in the main line.
     - Row middle_offset.
   * - D5
     - The ripple estimate (0.11 to 0.13 Vpp) exceeds the 0.12 Vpp limit while latch B is
       not aligned.
     - Blocks middle_ripple.
     - As D4.
     - Row middle_ripple.
   * - D6
     - With ``half`` off at code 0 a 420 mV target at slow_hot settles a whole step low,
       38 mV with the linear budget.
     - Risks cal_error_mismatch.
     - The floor lies at least half a step under 420 mV at every corner (3.1 mV spare at
       slow_hot).
     - ``outstage_steps``; ``wakeup`` at 420 mV.
   * - D7
     - The mod cells cannot run at 5 uA/um on nref, which sets 10 uA/um.
     - Risks the mod current and the held level.
     - Cells kept at 10 uA/um; the gate load on nref fell from 2100 to 1960 um.
     - Netlist; ``outstage_steps``.

Review of the third cut's output-stage plan
-------------------------------------------

The plan for a third cut of the output stage and predriver (``doc/plans/output-stage-third.md``)
was reviewed by hand calculation from the kit's models and the recorded figures, with no
simulation, before anything was built. The findings stand open until the plan answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The temperature-dependent offset of the cascode-base generator needs Vbe to fall
       175 mV from 0 to 100 C, and the kit's npn13G2 gives 99 to 139 mV. Its fixed
       0.65 mA does not follow rppd while its 1.3 kohm does, so at slow_cold it still sinks
       0.051 to 0.090 mA and the idle cascode peaks at 1.60 to 1.62 V (1.645 V measured at
       slow_cold_high).
     - Blocks vce_max at slow_cold and slow_cold_high.
     - Size the offset from the kit's Vbe slope and set both of its terms by one resistor
       type, then show vce_max in the DC sweep at slow_cold and slow_cold_high.
     - Open. ``drive_headroom`` and ``headroom`` at slow_cold and slow_cold_high.
   * - E2
     - The plan's 26 mV at 3 sigma for the slow_hot mismatch run treats each arm's error as
       zero-mean. With no mismatch slow_hot already gives 20.2 mV at 420 mV (13.9 mV of it
       the code-0 floor step) and 2.1 mV at 900 mV, which pooled over 30 runs each is
       38.3 mV at 3 sigma before any mismatch.
     - Blocks the slow_hot mismatch run; the third cut cannot meet it alone.
     - Budget each target's systematic error apart from the random part, and remove most
       of the 20 mV at slow_hot and 420 mV first.
     - Open. ``make mismatch-slow-hot``; ``wakeup`` at slow_hot, 420 mV.
   * - E3
     - The hold-sink cascodes add about 54 fF to each predriver load (the plan counts the
       three hold collectors it replaces as 60 fF; the kit gives about 6 fF), and the ten
       Nx=2 followers about 14 fF. The load pole goes from about 2.7 to 8.8 ps at slow_hot
       and is counted nowhere.
     - Risks middle_ripple and the eye rows at slow_hot.
     - Size the sink cascodes for a few fF on the load, or count the pole and show the
       load's settling.
     - Open. ``drive`` block bench at slow_hot.
   * - E4
     - The tail time constant is given for the middle state only. After an entry into an
       outer level the tail charge flows through the one conducting side: 13.7 ps at
       typical and 19.4 ps at slow_hot (second cut 6.8 and 9.3 ps), half the bit at
       slow_hot.
     - Risks settling within the bit, middle_offset, middle_ripple and the eyes.
     - Read the outer level's settling after a middle-to-outer entry at slow_hot.
     - Open. ``drive`` block bench at slow_hot.

The review found sound: the offset model against the kit's per-instance mismatch (it
reproduces the 21.9 mV held split), full steering of the degenerated pair at every corner
and crossing (0.5 % in the off side at slow_devices_fast_passives), the hold sink's current
over the corners, the headroom of the other HBTs the plan touches, power (about 275 mW)
and the cascode-base follower's damping. Power-down at fast_cold keeps only 10 uA of
margin and must be read again after the change.

Review of the drawn core
------------------------

The drawn core was reviewed with the configurations, the benches and runs by hand at one
corner, every block on its schematic. Its cases concern the time a sign-off takes, runs
that stop, and records that said more than was built. Case R7 was added afterwards, from
the README read against the bench fixture and ``bias_cal``, with the channel runs that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sign-off took 83 to 111 minutes on 8 cores and 571 CPU minutes, two thirds of
       them in 25 wake-up runs. bias_cal's 74 standard cells on transistors were 60 % of
       the cost of every wake-up iteration, and the trims held all 16 mod codes.
     - CI ends at 120 minutes, and the model bench and the flow are still to come.
     - The wake-up bench runs bias_cal as XSPICE gates with the Liberty's delays, behind
       bridges into kit buffers on vlogic, and one wake-up at typical keeps the cells on
       transistors (rows cal_error_logic_cells and cal_time_logic_cells), as does the
       power-down bench. The trims hold mod code 0 and each single bit and add up their
       steps, which picks the full sweep's code at every corner. The headroom bench steps
       its codes in Gray order. ``.ci/run`` prints its own CPU time. The rest is set by
       truncation error after every edge. In the wake-up's data phase most of it follows
       the bond wire ringing with the EAM (about 40 GHz), since with a 1 fH bond wire the
       phase took a quarter of the points. The 30 minute aim is not met.
     - ``tests/test_trim.py``, ``tests/test_xspice_netlist.py``; the CPU time printed at
       the end of ``.ci/run``; ``ci-time`` in ``signoff/pending``.
   * - R2
     - The channel bench stopped with 'timestep too small' at data rates whose period is
       not a round number, because each data edge and the clock corner it should meet were
       written with different rounding and landed about 2e-19 s apart.
     - Voids errors_28g and any run at another rate.
     - Data changes 1 ps after the clock's falling edge on purpose, and every time in a
       deck or an alter is written exact. The three other stops blamed on the kit's
       self-heated HBT were checked for the same cause and found clear of it. The
       comparator bench now steps at most 10 ps, at which sample 8 finishes, and the two
       wake-up stops by hand remain listed.
     - ``tests/test_breakpoints.py`` fails on two breakpoints closer than 1 fs in any
       bench's sources; ``make rates`` (every run finishes); errors_28g and
       comparator_offset; ``crossing-wakeup`` and ``mismatch-slow-hot`` in
       ``signoff/pending``.
   * - R3
     - The latch pairs of the drawn core were called common-centroid, but each data pair
       is two single devices side by side and the latches are not interleaved.
     - The drawing falls short of the specification, and the README said otherwise.
     - The README says what is drawn. The common-centroid placement is not built.
     - Open, ``common-centroid-latches`` in ``signoff/pending``.
   * - R4
     - The trim printed ``rbt_p_ohm``, the output's step per bias code over 0.4 mA
       (53 ohm at slow_hot, where rsil gives about 70 ohm).
     - Invites a wrong back-termination in the datasheet.
     - The channel bench prints the step per bias code as ``bias_step_p_mv`` and
       ``bias_step_n_mv``, and the trim calls the ratio a step transresistance.
     - ``channel`` at every corner; ``tests/test_trim.py``.
   * - R5
     - After an outer level the middle level creeps about 30 to 40 mV over 1 ns, which
       was put down to thermal memory of the balanced switch pair.
     - One mechanism under middle_offset and middle_ripple.
     - None yet. A run with self-heating off in every HBT kept the same steps in the
       wake-up's data phase, so the small steps come from the bond wire's ringing, not
       from the thermal tails. The middle level does depend on how long the chip has
       been warm (9.2 % offset with the PRBS 22 ns after cold rails against 7.1 % right
       after the trim, typical).
     - Open, with middle_offset and middle_ripple in ``signoff/pending``.
   * - R6
     - The coding bench drove ``pd`` from an ideal source, and the README's CPU table
       disagreed with runs by hand.
     - Controls unlike the silicon's; timings that could not be compared.
     - ``pd`` comes from a register through a kit buffer on vlogic. Every transient of
       the command benches prints ngspice's iteration and point counts, and the CPU
       table comes from the final run.
     - ``coding`` in the precoder and encoder configurations; ``tests/test_ngshared.py``.
   * - R7
     - The README called the 50 fF wire load a pad and omitted ``en`` low at
       power-up.
     - An added pad or ``en`` high at power-up misses swing or calibration.
     - README text.
     - The pad by channel runs by hand (README).
