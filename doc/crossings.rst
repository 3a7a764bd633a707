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
--corner CROSSING``, outside CI, and the sensitivity and top benches at the
crossing where each matters most.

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

Every figure below is from one run of ``make crossings`` on the drawn core,
extracted with its wiring capacitance (``mk/crossings.toml`` gives
``filtamp_core`` its layout, as ``signoff/filtamp.toml`` does), with the
V_low filter, the C_int array and the level shifter as schematics. It ran
on the circuits and benches of commit 46eb429 (the race-window latch pacer
and chain-deck step of design notes, section 2.20), before that commit's
changes to the accuracy bench and the records. Every bench ran through at
every crossing. The table gives the worst figure of each bench.

==============  ===========================  ==========================  =========  ====================
Crossing        leakage (rail / one count)   arbiter (margin / setup)    chain k    pin gates (R_on, leak)
==============  ===========================  ==========================  =========  ====================
ss_cold_low     0.035 nA / 0.014 nA          288.4 ns / 3.87 ns          19.98      9.0 kOhm, 0.020 nA
ff_hot_low      3.25 nA / 0.259 nA, miss     292.2 ns / 1.84 ns          17.82      6.7 kOhm, 4.78 nA
ss_bcs          0.035 nA / 0.014 nA          288.4 ns / 3.87 ns          19.49      9.0 kOhm, 0.020 nA
ff_wcs          3.94 nA / 0.031 nA           292.2 ns / 1.81 ns          27.40      5.9 kOhm, 5.33 nA
tt_cold_high    0.236 nA / 0.080 nA          290.8 ns / 2.21 ns          28.29      8.3 kOhm, 0.130 nA
==============  ===========================  ==========================  =========  ====================

The arbiter bench made no wrong decision and no half-step disagreement at
any crossing; it counted one undecided race at ss_cold_low and ss_bcs. The
array reads 2.07, 3.43, 3.87 and 8.83 pF at codes 0, 3, 4 and 15 with bcs
passives and 2.53, 4.18, 4.73 and 10.77 pF with wcs passives, pad twin
included, which is the MIM corner and nothing else. The pin-gate column's
leakage is that bench's own figure, one gate with both sides held; the
rail-leakage row is judged on the leakage bench.

The macro benches:

- sensitivity at ff_hot_low, where k is lowest: 45 and 50 counts at 2.0 pF
  and 104 and 109 at 5.0 pF, so 5 counts per 250 fF (row
  ``counts_per_250ff``, at least 4, met).
- top at tt_cold_high, where k is highest: 5.0 pF at code 4 reads 158 and
  115 counts and converts in 204.94 us (row ``conversion_time``, at most
  220 us, met), with 0.255 uA of mean supply current.

3. Misses
=========

The miss below is open and listed in signoff/pending under ``crossings``.

- Leakage seen by one count only at ff_hot_low, 0.259 nA at code 15 with
  the rail at the supply (0.129 nA at code 3), against 0.1 nA. At ff_wcs
  (1.32 V) it is 0.031 nA, so the difference between the off int gate and
  its twins grows at the low supply. Its effect on a reading is judged by
  ``error_after_trim`` at fast and 1.08 V, which is this crossing, trimmed
  at 27 C and 1.2 V.

``make crossings`` exits with an error because of this miss.
