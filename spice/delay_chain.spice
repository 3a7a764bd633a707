* ---------------------------------------------------------------------------
* delay_chain.spice    Four-stage delay chain with switchable load
* ---------------------------------------------------------------------------

.subckt delay_chain in out vsup vss dbl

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
* Minimum MIM (1.3 um2) on each inner node brings C_sw to 20 fF with the
* gate loads
XC1  n1   vss  cap_cmim w=1.15u l=1.15u

* Double-range load, about 5 fF. The switch sits on the ground side so that
* it passes vss at any vsup, and three devices are stacked to keep its bleed
* small. While dbl is low a PMOS ties the plate to the node whenever the
* node is high, so the plate carries no charge and never floats. A floating
* plate is held only by attoamperes of leakage at ss, -40 C, which left the
* operating point and the transient without a defined plate voltage.
XD1  n1   x1   cap_cmim w=1.75u l=1.75u
* Minimum PMOS for the tie: it only holds the plate, and its junctions
* switch with the node, so any larger device costs k
XB1  n1   dbl  x1   vsup sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS11 x1   dbl  s11  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS12 s11  dbl  s12  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS13 s12  dbl  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Stage 2
* ---------------------------------------------------------------------------

XP21 n2   n1   p2   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP22 p2   n1   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN21 n2   n1   m2   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN22 m2   n1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC2  n2   vss  cap_cmim w=1.15u l=1.15u

* double-range load
XD2  n2   x2   cap_cmim w=1.75u l=1.75u
XB2  n2   dbl  x2   vsup sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS21 x2   dbl  s21  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS22 s21  dbl  s22  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS23 s22  dbl  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Stage 3
* ---------------------------------------------------------------------------

XP31 n3   n2   p3   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP32 p3   n2   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN31 n3   n2   m3   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN32 m3   n2   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC3  n3   vss  cap_cmim w=1.15u l=1.15u

* double-range load
XD3  n3   x3   cap_cmim w=1.75u l=1.75u
XB3  n3   dbl  x3   vsup sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS31 x3   dbl  s31  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS32 s31  dbl  s32  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS33 s32  dbl  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Stage 4
* ---------------------------------------------------------------------------

XP41 out  n3   p4   vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP42 p4   n3   vsup vsup sg13_lv_pmos w=0.15u l=0.35u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN41 out  n3   m4   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN42 m4   n3   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* No MIM on out, which carries the arbiter input and its wiring instead

* double-range load
XD4  out  x4   cap_cmim w=1.75u l=1.75u
XB4  out  dbl  x4   vsup sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS41 x4   dbl  s41  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS42 s41  dbl  s42  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS43 s42  dbl  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends delay_chain
