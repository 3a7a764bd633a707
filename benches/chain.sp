Delay chain charge, leakage and delay
* ---------------------------------------------------------------------------
* chain.sp    Delay chain charge, leakage and delay
* ---------------------------------------------------------------------------

.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Each rail has its own source so that the charge and leakage of one chain
* can be read from one source current.

vavdd  avdd_s  0  {vdd}
ravdd  avdd_s  avdd  10
cavdd  avdd    0     1p
vlow   vlow_s  0  {vlow}
rlow   vlow_s  vlow  10
vref   vref_s  0  {vlow}
rref   vref_s  vr    10

vhigh  high_s  0  {vdd}
rhigh  high_s  vs_high  10
vlowr  lowr_s  0  0.75
rlowr  lowr_s  vs_low   10
vdblr  dblr_s  0  {vdd}
rdblr  dblr_s  vs_dbl   10

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------

vdblon  dblon_s  0  {vdd}
rdblon  dblon_s  dbl_on  1k
vdbloff dbloff_s 0  0
rdbloff dbloff_s dbl_off 1k
vclr    clr_s    0  0
rclr    clr_s    clr     1k

* Launch, six cycles, then idle low until 8 us and idle high after
vlaunch launch_s 0 pwl(
+     0n {vdd}
+  999.5n {vdd}  1000.5n 0  1294.5n 0  1295.5n {vdd}
+ 1589.5n {vdd}  1590.5n 0  1884.5n 0  1885.5n {vdd}
+ 2179.5n {vdd}  2180.5n 0  2474.5n 0  2475.5n {vdd}
+ 2769.5n {vdd}  2770.5n 0  3064.5n 0  3065.5n {vdd}
+ 3359.5n {vdd}  3360.5n 0  3654.5n 0  3655.5n {vdd}
+ 3949.5n {vdd}  3950.5n 0  4244.5n 0  4245.5n {vdd}
+ 7999.5n {vdd}  8000.5n 0 )
rlaunch launch_s launch_b 1k

* ---------------------------------------------------------------------------
* Launch inverters
* ---------------------------------------------------------------------------

XPL1 in_high launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL1 in_high launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPL2 in_low  launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL2 in_low  launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPL3 in_dbl  launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL3 in_dbl  launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPL4 in_ref  launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL4 in_ref  launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Chains under test and arbiter loads
* ---------------------------------------------------------------------------

Xhigh in_high out_high vs_high 0 dbl_off delay_chain
Xlow  in_low  out_low  vs_low  0 dbl_off delay_chain
Xdbl  in_dbl  out_dbl  vs_dbl  0 dbl_on  delay_chain
Xref  in_ref  out_ref  vr      0 dbl_off delay_chain

Xarb_high out_high out_ref lost_high vlow 0 clr arbiter
Xarb_low  out_low  out_ref lost_low  vlow 0 clr arbiter
Xarb_dbl  out_dbl  out_ref lost_dbl  vlow 0 clr arbiter

.save i(vhigh) i(vlowr) i(vdblr) v(in_low) v(out_low) v(in_high) v(out_high) v(high_s) v(lowr_s)
.tran 50n 12u 0 100n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Charge is integrated over four whole cycles after the first, starting 50 ns
* before a launch, so it includes the rail leakage over those cycles. Idle
* current is read 3 us after the last edge, while the double-range plates
* still bleed, because a count sees the same bleed.

.control
run

* a run cut short by a convergence failure prints no figures
let t_last = time[length(time)-1]
if t_last lt 11.9e-6
  quit 1
end

meas tran v_high find v(high_s) at=1000n
meas tran v_low  find v(lowr_s) at=1000n
meas tran q_high integ i(vhigh) from=1540n to=3900n
meas tran q_low  integ i(vlowr) from=1540n to=3900n
meas tran q_dbl  integ i(vdblr) from=1540n to=3900n
meas tran i_idle_low  avg i(vhigh) from=7000n  to=7950n
meas tran i_idle_high avg i(vhigh) from=11000n to=11950n

let half_high = v_high/2
let half_low  = v_low/2
meas tran t_low  trig v(in_low)  val=$&half_high rise=2 targ v(out_low)  val=$&half_low  rise=2
meas tran t_high trig v(in_high) val=$&half_high rise=2 targ v(out_high) val=$&half_high rise=2

let csw_ff       = -q_high/4/v_high*1e15
let csw_vlow_ff  = -q_low/4/v_low*1e15
let csw_dbl_ff   = -q_dbl/4/v_high*1e15
let leak_na      = -i_idle_low*1e9
if i_idle_high lt i_idle_low
  let leak_na    = -i_idle_high*1e9
end
let k_per_pf     = ln(v_high/v_low)/(csw_ff*1e-3)
let delay_ns     = t_low*1e9
let delay_vdd_ns = t_high*1e9
print csw_ff csw_vlow_ff csw_dbl_ff k_per_pf leak_na delay_ns delay_vdd_ns
.endc
.end
