Filtamp charge: charge per cycle at five rail levels
* ---------------------------------------------------------------------------
* charge.sp    Charge per cycle against the rail level
* ---------------------------------------------------------------------------
* Run by the model bench, which names the arbiter nets as in the core
* it is given, schematic or extracted.
.include race_window.spice

.option abstol=1e-15 rshunt=1e12

.param period=590n tclk=0.3u
.param vend={vlow + 0.03} vstep={(vdd - vend) / 4}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 2
Cavdd avdd 0 10p
Vvlow vlow_src 0 {vlow}
Rvlow vlow_src vlow_in 1k

* Each core's pin is held at one of five levels, from the supply to 30 mV
* above V_low, and its rail follows through the ext gate as in the external
* count. The source then supplies exactly what the core takes in a cycle,
* chain, pin gates and leakage together. Each level has a core of its own,
* because after a step of the rail its off-path nodes take many cycles to
* follow, which a stepped source would read as less charge.
Vpin0 pin_src0 0 {vdd}
Vpin1 pin_src1 0 {vdd - vstep}
Vpin2 pin_src2 0 {vdd - 2*vstep}
Vpin3 pin_src3 0 {vdd - 3*vstep}
Vpin4 pin_src4 0 {vend}
Rpin0 pin_src0 dp0 100
Rpin1 pin_src1 dp1 100
Rpin2 pin_src2 dp2 100
Rpin3 pin_src3 dp3 100
Rpin4 pin_src4 dp4 100

* ---------------------------------------------------------------------------
* Controls, external count
* ---------------------------------------------------------------------------

Von    on_src  0 {vdd}
Ron    on_src  on  1k
Voff   off_src 0 0
Roff   off_src off 1k
Vclr   clr_src 0 pwl(0 {vdd} {tclk-100n} {vdd} {tclk-98n} 0)
Rclr   clr_src clr 1k
Vclk   clk_src 0 pwl(0 0 {tclk-10n} 0 {tclk-2n} 0 {tclk} 0 {tclk+1n} {vdd}
+ {tclk+period/2-10n} {vdd} {tclk+period/2-2n} {vdd} {tclk+period/2} {vdd} {tclk+period/2+1n} 0
+ {tclk+period-10n} 0 {tclk+period-2n} 0 {tclk+period} 0) r={tclk}
Rclk   clk_src clk 200

* ---------------------------------------------------------------------------
* Core and V_low filter
* ---------------------------------------------------------------------------

* cores at the five levels
Xfilter0 vlow_in vlow0 0 vlow_filter
Xcore0   avdd vlow0 0 dp0 ci0 clk on off on off off on off off clr lost0 filtamp_core
Xfilter1 vlow_in vlow1 0 vlow_filter
Xcore1   avdd vlow1 0 dp1 ci1 clk on off on off off on off off clr lost1 filtamp_core
Xfilter2 vlow_in vlow2 0 vlow_filter
Xcore2   avdd vlow2 0 dp2 ci2 clk on off on off off on off off clr lost2 filtamp_core
Xfilter3 vlow_in vlow3 0 vlow_filter
Xcore3   avdd vlow3 0 dp3 ci3 clk on off on off off on off off clr lost3 filtamp_core
Xfilter4 vlow_in vlow4 0 vlow_filter
Xcore4   avdd vlow4 0 dp4 ci4 clk on off on off off on off off clr lost4 filtamp_core

* a sixth core in the double range, pin at the supply
Vdbl    dbl_src 0 {vdd}
Rdbl    dbl_src dp_dbl 100
Xfdbl   vlow_in vlow_dbl 0 vlow_filter
Xdbl    avdd vlow_dbl 0 dp_dbl ci_dbl clk on off on off off on off on clr lost_dbl filtamp_core

* step cap in each core's races
Xwindow0 xcore0.launch_b avdd xcore0.out_s xcore0.vs xcore0.out_r xcore0.vr xcore0.xarb.ck vlow0
+ xcore0.xarb.qs xcore0.xarb.qr race_window
Xwindow1 xcore1.launch_b avdd xcore1.out_s xcore1.vs xcore1.out_r xcore1.vr xcore1.xarb.ck vlow1
+ xcore1.xarb.qs xcore1.xarb.qr race_window
Xwindow2 xcore2.launch_b avdd xcore2.out_s xcore2.vs xcore2.out_r xcore2.vr xcore2.xarb.ck vlow2
+ xcore2.xarb.qs xcore2.xarb.qr race_window
Xwindow3 xcore3.launch_b avdd xcore3.out_s xcore3.vs xcore3.out_r xcore3.vr xcore3.xarb.ck vlow3
+ xcore3.xarb.qs xcore3.xarb.qr race_window
Xwindow4 xcore4.launch_b avdd xcore4.out_s xcore4.vs xcore4.out_r xcore4.vr xcore4.xarb.ck vlow4
+ xcore4.xarb.qs xcore4.xarb.qr race_window
Xwdbl    xdbl.launch_b avdd xdbl.out_s xdbl.vs xdbl.out_r xdbl.vr xdbl.xarb.ck vlow_dbl
+ xdbl.xarb.qs xdbl.xarb.qr race_window

.save i(Vpin0) i(Vpin1) i(Vpin2) i(Vpin3) i(Vpin4) i(Vdbl) v(xcore4.launch_s) v(xcore4.out_s)
.save v(pin_src0) v(pin_src1) v(pin_src2) v(pin_src3) v(pin_src4)
.tran 50n 5.8u 0 2n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
run

let t_last = time[length(time) - 1]
if t_last lt 5.7e-6
  echo "error: the run ended early"
  quit 1
end

* Charge is taken over three whole cycles from 50 ns ahead of the seventh
* launch, once the V_low filters have taken up most of their droop.
let t_cycle = 590e-9
let t_from  = 0.3e-6 + 6 * t_cycle - 50e-9
let t_to    = t_from + 3 * t_cycle
let bad = 0
foreach level 0 1 2 3 4
  let q_pin = 1
  let v_pin = 0
  meas tran q_pin integ i(Vpin$level) from=$&t_from to=$&t_to
  meas tran v_pin find v(pin_src$level) at=$&t_from
  let bad = bad + (q_pin ge 0) + (v_pin le 0)
  let q_fc = -q_pin / 3 * 1e15
  echo "q_level$level = $&q_fc"
  echo "v_level$level = $&v_pin"
end

* double range at the supply, and launch to chain output at the lowest level
let q_dbl = 1
let t_chain = 0
meas tran q_dbl integ i(Vdbl) from=$&t_from to=$&t_to
let half_vdd = v(pin_src0)[0] / 2
let half_end = v(pin_src4)[0] / 2
meas tran t_chain trig v(xcore4.launch_s) val=$&half_vdd rise=7 targ v(xcore4.out_s) val=$&half_end rise=7
let bad = bad + (q_dbl ge 0) + (t_chain le 0) + (t_chain ge 100e-9)
if bad gt 0
  echo "error: a charge, level or delay is missing or out of range"
  quit 1
end
let q_dbl_fc = -q_dbl / 3 * 1e15
let delay_ns = t_chain * 1e9
echo "q_dbl_fc = $&q_dbl_fc"
echo "delay_ns = $&delay_ns"
.endc
.end
