Arbiter capture hold and decisions
* ---------------------------------------------------------------------------
* arbiter.sp    Arbiter capture hold and decisions
* ---------------------------------------------------------------------------

.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice
.include ../spice/level_shift.spice
.include race_window.spice

* At ss, -40 C the mutex resolves a near-tie over a hundred ns on currents
* of a few pA, which the default absolute tolerance of 1 pA cannot follow.
* 1 TOhm from every node to ground, about 1 pA a node, gives the nodes that
* only leakage holds at ss, -40 C a defined path: without it the operating
* point at slow failed (Filtamp design notes, section 2.15).
.option abstol=1e-15 rshunt=1e12

* ---------------------------------------------------------------------------
* Supplies and rails
* ---------------------------------------------------------------------------

vavdd  avdd_s  0  {vdd}
ravdd  avdd_s  avdd  2
vlow   vlow_s  0  {vlow}
rlow   vlow_s  vlow  10
vref   vref_s  0  {vlow}
rref   vref_s  vr    100

* Sense rail, one level a race, set 170 ns before each launch. Race 0 runs
* under clear without a launch, races 7 to 23 step down by 1 mV across the
* tie, and every other race is won or lost by 150 mV or more.
vsense sense_s 0 pwl(
+      0n {vlow-0.15}       1420n {vlow-0.15}
+   1440n {vlow-0.15}       2010n {vlow-0.15}
+   2030n {vdd}             2600n {vdd}
+   2620n {vlow-0.15}       3190n {vlow-0.15}
+   3210n {vlow+0.15}       3780n {vlow+0.15}
+   3800n 0.6               4370n 0.6
+   4390n {vdd}             4960n {vdd}
+   4980n {vlow+0.008}      5550n {vlow+0.008}
+   5570n {vlow+0.007}      6140n {vlow+0.007}
+   6160n {vlow+0.006}      6730n {vlow+0.006}
+   6750n {vlow+0.005}      7320n {vlow+0.005}
+   7340n {vlow+0.004}      7910n {vlow+0.004}
+   7930n {vlow+0.003}      8500n {vlow+0.003}
+   8520n {vlow+0.002}      9090n {vlow+0.002}
+   9110n {vlow+0.001}      9680n {vlow+0.001}
+   9700n {vlow+0.000}     10270n {vlow+0.000}
+  10290n {vlow-0.001}     10860n {vlow-0.001}
+  10880n {vlow-0.002}     11450n {vlow-0.002}
+  11470n {vlow-0.003}     12040n {vlow-0.003}
+  12060n {vlow-0.004}     12630n {vlow-0.004}
+  12650n {vlow-0.005}     13220n {vlow-0.005}
+  13240n {vlow-0.006}     13810n {vlow-0.006}
+  13830n {vlow-0.007}     14400n {vlow-0.007}
+  14420n {vlow-0.008}     14990n {vlow-0.008}
+  15010n {vlow+0.15}      15580n {vlow+0.15}
+  15600n {vlow-0.15}      16170n {vlow-0.15}
+  16190n {vlow+0.15} )
rsense sense_s vs 100

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* The clock rises at 1 us + k x 590 ns. Breakpoints just ahead of each edge
* keep the step short into it. run rises and clr falls 0.5 ns after the edge
* of race 1, as the sequencer's flip-flops would.

vclk   clk_s  0  pwl(0 0 990n 0 998n 0 1000n 0 1001n {vdd} 1285n {vdd} 1293n {vdd}
+                  1295n {vdd} 1296n 0 1580n 0 1588n 0 1590n 0) r=1000n
rclk   clk_s  clk  200
vrun   run_s  0  pwl(0 0 1590.5n 0 1591.5n {vdd})
rrun   run_s  run  1k
vclr   clr_s  0  pwl(0 {vdd} 1590.5n {vdd} 1591.5n 0)
rclr   clr_s  clr  1k

* ---------------------------------------------------------------------------
* Launch drivers, chains, arbiter and level shifter
* ---------------------------------------------------------------------------
* Launch gate and inverters as in the core, with the wiring of the extracted
* core on its nets (mean of both sides where they differ)

