.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met and their fixes
.. ---------------------------------------------------------------------------

======================
Filtamp design notes
======================

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures up to section 1.13 are from the schematic with estimated
wiring, and later ones from the extracted drawn core where they say so.

1. Circuits
===========

1.1 Charge gate PMOS with its bulk on the rail
----------------------------------------------

The first pin-gate netlist put the bulk of the charge-gate PMOS on ``vs``.
At fast it drove 185 nA into the rail with the rail at 0.75 V, through the
forward-biased drain junction. The device now has its drain on ``vs`` and
its source and bulk on ``avdd``.

1.2 Gate tunnelling of wide array switches
------------------------------------------

The first array used 10 um PMOS switches and PMOS parks. At typical, code 15
leaked 0.41 nA from ``ci`` through the gates of the on switches, which the
external count never sees. The switches are now 0.15 um wide and 2 um long,
which balances subthreshold leakage of the off switches against tunnelling
of the on switches, and the parks are a single NMOS.

1.3 Array leakage seen by the internal count only
--------------------------------------------------

With the switches of 1.2 each group still leaves one off path from ``ci`` to
V_low during the internal count, about 0.43 nA in all at fast, against the
0.1 nA budget. The pin gates now hold a copy of one group switch for each of
the four groups from ``dp`` to V_low, so the external count sees the same
paths. The leakage bench then reads 0.034 nA at fast and 0.077 nA at
typical. The rest comes from gate tunnelling of the selected switches, which
rises with the code and has no twin.

1.4 Pin-gate on-resistance against rail leakage
-----------------------------------------------

The ext and int gates meet the 4 nA leakage share at fast only with a
2.4 um PMOS, whose on-resistance at 0.75 V and slow is 7.3 kOhm against the
5 kOhm budget. On-resistance times off leakage is about 22 kOhm x nA at any
length in this kit, so both budgets can't hold. Leakage was kept, because it
sets k, and the reference chain runs behind a copy of the ext gate, so the
rail droop that the resistance causes is present in both chains.

1.5 Level shifter stuck at slow
-------------------------------

The first level shifter did not switch at slow, because its 0.3 um stacked
pull-downs lost to the cross-coupled pull-ups (4 uA of contention). The
pull-ups are now 0.15/2 um and the pull-downs 0.4 um wide.

1.6 Switched capacitance of the first chain
-------------------------------------------

The first delay chain switched 33 fF a cycle, mostly gate capacitance of
its own devices. Shorter PMOS, smaller arbiter input gates and a minimum MIM
on the inner nodes only brought it to 19.8 fF at typical.

1.7 Chain leakage at fast
-------------------------

Two-device stacks at minimum size leak 0.54 nA (NMOS) and 0.37 nA (PMOS)
each at ff, 125 C, and the on gates add about 0.5 nA of tunnelling, so one
chain leaks 2.7 nA against its 1 nA share. Three-device stacks would add
gate capacitance past the 20 fF of C_sw. With the pin gates the rail leaks
6.5 nA at fast against the 5 nA budget. This row is open.

1.8 Bleed of the double-range plates
------------------------------------

With ``dbl`` low the floating double-range plate follows a high node and
its off switch discharges it at about 0.5 nA a node. The switch is a stack
of three NMOS, which brought the chain's fast leakage from 3.08 to 2.71 nA.

1.9 Pad capacitance and the untrimmed reading
---------------------------------------------

With 0.5 pF of pad on ``dp`` the untrimmed reading of 5.0 pF with the
3.5 pF code was 6.07 pF at fast, over the 6 pF of the function row, because
the pad is seen by the external count alone and the bcs MIM makes C_int
10 % small. The datasheet now allows at most 0.3 pF of pad and wiring, and
the reading is 5.83 pF at fast.

1.10 The k window at the hot, low-supply crossing
-------------------------------------------------

The chain bench now runs the core itself, with its launch drivers, its
estimated wiring and the ext gate in front of the rail, and works out k from
the charge per cycle at the supply and 30 mV above V_low, leakage included.
It reads 21.3 counts/pF at typ, 17.4 at slow, 22.6 at fast and 14.8 at ff,
125 C, 1.08 V with bcs passives (``signoff sim signoff/filtamp.toml chain
--corner fast --at vdd=1.08``), where 16.4 is needed. There the rail leaks
6.4 nA and the charge per edge is 23.3 fF. Hand DC runs at that crossing put
2.8 nA in the off int gate PMOS (2.4/0.5 um, 0.33 to 0.57 V across it),
0.8 nA in the other pin-gate paths and 1.9 nA in the chain. Stacking the
pass PMOS only halves its off current, and its on-resistance times off
current stays at 22 to 25 kOhm x nA. With the hot-to-cold ratio of C_sw
measured at 1.06, the floor of 16.4 needs 2.5 nA or less of rail leakage
there. The next attempt narrows the ext and int gates and their reference
copy to about 0.6/0.5 um (about 31 kOhm at slow, 0.7 nA off), holds the
race droop with a matched MIM of about 100 fF on ``vs`` and ``vr``, and
moves the chain to three-device NMOS stacks. None of that is simulated yet.
A three-NMOS stack with 0.15/0.5 um PMOS doubled the chain delay and raised
C_sw to 26 to 29 fF through crowbar charge, so the stacks keep minimum
length.

1.11 Drawn wiring of the chains
-------------------------------

The first drawn core, routed in channels, put 9 to 11 fF on each inner chain
node and 36 fF on ``out_s``, 14.6 fF of it coupling to ``out_r``, and the
extracted external count fell from 79 to 25 to 28 at typ. A compact chain
with its stages side by side, the arbiter above the launch drivers with its
inputs in mirror order, and the chain outputs spaced from ``dbl`` brought
the wiring to about 3.8 fF on each inner node and 8.7 fF on each output.
The extracted core still reads 44 and 47 counts at 3.375 and 3.625 pF
(3 counts per 250 fF) where the schematic without wiring reads 90 and 96
(``signoff sim signoff/filtamp_core.toml core --corner typ --at cext=3.5p``).
The inner-node MIMs (about 2 fF each) and part of the wiring must go, and
the output wiring must be budgeted at 9 fF rather than 3 fF. Section 1.14
takes both steps.

1.12 Capture hold
-----------------

The master of the first capture reopened on the strobe's fall, the event
that also closes the slave. Measured from the slave closing to the master
opening, the hold was -0.09 ns at fast. The master is now open only while
the launch is high and the strobe low (a NOR of ``launch_b`` and the
strobe), so it stays closed from the falling launch until the next one, and
the hold is 285 to 291 ns at every corner. At ss, -40 C a race 0.5 mV from
the tie left the mutex at 0.35 and 0.41 V 110 ns after the launch, because
it resolves on subthreshold currents at 0.75 V, and the capture still held
a clean level.

1.13 Floating double-range plates
---------------------------------

While ``dbl`` is low, each double-range plate and the two inner nodes of its
off switch stack were held only by the leakage of that stack, attoamperes
at ss, -40 C. The chain bench needed nodesets at 0 V to find its operating
point at slow, and with 1 TOhm from every node to ground in place of the
nodesets it stopped with "timestep too small" at 3.57 us. A minimum PMOS
(0.15/0.13 um) from each chain node to its plate, gate on ``dbl``, now
holds the plate at the node whenever the node is high, so the plate carries
no charge while ``dbl`` is low; in the double range the PMOS is off and the
NMOS stack grounds the plate as before. The plate's junctions and the
PMOS's own now switch with the node. The chain bench reads k = 16.47
counts/pF at slow (C_sw = 23.22 fF), 20.24 at typ and 21.50 at fast
(``signoff sim signoff/filtamp.toml chain --corner C``, nodesets kept),
against 17.3, 21.3 and 22.6 with the floating plates (section 1.10 and a
hand run with KLU, section 2.14): the tie costs about 5 % of k and leaves
0.4 % over the 16.4 floor at slow. The drawn core holds the eight tie PMOS
in the PMOS row beside the inverter pairs, each gate run down to the
``dbl`` bar and each source taken to the plate riser on metal 3. DRC and
LVS pass, the extracted wiring is 465.8 fF (458.9 fF before), and the area
is unchanged at 4493 um^2 (``signoff run signoff/filtamp_core.toml --only
drc,lvs,pex``).

1.14 Chain loads and the double-range pair
------------------------------------------

With the plates tied (section 1.13), each double-range plate carried 2.2 to
2.5 fF of drawn wiring and followed its node, and the node itself carried
4.1 fF, so the drawn wiring added about 25 fF to each chain's 23 fF and the
extracted core read 2 to 3 counts per 250 fF. The chain is now four plain
stacked inverters with no explicit load. The inner-node MIMs, the plates,
their ties and their switch stacks are gone, and each inner node carries
1.3 fF of wiring. The double range is a second chain pair that joins the
rails only while ``dbl`` is high. Its supplies come from ``vs`` and ``vr``
through headers, its inputs from a NOR of ``launch_b`` and ``dbl_b``, and
while ``dbl`` is low a clamp grounds each supply and the NOR holds each
input low, so none of its nodes floats. The first header, a 1/0.13 um PMOS
with Vgs = 0, leaked 15 nA from the rail at ff, 125 C (chain bench
``leak_na`` 20.7 nA). Two 0.15/2 um PMOS in series leak 0.075 nA there and
pass 89 nA with 50 mV across them at ss, -40 C, 0.75 V, far above the mean
current of the second chain (hand DC runs of the devices alone).

