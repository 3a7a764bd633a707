.. ---------------------------------------------------------------------------
.. datasheet.rst    Filtamp capacitive tamper-sense macro
.. ---------------------------------------------------------------------------

==========================================
Filtamp capacitive tamper-sense macro
==========================================

1. Description
==============

Filtamp converts an external sense capacitor of 2 to 5 pF on one pin
(``dp``) into two counts, from which the firmware computes the capacitance
with a one-point production trim. It is a hard macro for IHP SG13G2 with
sg13_lv devices, runs from 1.08 to 1.32 V over -40 to 125 C, and takes a
1.695 MHz clock.

The macro uses iterative delay-chain discharge. The sense capacitor is
charged to AVDD and then supplies a four-inverter sense chain alone. Every
rising clock edge launches an edge into the sense chain and into an
identical reference chain that runs from V_low (0.75 V, filtered from the
bench by a 100 kOhm rhigh resistor and a 10 pF MIM capacitor). Each edge
takes a fixed charge from the sense capacitor, so its voltage steps down and
the sense chain slows. A cross-coupled NAND arbiter decides on every edge
which chain finished first, and the external count N_ext is the number of
edges that the sense chain won. The internal array C_int is then charged
and counted on the same chain and arbiter, giving N_int. Because both counts
come from one chain, the charge per edge, the supply and the arbiter offset
cancel in their ratio.

2. Block diagram
================

The analog top ``filtamp_analog`` holds the blocks below. The sequencer
``filtamp_seq`` is synthesisable SystemVerilog and runs in ngspice under
Icarus through d_cosim.

::

                avdd                          vlow_in (0.75 V)
                 |                               |
            [charge gate]              [vlow_filter 100k / 10p]
                 |                               | vlow
   dp --[ext gate]--+-- vs                       +--[copy of ext gate]-- vr
   ci --[int gate]--+    |                                               |
   [cint_array]          [sense chain x4]                 [ref chain x4]
                          ^ launch --> [NAND arbiter, vlow] <-- launch ^
                                             | lost
   [filtamp_seq] <---- finish ---- [level_shift]

3. Ports
========

The analog top has the ports below. Controls are at AVDD swing and active
high.

==========================  =========  ==================================================
Port                        Direction  Function
==========================  =========  ==================================================
avdd, vss                   supply     analog supply 1.08 to 1.32 V, ground
vlow_in                     input      0.75 V reference from the SoC
dp                          analog     sense pin, 2 to 5 pF plus at most 0.3 pF of pad
clk                         input      1.695 MHz clock, launches one race per rising edge
run                         input      passes ``clk`` to both chains during a count
chg                         input      charges the selected capacitor to AVDD, clears the capture
sel_ext, sel_int            input      connects ``dp`` or ``ci`` to the sense rail
park_ext, park_int          input      parks ``dp`` or ``ci`` at V_low
pd                          input      power-down, clamps the sense rail to vss
dbl                         input      switches in the second chain pair of the double range (not characterised)
clr                         input      holds the arbiter capture at "won"
code0 to code3              input      C_int code, C(code) = 2.0 + 0.5 x code pF
finish                      output     high once the sense chain lost a race
==========================  =========  ==================================================

The sequencer has the ports below.

==========================  =========  ==================================================
Port                        Direction  Function
==========================  =========  ==================================================
clk, rst_n                  input      clock, asynchronous reset (active low)
start                       input      level, held by the firmware until ``busy`` is seen
code[3:0], range_dbl        input      trim code and range, latched at an accepted start
finish                      input      from the analog top
done                        output     high from the end of a conversion to the next start
busy                        output     high from an accepted start until ``done``
count_ext[8:0]              output     edges won by ``dp``, held until the next start
count_int[8:0]              output     edges won by ``ci``, held until the next start
out_of_range                output     a count reached 511
==========================  =========  ==================================================

4. Operation
============

4.1 Conversion
--------------

``start`` is synchronised by two flip-flops, and a conversion begins on
each rising edge of the synchronised level that finds the macro powered
down. A ``start`` held high past ``done`` starts no second conversion. The
sequencer then runs the steps below, one clock cycle (590 ns) at a time.

==================  ===========  ==============================================
Step                Cycles       Controls
==================  ===========  ==============================================
power-down          until start  pd, park_ext, park_int, clr
charge ext          34           chg, sel_ext, park_int, clr
guard ext           1            sel_ext, park_int, clr
count ext           N_ext + 1    sel_ext, park_int, run
charge int          34           chg, sel_int, park_ext, clr
guard int           1            sel_int, park_ext, clr
count int           N_int + 1    sel_int, park_ext, run
==================  ===========  ==============================================

The guard cycle turns the charge gate off one cycle before the first launch,
so the first race of a count never overlaps the charge gate switching.

A count stops at the first edge that the sense chain loses, or at 511, which
sets ``out_of_range``. ``done`` and both counts are then held through
power-down until the next accepted start.

4.2 Reading and trim
--------------------

