.. ---------------------------------------------------------------------------
.. crossings.rst    Block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

====================================
Filtamp block benches at crossings
====================================

1. Crossings
============

The three sign-off corners hold process, supply, temperature and passives
together. The crossings below are allowed by the specification's ranges but
held by no corner. They are defined in ``mk/crossings.toml`` with the
project's rows of ``signoff/filtamp.toml``, and ``make crossings`` runs each
block's shortest bench there with ``signoff sim mk/crossings.toml BENCH
--corner CROSSING``, outside CI. Every figure below is from the schematic
with estimated wiring, with the chain and pin gates of the first circuit and
the arbiter with the launch-gated capture.

=================  =======  ======  ======  ========
Crossing           Process  Supply  Temp.   Passives
=================  =======  ======  ======  ========
ss_cold_low        ss       1.08 V  -40 C   wcs
ff_hot_low         ff       1.08 V  125 C   bcs
ss_bcs             ss       1.08 V  -40 C   bcs
ff_wcs             ff       1.32 V  125 C   wcs
tt_cold_high       tt       1.32 V  -40 C   bcs
=================  =======  ======  ======  ========

2. Results
==========

The leakage, pin-gate, array and arbiter benches ran at every crossing.
The leakage, arbiter and chain columns come from ``signoff sim
mk/crossings.toml BENCH --corner CROSSING`` on the chains with their tied
double-range plates (Filtamp design notes, section 1.13), the Sparse 1.3
solver, the arbiter bench with 1 TOhm from every node to ground and the
chain bench with its nodesets (section 2.15). The pin-gate column and the
array figures are from the earlier ``make crossings`` run, whose benches
do not hold the chains. The sensitivity and top benches were not run at the
crossings. The table gives the worst figure of each bench.

==============  ===========================  ============================  ===============================  ====================
Crossing        leakage (rail / one count)   arbiter (capture margin)      chain k (counts/pF)              pin gates (R_on, leak)
==============  ===========================  ============================  ===============================  ====================
ss_cold_low     0.034 nA / 0.014 nA          284.3 ns, 0 wrong decisions   16.47                            7.3 kOhm, 0.016 nA
ff_hot_low      6.48 nA / 0.260 nA, miss     290.8 ns, 0 wrong decisions   14.03, miss                      6.6 kOhm, 3.9 nA
ss_bcs          0.034 nA / 0.014 nA          285.0 ns, 0 wrong decisions   not measured: operating point    7.3 kOhm, 0.016 nA
ff_wcs          7.22 nA / 0.034 nA, miss     290.5 ns, 0 wrong decisions   20.79                            5.8 kOhm, 4.4 nA
tt_cold_high    0.225 nA / 0.080 nA          288.7 ns, 0 wrong decisions   25.13                            7.0 kOhm, 0.11 nA
==============  ===========================  ============================  ===============================  ====================

The array reads 2.07, 3.43, 3.87 and 8.83 pF at codes 0, 3, 4 and 15 with
bcs passives and 2.53, 4.18, 4.73 and 10.77 pF with wcs passives, pad twin
included, which is the MIM corner and nothing else.

3. Misses
=========

The misses below are open and listed in signoff/pending under
``crossings``.

- Rail leakage at ff_hot_low (6.48 nA) and ff_wcs (7.22 nA), as at the fast
  corner. The tied plates add about 0.7 nA to the 5.81 and 6.51 nA of the
  floating plates, through each tie PMOS and its off switch stack. The chain
  k at ff_hot_low is 14.03 counts/pF against 16.4 (14.8 with floating
  plates).
- Leakage seen by one count only at ff_hot_low, 0.26 nA at code 15 with the
  rail at the supply, against 0.1 nA. At the fast corner (1.32 V) it is
  0.034 nA, so the difference between the off int gate and its twins grows
  at the low supply.
- The chain bench's operating point failed at ss_bcs, even with its
  nodesets.
- The sensitivity and top benches were not run at the crossings.