On the extracted core the chain bench reads k = 18.48 counts/pF at slow,
21.70 at typ and 22.74 at fast (C_sw 21.4, 22.6 and 23.9 fF), and 35.3 fF
of switched capacitance at typ with ``dbl`` high, 1.57 times the single
range (``signoff run signoff/filtamp.toml``, with the arbiter of section
1.15). The core bench reads 5 counts per
250 fF at typ at 2.0, 3.5 and 5.0 pF (``signoff sim
signoff/filtamp_core.toml core --corner typ``). The chain outputs carry
7.3 fF (``out_s``) and 8.2 fF (``out_r``) and the launch nets 17.3 and
13.2 fF, an imbalance of the drawn core that the trim takes up at the trim
point and that is not yet removed.

1.15 Supply current and the arbiter wiring
------------------------------------------

The first top run on the extracted core drew 0.269 uA at typ against the
0.25 uA limit, because every arbiter net that switches each cycle is drawn
from ``vlow``, and the arbiter's wiring came to 249 fF in all (``ck``
alone 25 fF, since the strobe buffer sat at the far end of the row from the
enable gate). The arbiter is now drawn with the mutex at the left end and
the strobe, the enable and the capture in signal order after it, which
brought its wiring to 207 fF and the current to 0.2515 uA (``signoff sim
signoff/filtamp.toml top --corner typ``). The strobe MIM is now the minimum
(1.3 um2), since ``done`` carries about 6 fF of wiring of its own, and the
NOR gates of the double-range launch are halved, which takes about 6 fF
off ``vlow`` and 1 fF off ``launch_b`` each cycle. The current is then
0.2465 uA at typ (``signoff run signoff/filtamp.toml``), 1.4 % under the
limit. The launch nets (about 50 fF from ``avdd`` each cycle) and the
arbiter's clocked nets are the largest parts that are left.

1.16 Strobe that waits for the mutex
------------------------------------

The strobe of section 1.12 rose a fixed delay (a NAND pair, a NOR and the
MIM on ``done``) after both chain outputs were high, 2.1 to 2.5 ns after the
slower one. Near a tie the capture latch, not the mutex, then decided. In a
race at 0 mV the mutex output settled 2.63 ns after the master had closed,
and at ss, -40 C a near-tie takes over 100 ns to resolve, so no fixed delay
bounds the wait (Filtamp design review, E3 and Q1).

The strobe now waits for a metastability filter on the mutex. Each filter
output is a PMOS whose gate is one mutex output and whose source is the
other, with an NMOS pull-down on the same gate, so ``ws`` rises only once
``qr`` stands a PMOS threshold above ``qs`` and ``wr`` only the other way
round. ``wr`` is the master's input in place of the decision buffer and its
dummy. One static gate drives ``ckb``. Its pull-down conducts while ``s``
and ``r`` are high, ``ws`` or ``wr`` is high, and the master is still open
(``en``) or the strobe has fired (``ck``), and each chain output drives one
upper and one lower NMOS of its two branches and a 0.3 um PMOS, the load of
the former NAND pair. A 0.15/3 um NMOS between ``ckb`` and the branches,
its gate on ``clrb``, slows the fall of ``ckb`` so that the master closes
at least 1 ns after its input has settled at fast. Placed below the
branches it gained little from its length (setup 1.34 ns at fast with
3 um and 1.48 ns with 5 um, hand runs with a 0.125 ns step), because the
inner nodes pulled ``ckb`` down ahead of it by charge sharing.

The master still opens on the rising launch and closes on the strobe's
rise, and the slave is open while the strobe is high. The falling launch
closes the master and drops ``en``, so a race that the mutex has not
decided by then fires no strobe, and the slave keeps the previous result,
which is one count more at a tie. A decided race holds its strobe until the
first chain output falls, after the master has closed, and ``lost`` has
settled within a few ns of that. Clear holds the strobe off and forces both
latches as before.

The arbiter bench (``signoff sim signoff/filtamp.toml arbiter --corner
C``, schematic with the extracted wiring of the arbiter's ports entered by
hand) gives the figures below, with the tie that the bench places. Setup,
agreement and the half-step check are judged outside a tie band of 2 mV. The band is that wide because earlier
sizings read races up to 1.5 mV from the tie either way at fast with the
0.5 ns step of the race window, while hand runs of the same deck with a
0.125 ns step gave a single step at the tie.

======  =========  ==========  ===============  ===============  =======================  =======
Corner  Hold (ns)  Setup (ns)  decision_errors  undecided_races  half_step_disagreements  Tie
======  =========  ==========  ===============  ===============  =======================  =======
typ     290.88     2.22        0                0                0                        -0.5 mV
slow    288.36     3.85        0                1                0                        -0.5 mV
fast    292.20     1.74        0                0                0                        -1.5 mV
======  =========  ==========  ===============  ===============  =======================  =======

The race left undecided at slow is the one at 0 mV, which fired no strobe
and kept the result of the race before it. The deck has no row on
``undecided_races``, since any count within the tie band is correct. The
core bench on the extracted core reads 6 counts per 250 fF at typ at 2.0,
3.5 and 5.0 pF (54 and 60, 89 and 95, 124 and 130 counts; ``signoff sim
signoff/filtamp_core.toml core --corner typ``), where section 1.14 read 5.

The change takes out the decision buffer and its dummy, the NAND pair,
the NOR and the MIM on ``done`` (1.3 um2, about 2 fF), and adds the filter
and the strobe gate. The arbiter's inner nets carry 127.7 fF of extracted
wiring against 116.5 fF before (every capacitor with a terminal on one of
them, counted once), and the core's wiring is 494.0 fF against 484.5 fF
(``signoff run signoff/filtamp_core.toml --only drc,lvs,pex``, both passing;
the area is 5160 um2 against 5207 um2). The nets that switch in a race won
are listed below with their extracted capacitance. The sum counts coupling
between two of them twice.

=================================================  ==========  ==========
Nets switching in a race won                       Before      After
=================================================  ==========  ==========
``qs``, ``ms``                                     12.7 fF     12.0 fF
``dum`` / ``ws``                                   2.6 fF      5.6 fF
``na``, ``nb``, ``ma``, ``mb``, ``po``, ``done``   29.8 fF     -
MIM on ``done``                                    about 2 fF  -
``nt``, ``n1``, ``n2``, ``nm``, ``nd``, ``pk``     -           19.3 fF
``ckb``, ``ck``                                    25.6 fF     34.9 fF
``en``, ``enb``, ``enp``                           18.6 fF     25.7 fF
Sum                                                91.3 fF     97.6 fF
=================================================  ==========  ==========

By that sum the wiring adds about 6 fF a cycle on ``vlow``. The enable now
sits before the strobe in the row, which shortens ``launch_b`` from 16.8 to
15.7 fF, and the chain outputs carry 6.95 fF (``out_s``) and 6.94 fF
(``out_r``) against 7.30 and 8.16 fF, now balanced. The supply current
measured on the extracted core fell. In a hand run of a copy of the core
bench (extracted core at typ, 3.5 pF, 20 races won, not committed), the
core drew 170.4 nA from ``vlow`` against 181.1 nA with the former arbiter,
about 8 fF a cycle less at 1.3 nA per fF, and 115.1 nA from ``avdd``
against 116.3 nA. On the schematic the arbiter bench drew 43.8 nA from
``vlow`` in a race won against 44.4 nA before (hand runs). The part of the
fall that the wiring does not explain was not broken down. The top bench
on the extracted core reads a mean supply current of 0.2387 uA at typ
against 0.2465 uA in section 1.15, and 4.935 pF for 5.0 pF untrimmed
(132 and 107 counts, 184.9 us) (``signoff sim signoff/filtamp.toml top
--corner typ``).

With the chain outputs now equally loaded the reference chain is no longer
the slower one at equal rails, so a count runs a few races longer. The 5.0
pF conversion at code 4 at -40 C and 1.32 V in the same run took 213.8 us
(159 and 129 counts), within the specification's 220 us limit, where
signoff/pending quotes 207.3 us with the former arbiter.

The offset bench at typ with 3 mismatch samples (``signoff sim
signoff/filtamp.toml offset --corner typ --samples 3``) gave -4.375 mV for
sample 2, and samples 1 and 3 stopped with a NaN at 1.597 and 1.008 us.
With the former arbiter sample 2 stopped at 1.007 us and the other two ran.
That deck still steps up to 50 ns through its races, with no race window.

While the sizes were chosen, seven of thirteen sizings stopped with a NaN
in the first run, six at fast and one at typ, always in a near-tie race
while the mutex regenerated with steps of 0.3 to 0.5 ns (the stop of
section 2.16). The two of them that were tried with a 0.125 ns step ran
at fast. The committed circuit runs both passes at all three corners, but the stop can
come back with any change to the circuit or the deck.
1.17 Off pin gate leaking out of the rail
-----------------------------------------

The off int gate PMOS (2.4/0.5 um) drew 2.8 nA from the rail at ff, 125 C
with Vsg = 0 at the top of the external count, and the rail leaked 6.49 nA
at fast against the 5 nA row (section 1.10). Its leakage falls tenfold in
the first 50 mV of a count, but the chain bench takes the charge per cycle
as linear between the supply and V_low, so it charged the whole count with
it. Each PMOS path of the ext and int gates and of the reference copy is
now a T: a 2.0/0.25 um device on the rail side, a 3.2/0.25 um device on the
pin side, and a 0.15/2 um park that holds the middle at avdd while the gate
is off and lets go in power-down. The off gate then passes current from
avdd into the rail as the rail falls, which is common to both counts and
raises k at the hot end. The table below gives the figures on the extracted
core.

