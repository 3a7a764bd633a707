.. ---------------------------------------------------------------------------
.. design_review.rst    Findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

=========================
Filtamp design review
=========================

1. Scope
========

The plan was reviewed twice by reading it against the specification. The
first review worked concrete cases by hand from the kit's models and found
R1 to R10. The second found S1 to S3. B1 and B2 were found while the first
cut was built. No limit was eased for any finding.
The table below gives each failing case, its severity, the fix, and the bench
or test of this project that covers it. A finding whose bench is not built
yet says so.

2. Findings
===========

The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Off switches that touch the rail in one count only (array groups
       parked at vss, an off pin gate facing another voltage) leak 1 nA or
       more at ff, 125 C, about 170 fF of error at 5 pF, which the 27 C trim
       can't remove.
     - serious
     - Every off device on the rail has a twin with the same bias in the
       other count. ``ci`` and ``dp`` are parked at V_low through matched
       switches and idle array groups are parked at V_low.
     - ``leakage`` bench, rows ``rail_leakage`` and ``one_count_leakage``
       at every corner, codes 0, 3 and 15, rail at the supply and at 0.75 V.
   * - R2
     - After a long power-down ``ci`` sits at 0 V, so the off int gate
       leaks through a whole cold external count (tens of counts at fast).
     - serious
     - The parks of R1 hold both pins at V_low in every count whatever
       their history.
     - ``coldstart`` bench at every corner, starting with ``ci`` and ``dp``
       at 0 V (row ``cold_start``).
   * - R3
     - A one-point offset trim with the nominal C_int leaves the 10 % MIM
       corner as a gain error of up to 265 fF at 5 pF.
     - serious
     - The reading uses the trimmed C_int,
       C_trim = (3.5 pF + C_c) x C(code) / (3.5 pF + e).
     - ``accuracy`` bench at every corner and both supply ends; unit tests
       of the reading with a known answer (tests/test_reading.py).
   * - R4
     - Rail leakage at 125 C lowers k to about 10 counts/pF at ff, 125 C,
       1.08 V, below the 16 that the sensitivity limit needs.
     - serious
     - Stacked off devices and explicit node loads, rail leakage budget
       5 nA, k window set at the crossings.
     - ``leakage`` bench; ``sensitivity`` bench at every corner. The
       crossing ff, 125 C, 1.08 V has not been run yet.
   * - R5
     - A capture on the falling clock edge has about 0.1 ns of hold margin
       on edge 1 at fast and can invert every decision.
     - serious
     - The capture samples on a completion strobe and holds the decision
       before either chain output falls.
     - ``arbiter`` bench, row ``capture_margin`` (1 ns or more) at every
       corner, on the schematic arbiter with the extracted wiring entered
       by hand. The extracted core's capture runs in every macro bench.
   * - R6
     - With no reset on the capture, the first count after power-up or the
       internal count after the external one can read 0.
     - minor
     - Capture cleared while ``chg`` is high, the sample on the launch edge
       ignored, ``finish`` rising at the first edge lost.
     - Sequencer testbench (tests/seq) cases for the first count after
       reset and the internal count after the external one; ``top`` bench.
   * - R7
     - Codes 3 and 4 can lie within 2 counts of a tie when C(code) holds
       C_c, so model and transistors can pick different codes.
     - serious
     - The array alone is sized to 2.0 + 0.5 x code pF, so both counts
       carry the same C_c.
     - ``cint`` bench (capacitance of codes 0, 3, 4 and 15: 2.000, 3.505,
       4.000 and 9.500 pF at typical), run once at each corner outside CI,
       because no row uses it. The trim row against the model is pending
       until the model exists.
   * - R8
     - Rail droop behind the gate resistance lifts the crossing voltage in
       the sense chain only.
     - minor
     - The reference chain runs behind a copy of the ext gate and of the
       pin-gate share of C_c.
     - ``sensitivity`` bench at slow.
   * - R9
     - With C_c inside C(code) the trim picked code 4 and a 5 pF conversion
       took 212.6 us.
     - minor
     - Resolved by R7; the top bench runs the 3.5 pF code.
     - ``top`` bench at every corner (row ``conversion_time``).
   * - R10
     - A model with a per-edge charge alone misses by tens of counts at
       125 C.
     - minor
     - The model integrates the charge per cycle, rail leakage included,
       over the whole 590 ns period at five rail levels from the charge
       bench, with V_low's droop and the decision level from the rail
       bench (design notes, sections 3.1 and 3.2). Before the five levels
       it read 10 counts low at fast.
     - Row ``model_agreement`` at every corner (model bench).
   * - S1
     - A 0.5 pF pad on ``dp`` adds to the external count and, through the
       trim, to the internal one. At 5 pF, 1.32 V and -40 C with k = 31 a
       conversion takes about 227 us, over the 220 us limit, while no bench
       loaded ``dp`` with a pad.
     - serious
     - The datasheet allows at most 0.3 pF of pad and wiring on ``dp``
       (0.5 pF took the untrimmed reading at fast to 6.07 pF), every macro
       bench loads ``dp`` with 0.3 pF, and the chain's k is held to
       29.8 counts/pF or less at every corner.
     - ``top`` bench at every corner with the pad; row
       ``conversion_time_cold_high`` at 1.32 V and -40 C at the code the
       trim picks at each corner, and the record ``make cold-high-code4``
       at code 4 on every process corner; row ``chain_k``.
   * - S2
     - The macro rows run on the schematic with estimated wiring, so a
       drawn core with more switched capacitance (C_sw of 23 fF instead of
       20 fF gives 3.96 counts per 250 fF at 1.08 V) would pass unseen.
     - serious
     - CI extracts the drawn core before the macro benches run, and
       ``filtamp_core`` takes the extracted netlist in every macro bench.
     - Every macro row. ``filtamp_core`` has its layout in
       signoff/filtamp.toml, and a missing GDS or extraction fails the
       run.
   * - S3
     - With ``start`` undefined, firmware that holds ``start`` until
       ``done`` starts a second conversion that clears the counts, and a
       one-cycle pulse can fall between two clock edges.
     - serious
     - ``start`` is a level held until ``busy``, synchronised, with one
       conversion per rising edge. ``done`` and both counts are held
       through power-down until the next accepted start.
     - Sequencer testbench (tests/seq): a start held past ``done`` gives
       one conversion, a start one clock period long placed between two
       edges gives one conversion, and a start while busy is ignored.
   * - B1
     - The 5 nA rail leakage budget does not fit the k floor. With C_sw of
       20 fF, 1.08 V and 5 nA over a 590 ns period, k = ln((21.6 + 2.95) /
       (15 + 2.95)) / 20 fF = 15.7 counts/pF, under the 16 that the
       sensitivity limit needs.
     - serious
     - None yet. The rail leaks 6.5 nA at fast (1.32 V), so the leakage
       must come down well under the budget at 125 C and low supply.
     - ``sensitivity`` at the crossing ff, 125 C, 1.08 V, not run yet;
       ``rail_leakage`` is open.
   * - B2
     - ``finish`` is sampled by the sequencer without a synchroniser. It
       comes from the same clock, so this holds only while the arbiter
       resolves within one period; a tie takes about 290 ns.
     - minor
     - None; the capture holds the decision from the completion strobe to
       the next race.
     - ``arbiter`` bench, capture margin of 287 ns or more at every corner.
       A tie at the arbiter has not been simulated.

