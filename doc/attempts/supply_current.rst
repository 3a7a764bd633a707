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

=  ==============================================================  ==========  ========
#  Change                                                          Current     Result
=  ==============================================================  ==========  ========
1  ext and int gates as T switches (no change to switching)        0.2468 uA   missed
2  a launch driver at each chain input, only launch_b across       0.2280 uA   missed
=  ==============================================================  ==========  ========

While a core counts at typ it draws about 92 nA from avdd (launch nets and
their drivers, 116 nA before attempt 2) and about 184 nA from ``vlow``
(reference chain about 28 nA, the rest in the arbiter). A conversion counts
for about 150 of its 191 us. The 0.2 uA aim needs about another 28 nA. The
launch nets still carry about 33 fF of wiring (about 50 nA over a
conversion), 17.9 fF of it on ``launch_b``, which crosses the core from one
driver to the other, and the arbiter's share of ``vlow`` is larger still.
