.. ---------------------------------------------------------------------------
.. supply_current.rst    Design attempts at the mean supply current
.. ---------------------------------------------------------------------------

=================================
Attempts at the supply current
=================================

1. Aim
======

The specification allows 0.25 uA of mean analog supply current during a
5.0 pF conversion at typ, and the design aims at 0.2 uA to leave room for
the arbiter. Figures are from ``signoff sim signoff/filtamp.toml top
--corner typ --at vdd=1.2 --at temp=27`` on the extracted core.

2. Attempts
===========

The table below lists the attempts in order.

=  ==============================================================  ==========  ===========
#  Change                                                          Current     Result
=  ==============================================================  ==========  ===========
1  ext and int gates as T switches (no change to switching)        0.2468 uA   missed
2  a launch driver at each chain input, only launch_b across       0.2280 uA   withdrawn
3  as 1 (kept), with the park released in power-down               0.2469 uA   missed
=  ==============================================================  ==========  ===========

Attempt 2 lowered the switched capacitance of the chains as well, so the
5.0 pF conversion at tt, -40 C, 1.32 V took 223.2 us against the 220 us of
the specification, and it was withdrawn (Filtamp design notes, section
1.17). While a core counts at typ it draws about 116 nA from avdd, about
94 nA of it in the wiring of the launch nets, and about 182 nA from
``vlow``, of which the reference chain takes about 28 nA and the arbiter
the rest. The 0.2 uA aim needs the drive blocks of attempt 2 with about
1.3 fF of fixed load on each chain, and a cut in the arbiter's share of
``vlow``.