===============================  ===========  ===========  ==================================================================
Figure                           Single PMOS  T            Command
===============================  ===========  ===========  ==================================================================
rail_leakage, fast, worst        6.49 nA      3.94 nA      ``signoff sim signoff/filtamp.toml leakage --corner fast``
one_count_leakage, fast, worst   0.003 nA     0.031 nA     the same
Rail current at 0.75 V, fast     out of rail  3.66 nA in   the same, ``rail_high=0``
k, ff, 125 C, 1.08 V             14.93        16.54        ``signoff sim signoff/filtamp.toml chain --corner fast --at vdd=1.08``
On-resistance, slow              7.34 kOhm    9.01 kOhm    ``signoff sim signoff/filtamp.toml pingates --corner slow``
Standby current, fast, 125 C     90.3 nA      90.7 nA      ``signoff sim signoff/filtamp.toml standby --corner fast --at temp=125``
===============================  ===========  ===========  ==================================================================

The on-resistance budget of 5 kOhm at 0.75 V and slow is missed further, by
9.0 kOhm. The rail-side device alone sets the current into the rail, and a
wider one trades on-resistance against that current at the bottom of a
count, which the rail_leakage row also judges with the rail at 0.75 V. With
the park tied to avdd in power-down the standby current at fast and 125 C
rose to 99.9 nA, because the clamp holds the rail at 0 V there, so the park
now has a second 0.15/0.5 um device gated by ``pd``.

Two runs did not complete with the T in place at first. The leakage deck at
slow found no operating point at codes 0 and 15 with the rail at the
supply, where the earlier pin gates ran. Its temperature sweep now starts
at 130 C in place of 60 C, and every point of every corner runs (worst
3.94 nA at fast, ``signoff sim signoff/filtamp.toml leakage --corner C``);
starts of 90 and 125 C gave the same figures to three digits at slow. The
top deck at tt, -40 C, 1.32 V stopped with "timestep too small" at
215.8 us during the internal count, in a run without the race windows of
section 2.19. With the windows it runs through: 159 and 129 counts and
213.79 us of conversion (``signoff sim signoff/filtamp.toml top --corner
typ``, with the arbiter of section 1.16).

1.18 Launch drivers at the chain inputs
---------------------------------------

The launch nets carry 47 fF of drawn wiring switched from avdd each cycle
(``launch_s`` 17.3 fF, ``launch_r`` 13.2 fF, ``launch_b`` 16.9 fF), about
94 nA of the 116 nA that one core draws from avdd while it counts at typ,
and the two chain inputs are loaded unequally. A layout with its own
driver and gated double-range launch at each chain input, with only
``launch_b`` across the core, gave the extracted loads below
(``signoff run signoff/filtamp_core.toml --only drc,lvs,pex``).

===========  ========  ===========
Net          Drawn     Drive block
===========  ========  ===========
launch_s     17.28 fF  7.36 fF
launch_r     13.24 fF  7.42 fF
launch_b     16.89 fF  17.90 fF
===========  ========  ===========

It took the mean supply current of a 5.0 pF conversion at typ from 0.2468
to 0.2280 uA (``signoff sim signoff/filtamp.toml top --corner typ --at
vdd=1.2 --at temp=27``). It also lowered the switched capacitance by about
1.3 fF at every corner, because the shorter ``launch_s`` no longer coupled
into the rail and the chain's first stage, so k rose by about 6 %: 17.83
counts/pF at ff, 125 C, 1.08 V, and 29.04 at tt, -40 C, 1.32 V against the
28.8 of the plan. The 5.0 pF conversion at code 4, typ, -40 C, 1.32 V then
took 223.2 us against the 220 us of the specification (``signoff sim
signoff/filtamp.toml top --corner typ --at vdd=1.32 --at temp=-40``), so
the layout was withdrawn. It can come back with about 1.3 fF of fixed,
temperature-flat load on each chain, which section 1.19 did not find.

While a core counts at typ it draws about 182 nA from ``vlow``, of which
the reference chain takes about 28 nA, so the arbiter is the largest part
of the supply current. The sense rail ``vs`` carries 39.7 fF of wiring
against 21.0 fF on ``vr``, because it runs from the pin gates to the sense
chain and the headers. It does not switch, and a change of the pin gates'
port order only moved its coupling from ``ci`` to ``vlow``.

1.19 Switched capacitance from cold to hot
------------------------------------------

C_sw rises with temperature and with process. With the drive blocks of
section 1.18 it was 20.75 fF at tt, -40 C against 21.87 fF at tt, 125 C
(1.08 V), and 20.10 fF at slow against 22.56 fF at ff, 125 C, 1.08 V, on
the extracted core. Most of the rise is gate charge of the chain's own
devices, which grows as the thresholds fall. A bare chain with fixed loads
in place of wiring showed 2.2 fF of rise from ss, -40 C to ff, 125 C with
or without the loads, so only a larger share of fixed load can flatten it.
Longer inner PMOS (0.38 to 0.45 um in stages 2 and 3) added about 0.5 fF
and brought k at tt, -40 C, 1.32 V to 28.07 to 28.76 counts/pF, but with
any of them the leakage deck at typ lost its first operating point (dynamic
gmin stepping failed), settled the arbiter capture and the level shifter
in other states, and read 0.1008 nA of one-count leakage at code 15 where
the same netlist without its wiring capacitors reads 0.0768 nA. The chain
stays at 0.35 um in every stage.

1.20 Conversion time at the cold, high-supply end
-------------------------------------------------

