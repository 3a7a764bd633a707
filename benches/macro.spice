* ---------------------------------------------------------------------------
* macro.spice    Macro, sequencer, sensor and bench sources
* ---------------------------------------------------------------------------
.include ../spice/filtamp_analog.spice
.include seq_cosim.spice
.include race_window.spice

* At ss, -40 C a near-tie in the arbiter resolves on currents well under
* the default 1 pA absolute tolerance, and ngspice stopped with "timestep
* too small" some 30 ns after such a launch. 1 fA holds those currents to
* their own size.
.option abstol=1e-15

.param cext=5.0p coffset=0 cpad=0.3p code0=1 code1=1 code2=0 code3=0
.param period=590n trst=2u tstart=12u tagain=1

* supplies through their source impedance
* supplies ramp up from zero, so every deck starts with uic
Vavdd avdd_src 0 pwl(0 0 0.5u {vdd})
Ravdd avdd_src avdd 2
Vvlow vlow_src 0 pwl(0 0 0.5u {vlow})
Rvlow vlow_src vlow_in 1k

* clock and firmware controls
* Breakpoints 10 ns and 2 ns ahead of each edge keep the step short into
* the edge. With longer steps ngspice stops with "timestep too small" at
* the start of a launch edge.
Vclk   clk_src   0 pwl(0 0 {1u-10n} 0 {1u-2n} 0 1u 0 {1u+1n} {vdd}
+ {1u+period/2-10n} {vdd} {1u+period/2-2n} {vdd} {1u+period/2} {vdd} {1u+period/2+1n} 0
+ {1u+period-10n} 0 {1u+period-2n} 0 {1u+period} 0) r=1u
Rclk   clk_src   clk 200
Vrst   rst_pwl   0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
Rrst   rst_src   rst_n 1k
Vstart start_pwl 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+5u} {vdd} {tstart+5u+2n} 0
+ {tagain} 0 {tagain+2n} {vdd} {tagain+5u} {vdd} {tagain+5u+2n} 0)
Rstart start_src start 1k

* Firmware steps that a deck takes from .control (alter, then resume) add
* to the schedules above through these two sources, which idle at 0 V.
Vrst_step   rst_src   rst_pwl   0
Vstart_step start_src start_pwl 0

Vcode0 code0_src 0 {code0*vdd}
Vcode1 code1_src 0 {code1*vdd}
Vcode2 code2_src 0 {code2*vdd}
Vcode3 code3_src 0 {code3*vdd}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rdbl   dbl_src range_dbl 1k
Vdbl   dbl_src 0 0

* sensor with its wiring, pad on the pin
Rsensor dp sensor 100
Csensor sensor 0 {cext+coffset}
Cpad    dp 0 {cpad}

* macro
Xanalog avdd 0 vlow_in dp clk run chg sel_ext sel_int park_ext park_int pd dbl clr cc0 cc1 cc2 cc3 finish filtamp_analog
Xseq clk rst_n start code0 code1 code2 code3 range_dbl finish run chg sel_ext sel_int park_ext park_int pd dbl clr
+ cc0 cc1 cc2 cc3 done busy oor ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 ce8 ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 avdd 0 seq_cosim

* Step cap in the core's races. The names are those of the extracted core,
* whose nets keep the schematic's names with x1/n written x1_n.
Xwindow xanalog.xcore.launch_b avdd xanalog.xcore.out_s xanalog.xcore.vs
+ xanalog.xcore.out_r xanalog.xcore.vr xanalog.xcore.xarb_ck xanalog.vlow
+ xanalog.xcore.xarb_qs xanalog.xcore.xarb_qr race_window

* Step cap while the level shifter flips
Xshiftwin xanalog.lost finish xanalog.vlow avdd xanalog.xshift.left xanalog.xshift.right
+ shift_window
