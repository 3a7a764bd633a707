Filtamp chain: charge per cycle, rail leakage and counts per pF
* ---------------------------------------------------------------------------
* chain.sp    Charge per cycle and counts per pF
* ---------------------------------------------------------------------------
.include ../spice/filtamp_core.spice
.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice
.include ../spice/pin_gates.spice
.include ../spice/vlow_filter.spice
.include race_window.spice

* The arbiter resolves its races on currents far under the default 1 pA
* absolute tolerance. The operating point at ss, -40 C needs the 1 TOhm
* shunts, since the stack midpoints are held by attoamperes there.
.option abstol=1e-15 rshunt=1e12

.param period=590n tclk=0.3u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 2
Cavdd avdd 0 10p
Vvlow vlow_src 0 {vlow}
Rvlow vlow_src vlow_in 1k

* The pin is held at each rail level, and the rail follows through the ext
* gate as in the external count. Each source then supplies exactly what the
* sensor loses in a cycle, chain, pin gates and leakage together. The lower
* level sits 30 mV above V_low, because at V_low itself every launch is a
* near-tie, whose slow resolution stopped the run with "timestep too small".
Vhigh high_src 0 {vdd}
Rhigh high_src dp_high 100
Vend  end_src  0 {vlow + 0.03}
Rend  end_src  dp_end  100
Vdbl  dbl_src  0 {vdd}
Rdbl  dbl_src  dp_dbl  100

* ---------------------------------------------------------------------------
* Controls, external count
* ---------------------------------------------------------------------------

Von    on_src  0 {vdd}
Ron    on_src  on  1k
Voff   off_src 0 0
Roff   off_src off 1k
Vclr   clr_src 0 pwl(0 {vdd} {tclk-100n} {vdd} {tclk-98n} 0)
Rclr   clr_src clr 1k

* Breakpoints 10 ns and 2 ns ahead of each edge keep the step short into it
Vclk   clk_src 0 pwl(0 0 {tclk-10n} 0 {tclk-2n} 0 {tclk} 0 {tclk+1n} {vdd}
+ {tclk+period/2-10n} {vdd} {tclk+period/2-2n} {vdd} {tclk+period/2} {vdd} {tclk+period/2+1n} 0
+ {tclk+period-10n} 0 {tclk+period-2n} 0 {tclk+period} 0) r={tclk}
Rclk   clk_src clk 200

* ---------------------------------------------------------------------------
* Cores at the start and end of a count, and in the double range
* ---------------------------------------------------------------------------

Xfhigh vlow_in vlow_high 0 vlow_filter
Xhigh avdd vlow_high 0 dp_high ci_high clk on off on off off on off off clr lost_high filtamp_core
Xfend  vlow_in vlow_end  0 vlow_filter
Xend  avdd vlow_end  0 dp_end  ci_end  clk on off on off off on off off clr lost_end  filtamp_core
Xfdbl  vlow_in vlow_dbl  0 vlow_filter
Xdbl  avdd vlow_dbl  0 dp_dbl  ci_dbl  clk on off on off off on off on  clr lost_dbl  filtamp_core

* step cap in each core's races
Xwhigh xhigh.launch_b avdd xhigh.out_s xhigh.vs xhigh.out_r xhigh.vr xhigh.xarb.ck vlow_high xhigh.xarb.qs xhigh.xarb.qr race_window
Xwend  xend.launch_b  avdd xend.out_s  xend.vs  xend.out_r  xend.vr  xend.xarb.ck  vlow_end  xend.xarb.qs  xend.xarb.qr  race_window
Xwdbl  xdbl.launch_b  avdd xdbl.out_s  xdbl.vs  xdbl.out_r  xdbl.vr  xdbl.xarb.ck  vlow_dbl  xdbl.xarb.qs  xdbl.xarb.qr  race_window

.save i(Vhigh) i(Vend) i(Vdbl) v(high_src) v(end_src) v(vlow_end)
.save v(xhigh.launch_s) v(xhigh.out_s) v(xend.launch_s) v(xend.out_s)

* Outside the windows the step is at most 2 ns here, not 10 ns as in the
* longer decks: a chain pair that runs outside the windows (the double
* pair left on in the single range) switches at ss with stages of tens of
* ns, and a 10 ns step stopped in one of its edges at 1.835 us. The deck
* is short, so this costs 85 to 105 s at ss (design notes, section 2.20).
.tran 50n 5.8u 0 2n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Charge is taken over three whole cycles from 50 ns ahead of the seventh
* launch, once the V_low filter has taken up most of its droop. Leakage is
* read late in each half period and averaged over both halves.

.control
run

let t_last = time[length(time) - 1]
if t_last lt 5.7e-6
  echo "error: the run ended early"
  quit 1
end

