Decision offset of the sense chain against the reference chain
* ---------------------------------------------------------------------------
* offset.sp    Decision offset between the chains
* ---------------------------------------------------------------------------

.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice
.include ../spice/level_shift.spice
.include race_window.spice

* At ss, -40 C the mutex resolves a near-tie over a hundred ns on currents
* of a few pA, which the default absolute tolerance of 1 pA cannot follow.
.option abstol=1e-15

.param step=0

* ---------------------------------------------------------------------------
* Supplies and rails
* ---------------------------------------------------------------------------

vavdd  avdd_s  0  {vdd}
ravdd  avdd_s  avdd  2
vlow   vlow_s  0  {vlow}
rlow   vlow_s  vlow  10
vref   vref_s  0  {vlow}
rref   vref_s  vr    100
vsense sense_s 0  {vlow+step}
rsense sense_s vs    100

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* Two races, at 1000 ns and 1590 ns. The first follows the clear as in a
* count, and the second is the one read.

vclk   clk_s  0  pwl(0 0 990n 0 998n 0 1000n 0 1001n {vdd} 1285n {vdd} 1293n {vdd}
+                  1295n {vdd} 1296n 0 1580n 0 1588n 0 1590n 0) r=1000n
rclk   clk_s  clk  200
vrun   run_s  0  pwl(0 0 1000.5n 0 1001.5n {vdd})
rrun   run_s  run  1k
vclr   clr_s  0  pwl(0 {vdd} 1000.5n {vdd} 1001.5n 0)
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

.save v(lost) v(vs) v(vr)
.tran 50n 2100n 0 10n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* A bisection on the sense rail finds where the second race turns from won
* to lost, to 0.25 mV within 128 mV of vlow. Each trial is one transient
* after alterparam and reset, which keep the sample's mismatch. The offset
* is the sense rail at the launch of the read race, less the reference rail.

.control
set span = 0.128
set trials = 10

* bracket, then bisection
set lo = "-$span"
set hi = "$span"
set v_lo = 0
set v_hi = 0
set k = -2
while $k lt $trials
  if $k eq -2
    set step = "$hi"
  end
  if $k eq -1
    set step = "$lo"
  end
  if $k ge 0
    let middle = ($lo + $hi)/2
    set step = "$&middle"
  end
  alterparam step = $step
  reset
  run
  let t_last = time[length(time)-1]
  if t_last lt 2.09e-6
    quit 1
  end

  let sample = -1
  let v_pin  = -1
  let v_ref  = -1
  meas tran sample find v(lost) at=2090n
  meas tran v_pin  find v(vs)   at=1590n
  meas tran v_ref  find v(vr)   at=1590n
  if sample lt -0.5
    quit 1
  end
  if v_pin lt 0
    quit 1
  end
  if v_ref lt 0
    quit 1
  end
  let lost = sample gt v_ref/2
  let unresolved = abs(sample - v_ref/2) lt 0.4*v_ref

  * the bracket must be won at the top and lost at the bottom
  if unresolved
    quit 1
  end
  if $k eq -2
    if lost
      quit 1
    end
    let pin_hi = v_pin
    set v_hi = "$&pin_hi"
  end
  if $k eq -1
    if lost eq 0
      quit 1
    end
    let pin_lo = v_pin
    set v_lo = "$&pin_lo"
  end
  if $k ge 0
    let pin = v_pin
    if lost
      set lo = "$step"
      set v_lo = "$&pin"
    else
      set hi = "$step"
      set v_hi = "$&pin"
    end
  end
  let vlow_rail = v_ref
  set vlow_s = "$&vlow_rail"
  let next = $k + 1
  set k = "$&next"
  destroy $curplot
end

let offset_mv = (($v_lo + $v_hi)/2 - $vlow_s)*1e3
print offset_mv
.endc
.end
