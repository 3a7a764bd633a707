* ---------------------------------------------------------------------------
* filtamp_core.spice    Chains, arbiter, launch and pin gates
* ---------------------------------------------------------------------------
.subckt filtamp_core avdd vlow vss dp ci clk run chg sel_ext sel_int park_ext park_int pd dbl clr lost

* launch gate, one driver per chain so both inputs see the same edge
XMlnp1 launch_b clk avdd avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, clk fans out to two inputs only
XMlnp2 launch_b run avdd avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlnn1 launch_b clk nand_mid vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair at 2x min width
XMlnn2 nand_mid run vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlsp launch_s launch_b avdd avdd sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sharp edge into the first stage at any rail
XMlsn launch_s launch_b vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlrp launch_r launch_b avdd avdd sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ exact copy for the reference chain
XMlrn launch_r launch_b vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sense chain on the rail, reference chain on vr
Xsense launch_s out_s vs vss delay_chain
Xref   launch_r out_r vr vss delay_chain

* ---------------------------------------------------------------------------
* Double range
* ---------------------------------------------------------------------------
* A second chain pair joins each rail when dbl is high and doubles the charge
* per edge. Off, its supply is grounded and its input held low, so none of
* its nodes floats and it draws nothing from the rail but the header's
* reverse-biased off current.
XMdbp dbl_b dbl avdd avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMdbn dbl_b dbl vss  vss  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* gated launches, NOR of launch_b and dbl_b; only their charge counts, so
* they are small to keep the load on launch_b low
XMgsp1 gate_s   launch_b avdd   avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgsp2 launch_sd dbl_b   gate_s avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgsn1 launch_sd launch_b vss   vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMgsn2 launch_sd dbl_b   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMgrp1 gate_r   launch_b avdd   avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgrp2 launch_rd dbl_b   gate_r avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMgrn1 launch_rd launch_b vss   vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMgrn2 launch_rd dbl_b   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Supply headers and clamps. A header passes only the mean current of its
* chain, about 30 nA, and its supply node recovers from each edge in about
* 10 ns. A long stack keeps its off current at Vgs = 0 near 0.1 nA at ff,
* 125 C, where a short 1 um device leaked 15 nA from the rail.
XMhs1 hs_mid dbl_b vs     avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhs2 vs_dbl dbl_b hs_mid avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhr1 hr_mid dbl_b vr     avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhr2 vr_dbl dbl_b hr_mid avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcs  vs_dbl dbl_b vss    vss  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcr  vr_dbl dbl_b vss    vss  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

Xsense_dbl launch_sd out_sd vs_dbl vss delay_chain
Xref_dbl   launch_rd out_rd vr_dbl vss delay_chain

* reference rail behind a copy of the ext gate, always on
XMrgp1 ref_mid  vss  vr       avdd sg13_lv_pmos w=2.0u  l=0.25u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u $ copy of XMPEG1
XMrgp2 vlow     vss  ref_mid  avdd sg13_lv_pmos w=3.2u  l=0.25u ad=1.088p as=1.088p pd=7.08u ps=7.08u $ copy of XMPEG2
XMrgm  ref_mid  avdd ref_park avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u $ copy of the off park XMPEM
XMrgq  ref_park vss  avdd     avdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u $ copy of XMPEP
XMrgn  vlow     avdd vr       vss  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of XMNEG
XCrc  vr   vss  cap_cmim w=3.8u l=3.8u $ 22 fF, the pin gates' share of C_c

* arbiter and pin gates
Xarb out_s out_r lost vlow vss clr launch_b arbiter
Xpins avdd vss vlow dp ci vs chg sel_ext sel_int park_ext park_int pd pin_gates

.ends filtamp_core