let t_cycle = 590e-9
let t_from  = 0.3e-6 + 6 * t_cycle - 50e-9
let t_to    = t_from + 3 * t_cycle
let t_hi1   = t_from + 150e-9
let t_hi2   = t_from + 340e-9
let t_lo1   = t_from + 445e-9
let t_lo2   = t_from + 635e-9
* A failed measure keeps the value it had, so each one starts from a value
* that the checks below refuse.
foreach name q_high q_end q_dbl q_high_up q_high_dn q_end_up q_end_dn v_ref v_start v_stop t_start t_stop
  let $name = 1
end
meas tran q_high    integ i(Vhigh) from=$&t_from to=$&t_to
meas tran q_end     integ i(Vend)  from=$&t_from to=$&t_to
meas tran q_dbl     integ i(Vdbl)  from=$&t_from to=$&t_to
meas tran q_high_up integ i(Vhigh) from=$&t_hi1  to=$&t_hi2
meas tran q_high_dn integ i(Vhigh) from=$&t_lo1  to=$&t_lo2
meas tran q_end_up  integ i(Vend)  from=$&t_hi1  to=$&t_hi2
meas tran q_end_dn  integ i(Vend)  from=$&t_lo1  to=$&t_lo2
meas tran v_ref     avg   v(vlow_end) from=$&t_from to=$&t_to
meas tran v_start   find  v(high_src) at=$&t_from
meas tran v_stop    find  v(end_src)  at=$&t_from

* launch to chain output at the supply and at V_low, seventh edge
let half_start = v_start / 2
let half_stop  = v_stop / 2
meas tran t_start trig v(xhigh.launch_s) val=$&half_start rise=7 targ v(xhigh.out_s) val=$&half_start rise=7
meas tran t_stop  trig v(xend.launch_s)  val=$&half_start rise=7 targ v(xend.out_s)  val=$&half_stop  rise=7

* The double-range charge is reported as measured. It has no row, and a
* double range that draws no more than the single one must not void k.
let bad = (q_high ge 0) + (q_end ge 0) + (q_dbl ge 0) + (q_high ge q_end)
let bad = bad + (abs(q_high_up) ge 1e-13) + (abs(q_high_dn) ge 1e-13)
let bad = bad + (abs(q_end_up) ge 1e-13) + (abs(q_end_dn) ge 1e-13)
let bad = bad + (t_start le 0) + (t_stop le t_start) + (t_stop ge 100e-9)
let bad = bad + (v_ref ge v_stop) + (v_ref le 0.5 * v_stop) + (v_stop ge v_start)
if bad gt 0
  echo "error: a measurement is missing or out of range"
  quit 1
end

* charge per cycle at the start and end of a count, leakage included
let q_start = -q_high / 3
let q_stop  = -q_end / 3
let leak    = -(q_high_up + q_high_dn) / 380e-9
let leak_stop = -(q_end_up + q_end_dn) / 380e-9

* The count runs until the rail meets the mean V_low behind the reference
* chain. The charge per cycle, leakage included, is taken as linear in the
* rail voltage through the two levels, which integrates to a logarithm.
let slope    = (q_start - q_stop) / (v_start - v_stop)
let q_ref    = q_stop - slope * (v_stop - v_ref)
if q_ref le 0
  echo "error: no charge per cycle left at V_low"
  quit 1
end
let k_per_pf = ln(q_start / q_ref) / slope * 1e-12

let csw_ff       = (q_start - leak * t_cycle) / v_start * 1e15
let csw_vlow_ff  = (q_stop - leak_stop * t_cycle) / v_stop * 1e15
let csw_dbl_ff   = (-q_dbl / 3 - leak * t_cycle) / v_start * 1e15
let leak_na      = leak * 1e9
let vend_mv      = v_ref * 1e3
let delay_ns     = t_stop * 1e9
let delay_vdd_ns = t_start * 1e9
echo "csw_ff = $&csw_ff"
echo "csw_vlow_ff = $&csw_vlow_ff"
echo "csw_dbl_ff = $&csw_dbl_ff"
echo "leak_na = $&leak_na"
echo "vend_mv = $&vend_mv"
echo "k_per_pf = $&k_per_pf"
echo "delay_ns = $&delay_ns"
echo "delay_vdd_ns = $&delay_vdd_ns"

* charge per cycle and its levels, for the model
let q_start_fc = q_start * 1e15
let q_stop_fc  = q_stop * 1e15
let q_dbl_fc   = -q_dbl / 3 * 1e15
echo "q_start_fc = $&q_start_fc"
echo "q_stop_fc = $&q_stop_fc"
echo "q_dbl_fc = $&q_dbl_fc"
echo "v_start = $&v_start"
echo "v_stop = $&v_stop"
.endc
.end