XMlnp1 launch_b clk avdd     avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlnp2 launch_b run avdd     avdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlnn1 launch_b clk nand_mid 0    sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlnn2 nand_mid run 0        0    sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlsp  launch_s launch_b avdd avdd sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMlsn  launch_s launch_b 0    0    sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMlrp  launch_r launch_b avdd avdd sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMlrn  launch_r launch_b 0    0    sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

Xsense launch_s out_s vs 0 delay_chain
Xref   launch_r out_r vr 0 delay_chain
Xarb   out_s out_r lost vlow 0 clr launch_b arbiter
Xshift lost finish vlow avdd 0 level_shift

Cw_vs     vs       0  40f
Cw_vr     vr       0  19f
Cw_ls     launch_s 0  14f
Cw_lr     launch_r 0  14f
Cw_os     out_s    0  8f
Cw_or     out_r    0  8f
Cw_launch launch_b 0  15f
Cw_finish finish   0  5f

Xwindow launch_b avdd out_s vs out_r vr xarb.ck vlow xarb.qs xarb.qr race_window

.save v(lost) v(xarb.ck) v(xarb.en) v(xarb.qs) v(xarb.qr) v(xarb.wr) v(launch_b) v(vlow)
.tran 50n 16.93u 0 10n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Race k launches at 1000 ns + k x 590 ns and its launch falls 295 ns later.
* A race is decided when the strobe rises before the launch falls. lost is
* read 500 ns after each launch, when only the capture holds it, as 0 (won),
* 1 (lost) or 2 (neither), and the mutex's own decision is read at the
* strobe.
*
* The near-tie races step by 1 mV, and the tie is placed with as many of
* them above it as were read as won, which is midway between the last won
* and the first lost race when the decisions step once. Races within 2 mV of
* the tie (tie_band) form the tie band, where a race may go either way or
* stay undecided. The band is 2 mV because at fast, with 0.5 ns steps,
* trial sizings read races up to 1.5 mV from the tie either way, where
* 0.125 ns steps gave a single step (Filtamp design notes, section 1.16).
* Outside the band a near-tie race must be won above the tie and lost below
* it, and:
*   capture_setup_ns         master closing (en falls) less the decision
*                            settling, worst race; the decision has settled
*                            when the mutex output that falls reaches 10 %
*                            of the rail and, in a race lost, wr reaches 90 %
*   decision_errors          races read as neither level, against the
*                            expected result or against the mutex, races
*                            left undecided, and undecided races anywhere
*                            that did not keep the previous result
*   half_step_disagreements  races read differently in a second run with
*                            race_step halved
* capture_margin_ns is the hold of every decided race, the slave closing
* (ck falls) to the master's next opening (en rises). undecided_races counts
* the races, tie band included, that fired no strobe; it is reported and has
* no limit. Every figure but half_step_disagreements comes from the first
* run.

.control
compose expected values 0 1 0 1 0 1 0 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 0 1 0
* sense rail less V_low; compose reads a bare minus sign as a subtraction
compose level_mv values (-150) (-150) 450 (-150) 150 (-150) 450 8 7 6 5 4 3 2 1 0
+                       (-1) (-2) (-3) (-4) (-5) (-6) (-7) (-8) 150 (-150) 150
let races = length(expected)
let tie_band = 2
let captured_first  = vector(races)*0
let captured_second = vector(races)*0
let mutex_first     = vector(races)*0
let decided_first   = vector(races)*0
let setup_first     = vector(races)*0 + 1e9
let hold_ns = 1e9