The counts are highest at -40 C and 1.32 V. The project row
``conversion_time_cold_high`` ran the top bench there at code 4 on every
process, and at slow it read 227.36 us against 220 us (165 and 146 counts;
clean-clone run of commit 0db4e68). Code 4 is the highest code the trim
picks at any corner, but a slow die is trimmed to code 2 (the accuracy
bench's trim at 27 C, 1.2 V), and the design review's fix C7 asks for the
time rows at the code the trim picks at each corner. The row therefore
moved to the accuracy bench: at 1.32 V, after its trim, it converts 5.0 pF
at -40 C at the trimmed code, or, at slow, whose corner is -40 C already,
takes its own 5.0 pF reading at 1.32 V. The code-4 run stays as the stretch
row ``conversion_time_cold_high_code4``, printed and gating nothing, so the
figure of a die trimmed one or two codes too high is still seen in every
run.

``signoff sim signoff/filtamp.toml accuracy --corner C --at vdd=1.32`` on
the circuits of commit 46eb429 gave 204.94 us at typ (code 3, 159 and 114
counts) and 200.22 us at fast (code 4, 153 and 112). At slow the same
conversion is the 5.0 pF reading at 1.32 V, 207.89 us at code 2 in the
clean-clone run of commit 0db4e68. The attempts at the k window that the
code-4 figure was missed on are in doc/attempts/chain_k.rst.

2. Simulation
=============

2.1 Stalls after a near-tie in the arbiter
------------------------------------------

ngspice stopped with "timestep too small" in macro decks at ss, -40 C,
for example 79.5 us into the slow top run, about 30 ns after the launch
that ends the external count, and in the cold start at slow with 5.0 pF.
At that launch the two chain outputs rise within a few picoseconds of each
other, and the mutex resolves slowly from about 0.45 V on both sides, on
subthreshold currents of the 0.75 V arbiter at -40 C. A deck that saved
every node from 79.0 us showed nothing else moving. The stall came at the
same time point with gmin at 1e-15 and with itl4 at 100, within 10 ns of
it with the trapezoidal method and with a 1 TOhm rshunt, and at 0.15 us
with reltol at 1e-3. It moved with
abstol: 1 pA and 0.1 pA stalled there, 10 fA passed it and stalled at the
int count's own near-tie (140.8 us), and 1 fA and 0.1 fA ran both counts
through. The default absolute tolerance of 1 pA is thus as large as the
currents that decide the race, and the macro decks now set
``abstol=1e-15`` in ``benches/macro.spice``. These were hand runs of the
top deck outside sign-off. In the sign-off run of commit 83e3a4a the slow
top run reads 94 and 69 counts, as it did with the shorter steps, and
hand runs of a typical conversion gave the same counts and time with
either tolerance at about the same CPU time. The
runner that repeated a stalled deck with shorter steps is gone, and top,
coldstart and standby are plain decks.

The PWL clock still carries breakpoints 10 ns and 2 ns ahead of every
edge, which keep the step short into each launch.

2.2 Comparisons in ngspice control scripts
------------------------------------------

A ``>`` or ``<`` inside ``let`` or ``if`` is read as a redirection, so the
benches use ``gt``, ``lt`` and ``le``.

2.3 Empty measurement windows
-----------------------------

An ngspice ``avg`` whose window runs past the end of the run returns 0 with
no error. The block benches check the run length and the sign of every
current before they print a figure.

2.4 Sequencer reset at time zero
--------------------------------

A ``rst_n`` that starts low gives Icarus no falling edge, so the
asynchronous reset took effect only at the first clock edge, and every
output sat at 0 until then. The benches hold ``rst_n`` low across the first
clock edges.

2.5 Operating point of the macro at -40 C
------------------------------------------

The operating point of the powered-down macro failed at fast, -40 C. The
macro decks now ramp both supplies from zero and start the transient with
``uic``.

2.6 Stop of the external count at time zero
-------------------------------------------

The external-count deck stops at the rise of ``sel_int``. The output
bridges drive vdd/2 until the first clock edge, which at 1.32 V is above a
0.6 V stop level, so the fast run stopped at once. The stop level is now
0.9 V, above the highest vdd/2 and below the lowest vdd, and the deck fails
if it stops before 20 us.

2.7 Leakage deck at the slow corner
-----------------------------------

The operating point of the twelve macros of the first leakage deck did
not converge at ss, -40 C. One pair of macros (ext and int setting) a run
converged with the rail at the supply, but with the rail at 0.75 V it
failed at codes 0 and 15. Gmin and source stepping ended in NaN on every
node. A copy without the double-range plates, whose nodes have no DC path
with ``dbl`` low, converged there, and so did a copy without the arbiter,
whose capture holds a latch loop. Held plates, nodesets on the latches, a
clear held high, KLU,
larger iteration limits, a DC sweep of the rail and a ramped rail all
failed at one point or another, or left a settling tail of tens of
microseconds at code 15. A 10 TOhm rshunt converged at slow but failed at
typical, and a 1 TOhm one added up to 20 pA to the figures.

Each run now solves one pair at the code and rail level that the row gives
(six runs a corner), and follows the operating point down a DC sweep of
temperature from 60 C to the corner's, where it converged at every point
of every corner in hand runs and in the sign-off run of commit 83e3a4a.
At typical and fast the figures of the hand runs agree with a direct
operating point within 0.2 %.

2.8 Cold start at slow with 5.0 pF
----------------------------------

The cold-start deck at slow with 5.0 pF stalled in every attempt of the
first runner. It is the near-tie of note 2.1, met four times in this
deck, and it runs through with the tolerance of that note.

2.9 One sequencer image a run
-----------------------------

A sensitivity deck that ran its two external counts with ``alterparam`` and
``reset`` read 80 counts in its first transient and then stopped, because
Icarus refused to load the sequencer a second time in one ngspice run ("This
VVP simulation has already run and can not be reused"). Both counts now come
from one transient. The first count reads ``cext`` less 125 fF. At its end
the deck holds the sequencer in reset, switches a second 250 fF electrode
onto the sensor, releases the reset and raises ``start`` again, each step
an ``alter`` of a bench source at a ``stop`` followed by ``resume``. Only
the external counts are simulated. The first typical run read 80 and 86
counts (``signoff sim signoff/filtamp.toml sensitivity --corner typ --at
cext=3.5p``, before the changes of this step to the chain and arbiter).

2.10 CPU time of a conversion
-----------------------------

A typical external count (72 us simulated, 3.5 pF) took 137 s of CPU in a
hand run of the sign-off deck, with 27 800 accepted and 10 900 rejected
time points and 91 % of the time in device evaluation. In the counting
cycles about 160 time points fall in each 590 ns period, 75 of them within
30 ns after each clock edge, where both chains, the mutex, the capture and
the level shifter switch in turn. The options below were tried on the same
deck.

=====================================  ===========  ==========================================
Setting                                CPU time     Result
=====================================  ===========  ==========================================
trtol 7 (``set xtrtol=7``)             95 to 105 s  count ended one cycle later, and the slow
                                                    top run stalled at 149.7 us
reltol 1e-3                            10 s         wrong decisions, count ended after about
                                                    8 edges
reltol 3e-4                            77 s         stalled at the end of the count
chgtol 1e-13                           13 s         wrong decisions, as reltol 1e-3
trapezoidal                            88 s         count ended two cycles later
=====================================  ===========  ==========================================

The count rests on the charge taken by every edge to about 0.1 %, so the
tolerances stay at reltol 1e-4 with the gear method and ngspice's own trtol.
A whole conversion takes about 200 s of CPU at typical and 270 to 410 s at
slow, against the 100 s aim, which is missed. The decks end at ``done``, save
only the nodes their figures need, and simulate only the counts a row needs.

2.11 Stall at power-up at ss, -40 C, 1.32 V
-------------------------------------------

With the 0.3 pF twin on ``ci``, the top deck at ss, -40 C and 1.32 V
stopped with "timestep too small" at 4.9 us. V_low was still rising
(0.52 V), because the filter charges the parked array through its 100 kOhm
resistor with a time constant of about 4 us there, and the latch of the
level shifter flipped slowly as the supply of its input stage rose, just
as the charge gate turned on. Without the twin, with abstol 1e-16, or with
the trapezoidal method the same deck ran through. The conversion now starts
at 12 us, when V_low has settled, which is also how the firmware uses the
macro (V_low is never switched off). Both slow top runs then ran through
with the first capture.

With the launch-gated capture (section 1.12) the same slow run at 1.32 V
stopped at 212.3 us, at the near-tie that ends the internal count. Hand
runs of that deck ran through with abstol 1e-16 (141 and 126 counts,
524 s), with the trapezoidal method (142 and 126 counts, 429 s) and with
reltol 5e-5 (141 and 126 counts, 611 s). In the clean-clone sign-off run
of commit 66eed84, with ``abstol=1e-16`` in every macro deck, the top and
accuracy benches ran at every corner, but the sensitivity deck at slow
stalled at 3.5 and 5.0 pF (72.4 and 170.4 us) and the cold-start deck at
slow with 5.0 pF, where 1 fA had run through. The whole-conversion decks
(top, accuracy and ``make convert``, through ``benches/conversion.spice``)
now set 0.1 fA and the others keep 1 fA. With 1 fA the sensitivity deck at
slow still stalled at 3.5 pF (139.1 us, in the second count) and ran
through at 5.0 pF (4 counts), and the cold-start deck at slow with 5.0 pF
ran through (0 counts), in single-bench runs after that sign-off run. Tolerances picked deck by
deck did not cure these stalls, and section 2.14 follows them further.

2.12 Stalls of the decision-offset bench
----------------------------------------

The offset bench bisects the sense rail with ``alterparam`` and ``reset``
down to 0.25 mV. Over 30 mismatch samples at typ about one in three stopped
with "timestep too small" at node avdd some 6 ns after a launch, in a
near-tie trial. abstol 1e-16 with gmin 1e-15, itl4 100, reltol 1e-3, the
trapezoidal method, other supply impedances and decoupling, a stiffer V_low
and a resistor in place of the pin gates each moved the stall to another
sample. The cause is not known yet. Over the 20 samples that ran, the offset
has a mean of -0.6 mV and a sigma of 10.5 mV, which leaves k = 15.4
counts/pF on a +3 sigma die at slow (17.4 nominal).

2.13 Chain bench at the crossings
---------------------------------

The chain bench holds its lower rail 30 mV above V_low, because at V_low
itself every launch is a near-tie and the run stalled. The double-range
plates and their off switch stacks floated while ``dbl`` was low, and the
operating point at -40 C failed until they got nodesets at 0 V. At tt,
-40 C, 1.32 V with bcs passives the bench stopped at about 5.0 us. With the
plates tied (section 1.13) it runs there (k = 25.13 counts/pF), and its
operating point fails at ss with bcs passives (``signoff sim
mk/crossings.toml chain --corner CROSSING``).

2.14 Linear solver and voltage tolerance at ss, -40 C
-----------------------------------------------------

Two kinds of stop were met. The first names a node, always ``avdd``, with
the step at 6.25e-20 s: the arbiter bench at ss with bcs passives (8.09 us)
and at tt, -40 C, 1.32 V (1.60 us, a race won by 150 mV, not a near-tie),
the chain bench's operating point at slow, and about one offset sample in
three. ``avdd`` sits behind 2 Ohm, so Newton's iterates there moved by tens
of microamperes, far from any solution. In hand runs of the arbiter deck at
those two crossings the stop came and went with abstol (1e-12 and 1e-14 ran,
1e-13 and 1e-15 stopped), with the level shifter moved to the source side
of the 2 Ohm resistor, or with that resistor at 1 mOhm, and a maximum step
of 2 or 5 ns, itl4 100 and the Sparse 1.3 solver named outright did not cure
it. With the KLU solver (``.option klu``) the arbiter bench ran at all five
crossings (capture hold 284.8 to 291.0 ns, no wrong decision), all four
tolerances ran at both failing crossings, and the chain bench ran at slow
(k = 17.3 counts/pF) and at tt, -40 C, 1.32 V (26.4), in about half the CPU
time of the arbiter deck. Two offset samples that still stopped with KLU
(9 and 15, at 1.30 and 1.60 us with abstol 1e-14 and 1e-15, with itl4 100
and with a 1 mOhm supply resistor) ran through with
vntol 1e-8, with trtol 1 and with maxord 1, the last two at twice the CPU.

The second kind names no cause (step at 1.25e-19 s) and comes in the macro
decks at slow, after a near-tie of the mutex. The mutex then resolves over
20 to 30 ns from about 0.45 V on both sides while the steps grow to 7.5 ns,
and no node but the mutex, its decision inverter and its dummy moves. Hand
runs of the decks as sign-off wrote them gave:

====================================  =========================  =========================  =======================
Setting                               sensitivity, slow, 3.5 pF  top, slow, -40 C, 1.32 V   coldstart, slow, 5.0 pF
====================================  =========================  =========================  =======================
Sparse 1.3, abstol 1e-15 (top 1e-16)  stop at 139.09 us          ran (sign-off of 66eed84)  ran (single bench)
Sparse 1.3, rshunt 1e15               ran, 65 and 70             not run                    not run
Sparse 1.3, plates removed            ran, 69 and 74             not run                    not run
KLU                                   stop at 72.42 us           not run                    not run
KLU, vntol 1e-8                       ran, 65 and 70             stop at 212.29 us          stop at 298.97 us
KLU, rshunt 1e15                      ran, 65 and 70             stop at 212.29 us          ran, 0 counts
KLU, plates removed                   ran, 69 and 74             stop at 220.49 us          ran, 0 counts
KLU, PMOS across each plate           not run                    ran, 134 and 120           ran, 0 counts
====================================  =========================  =========================  =======================

The counts are the two external counts of the sensitivity deck and the
two counts of the top deck. With vntol 1e-8 and with rshunt 1e15 the top
deck stopped at the same time to five digits, so neither setting changes
the path up to that point.

The double-range plates floated while ``dbl`` was low, held only by the
leakage of their off stacks, attoamperes at ss, -40 C, and a PMOS across
each plate now ties it (section 1.13). KLU cured some stops and brought
others: with it the leakage deck's operating point at slow failed at 3 of
its 6 settings, the chain bench at slow with the tied plates stopped at
2.97 us, and the arbiter bench at slow with vntol 1e-8 stopped at 12.81 us.
Section 2.15 finds what both kinds of stop are, and every configuration
keeps the Sparse 1.3 solver (``method=gear reltol=1e-4``).

2.15 NaN in Newton's iterates
-----------------------------

With ``set ngdebug`` added to a hand run of the slow sensitivity deck at
5.0 pF and 1.08 V (the deck as sign-off wrote it, with Sparse 1.3),
ngspice printed "non-convergence, node avdd is nan" ten times and stopped
at 84.8266 us with the step at 1.25e-19 s. Both kinds of stop in section
2.14 are this: an iterate of a step runs to NaN, the convergence test then
names the first node it reads (``avdd``) or, when a later iterate is NaN
throughout, no cause, and every retry from there fails down to the
smallest step. ``show all`` after the stop listed every device current as
NaN, so the run does not say which device gave the first NaN. At that
point the mutex had been resolving a near-tie for 35 ns from 0.31 and
0.45 V, with steps grown to 13.5 ns, and the stack midpoints of both
chains sat past their rails, where only their off devices hold them
(``m2`` at -0.30 V, ``p1`` at 1.25 V on a 0.74 V rail). The same stop came
at the same time with trtol 1, with vntol 1e-8 and with itl4 100. With the
XSPICE input step limits at 10 V (``convstep``, ``convabsstep``) the
cold-start stop in the table below stayed at 225.98 us, so the bridges to
the sequencer are not its cause either.

What each setting did, in runs of the decks as sign-off wrote them (hand
runs with the signoff .spiceinit, one thread each):

==========================================  ==============================  ==============================  ==============================
Setting                                     sensitivity, slow, 5.0 pF,      sensitivity, slow, 3.5 pF,      coldstart, slow, 5.0 pF
                                            1.08 V                          1.32 V
==========================================  ==============================  ==============================  ==============================
steps up to 100 ns, as committed before     stop at 84.83 us                stop at 174.49 us               stop at 225.84 us
1 TOhm from every node (``rshunt=1e12``)    ran, 87 and 91                  ran, 94 and 100                 stop at 225.98 us
step at most 10 ns                          ran, 87 and 91                  ran, 94 and 100                 ran, 0 counts
both                                        ran, 87 and 91                  stop at 173.89 us               ran, 0 counts
kit's rhigh in V_low filter as ideal 100 k  not run                         not run                         stop at 85.39 us (1 TOhm on)
==========================================  ==============================  ==============================  ==============================

The chain bench at typ gave the same picture in 30-second runs: with
1 TOhm from every node it stopped at 1.79 us, with 1 TOhm and the KLU
solver at 2.38 us, with 1 TOhm and a 10 ns step at 1.20 us, and it ran
with no shunt, and with 1 TOhm together with maxord 1, with gmin 1e-15 or
with the V_low filter's rhigh as an ideal resistor (k 20.24, 20.05, 20.23
and 20.23 counts/pF). No setting cures it everywhere, and the cause inside
the models is not found.

Each deck therefore keeps the one setting under which the most of the
points it runs in sign-off ran, in single-bench runs (``signoff sim
signoff/filtamp.toml BENCH --corner C``) of this state of the design:

- sensitivity and coldstart: step at most 10 ns. Every cold-start point ran
  at every corner (0 counts), and every sensitivity point ran at slow
  (4 to 7 counts per 250 fF) and at fast, but at typ the point 2.0 pF at
  1.32 V stopped at 65.9 us. With 100 ns steps the slow sensitivity points
  at 5.0 pF, 1.08 V and 3.5 pF, 1.32 V and the slow cold start at 5.0 pF
  had stopped.
- top and accuracy (``benches/conversion.spice``): steps up to 100 ns, as
  before, with which both top runs and the accuracy bench ran at every
  corner. With 10 ns the slow top run stopped at 85.99 us.
- chain: no shunt, and nodesets at 0 V on the plates and switch stacks
  for the operating point (section 1.13); it ran at slow, typ and fast.
  On the extracted core of section 1.14 its operating point failed at slow
  without a shunt, so the chain bench now has 1 TOhm from every node, with
  which it ran at slow, typ and fast.
- arbiter: 1 TOhm from every node to ground, about 1 pA a node at these
  supplies, without which the operating point at slow failed; it ran at
  slow, typ and fast.
- leakage and standby: neither, since their figures are picoamperes; both
  ran at every corner.

The offset bench (typ, 30 samples) still stops in 4 samples of 30 (sample
14 at 1.30 us, node ``avdd``), and the extracted core's bench at slow with
3.5 pF at 41.2 us. The planted chain_load fault (all three inner loads at
the double-range size) reads 15.2 counts/pF at typ, a clear miss, but its
chain bench stops at slow (operating point) and at fast (NaN at 1.19 us),
so sign-off cannot count it as caught; it is listed in signoff/pending. A
start from rest with ``uic`` in place of the operating point made every
corner of the unfaulted chain bench stop at its first time point. These
settings were found by trial on one state of the design, and any change to a circuit or a deck can move a stop to another
point; the sign-off run shows where they stand.

2.16 Cause of the NaN
---------------------

The NaN of section 2.15 comes from Newton's iterates running away within
one time step while a mutex and its capture latch resolve. Newton cycles
for 20 to 45 iterations and then jumps (0.4 V, 5.4 V, 6 kV, 4e7 V), and the
junction current of PSP103 is NaN at a forward bias of about 1e7 V. The
kit's PSP103 has no voltage limiting, ``itl4`` had no effect in this ngspice
build (the same runs with 1, 2, 4 and 100), and ``gmin`` does not reach the
model, whose own is fixed at 1e-15. ngspice evaluates an OSDI device at the
last iterate on every retry, where a built-in device has a predictor, so
once an iterate holds NaN every retry starts from it, down to the smallest
step. Settings that change Newton's path only move the stop.

This was found with a pass-through wrapper around the kit's compiled
PSP103, kept outside the project, that checks every evaluation for values
that are not finite. With it loaded the chain bench stopped at the same
time as without it. The first NaN came from an NMOS of the strobe NAND in
the chain bench at typ with 1 TOhm shunts (state of section 1.13 without
the ties), from an NMOS of a double-range switch stack in offset sample 14,
and from an NMOS of the extracted core at slow with 3.5 pF. The same
wrapper with every terminal voltage held within 10 V of ground ran all
three through: the chain's k was unchanged to four digits, all 30 offset
samples ran (24 of the 26 that had run before gave the same offset, and two
moved by one 0.25 mV step of the bisection), and the core read 33 and 35
counts. Section 2.19 finds why Newton's matrix goes bad at these points,
and the decks now keep the step away from them.

On the extracted core of section 1.14 the stops came at more points. In
its sign-off run the top deck stopped at slow (96.06 us, and 124.5 us at
-40 C, 1.32 V), the sensitivity deck at slow with 3.5 and 5.0 pF, the
cold-start deck at slow with 3.5 and 5.0 pF, the accuracy conversions at
slow at both supplies, the arbiter deck at slow (2.78 us), the core bench
at slow with 2.0 and 5.0 pF, and 11 of the 30 offset samples. The wrapper
ran the sensitivity points at 1.08 V, the cold-start, accuracy and arbiter
points and the offset samples through. Hand runs of the slow top deck with
steps of at most 30 ns and of the slow core bench with at most 10 ns ran
too, and the same top deck with at most 10 ns stopped at 173.3 us. The
slow top run at -40 C, 1.32 V and the slow sensitivity point at 5.0 pF,
1.32 V were not rerun. Neither the wrapper nor those hand runs is quoted
any more, since the decks of section 2.19 run these points themselves.

2.17 make convert on the extracted core
---------------------------------------

``make convert`` simulated the schematic core, while every macro bench runs
the extracted one and C_c is fitted to it, and at its defaults it stopped
with "timestep too small" at 38.8 us at typ on that schematic path (design
review, Review of the drawn core). It now extracts the drawn core with
``signoff extract signoff/filtamp_core.toml filtamp_core`` and runs the
deck of the top bench (``benches/conversion.spice`` with
``benches/macro.spice``) on that netlist, with the V_low filter, the C_int
array and the level shifter as schematics. The models, options and
start-up file are those that sign-off writes for its macro benches, and
the simulator options come from the sign-off configuration itself, so no
deck is copied.

At its defaults (3.5 pF, code 3, typ) it read 91 and 90 counts, an
untrimmed reading of 3.539 pF, 150.7 us and 0.232 uA, in 353 and 356 s of CPU in two runs
(``make convert``, extracted core). With a 1 GOhm leakage resistor from the
pin to ground (``make convert RLEAK=1G``) the same conversion ran through
and read 89 and 91 counts (3.423 pF, 354 s). Pin-leakage conversions had
been seen to stop on the extracted core in the design review (Review of
the drawn core). Both are single runs at typ, and no other corner was run.

ngspice writes into a pipe in blocks, so the phase lines of a run came only
at its end. The runner now starts ngspice line-buffered through
``stdbuf``. ngspice also goes on through the control script after a
transient stops, and echoed the later phases. The runner now stops ngspice
at its first failure line and quotes that line with the phase it came in.

2.18 Pin park and V_low in the internal count
---------------------------------------------

The internal count moved with the external capacitor at one code. The node
that carries the external count into the internal one is the pin ``dp``,
through its park onto V_low. The external count ends with the sense rail
about 30 mV below ``vr`` (the decision offset of the drawn core), so the pin
is left 48 to 53 mV below the idle V_low. The slow park (4 um PMOS) then charges
the sensor back from V_low during the 20 us charge of ``ci`` and still
leaves the pin 0.9 mV (2.0 pF) and 0.6 mV (5.0 pF) low when the internal
count starts. During that count V_low droops by about 15 mV under the
count's own load, and the pin follows it through the park with a time
constant of several microseconds, so the sensor becomes a reservoir of
C_ext + 0.3 pF on V_low and on the reference rail behind it. During the
external count ``ci`` plays the same part with C(code), which the trim
takes up at 3.5 pF but which does not follow C_ext.

The figures below come from hand runs of the ``make convert`` deck with
the nodes saved (extracted core, typ, 1.2 V, code 3).

=======================================  ==========  ==========  ==========
Figure                                   2.0 pF      3.5 pF      5.0 pF
=======================================  ==========  ==========  ==========
Counts                                   56 and 90   91 and 90   126 and 90
Pin at the end of the ext count          0.6969 V    0.7003 V    0.7019 V
Pin at the start of the int count        0.74893 V   0.74914 V   0.74922 V
V_low at the start of the int count      0.749821 V  0.749846 V  0.749840 V
Rail less ``vr`` at the deciding race    -28.350 mV  -28.376 mV  -28.389 mV
=======================================  ==========  ==========  ==========

The sense rail agreed within 10 uV at every launch of the internal count
at all three capacitances, while ``vr`` differed between 2.0 and 5.0 pF
by up to 0.67 mV at the sixth launch and by 31 uV at the race that ended
the count. A run at 2.0 pF with both park devices of ``dp`` tied to an
ideal 0.75 V source in place of V_low (a diagnostic copy of the netlist,
not a project file) held the pin at 0.74999 V through the internal count
and moved ``vr`` by up to 0.80 mV against the real park, so the park is
the path. The same diagnostic at 5.0 pF stopped with "timestep too small"
at 182.76 us, at the end of its internal count.

A leakage resistor on the pin acts on V_low in the same way. With 1 GOhm
at 3.5 pF, ``vr`` sat 72 to 76 uV lower through the whole internal count
(about 0.73 nA through the park and the 100 kOhm filter), and the race that
had ended the count at 90 (rail 28.376 mV below ``vr``) was won at
28.298 mV, so the count read 91. That race is thus a tie to within 78 uV,
and the 31 uV that C_ext moves ``vr`` by at that race is enough to flip a
count at such a tie, though none of the three points above flipped. The
tie point itself moves by about 1 mV with the time step in the present
decks, so a single flip cannot be laid on this path alone until the decks
cap the step in their race windows.

At 1.08 V (same deck, ``.param vdd=1.08``) both 2.0 and 5.0 pF read 73
internal counts, and ``vr`` at the deciding race differed by 54 uV. There
a second node moves with the start time of the internal count. The top
plates of the unselected C_int groups start at 0 V with the bench's
supplies and are parked on V_low by one NMOS whose gate sits only 0.33 V
above V_low, so they were still 15 to 31 mV low when the internal count
started (0.7321 and 0.7191 V at 2.0 pF, 0.7349 and 0.7250 V at 5.0 pF).
At 1.2 V they had settled within 0.6 mV. The firmware keeps V_low on, so
in use these plates settle long before a conversion, but the macro benches
start 12 us after power-up.

The fix is in the core, not in the sequencer or the decks. Parking ``dp``
and ``ci`` on a node of their own, a second V_low branch with its own
filter from ``vlow_in`` in place of the filtered V_low that feeds ``vr``
and the arbiter, keeps the sensor and any pin leakage off the reference.
Both parks stay exact copies on that node, so their off leakage still
cancels. The core then needs one more port and the analog top one more
filter. This is open.

2.19 Steps in the race windows
------------------------------

Every stop of sections 2.14 to 2.16 sat in or just after a race. Two
mechanisms were found in hand runs of the sign-off decks, with every node
saved around the stop.

- The regenerating mutex. In the arbiter deck at typ with the step held
  under 0.25 ns, ngspice stopped with a NaN at 9.86 us, in race 15 (0 mV
  from the tie), while ``qr`` fell from 0.29 to 0.14 V over the last two
  steps of 0.18 and 0.20 ns. The mutex then regenerates with a time
  constant of about 0.14 ns. An implicit step of about that length cancels
  the capacitive term of the two cross-coupled nodes against their
  negative conductance, Newton's matrix is nearly singular, its update
  runs to kilovolts, and PSP103 has no voltage limiting to stop it. Shorter
  and longer steps both pass, which is why every setting of section 2.15
  only moved the stops.
- Coarse steps after a race. In the chain deck at slow (three cores, 1 TOhm
  shunts) the step grew from 0.5 to 10 ns over 40 ns after the race had
  settled, and the next step failed at 0.659 us. At that point the stack
  midpoints of every chain sat past their rails (``m1`` and ``m3`` at
  -0.25 V, ``p2`` and ``p4`` at 1.27 V on a 1.08 V rail), held by
  subthreshold currents alone. With 1 GOhm and 10 GOhm shunts in place of
  1 TOhm the same deck still stopped (4.25 and 1.86 us), so a shunt is no
  cure. With steps of at most 20 ns it stopped at 3.64 us, and with 10 and
  5 ns it ran through (64 and 66 s of CPU).

``benches/race_window.spice`` holds the cure, a step cap that switches
with the races and has no breakpoints. It reads the nodes of one core
through B-sources and drives a capacitor of its own, so it draws nothing
from the circuit. ngspice keeps the truncation error of every charge under
its tolerance, so a capacitor driven by a sine of period 3 x ``race_step``
holds the step under ``race_step`` while the sine is on, and sets no limit
while it is off. The window opens at the rising launch and stays open
until the strobe rises, so an undecided mutex keeps it open. At the
falling launch it stays open while either chain output or the strobe is
high, and then for about 3 ns more while the slave settles. A second sine
of period 3 x ``latch_step`` (30 ps) runs while the window is open and
either mutex output is between 10 and 90 % of V_low. Both stay off while
avdd ramps up, where they first held the step at 20 ps for 0.4 us. Outside
the windows every deck steps at up to 10 ns.

The window was calibrated on the arbiter deck at slow. With ``race_step``
at 0.5 ns the longest step in any window was 0.43 ns, and the deck ran
through with 8015 time points (it stopped at 2.78 us before). The
decisions of the arbiter deck at four values of ``race_step``, with the
latch step in place, are listed below (hand runs of the sign-off deck;
races 7 to 23 step from +8 mV to -8 mV across the tie).

==========  ===================================  ======================  =======
Corner      2 ns and 1 ns against 0.5 ns         0.5 ns against 0.25 ns  CPU
==========  ===================================  ======================  =======
slow        same decisions                       same decisions          58.6 s
typ         2 ns: tie 1 mV higher, 1 ns: same    differ at -2 mV only    29.1 s
fast        2 ns: same, 1 ns: 8 wrong decisions  same decisions          23.3 s
==========  ===================================  ======================  =======

The CPU column is the 0.5 ns run. At slow most of it goes into the near-tie
races, where the latch step holds for the whole resolution. 0.5 ns is
therefore the largest ``race_step`` that gives the same decisions as half
of it outside a tie band of 2 mV either side of the tie at every corner,
with the capture of section 1.12. Without the latch step the 0.25 ns run at typ stopped at
9.86 us, as above.

The sequencer's bridges make ngspice cut its truncation tolerance to 1,
which halves the steps that the tolerance allows everywhere and shrinks the
window's steps below the calibration. The conversion deck therefore
restores the default of 7 (``set xtrtol=7``), and the core bench drops its
own ``trtol=1``. The typical top run then reads the same counts as the deck
before these changes (126 and 102, 4.9412 pF, 178.39 us, and 153 and 124
at -40 C, 1.32 V), in hand runs on a loaded machine of 479 s of CPU,
against 496 s for the deck before and 753 s with the window but a
tolerance of 1 (``signoff sim signoff/filtamp.toml top --corner typ`` and
hand copies of its run folder).

In the core bench at slow with 3.5 pF, the first count (72 races) took
47 609 time points and 231 s of CPU. A counting cycle holds a median of
362 points, half of them inside the windows, which are open for a median
of 38 ns a cycle and at most 92 ns. That puts a whole conversion at about
400 s of CPU at typ, four times the 100 s aim, which is missed.

In the clean-clone sign-off run of commit 0db4e68 every point of the top,
sensitivity, accuracy, cold-start, arbiter and leakage benches ran at every
corner. Three of the 30 offset samples at typ (7, 8 and 29) still stopped
with a NaN 8 to 10 ns after a launch, inside the window. The offset deck
bisects towards the tie, so these are near-tie trials, but which node runs
away there was not found in this step. Section 2.20 gives the cause and the cure.


2.20 The latch step aliased
---------------------------

Offset samples 7, 8 and 29 at typ stopped with "timestep too small"
(trouble with node ``avdd``) at 1.0102, 1.5998 and 1.0082 us, in late
trials of the bisection, near the tie (sample 7 in its twelfth trial). A
fresh run at the same sense rail ran through, so the stop was reproduced
with the whole sample deck (a copy of the sign-off run folder, with every
node saved when the run ends early). In sample 7 the mutex sat at 0.75 V on
both sides until 1005.6 ns and then resolved: ``qs`` fell from 0.60 to 0.19
V over the last 4 ns with steps of 0.19 to 0.38 ns, against a regeneration
time constant of about 0.14 ns. The latch sine of section 2.19 was on, but
its period (90 ps) was shorter than the steps it met: it switches on with
the race pacer's steps of up to 0.35 ns, is sampled once in a few periods,
and its truncation error then reads small whatever its phase, so it aliased
and held nothing. Why the fresh run passed was not found further than this:
the earlier trials of the bisection start ngspice from other solutions.

The latch pacer is now a sine and a cosine on two capacitors, so the
truncation error is the same at every phase, with a period and amplitude
chosen for the step. A single trial of sample 7 at typ (sense rail
+8.25 mV), with the steps read while ``mid`` is above 0.5:

==================================  ===============  ===================
Latch pacer                         Latch points     Step (min/med/max)
==================================  ===============  ===================
0.45 ns, 0.1 V                      42               96 / 100 / 360 ps
0.3 ns, 0.1 V                       27               50 / 70 / 376 ps
0.3 ns, 1 V (kept)                  114              26 / 28 / 46 ps
90 ps, 4.5 V                        621              4.9 / 5.2 / 6.4 ps
==================================  ===============  ===================

The charge on the 1 fF capacitors is below ngspice's charge tolerance
(chgtol, 10 fC), so the step also falls with the amplitude. With the kept
setting the three samples ran through the whole bisection (offsets 7.625,
-13.625 and -7.125 mV, hand runs of the sign-off run folders), and
``signoff sim signoff/filtamp.toml offset --corner typ --samples 30`` gave
all 30 samples, sigma 11.69 mV. The arbiter bench met every row at all
three corners (``signoff sim signoff/filtamp.toml arbiter --corner C``:
capture_setup 2.24 ns at typ, 1.81 at fast, 3.87 at slow, no decision
or half-step disagreement), and ``make convert`` read the same 96 and 95
counts as before, in 507 s of CPU with seven other runs on the machine.

The chain_load fault's slow run stopped at 1.835 us for another reason.
With the patch the double-range pair runs in the single range, and the race
windows watch only the main pair, so its edges at ss (stages of tens of
ns on a rail near 0.6 V) ran with steps that grew to 6.4 ns, and the step
after them failed. The chain deck now caps the step at 2 ns outside the
windows (at 5 ns the faulted run also ran through). Hand runs of the
sign-off run folder at slow, three side by side: 10 ns 85 s, 5 ns 96 s, 2 ns 105 s of wall time, with k
19.985, 19.985 and 19.984 counts/pF. With the patch applied to a copy of
the project, ``signoff sim signoff/filtamp.toml chain --corner slow`` read
12.28 counts/pF, under the 16.4 floor, so the fault is caught there too.

Over the 30 samples of that offset run the decision offset has a mean of
-4.31 mV and a sigma of 11.69 mV, so mean plus three sigma is +30.75 mV
and mean less three sigma -39.37 mV. The offset moves the rail at which a
count ends. With the charges per cycle of the chain bench at slow
(``signoff sim signoff/filtamp.toml chain --corner slow``, 19.98
counts/pF) and the end voltage moved by the offset, k is 17.86 counts/pF on
a +3 sigma die at slow, above the 16.4 floor, and 22.86 on a -3 sigma die.
Such a die counts about 14 % more at every capacitance, so its conversion
is about 14 % longer; no row judges the conversion time over mismatch.

2.21 The level shifter's flip at the end of a count
---------------------------------------------------

The clean-clone run of ``.ci/run`` on commit eea59f6 failed on one
conversion: the accuracy bench's 5.0 pF reading at slow and 1.32 V (ss,
-40 C, code 2) stopped with "timestep too small" (cause unrecorded) at
131.532 us, at the end of the external count. Every other item of both
configurations passed or was pending. A copy of that run folder with every
node saved stopped at the same point. ``lost`` had risen at 131.47 us and
the race window had closed with it, so the step grew to 10 ns, while the
level shifter flipped: at ss and -40 C its latch (a 2 um PMOS against an
NMOS driven from V_low) had pulled ``left`` only from 1.32 to 0.84 V, and
``finish`` was still low, 60 ns later. The stack node ``right_s`` sat at
-0.29 V. The step that failed followed three steps of 10 ns, inside a flip
that lasts longer than that. The same deck with the latch pacer of
section 2.19, and with two other latch pacers, ran through this point, so
the stop rests on where the steps fall, as the stops of section 2.19 did,
and the previous clean-clone run had passed it.

