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
Xsense launch_s out_s vs vss dbl delay_chain
Xref   launch_r out_r vr vss dbl delay_chain

* reference rail behind a copy of the ext gate, always on
XMrgp vlow vss  vr avdd sg13_lv_pmos w=2.4u l=0.5u  ad=0.82p  as=0.82p  pd=5.48u ps=5.48u $ copy of the ext gate PMOS
XMrgn vlow avdd vr vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of the ext gate NMOS
XCrc  vr   vss  cap_cmim w=3.8u l=3.8u $ 22 fF, the pin gates' share of C_c

* arbiter and pin gates
Xarb out_s out_r lost vlow vss clr launch_b arbiter
Xpins avdd vss vlow dp ci vs chg sel_ext sel_int park_ext park_int pd pin_gates

* estimated wiring, equal on both sides of the race
Cw_vs     vs       vss 25f
Cw_vr     vr       vss 25f
Cw_ls     launch_s vss 2f
Cw_lr     launch_r vss 2f
Cw_os     out_s    vss 3f
Cw_or     out_r    vss 3f
Cw_launch launch_b vss 2f
Cw_dp     dp       vss 15f
Cw_ci     ci       vss 15f
.ends filtamp_core
