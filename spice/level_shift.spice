* ---------------------------------------------------------------------------
* level_shift.spice    V_low to avdd level shifter, non-inverting
* ---------------------------------------------------------------------------
.subckt level_shift in out vlow avdd vss

* ---------------------------------------------------------------------------
* Input inverter on vlow
* ---------------------------------------------------------------------------
XMPI in_b in vlow vlow sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long for leakage, speed is ample
XMNI in_b in vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* ---------------------------------------------------------------------------
* Cross-coupled stage
* ---------------------------------------------------------------------------
* The pull-downs see only 0.75 V of gate drive at slow, so the pull-ups are
* long to let them win. Each pull-down is a stack of two to cut the off
* leakage at fast.
XMPL left  right avdd avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak against the pull-down
XMPR right left  avdd avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPL
XMNL1 left   in   left_s  vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ wins at 0.75 V of gate drive
XMNL2 left_s in   vss     vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMNR1 right  in_b right_s vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ copy of XMNL1
XMNR2 right_s in_b vss    vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
XMPO out   left avdd  avdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long for leakage, drives a few fF
XMNO1 out  left out_s vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stack of two for leakage
XMNO2 out_s left vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends level_shift