``benches/race_window.spice`` therefore has a second window,
``shift_window``: it holds the step under ``race_step`` with the race
pacer while the shifter's output disagrees with its input, and for about
2 ns after. It opens twice a count, when ``lost`` rises and when the clear
drops it. With it the stopped deck (a copy of the run folder with the new
window put in) ran through the whole conversion: 165 and 113 counts and
207.89 us, the counts and time of the same reading in the clean-clone run
of 0db4e68. The macro decks
(``benches/macro.spice``) instantiate it, and only they: with it in the
offset deck as well, ``signoff sim signoff/filtamp.toml offset --corner typ
--samples 30`` stopped in sample 5 at 1.300 us, 4 ns after a falling
launch (trouble with node ``avdd``), a sample that had run through in the
clean-clone run of eea59f6 without it. The arbiter bench with it met every
row at typ and slow. The core, offset and arbiter decks therefore stay as
that run ran them. That a step cap elsewhere in the deck moves a stop from
one sample to another says that the near-tie decks still depend on where
the steps fall, as section 2.19 found; the cause of the sample-5 stop was
not looked for. ``make convert`` with the macro window read 96 and 95
counts in 474 s of CPU, as before.

2.22 The level shifter's latch at power-up
------------------------------------------

The clean-clone run of ``.ci/run`` on commit 20db715 took 110.8 minutes.
``signoff/filtamp_core.toml`` ended SIGNOFF PASS; ``signoff/filtamp.toml``
failed on one reading: the cold-start bench at typ, 2.0 pF, stopped with
"timestep too small" (cause unrecorded) at 2.099 us, before the first
conversion had started. Every accuracy reading ran through, the slow,
1.32 V one of section 2.21 included (165 and 113 counts, 207.89 us). A copy
of the run folder stopped at the same point, and again with every node
saved. At power-up the level shifter's latch comes up between the rails
and in the wrong state (``left`` 0.71 V, ``right`` 1.13 V at 1.93 us, with
``lost`` and ``finish`` both low), and it flips only when V_low, still
rising through its filter, reaches about 0.42 V and the inverter that
drives the right-hand stack turns it on. ``right`` fell from 0.99 to 0.85 V
over the last three 10 ns steps before the stop. The level-shifter window
of section 2.21 stayed shut, since it opens only where the shifter's output
disagrees with its input, and both were low.

