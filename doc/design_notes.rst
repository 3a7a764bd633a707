.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met and their fixes
.. ---------------------------------------------------------------------------

======================
Filtamp design notes
======================

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures are from the schematic with estimated wiring.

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