3. Review of the first circuit
==============================

The first circuit was reviewed by reading its netlists, benches and code,
by a clean-clone run of the project's tests, and by short block runs at the
corners and crossings. The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 125 C, 1.08 V with bcs passives, k is 15.0 counts/pF and the
       external count rises 3 counts per 250 fF, against 4.
     - serious
     - Not fixed. The chain bench now measures k on the core itself and
       reads 14.0 there with the tied plates (14.8 before, design notes,
       section 1.13). The leakage and charge analysis and the next
       attempt are in the design notes, section 1.10.
     - Row ``counts_per_250ff_supply`` (2.0 pF, 1.08 and 1.32 V, every
       corner), pending; ``chain`` bench with ``--at vdd=1.08`` at fast.
   * - C2
     - Slow meets counts_per_250ff by rounding only, and the drawn wiring
       or a mismatched die loses it.
     - serious
     - Wire estimates stay on the core's nets. The drawn core confirms the
       risk: its wiring halves the count (design notes, section 1.11). The
       decision offset over mismatch is measured but not on every sample.
     - Rows ``counts_per_250ff`` (slow, 4 counts), ``core_counts_per_250ff``
       (extracted, pending) and ``offset_sigma`` (pending).
   * - C3
     - chain_k passed where the macro failed, because the chain bench left
       out the core's drivers, wiring and leakage.
     - serious
     - ``benches/chain.sp`` runs three copies of ``filtamp_core`` and
       works out k from the charge per cycle at the supply and near V_low,
       leakage included. Row ``chain_k`` is now 16.4 to 28.8.
     - Row ``chain_k`` at every corner. Its comparison with the macro's
       sensitivity within 5 % has not been run.
   * - C4
     - The capture's hold was 0.13 ns, and capture_margin measured another
       interval.
     - serious
     - The master opens on the rising launch and closes on the strobe's
       rise, and the slave is open while the strobe is high (design notes,
       section 1.12).
     - Rows ``capture_margin`` (slave closing to master opening, every
       race) and ``arbiter_decisions`` at every corner. The extracted
       core's own capture is not simulated alone.
   * - C5
     - Macro decks stalled and were rescued by a runner.
     - serious
     - Stalls traced to a near-tie at 1 pA tolerance, to V_low still
       rising at the first charge, and to Newton iterates that run to NaN
       where a regenerating mutex meets a step of about its time constant
       or a coarse step follows a race (design notes, sections 2.1, 2.11,
       2.15 and 2.19). top, coldstart, standby and sensitivity are plain
       decks, the runner is gone, and every deck has one step setting at
       every corner: the race window of section 2.19 and 10 ns elsewhere.
     - Every macro bench at every corner in the sign-off run.
   * - C6
     - A conversion cost 222 to 311 CPU-seconds and CI 52 to 69 minutes.
     - serious
     - Decks end at ``done``, save only their nodes and run only the counts
       a row needs. With the race windows a typical conversion costs about
       400 s on the extracted core (design notes, section 2.19), so the
       100 s aim is missed.
     - CPU time of each bench in the closing record of the sign-off run.
   * - C7
     - The conversion time was judged at code 3, not at the trimmed code.
     - serious
     - ``top`` runs at code 4, the highest code the trim picks at any
       corner, and the accuracy bench prints the time at its own trimmed
       code, at 27 C and the corner's temperature. At 1.32 V it also
       converts 5.0 pF at -40 C at that code (slow is at -40 C already),
       which the row ``conversion_time_cold_high`` judges. The same end at
       code 4 on every process is the record ``make cold-high-code4``
       (it was a stretch row until the sign-off had to fit a CI job,
       design notes, section 2.23), since a slow die is not trimmed to
       code 4 (design notes, section 1.20).
     - Rows ``conversion_time``, ``conversion_time_cold_high``,
       the record ``make cold-high-code4`` and
       ``conversion_time_trimmed``. ``make trim`` warns when the next code
       lies within 6 counts of the best, and row ``trim_code`` compares the
       model's code with the transistors' at typ.
   * - C8
     - The common rail constant of 0.20 pF was off.
     - minor
     - C_c is fitted on the extracted core: 0.11 pF, first on the
       accuracy bench's counts and then again on external counts at 2.5,
       2.75, 4.25 and 4.5 pF, which no row judges (datasheet, section
       4.2). The rail bench reads the rail's own capacitance from its drop
       per cycle, 0.10 pF beside the pin at typ, which the model uses.
     - Row ``error_after_trim``; the rail bench in the model bench.
   * - C9
     - The leakage deck did not converge at slow and had a 0.5 pF pad.
     - minor
     - One pair of macros a run, the 0.3 pF pad, a temperature sweep to the
       corner, and ``{vlow}`` in the chain bench.
     - Rows ``rail_leakage`` and ``one_count_leakage`` at every corner.
   * - C10
     - Yosys's default reader rejected the sequencer, its testbench ran
       outside sign-off and did not check the order of the steps.
     - serious
     - The function assigns to its name, both readers run in ``make test``,
       the testbench checks each step change against the next in sequence,
       and the logic bench runs it in sign-off.
     - Rows ``logic_reset`` and ``sequence_checks``, fault
       ``guard_skipped``.
   * - C11
     - ``make convert`` gave no progress, mixed unit rules and checked
       OFFSET after the simulation.
     - minor
     - Every input is checked first, one unit rule (pF, or fF with f),
       nan and inf refused, a line a phase, a numbered run folder.
     - tests/test_conversion.py.
   * - C12
     - ``chg`` fell and ``run`` rose on the same edge.
     - minor
     - A guard cycle with the charge gate off before each count.
     - Sequencer testbench (step order), fault ``guard_skipped``.