The window now also opens while either latch node sits between 10 % and
90 % of the supply (``shift_window`` takes the two latch nodes). The copy
of the stopped deck with the new window ran through the power-up: the
window is open from 0.5 to 2.15 us, the latch settles at 2.12 us, and
those 1.7 us take about 5250 steps, about 15 s of CPU more per macro run.
``finish`` stays low throughout, as it did before, so the macro's
behaviour in these benches is unchanged: there the latch has settled
long before the first count ends. A shifter that starts in the wrong state
would raise ``finish`` only if ``left`` fell low enough, which it did not
in this run; that was read at typ only. Giving the latch a defined start
state (a power-up reset of the shifter) is not made.

The clean-clone run of ``.ci/run`` on commit f00a0cc, with the window, was
green in 123.0 minutes: ``signoff/filtamp_core.toml`` SIGNOFF PASS and
``signoff/filtamp.toml`` SIGNOFF OPEN, with every cold-start reading run
(worst 1 count, fast, 2.0 pF), the accuracy readings unchanged (the slow,
1.32 V one 165 and 113 counts, 207.89 us) and ``make convert`` at 96 and 95
counts. It took 12.2 minutes longer than the run of 20db715, which had
stopped one reading early; how much of that the window's extra steps cost
was not measured apart.

2.23 CPU time of the sign-off
-----------------------------