Production trim applies 3.5 pF at 27 C and 1.2 V, picks the code that
minimises ``|N_ext - N_int|``, and stores the code and the residual offset
e = C(code) x N_ext / N_int - 3.5 pF. A reading is then

    R = C_trim x N_ext / N_int - C_c,  with  C_trim = (3.5 pF + C_c) x C(code) / (3.5 pF + e)

C_c is the capacitance on the sense rail common to both counts. The
integrator adds the pad and wiring capacitance on ``dp`` to it. C_c is
0.11 pF. It was refitted on points that no row judges: the external
counts of the extracted core at typ, at 2.5, 2.75, 4.25 and 4.5 pF, follow
C + X with X = 0.388, 0.435 and 0.404 pF at 1.2, 1.08 and 1.32 V
(least-squares lines through the counts of ``signoff sim
signoff/filtamp.toml sensitivity --corner typ --at cext=2.625p`` and
``--at cext=4.375p``), 0.409 pF on average, less 0.3 pF of pad. A count of
one moves X by about 0.02 to 0.05 pF, so the refit does not differ from the
earlier fit (0.41 pF at 2.0 and 5.0 pF), and C_c stays 0.11 pF. The reading and the trim search are in
``py/filtamp/reading.py`` and ``py/filtamp/trim.py``.

4.3 Pad capacitance
-------------------

At most 0.3 pF of pad and wiring may load ``dp``. It adds to the external
count, and a 0.3 pF MIM twin on ``ci`` (in ``cint_array``) adds the same to
the internal count, so code 3 balances the trim's 3.5 pF and its neighbours
lie several counts away. Both lengthen the conversion. It also raises the untrimmed reading of the top testbench,
which must stay within 4 to 6 pF. With 0.5 pF that reading was 6.07 pF at
the fast corner (bcs MIM). Every macro testbench loads ``dp`` with 0.3 pF.

4.4 Production trim
-------------------

``make trim`` runs the production trim against the real-number model at
27 C and 1.2 V. It applies 3.5 pF, walks the codes from 3 towards the
balance, and writes the best code and its residual offset to
``build/trim/trim.txt``, which ``make convert TRIM=build/trim/trim.txt``
reads in place of ``CODE`` and ``OFFSET``. The model's parameters come from
the block benches of the typical corner (``make model-params``, or the
model bench of the last sign-off run). The trim prints a warning when the
next code lies within 6 counts of the best one, since a model within 2
counts of the transistors could then pick the other code.

5. Real-number model
====================

``model/filtamp_analog_model.sv`` is a timed, real-number SystemVerilog
model of ``filtamp_analog`` with the same ports. The analog pins carry reals
(``dp`` carries the capacitance on the pin). On each launch the selected
rail wins the race while it lies above the decision level, and then drops
by the charge of one cycle divided by its capacitance:

    V(n+1) = V(n) - Q(V(n)) / C,   won while V(n) > V_low + offset + sag_c / C

Q(V) is the charge per cycle with the rail leakage over the whole 590 ns
period, linear between five rail levels from the supply to 30 mV above
V_low. C is the pin's capacitance plus the rail's own (``c_common_ext``) in
the external count, and C(code) of the array plus the rail's own
(``c_common_int``) in the internal count. V_low follows ``vlow_in`` through
the filter, less its droop while counting. ``rleak`` (a plusarg) drains the
pin between launches in the external count.

Every parameter comes from block benches at the same corner, run by the
model bench through the sign-off header and netlist on the extracted core.
The table below lists them.

=======================  ============================================  =====================
Parameter                Meaning                                       Bench
=======================  ============================================  =====================
q_level0 to 4            charge per cycle at the five levels           charge
v_level0 to 4            the five rail levels                          charge
dbl_ratio                double-range over single-range charge         charge
delay                    launch to chain output near V_low             charge
c_common_ext             rail capacitance beside the pin               rail, external count
c_common_int             rail capacitance beside the array             rail, internal count
c_int_base               array base with its pad twin                  cint_mismatch
c_group0 to 3            array groups of 1, 2, 4 and 8 units           cint_mismatch
offset, sag_c            decision level above V_low, and its 1/C part  rail, both counts
droop                    V_low droop while counting                    rail, both counts
tau_filter               V_low filter time constant, 1 us              design value
=======================  ============================================  =====================

The decision level lies about 14 mV below V_low at typ, because the
reference rail sags during each race more than the sense rail does, and it
holds the arbiter's offset. The rail bench reads it directly, with a real
capacitor on the counted pin.

6. Linearity
============

The model reads the whole range after the production trim, from 2.0 to
5.0 pF in 50 fF steps, at every corner and both supply ends, each process
trimmed at 27 C and 1.2 V (``make linearity``, kept with its command in
``doc/records/linearity.txt`` and ``linearity.csv``). The error after trim
lies between -52.3 fF (fast, 1.08 V) and +65.9 fF (typ, 1.08 V), within
the specification's 250 fF and its 125 fF stretch, and the longest
conversion is 207.1 us (slow, -40 C, 1.32 V, 5.0 pF, code 2). The error
steps by one count as the capacitance rises, so it follows a sawtooth whose
period is set by k.