let pass = 0
while pass lt 2
  if pass gt 0
    alterparam race_window race_step=0.25n
    reset
  end
  run

  * a run cut short by a convergence failure prints no figures
  let t_last = time[length(time)-1]
  if t_last lt 16.9e-6
    quit 1
  end

  meas tran v_rail find v(vlow) at=16.9u
  let half = v_rail/2
  let low  = 0.1*v_rail
  let high = 0.9*v_rail

  let k = 0
  while k lt races
    * capture, read once the slave has settled
    let t_launch = 1000e-9 + k*590e-9
    let t_read = t_launch + 500e-9
    let sample = -1
    meas tran sample find v(lost) at=$&t_read
    if sample lt -0.5
      quit 1
    end
    let decision = 2
    if sample lt low
      let decision = 0
    end
    if sample gt high
      let decision = 1
    end
    if pass eq 0
      let captured_first[k] = decision
    else
      let captured_second[k] = decision
    end

    * strobe, mutex, setup and hold, first run only
    if pass eq 0
      if k gt 0
        let t_end = t_launch + 300e-9
        let ck_peak = -1
        meas tran ck_peak max v(xarb.ck) from=$&t_launch to=$&t_end
        if ck_peak lt -0.5
          quit 1
        end
        if ck_peak gt half
          let decided_first[k] = 1
          let t_strobe = -1
          let t_close  = -1
          meas tran t_strobe when v(xarb.ck)=$&half rise=1 td=$&t_launch
          meas tran t_close  when v(xarb.en)=$&half fall=1 td=$&t_launch
          if t_strobe lt t_launch
            quit 1
          end
          if t_close lt t_launch
            quit 1
          end
          let qs_strobe = -1
          let qr_strobe = -1
          meas tran qs_strobe find v(xarb.qs) at=$&t_strobe
          meas tran qr_strobe find v(xarb.qr) at=$&t_strobe
          if qs_strobe lt -0.5
            quit 1
          end
          if qr_strobe lt -0.5
            quit 1
          end
          let t_settle = -1
          if qr_strobe lt qs_strobe
            let mutex_first[k] = 1
            let t_input = -1
            meas tran t_settle when v(xarb.qr)=$&low fall=1 td=$&t_launch
            meas tran t_input  when v(xarb.wr)=$&high rise=1 td=$&t_launch
            if t_input lt t_launch
              quit 1
            end
            if t_input gt t_settle
              let t_settle = t_input
            end
          else
            meas tran t_settle when v(xarb.qs)=$&low fall=1 td=$&t_launch
          end
          if t_settle lt t_launch
            quit 1
          end
          let setup_first[k] = (t_close - t_settle)*1e9

          if k lt races - 1
            let t_release = -1
            let t_open    = -1
            meas tran t_release when v(xarb.ck)=$&half fall=1 td=$&t_strobe
            meas tran t_open    when v(xarb.en)=$&half rise=1 td=$&t_strobe
            if t_release lt t_strobe
              quit 1
            end
            if t_open lt t_strobe
              quit 1
            end
            let hold = (t_open - t_release)*1e9
            if hold lt hold_ns
              let hold_ns = hold
            end
          end
        end
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* tie, from the first run, with the near-tie races 1 mV apart
let won_near = 0
let top_near = -1e9
let k = 0
while k lt races
  if expected[k] eq 2
    if captured_first[k] eq 0
      let won_near = won_near + 1
    end
    if level_mv[k] gt top_near
      let top_near = level_mv[k]
    end
  end
  let k = k + 1
end
let tie_mv = top_near + 0.5 - won_near

let capture_setup_ns = 1e9
let decision_errors = 0
let undecided_races = 0
let half_step_disagreements = 0
let k = 0
while k lt races
  let decision = captured_first[k]
  let want = expected[k]
  let outside = 1
  if abs(level_mv[k] - tie_mv) le tie_band
    let outside = 0
  end
  if want eq 2
    if outside eq 1
      let want = 1
      if level_mv[k] gt tie_mv
        let want = 0
      end
    end
  end
  if decision eq 2
    let decision_errors = decision_errors + 1
  end
  if want lt 2
    if decision ne want
      let decision_errors = decision_errors + 1
    end
  end

  if k gt 0
    if decided_first[k] eq 0
      let undecided_races = undecided_races + 1
      if decision ne captured_first[k-1]
        let decision_errors = decision_errors + 1
      end
      if outside eq 1
        let decision_errors = decision_errors + 1
      end
    else
      if outside eq 1
        if decision ne mutex_first[k]
          let decision_errors = decision_errors + 1
        end
        if setup_first[k] lt capture_setup_ns
          let capture_setup_ns = setup_first[k]
        end
      end
    end
  end

  if outside eq 1
    if captured_second[k] ne decision
      let half_step_disagreements = half_step_disagreements + 1
    end
  end
  let k = k + 1
end

* a deck in which no race outside the band fired its strobe has no figures
if capture_setup_ns gt 1e8
  quit 1
end
if hold_ns gt 1e8
  quit 1
end

let capture_margin_ns = hold_ns
print capture_margin_ns capture_setup_ns decision_errors undecided_races half_step_disagreements tie_mv

* race by race, for the log
print captured_first captured_second mutex_first decided_first setup_first
.endc
.end