The clean-clone run of ``.ci/run`` on commit 96d3ed5 took 195.4 minutes on
8 cores (1344.8 CPU-minutes), longer than the two hours a CI job may take.

**Where a conversion's time goes.** A copy of that run's folder for the
accuracy bench's 3.5 pF reading at typ and 1.08 V, run alone, took 449 s of
CPU for 133.6 us: 74 561 accepted and 19 948 rejected time points, 3.2
Newton iterations a point, 402 s of it in loading the devices. ``perf``
on a 20 us run of the same deck put 57 % of the samples in PSP103's
evaluation and 16 % more in the maths library that it calls. A 60 us run
with the windows' nodes saved held about 290 points in each count cycle:
85 in the 10 ns after the rising clock edge and 90 after the falling one,
at median steps of 55 to 66 ps, 120 of them inside the race windows, and
about 57 at the 10 ns cap between the edges. The power-up and the first
12 us took about 7 500 points, a tenth of the conversion.

Settings tried on that deck, each run alone except where noted:

==============================================  ==========  ==============  ===========
Setting                                         CPU         Accepted points Counts
==============================================  ==========  ==============  ===========
as committed (reltol 1e-4, xtrtol 7, 10 ns)     449 s       74 561          76 and 76
KLU solver                                      431 s       74 561          76 and 76
steps up to 20 ns outside the windows           421 s       68 564          76 and 76
reltol 2e-4                                     359 s       61 296          76 and 76
reltol 3e-4                                     271 s       50 278          76 and 76
xtrtol 14                                       over 550 s  not read        stopped by hand
no breakpoints ahead of the clock edges         -6 %        -9 %            40 us run only
==============================================  ==========  ==============  ===========