.. image:: plots/error.png

.. image:: plots/time.png

7. Pin leakage
==============

Leakage from ``dp`` to ground drains the sensor between launches in the
external count alone, so the reading falls. The model reads 2.0, 3.5 and
5.0 pF with a resistor from the pin to ground, after a trim without it
(``make pin-leakage``, ``doc/records/pin-leakage.txt``). At typ and at fast
every error stays within 250 fF down to 1 GOhm (-150.8 fF at 5.0 pF,
fast), and 500 MOhm gives -265.3 fF (typ) and -288.3 fF (fast) at 5.0 pF.
The resistance from the pin to ground must therefore be 1 GOhm or more
(about 1.2 nA at 1.2 V) for the 250 fF accuracy. Only the model was run here, and the leakage of the
macro's own pin gates is inside its parameters.

.. image:: plots/leakage.png

8. Double range
===============

The ``dbl`` input switches a second chain pair onto both rails, which
draws 1.62 times the single range's charge per cycle at typ (chain
bench). The 4 to 10 pF range has no bench, trim at 7 pF or row yet, and
its figures are not characterised. The model scales the charge per cycle
by ``dbl_ratio`` and is not compared with the transistors there.

9. Sequencer implementation
===========================

``flow/run_flow.sh`` takes ``filtamp_seq`` through the kit's stock OpenROAD
flow (synthesis, placement, clock tree, routing), times the routed design
at the slow and fast Liberty corners with a 5 % derate, and reports the
figures in section 10. The current is an estimate from OpenSTA's power
report at the typical corner, with 0.2 transitions a cycle on each register
output.

10. Results
===========

The table below gives each row of the specification and the project's own
rows with the least and greatest figure over the corners, the typical
figure and the source. Every figure comes from one clean-clone run of
``.ci/run`` on commit 5914c29 (its sign-off tables are kept in
``doc/results``), and each row that the run of 96d3ed5 before it also
held read the same figures there, whose decks were the same. The model is compared with the
transistors at the code that the trim picks on each corner's
transistors (2 at slow, 3 at typ, 4 at fast). "Extracted" means the macro with the extracted drawn
core and the V_low filter, C_int array and level shifter as schematics.

===============================  ================  =================  =========  =========
Row                              Limit             Least to greatest  Typical    Source
===============================  ================  =================  =========  =========
function, reading of 5.0 pF      4 to 6 pF         4.520 to 5.470 pF  4.935 pF   extracted
counts_per_250ff                 4 or more         5 to 8 counts      6 counts   extracted
error_after_trim, both supplies  within 250 fF     -40.7 to +43.6 fF             extracted
mismatch_error_2p0, 3 sigma      within 250 fF     -56.9 to +60.4 fF             model
mismatch_error_5p0, 3 sigma      within 250 fF     -85.7 to +65.7 fF             model
conversion_time, 5.0 pF, code 4  220 us or less    169.5 to 207.3 us             extracted
cold_start                       1 count or less   0 to 1 count                  extracted
supply_current, 5.0 pF           0.25 uA or less                      0.2387 uA  extracted
standby_current                  500 nA or less    0.64 to 86.9 nA               extracted
model_agreement                  2 counts or less  1 to 2 counts      1 count    model
trim_code                        0                 0                  0          model
logic_bench, logic_reset         0                 0                  0          RTL
flow_setup_slack                 0 ns or more      469.8 ns                      routed
flow_hold_slack                  0 ns or more      0.101 ns                      routed
flow_violations                  0                 0                             routed
logic_current (reported)                                              5.62 uA    routed
core_counts_per_250ff            4 or more         5 to 8 counts                 extracted
===============================  ================  =================  =========  =========

The project's own rows
(capture setup and hold, arbiter decisions, leakage, k, trim separation,
offset and array mismatch, the conversion at the cold, high-supply end,
and the mean external count per 250 fF from 2.0 to 5.0 pF at both supply
ends, 4.83 at its lowest, at fast and 1.08 V) are in ``doc/results``, each
with its worst corner. The conversion at
code 4 on every process at -40 C and 1.32 V, which no row gates, is kept
outside the sign-off as the record ``make cold-high-code4``
(``doc/records/cold-high-code4.txt``, run on the tree of 5914c29): 213.79 us
at typ, 227.36 us at slow and 200.22 us at fast, as in the clean-clone run
of 96d3ed5, where it was a stretch row. Slow misses 220 us there, but the
trim picks code 2 at slow, where the conversion takes 207.89 us. The record
also holds the rows that ``signoff sim`` prints for the top bench at that
point, where they do not apply; supply_current there (0.258 to 0.263 uA)
is outside the typical conditions at which the specification sets it.

The drawn core is shown below (``doc/plots/plot_layout.py``), and the
external count against capacitance, model and transistors, after it
(``doc/plots/plot_records.py`` from ``doc/records/model_points.csv``).

.. image:: plots/layout.png

.. image:: plots/counts.png

Noise of the clocked circuit is not quoted. No ``.noise`` estimate was
run.

