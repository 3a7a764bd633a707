.. ---------------------------------------------------------------------------
.. rail_leakage.rst    Design attempts at the rail_leakage row
.. ---------------------------------------------------------------------------

==========================
Attempts at rail_leakage
==========================

1. Row
======

rail_leakage holds the sense rail current to 5 nA or less in either count
setting, with the rail at the supply and at 0.75 V, at codes 0, 3 and 15.
Every figure below is from the extracted core, at fast, with
``signoff sim signoff/filtamp.toml leakage --corner fast``.

2. Attempts
===========

The attempts are listed in order. The first two are the earlier records of
Filtamp design notes, sections 1.7, 1.8 and 1.14.

=  ===================================================================  ===========  ======
#  Change                                                               Worst        Result
=  ===================================================================  ===========  ======
1  double-range plate switch as a stack of three NMOS (chain 3.08 to    6.5 nA       missed
   2.71 nA), ext and int gates as single 2.4/0.5 um PMOS
2  double-range plates and their switches removed (0.7 nA less)         6.49 nA      missed
3  each gate a T (2.0/0.25 um rail side, 3.2/0.25 um pin side), its      3.94 nA      met
   middle parked at avdd while off, released in power-down
=  ===================================================================  ===========  ======

At 6.49 nA the off int gate PMOS took about 2.8 nA, the other pin-gate
paths 0.8 nA and the chain 1.9 nA.
With attempt 3 the rail draws 3.94 nA at 1.32 V and takes in 3.66 nA at
0.75 V, and one_count_leakage is 0.031 nA at worst (code 15). A first T
with a 1.6 um rail-side device read 3.83 nA at 1.32 V and 2.92 nA at
0.75 V, and a 0.15/0.13 um park read 4.67 nA at 0.75 V on the schematic,
because the on gate's park leaked into the rail.