reltol 3e-4 was then run on seven more decks of that sign-off run, side
by side. The counts moved by one or two: the fast 1.08 V, 5.0 pF reading
from 106 and 78 to 108 and 79, the fast model-bench conversions from 71
and 104 to 72 and 104 (2.0 pF) and from 160 and 104 to 160 and 105
(5.0 pF), the slow 1.32 V, 5.0 pF reading from 165 and 113 to 164 and
113, and the slow 1.08 V, 3.5 pF reading from 82 and 77 to 82 and 78. The
slow top run, the slow cold-start run at 5.0 pF and the slow sensitivity
run at 3.5 pF read as before. With reltol 5e-5 the fast 1.08 V, 5.0 pF
reading gave 107 and 78. A count thus moves by one with the tolerance
either way from 1e-4, while model_agreement (2 counts at fast) and
cold_start (1 count at fast) stand at their limits, so no tolerance or
step setting is loosened: a looser one would move those rows by as much
as they have left.

Eight copies of a 40 us run side by side took 70 to 78 s of CPU each,
against 72 s alone, and sixteen copies 78 to 84 s, so the machine runs
eight simulations at full speed and loses about a tenth when it is
oversubscribed twice.

**Fewer runs.** The time therefore goes into how many conversions the
sign-off runs, and each is now run once:

- A deck that several benches of one sign-off run is run once
  (``py/filtamp/conversion.py``). Its key is a digest of the deck as
  ngspice reads it (includes read in, title, comments and a header's
  supply and temperature that the deck sets again left out) and of the
  sequencer image. The first run takes a lock on the key and keeps its log
  in ``OUT/shared-runs``, which signoff empties with its output folder, and
  a later run waits on the lock and reads that log, leaving a note of where
  it ran. A deck that ngspice stops is kept as failed, and a later run of it
  fails with the same error rather than running it again. The trim of each corner serves the accuracy runs at both supply
  ends, the trim bench and the model bench, and the trim bench's block
  benches are the model bench's at typ.
- The model bench compares the model with the transistors at the code that
  the trim picks on the corner's transistors, so that at slow and fast its
  three conversions are the accuracy bench's readings at the corner's own
  supply. On the parameter files and readings of the run of 96d3ed5, the
  model at those codes (2 at slow, 4 at fast) differs from the transistors
  by 1 count at slow and 2 at fast, as it did at code 3.
- The rail bench stops once its first race is lost, which no figure reads
  past. Both rail runs of mismatch sample 5 from that run gave the same
  figures to the last digit, in 36 s of CPU each, against runs to 22 us.
- The project row counts_per_250ff_supply is the mean external count per
  250 fF between the accuracy bench's 2.0 and 5.0 pF readings at each
  supply end, in place of eight more sensitivity runs (on that run's
  readings 4.83 at fast, 1.08 V, the lowest, and 7.25 to 7.67 at
  1.32 V); counts_per_250ff holds the count difference itself at each
  corner.
- The stretch row at code 4 on every process at -40 C and 1.32 V, which
  gates nothing, is the record ``make cold-high-code4``.
- The command benches of one sign-off hold at most as many ngspice runs at
  once as the machine has cores (a lock on one of ``OUT/shared-runs/cores/N``
  a run), where the accuracy and model benches had started up to four and
  nine runs each beside the other slots' runs. The macro's sign-off takes
  two slots more than the cores, since its runs hold a slot while they wait
  for a shared deck.

The clean-clone run of ``.ci/run`` on commit 5914c29, with these changes,
was green in 92.0 minutes (699.2 CPU-minutes). Every row that both runs
hold read the same figures as in the run of 96d3ed5. In its sign-off 167 decks were
kept for sharing; the trim bench ran no ngspice of its own, the model bench
at slow and fast took its two trim conversions and its three readings from
the accuracy bench, and model_agreement read 1 count at slow and typ and 2
at fast, as before. The process table, read every 15 s through that run,
gave 674 CPU-minutes of ngspice, 211 of them in the accuracy bench's 26
conversions and 128 in the nine cold-start runs (a run shorter than 15 s
can be missed there). The 30-minute aim stays
missed (``cpu_time`` in signoff/pending).

3. Model
========

3.1 The decision level lies below V_low
---------------------------------------

The chain bench's k takes the count to end where the rail meets the mean
V_low behind the reference chain (734.3 mV at typ). A model built on that
level read 5.0 pF as 127 counts at typ, where the transistors read 132
(the top bench, code 4). The race is in fact lost some 14 mV lower: the
reference chain runs from its small rail ``vr`` behind a copy of the ext
gate, and that rail sags during each race far more than a sense rail of
several pF does. The rail bench (``benches/rail.sp``) therefore starts a
counted pin 60 mV above V_low with a real capacitor and reads the rail at
the last race won and the first race lost. At typ the decision level is
720.3, 718.3 and 720.2 mV at 2.0, 3.5 and 5.0 pF, and 721.4 mV in the
internal count at code 3 (``signoff sim signoff/filtamp.toml trim --corner
typ``). The spread is within half a cycle's drop, so the level's 1/C term
(``sag_c``) is small, under 1 mV over the range. The arbiter's offset is
part of this level, so the model takes its offset from the rail bench and
not from the offset bench, whose deck does not run at slow (its
operating point stops with "timestep too small" there).

The same bench gives the rail's own capacitance from its drop per cycle
and the charge per cycle at the same level, so the charge per cycle and
the rail capacitance come from one measurement and a common error in the
charge cancels. At typ it reads 0.101 pF beside the pin and its pad,
against the 0.11 pF that the reading uses (datasheet, section 4.2), and
0.074 pF beside the array at code 3.

3.2 The charge per cycle bends at 125 C
---------------------------------------

With the charge per cycle linear between the chain bench's two levels the
model read 66, 108 and 150 counts at fast against 71, 116 and 160 on the
transistors (``signoff sim signoff/filtamp.toml model --corner fast``, run
folder ``build/s_model_fast``). At 125 C the rail leakage rises steeply
with the rail, so the charge per cycle is far from linear: 32.06 fC at
1.32 V, 25.43 fC at 1.185 V and 21.88, 18.46 and 15.12 fC at the three
lower levels, where a line through the ends gives 27.8 fC at 1.185 V. The
charge bench (``benches/charge.sp``) now holds five cores, each with its
pin at one level from the supply to 30 mV above V_low, and the model
interpolates between them. The same figures then give 70, 114 and 158
counts at fast.

A first charge bench stepped one pin through the five levels. It read up
to 16 % less charge in the two cycles after each step (21.3 fC at 1.2 V at
typ against 25.35 fC on the chain bench), because nodes on the rail's off
paths take many cycles to follow a step of the rail. Each level now has a
core of its own.

3.3 Parameters of a mismatch sample
-----------------------------------

A mismatch sample runs the chain bench, one rail run for each count (the
external one at 3.5 pF) and the array bench. Its decision level comes from
its own rail runs, so the arbiter's offset and the chains' mismatch are in
it, and one level serves every capacitance (``sag_c`` of zero). The charge
per cycle is taken linear between the chain bench's two levels, which at
typ lies within 0.3 % of the five-level curve. The chain bench holds three
cores, whose devices draw their own mismatch, so the charge at the supply
and near V_low of one sample come from two different cores. The counts of
both rows share that charge, so it mostly cancels in the ratio, but the
sample is not one die in every respect. In one sample of eight (sample 8,
``signoff sim signoff/filtamp.toml mismatch --corner typ``) the chain
bench's core drew 0.8 % less charge near V_low than the rail bench's, so
the rail capacitance beside the array came out at -0.010 pF and the model
refused its parameter file. The model now takes a slightly negative
capacitance beside the pin or the array, down to -1 pF, and stops only
where the whole counted rail is not positive. The counts then follow the
rail core's own drop per cycle near V_low, and that sample reads -46.8 fF
at 2.0 pF and +46.8 fF at 5.0 pF (model run by hand on its parameter
file).
