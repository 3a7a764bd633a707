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
The chain, sensitivity and top benches were not run there by
``make crossings``. The chain bench figures at ff_hot_low and tt_cold_high
come from ``signoff sim signoff/filtamp.toml chain --corner fast --at
vdd=1.08`` and from hand runs (Filtamp design notes, sections 1.10 and
2.13). The table gives the worst figure of each bench.

==============  =============================  =============================  ====================
Crossing        leakage (rail / one count)     arbiter (capture margin)       pin gates (R_on, leak)
==============  =============================  =============================  ====================
ss_cold_low     0.034 nA / 0.014 nA            284.8 ns, 0 wrong decisions    7.3 kOhm, 0.016 nA
ff_hot_low      5.81 nA / 0.260 nA, both miss  291.0 ns, 0 wrong decisions    6.6 kOhm, 3.9 nA
ss_bcs          0.034 nA / 0.014 nA            stopped at 8.09 us             7.3 kOhm, 0.016 nA
ff_wcs          6.51 nA / 0.034 nA, rail miss  290.7 ns, 0 wrong decisions    5.8 kOhm, 4.4 nA
tt_cold_high    0.223 nA / 0.080 nA            stopped at 1.60 us             7.0 kOhm, 0.11 nA
==============  =============================  =============================  ====================

The array reads 2.07, 3.43, 3.87 and 8.83 pF at codes 0, 3, 4 and 15 with
bcs passives and 2.53, 4.18, 4.73 and 10.77 pF with wcs passives, pad twin
included, which is the MIM corner and nothing else.

3. Misses
=========

The misses below are open and listed in signoff/pending under
``crossings``.

- Rail leakage at ff_hot_low (5.81 nA) and ff_wcs (6.51 nA), as at the fast
  corner. The chain k at ff_hot_low is 14.8 counts/pF against 16.4.
- Leakage seen by one count only at ff_hot_low, 0.26 nA at code 15 with the
  rail at the supply, against 0.1 nA. At the fast corner (1.32 V) it is
  0.034 nA, so the difference between the off int gate and its twins grows
  at the low supply.
- The arbiter bench stopped with "timestep too small" at node avdd at ss_bcs
  (8.09 us) and tt_cold_high (1.60 us), the stall of the near-tie races in
  the decision-offset bench (design notes, section 2.12).
