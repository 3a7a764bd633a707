Filtamp core alone: external counts 250 fF apart
* ---------------------------------------------------------------------------
* core.sp    External counts of the core alone, 250 fF apart
* ---------------------------------------------------------------------------
.include ../spice/filtamp_core.spice
.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice
.include ../spice/pin_gates.spice
.include ../spice/level_shift.spice
.include race_window.spice

* At ss, -40 C a near-tie in the arbiter resolves on currents well under
* the default 1 pA absolute tolerance.
.option abstol=1e-15

.param cext=3.5p coffset=-0.125p cpad=0.3p
.param period=590n tclock=1u tcount={tclock+36*period}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* Supplies ramp up from zero, so both runs start with uic. The 2 Ohm supply
* has its own decoupling, without which ngspice stalls on avdd at the first
* launch.

Vavdd avdd_src 0 pwl(0 0 0.5u {vdd})
Ravdd avdd_src avdd 2
Cavdd avdd 0 100p
Vvlow vlow_src 0 pwl(0 0 0.5u {vlow})
Rvlow vlow_src vlow 1k
XCvlow vlow 0 cap_cmim w=81.6u l=81.6u

* ---------------------------------------------------------------------------
* Clock and sequencer controls
* ---------------------------------------------------------------------------
* Edges 10 ns and 2 ns ahead of each clock edge are breakpoints that keep
* the step short into the edge. The controls follow the sequencer of an
* external count: power-down, 34 cycles of charge from the edge at tclock +
* period, one guard cycle, then the count from the edge at tcount. Each
* control changes 1 ns after its clock edge, as a register output would.

Vclk clk_src 0 pwl(0 0 {tclock-10n} 0 {tclock-2n} 0 {tclock} 0 {tclock+1n} {vdd}
+ {tclock+period/2-10n} {vdd} {tclock+period/2-2n} {vdd} {tclock+period/2} {vdd} {tclock+period/2+1n} 0
+ {tclock+period-10n} 0 {tclock+period-2n} 0 {tclock+period} 0) r={tclock}
Rclk clk_src clk 200

.param tcharge={tclock+period+1n} tguard={tclock+35*period+1n} trun={tcount+1n}
Vchg      chg_src      0 pwl(0 0 {tcharge} 0 {tcharge+2n} {vdd} {tguard} {vdd} {tguard+2n} 0)
Vsel_ext  sel_ext_src  0 pwl(0 0 {tcharge} 0 {tcharge+2n} {vdd})
Vpark_ext park_ext_src 0 pwl(0 0 0.5u {vdd} {tcharge} {vdd} {tcharge+2n} 0)
Vpd       pd_src       0 pwl(0 0 0.5u {vdd} {tcharge} {vdd} {tcharge+2n} 0)
Vclr      clr_src      0 pwl(0 0 0.5u {vdd} {trun} {vdd} {trun+2n} 0)
Vrun      run_src      0 pwl(0 0 {trun} 0 {trun+2n} {vdd})
Vpark_int park_int_src 0 pwl(0 0 0.5u {vdd})
Vsel_int  sel_int      0 0
Vdbl      dbl          0 0
Rchg      chg_src      chg      1k
Rsel_ext  sel_ext_src  sel_ext  1k
Rpark_ext park_ext_src park_ext 1k
Rpd       pd_src       pd       1k
Rclr      clr_src      clr      1k
Rrun      run_src      run      1k
Rpark_int park_int_src park_int 1k

* ---------------------------------------------------------------------------
* Pins and load
* ---------------------------------------------------------------------------

Rsensor dp sensor 100
Csensor sensor 0 {cext+coffset}
Cpad    dp 0 {cpad}
Rci     ci vlow_src 100k

Xcore  avdd vlow 0 dp ci clk run chg sel_ext sel_int park_ext park_int pd dbl clr lost filtamp_core
Xshift lost finish vlow avdd 0 level_shift

Xwindow xcore.launch_b avdd xcore.out_s xcore.vs xcore.out_r xcore.vr xcore.xarb.ck vlow xcore.xarb.qs xcore.xarb.qr race_window

.save v(lost)

* ---------------------------------------------------------------------------
* Two external counts
* ---------------------------------------------------------------------------
* A count is the number of launches won before the first lost. The race
* launched at the edge tcount + k * period sets lost before the next edge,
* where the sequencer samples it, so the first lost rising after tcount
* gives k as the whole number of periods. lost swings to vlow (0.75 V).

.control
set num_threads=1

* count start and period, as in the parameters above
let t_count = 1e-6 + 36 * 590e-9
set t_count = "$&t_count"
set period = 590e-9

* first count at cext less 125 fF, second at cext plus 125 fF
foreach offset -0.125p 0.125p
  alterparam coffset = $offset
  reset
  stop when time > $t_count
  tran 50n 200u 0 10n uic
  let level = v(lost)[length(time) - 1]
  if level gt 0.375
    echo Error: lost is high before the count
    quit 1
  end
  delete all
  stop when v(lost) > 0.375
  resume
  let t_lost = -1
  meas tran t_lost when v(lost)=0.375 rise=1 td=$t_count
  if t_lost lt $t_count
    echo Error: lost did not rise within the run
    quit 1
  end
  let count = floor((t_lost - $t_count) / $period)
  echo count at offset $offset: $&count
  if $offset lt 0
    set count_low = "$&count"
  else
    set count_high = "$&count"
  end
  delete all
end

let count_low = $count_low
let count_high = $count_high
let counts_per_250ff = count_high - count_low
print count_low count_high counts_per_250ff
.endc
.end
