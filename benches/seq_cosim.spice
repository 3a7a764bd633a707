* ---------------------------------------------------------------------------
* seq_cosim.spice    Sequencer co-simulated under Icarus through d_cosim
* ---------------------------------------------------------------------------
* Build the image first with make -f mk/seq.mk seq-vvp. Hand runs must
* replace $ROOT below with the project root.
*
* Hold rst_n low across at least one rising clock edge. Icarus sees no
* falling edge on rst_n at time zero, so every output stays low until that
* first edge applies the reset.

.subckt seq_cosim clk rst_n start code0 code1 code2 code3 range_dbl finish
+ run chg sel_ext sel_int park_ext park_int pd dbl clr cc0 cc1 cc2 cc3
+ done busy oor ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 ce8
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 avdd vss

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
* One threshold at half supply, with no unknown band, because an x on clk
* would give Icarus two rising edges per clock.
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss)
+    %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+    %vd(range_dbl vss) %vd(finish vss)]
+   [d_clk d_rst_n d_start d_code3 d_code2 d_code1 d_code0 d_range_dbl d_finish]
+   seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* Both vectors follow the module's port order, MSB first within a bus.
aseq [d_clk d_rst_n d_start d_code3 d_code2 d_code1 d_code0 d_range_dbl d_finish]
+    [d_run d_chg d_sel_ext d_sel_int d_park_ext d_park_int d_pd d_dbl d_clr
+     d_cc3 d_cc2 d_cc1 d_cc0 d_done d_busy d_oor
+     d_ce8 d_ce7 d_ce6 d_ce5 d_ce4 d_ce3 d_ce2 d_ce1 d_ce0
+     d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+    seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/filtamp_seq.vvp"]
+ delay=300p

* ---------------------------------------------------------------------------
* Output bridges and drive
* ---------------------------------------------------------------------------
* The high level is the corner's {vdd}, the value every bench gives avdd,
* so avdd is in the pin list only.
* A small-cell driver is modelled as 2 kOhm behind a 1 ns edge.
aout [d_run d_chg d_sel_ext d_sel_int d_park_ext d_park_int d_pd d_dbl d_clr
+     d_cc0 d_cc1 d_cc2 d_cc3 d_done d_busy d_oor
+     d_ce0 d_ce1 d_ce2 d_ce3 d_ce4 d_ce5 d_ce6 d_ce7 d_ce8
+     d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5 d_ci6 d_ci7 d_ci8]
+    [%vd(drv_run vss) %vd(drv_chg vss) %vd(drv_sel_ext vss) %vd(drv_sel_int vss)
+     %vd(drv_park_ext vss) %vd(drv_park_int vss) %vd(drv_pd vss) %vd(drv_dbl vss)
+     %vd(drv_clr vss) %vd(drv_cc0 vss) %vd(drv_cc1 vss) %vd(drv_cc2 vss)
+     %vd(drv_cc3 vss) %vd(drv_done vss) %vd(drv_busy vss) %vd(drv_oor vss)
+     %vd(drv_ce0 vss) %vd(drv_ce1 vss) %vd(drv_ce2 vss) %vd(drv_ce3 vss)
+     %vd(drv_ce4 vss) %vd(drv_ce5 vss) %vd(drv_ce6 vss) %vd(drv_ce7 vss)
+     %vd(drv_ce8 vss) %vd(drv_ci0 vss) %vd(drv_ci1 vss) %vd(drv_ci2 vss)
+     %vd(drv_ci3 vss) %vd(drv_ci4 vss) %vd(drv_ci5 vss) %vd(drv_ci6 vss)
+     %vd(drv_ci7 vss) %vd(drv_ci8 vss)]
+    seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

rrun      drv_run      run      2k
rchg      drv_chg      chg      2k
rsel_ext  drv_sel_ext  sel_ext  2k
rsel_int  drv_sel_int  sel_int  2k
rpark_ext drv_park_ext park_ext 2k
rpark_int drv_park_int park_int 2k
rpd       drv_pd       pd       2k
rdbl      drv_dbl      dbl      2k
rclr      drv_clr      clr      2k
rcc0      drv_cc0      cc0      2k
rcc1      drv_cc1      cc1      2k
rcc2      drv_cc2      cc2      2k
rcc3      drv_cc3      cc3      2k
rdone     drv_done     done     2k
rbusy     drv_busy     busy     2k
roor      drv_oor      oor      2k
rce0      drv_ce0      ce0      2k
rce1      drv_ce1      ce1      2k
rce2      drv_ce2      ce2      2k
rce3      drv_ce3      ce3      2k
rce4      drv_ce4      ce4      2k
rce5      drv_ce5      ce5      2k
rce6      drv_ce6      ce6      2k
rce7      drv_ce7      ce7      2k
rce8      drv_ce8      ce8      2k
rci0      drv_ci0      ci0      2k
rci1      drv_ci1      ci1      2k
rci2      drv_ci2      ci2      2k
rci3      drv_ci3      ci3      2k
rci4      drv_ci4      ci4      2k
rci5      drv_ci5      ci5      2k
rci6      drv_ci6      ci6      2k
rci7      drv_ci7      ci7      2k
rci8      drv_ci8      ci8      2k

.ends seq_cosim