4. Review of the revised budgets
================================

The revised budgets were worked through against the measured figures. The
findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Scaling C_sw cannot close the k window.
     - serious
     - The window is to be closed at the hot end (design notes, section
       1.10). Not closed yet. The +3 sigma die at slow reads about 15.4
       counts/pF from the partial offset run.
     - Rows ``counts_per_250ff_supply`` and ``conversion_time_cold_high``.
   * - P2
     - With the pad the trim sat 1.5 counts from a tie.
     - serious
     - A 0.3 pF MIM twin on ``ci``. Code 3 balances 3.5 pF exactly at typ
       (83 and 83 counts) with code 4 ten counts away, in a hand run of the
       accuracy bench at typ, 1.32 V on the first chain and arbiter.
     - Rows ``trim_separation`` (6 counts or more at typ) and ``trim_code``
       (the model's code against the transistors' at typ).
   * - P3
     - The capture's master reopened on the strobe's fall.
     - serious
     - As C4.
     - Rows ``capture_margin`` and ``arbiter_decisions``.
   * - P4
     - The benches would take 36 minutes on 8 cores before the layout,
       flow and mismatch run.
     - serious
     - The layout fault is aimed at LVS, the circuit faults at the chain,
       leakage and logic benches. CI still runs longer than 30 minutes.
     - The sign-off run's wall time, given in the README.

