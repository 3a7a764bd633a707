Filtamp rail: per-cycle drop and decision level at the end of a count
* ---------------------------------------------------------------------------
* rail.sp    Rail drop and decision level near V_low
* ---------------------------------------------------------------------------
* Run by the model bench, which names the arbiter nets as in the core
* it is given, schematic or extracted.
.include race_window.spice

.option abstol=1e-15 rshunt=1e12

.param period=590n tclk=0.3u
.param cext=5.0p cpad=0.3p ext=1 code0=1 code1=1 code2=0 code3=0 vstart=0.06

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 2
Cavdd avdd 0 10p
Vvlow vlow_src 0 {vlow}
Rvlow vlow_src vlow_in 1k

* ---------------------------------------------------------------------------
* Controls of one count
* ---------------------------------------------------------------------------
* ext = 1 runs the external count on dp, ext = 0 the internal count on ci
* with the other pin parked, as the sequencer sets them.

Von    on_src   0 {vdd}
Ron    on_src   on   1k
Voff   off_src  0 0
Roff   off_src  off  1k
Vselx  selx_src 0 {vdd*ext}
Rselx  selx_src selx 1k
Vseli  seli_src 0 {vdd*(1-ext)}
Rseli  seli_src seli 1k
Vclr   clr_src  0 pwl(0 {vdd} {tclk-100n} {vdd} {tclk-98n} 0)
Rclr   clr_src  clr 1k
Vclk   clk_src 0 pwl(0 0 {tclk-10n} 0 {tclk-2n} 0 {tclk} 0 {tclk+1n} {vdd}
+ {tclk+period/2-10n} {vdd} {tclk+period/2-2n} {vdd} {tclk+period/2} {vdd} {tclk+period/2+1n} 0
+ {tclk+period-10n} 0 {tclk+period-2n} 0 {tclk+period} 0) r={tclk}
Rclk   clk_src clk 200
Vc0    c0_src 0 {vdd*code0}
Vc1    c1_src 0 {vdd*code1}
Vc2    c2_src 0 {vdd*code2}
Vc3    c3_src 0 {vdd*code3}
Rc0    c0_src c0 1k
Rc1    c1_src c1 1k
Rc2    c2_src c2 1k
Rc3    c3_src c3 1k

* ---------------------------------------------------------------------------
* Core, V_low filter, sensor and C_int array
* ---------------------------------------------------------------------------

Xfilter vlow_in vlow 0 vlow_filter
Xcore   avdd vlow 0 dp ci clk on off selx seli seli selx off off clr lost filtamp_core
Xarray  ci avdd 0 vlow c0 c1 c2 c3 cint_array
Rsensor dp sensor 100
Csensor sensor 0 {cext}
Cpad    dp 0 {cpad}

Xwindow xcore.launch_b avdd xcore.out_s xcore.vs xcore.out_r xcore.vr xcore.xarb.ck vlow
+ xcore.xarb.qs xcore.xarb.qr race_window

* The counted pin starts vstart above V_low, so the count ends within the
* run at every capacitance. The parked pin starts at V_low.
.ic v(sensor)={vlow + ext*vstart} v(dp)={vlow + ext*vstart} v(ci)={vlow + (1-ext)*vstart}

.save v(lost) v(xcore.vs) v(vlow) v(clk)
.tran 50n 22u 0 10n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Launch n rises at tclk + (n - 1) period. The rail is read 5 ns ahead of
* each launch, once the previous race and its leakage have passed.

* The run stops once the first race is lost, at 0.6 V on lost (0.8 of V_low,
* above the half of V_low where the race is read), since no figure reads
* past that race.
.control
stop when v(lost) > 0.6
run

let t_last = time[length(time) - 1]
let lost_last = v(lost)[length(time) - 1]
if (t_last lt 21.9e-6) * (lost_last le 0.6)
  echo "error: the run ended early"
  quit 1
end

let t_lost = 0
let vhalf = vlow[length(vlow) - 1] / 2
meas tran t_lost when v(lost)=$&vhalf rise=1
if t_lost le 1e-6
  echo "error: no race was lost, or the first one was"
  quit 1
end

let t_cycle = 590e-9
let n_lost  = floor((t_lost - 0.3e-6) / t_cycle) + 1
if n_lost lt 6
  echo "error: the count ended before the sixth launch"
  quit 1
end

* rail at launch 3, at the last race won and at the first race lost
let t_first = 0.3e-6 + 2 * t_cycle - 5e-9
let t_won   = 0.3e-6 + (n_lost - 2) * t_cycle - 5e-9
let t_lose  = 0.3e-6 + (n_lost - 1) * t_cycle - 5e-9
let v_first = 0
let v_won   = 0
let v_lose  = 0
let vlow_dec = 0
meas tran v_first find v(xcore.vs) at=$&t_first
meas tran v_won   find v(xcore.vs) at=$&t_won
meas tran v_lose  find v(xcore.vs) at=$&t_lose
meas tran vlow_dec avg v(vlow) from=$&t_won to=$&t_lose

let drop_mv   = (v_first - v_lose) / (n_lost - 3) * 1e3
let rail_mid  = (v_first + v_lose) / 2
let v_dec     = (v_won + v_lose) / 2
if (drop_mv le 0) + (v_won le v_lose) + (vlow_dec le 0) gt 0
  echo "error: a level is out of order"
  quit 1
end
echo "first_lost = $&n_lost"
echo "drop_mv = $&drop_mv"
echo "rail_mid = $&rail_mid"
echo "v_dec = $&v_dec"
echo "v_won = $&v_won"
echo "v_lose = $&v_lose"
echo "vlow_dec = $&vlow_dec"
.endc
.end
