* ---------------------------------------------------------------------------
* delay_chain.spice    Four-stage delay chain of stacked inverters
* ---------------------------------------------------------------------------

.subckt delay_chain in out vsup vss

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------

* PMOS stack at 0.35 um length cuts its off current at 125 C
XP11 n1   in   p1   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP12 p1   in   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* NMOS stack at 0.3/0.13, the lowest-leakage size in this kit. A longer or
* narrower NMOS leaks more (reverse short-channel and narrow-width effects).
XN11 n1   in   m1   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN12 m1   in   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* No explicit load: the gates and the drawn wiring alone switch about
* 23 fF a cycle, arbiter input included.

* ---------------------------------------------------------------------------
* Stage 2
* ---------------------------------------------------------------------------

XP21 n2   n1   p2   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP22 p2   n1   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN21 n2   n1   m2   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN22 m2   n1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Stage 3
* ---------------------------------------------------------------------------

XP31 n3   n2   p3   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP32 p3   n2   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN31 n3   n2   m3   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN32 m3   n2   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Stage 4
* ---------------------------------------------------------------------------

XP41 out  n3   p4   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP42 p4   n3   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN41 out  n3   m4   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN42 m4   n3   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends delay_chain