5. Review of the double-range pair
==================================

The chain without explicit loads and the double range as a second chain
pair behind headers (design notes, section 1.14) change the plan, so the
change was reviewed against the specification alone. The review worked
each case through schematic decks of the chain pair, its headers, clamps
and gated launches, with a lumped wiring load that gives the extracted
core's charge per edge at typ within 3 to 7 %, and did not simulate the
extracted core. It found the header's off current 54.5 pA at ff, 125 C, the
second chain's supply back within 0.02 mV of the rail before each edge at
ss, -40 C, 0.75 V, the race unchanged by ``dbl`` (1.497 and 1.494 ns), and
every node of the second pair driven in both ranges. Its findings and
their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff, 125 C, 1.08 V the single range reads about 14.5 counts/pF
       (3.6 counts per 250 fF), and k spreads 1.92 times over the
       crossings against the 1.76 of the window.
     - serious
     - Open. The charge per edge must not rise more than 13.5 % from
       ss, -40 C to ff, 125 C, and the rail leakage must fall (design
       notes, sections 1.10 and 1.14).
     - Pending item ``crossings`` and row ``counts_per_250ff_supply``.
   * - D2
     - The second pair adds 1.57 times the charge per edge, not 2, so a
       10 pF conversion in the double range takes about 234 us at ss,
       -40 C, 1.32 V.
     - serious
     - Open. A load on the second pair's nodes to bring the ratio to 1.70
       to 1.82 at every corner, sized on the double-range bench.
     - Pending item ``double_range``.
   * - D3
     - The single 0.3/0.13 um clamp, off in the double range, leaks about
       2 nA from the rail at ff, 125 C.
     - minor
     - Open. Two stacked clamps (0.54 nA in the review's deck).
     - Pending item ``double_range`` (no double-range leakage row yet).
   * - D4
     - With k about 13.7 counts/pF in the double range at typ, neighbouring
       trim codes are 6.8 counts apart, and the best code's nearer
       neighbour is about 4 counts away.
     - minor
     - Open. A double-range separation row, or a smaller difference
       between the pads on ``dp`` and ``ci``.
     - Pending item ``double_range``.
   * - D5
     - The ``dbl_b`` inverter and the gated launches draw 8.4 nA in
       standby with ``dbl`` low and 27.3 nA with it high at ff, 125 C.
     - minor
     - Open. The sequencer forces ``dbl`` low in power-down.
     - Row ``standby_current`` (measured with ``dbl`` low).

6. Review of the drawn core
===========================

The drawn and extracted core was reviewed by a clean-clone run of the
project's tests, by reading the netlists, benches, layout script and
records, and by short runs of the arbiter and chain decks at slow and typ
with saved waveforms. The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The slow arbiter deck stopped at 2.78 us with steps up to 5 ns and
       ran with 1 ns; every slow macro row, both arbiter rows, the offset
       row and the chain_load fault were open on simulator stops listed as
       tool faults.
     - serious
     - Race windows with a latch step, 10 ns elsewhere, in every deck that
       runs races (design notes, section 2.19). The 'tool:' rows for
       simulator stops are gone from signoff/pending. The latch step of
       2.19 aliased and held nothing; a quadrature pacer of 0.3 ns period
       now holds it near 30 ps, which ran the three offset samples that
       stopped. The chain deck steps at up to 2 ns outside the windows,
       which ran the chain_load fault at slow (section 2.20).
     - In the clean-clone run of f00a0cc: every macro and block row with
       a figure at every corner, all 30 offset samples, the chain_load
       fault caught. The two stops met on the way, the accuracy bench's
       5.0 pF reading at slow, 1.32 V (run of eea59f6) and the cold-start
       reading at typ, 2.0 pF (run of 20db715), both in the level
       shifter, got a step window of their own (design notes, sections
       2.21 and 2.22).
   * - E2
     - Near-tie decisions depended on the time step.
     - serious
     - The same race window in every deck; the decisions at 2, 1, 0.5 and
       0.25 ns compared at three corners (design notes, section 2.19).
     - Row ``arbiter_half_step``: the arbiter bench runs its races again
       at half the step and counts the decisions that differ outside its
       2 mV tie band, at every corner.
   * - E3
     - The capture latch, not the mutex, decided near a tie.
     - serious
     - The strobe waits for both chain outputs and for a metastability
       filter on the mutex outputs (``ws``, ``wr``), so an undecided race
       fires no strobe and keeps the previous result (design notes,
       section 1.16).
     - Rows ``capture_setup`` (1 ns or more), ``arbiter_decisions`` (the
       capture against the mutex outside the tie band) and
       ``capture_margin`` at every corner; ``undecided_races`` is printed.
       The arbiter bench runs the schematic arbiter with the extracted
       wiring entered by hand, not the extracted core, and no mismatch run
       of it is made.
   * - E4
     - k is about 14 counts/pF at ff, 125 C, 1.08 V and the rail leaks
       6.49 nA at fast.
     - serious
     - Each PMOS path of the ext and int gates and of the reference copy
       is a T whose middle is parked at avdd while off, so the off gate
       feeds the rail instead of draining it (design notes, section 1.17).
       The rail leaks 3.94 nA at fast, and k at ff, 125 C, 1.08 V is 16.54
       on the chain bench. C_sw still rises 4.7 % from -40 to 125 C
       (section 1.19), and the pin-gate on-resistance is 9.0 kOhm at slow
       against a 5 kOhm budget.
     - Rows ``rail_leakage`` and ``chain_k``, and
       ``counts_per_250ff_supply`` at fast with 1.08 V. ``make crossings``
       was not rerun on the extracted core (pending item ``crossings``).
   * - E5
     - A conversion cost 6.2 to 7.6 CPU-minutes on the extracted core.
     - serious
     - The sequencer's bridges no longer cut the truncation tolerance to 1
       in the conversion deck, and races get their own step. A typical
       conversion still costs about 400 s (design notes, section 2.19), so
       the 100 s aim is missed.
     - CPU time of each bench in the closing record of the sign-off run;
       CI wall time in the README.
   * - E6
     - ``make convert`` ran the schematic and stopped at its defaults;
       ``OFFSET=-20f`` was refused; a stopped run printed later phases.
     - serious
     - It runs the extracted core through the top bench's deck, takes
       negative offsets and quotes the simulator's error line (design
       notes, section 2.17).
     - ``make convert`` in CI; tests/test_convert.py through the command
       line.
   * - E7
     - The internal count moved with the external capacitor.
     - moderate
     - Traced to ``dp``, parked on V_low, which feeds V_low and ``vr``
       through the park during the internal count (design notes, section
       2.18). The fix, a V_low branch of its own for the parks, needs a core
       port and is not made.
     - Pending item ``carry_over``; ``make convert RLEAK=1G`` runs.
   * - E8
     - The chains' extracted loads are unbalanced, the arbiter and offset
       decks run hand-entered loads, and the layout script is long.
     - moderate
     - Not fixed. A driver at each chain input balanced the launch nets
       (7.36 and 7.42 fF) but lowered C_sw and took the cold, high-supply
       conversion past 220 us (design notes, section 1.18). The arbiter
       deck still runs the schematic arbiter with hand-entered wiring, and
       the layout script keeps its block builder.
     - Pending item ``layout_script``.
   * - E9
     - Pending reasons quoted hand runs and a wrapper outside the project;
       review rows were stale; C_c was fitted on judged points.
     - moderate
     - signoff/pending quotes only committed decks; rows C5, C6, R5 and S2
       are current. C_c was refitted on external counts at 2.5, 2.75, 4.25
       and 4.5 pF at typ, which no row judges, and stays 0.11 pF
       (datasheet, section 4.2). ``make results`` keeps each run's table
       and values with the commit and the verdict.
     - The pending list against the sign-off report; doc/results.
   * - E10
     - The double range's ratio drifts, well capacitance is missing from
       C_c, and .ci/run was fragile.
     - minor
     - .ci/run checks for ``patch``, takes pytest from apt where pip is
       refused, and prints signoff/pending on every exit. The double range
       and the well capacitance are open.
     - .ci/run with an empty HOME; pending item ``double_range``.

7. Review of the repairs
========================

The plan change (a strobe that waits for the mutex, race-window steps) was
reviewed by arithmetic on recorded figures. The findings and their cover
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At an exact tie the mutex never resolves within the high phase.
     - serious
     - An undecided race fires no strobe and keeps the previous result.
       Setup and agreement are judged outside a stated tie band of 2 mV,
       and undecided races are counted in their own figure.
     - Rows ``capture_setup`` (1 ns or more), ``arbiter_decisions`` (the
       capture against the mutex outside the tie band) and
       ``capture_margin`` at every corner; ``undecided_races`` is printed.
       The arbiter bench runs the schematic arbiter with the extracted
       wiring entered by hand, not the extracted core, and no mismatch run
       of it is made.
   * - Q2
     - A window after the rising edge alone misses the falling launch and
       the capture.
     - serious
     - The window opens at both launch edges and closes when the strobe
       and the slave have settled (design notes, section 2.19).
     - Every deck that runs races.
   * - Q3
     - A breakpoint train costs 150 to 190 CPU-s a conversion.
     - serious
     - No breakpoints: the cap comes from the truncation error of a sine
       that runs only inside the window.
     - Time points per race in the design notes, section 2.19.
   * - Q4
     - Padding the reference launch would fail the current row.
     - serious
     - Load is taken off, never added: the waiting strobe lowered the
       current to 0.2387 uA at typ (design notes, section 1.16). The
       0.2 uA aim is not reached (doc/attempts/supply_current.rst).
     - Row ``supply_current``.
   * - Q5
     - 16.4 counts/pF needs about 1.7 nA of rail leakage at ff, 125 C,
       1.08 V.
     - serious
     - The T pin gates of the design notes, section 1.17: 2.91 nA of
       chain-bench leakage and k of 16.54 at that point.
     - Row ``counts_per_250ff_supply`` at fast, 1.08 V.
