Arbiter capture margin, offset and decision
* ---------------------------------------------------------------------------
* arbiter.sp    Arbiter capture margin, offset and decision
* ---------------------------------------------------------------------------

.include ../spice/delay_chain.spice
.include ../spice/arbiter.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vavdd  avdd_s  0  {vdd}
ravdd  avdd_s  avdd  10
vlow   vlow_s  0  {vlow}
rlow   vlow_s  vlow  10
vref   vref_s  0  {vlow}
rref   vref_s  vr    100

* Sense rail, one level a race. Races 0 to 6 check the decision (race 0 under
* clear), races 7 to 66 step down by 2 mV from 60 mV above vlow.
vsense vsense_s 0 pwl(
+      0n 0.6
+   1480n 0.6             1500n {vlow-0.05}
+   2070n {vlow-0.05}     2090n {vlow+0.05}
+   2660n {vlow+0.05}     2680n {vlow-0.05}
+   3250n {vlow-0.05}     3270n {vdd}
+   3840n {vdd}           3860n 0.6
+   4430n 0.6             4450n {vlow+0.05}
+   5020n {vlow+0.05}     5040n {vlow+0.060}
+   5610n {vlow+0.060}    5630n {vlow+0.058}
+   6200n {vlow+0.058}    6220n {vlow+0.056}
+   6790n {vlow+0.056}    6810n {vlow+0.054}
+   7380n {vlow+0.054}    7400n {vlow+0.052}
+   7970n {vlow+0.052}    7990n {vlow+0.050}
+   8560n {vlow+0.050}    8580n {vlow+0.048}
+   9150n {vlow+0.048}    9170n {vlow+0.046}
+   9740n {vlow+0.046}    9760n {vlow+0.044}
+  10330n {vlow+0.044}   10350n {vlow+0.042}
+  10920n {vlow+0.042}   10940n {vlow+0.040}
+  11510n {vlow+0.040}   11530n {vlow+0.038}
+  12100n {vlow+0.038}   12120n {vlow+0.036}
+  12690n {vlow+0.036}   12710n {vlow+0.034}
+  13280n {vlow+0.034}   13300n {vlow+0.032}
+  13870n {vlow+0.032}   13890n {vlow+0.030}
+  14460n {vlow+0.030}   14480n {vlow+0.028}
+  15050n {vlow+0.028}   15070n {vlow+0.026}
+  15640n {vlow+0.026}   15660n {vlow+0.024}
+  16230n {vlow+0.024}   16250n {vlow+0.022}
+  16820n {vlow+0.022}   16840n {vlow+0.020}
+  17410n {vlow+0.020}   17430n {vlow+0.018}
+  18000n {vlow+0.018}   18020n {vlow+0.016}
+  18590n {vlow+0.016}   18610n {vlow+0.014}
+  19180n {vlow+0.014}   19200n {vlow+0.012}
+  19770n {vlow+0.012}   19790n {vlow+0.010}
+  20360n {vlow+0.010}   20380n {vlow+0.008}
+  20950n {vlow+0.008}   20970n {vlow+0.006}
+  21540n {vlow+0.006}   21560n {vlow+0.004}
+  22130n {vlow+0.004}   22150n {vlow+0.002}
+  22720n {vlow+0.002}   22740n {vlow+0.000}
+  23310n {vlow+0.000}   23330n {vlow-0.002}
+  23900n {vlow-0.002}   23920n {vlow-0.004}
+  24490n {vlow-0.004}   24510n {vlow-0.006}
+  25080n {vlow-0.006}   25100n {vlow-0.008}
+  25670n {vlow-0.008}   25690n {vlow-0.010}
+  26260n {vlow-0.010}   26280n {vlow-0.012}
+  26850n {vlow-0.012}   26870n {vlow-0.014}
+  27440n {vlow-0.014}   27460n {vlow-0.016}
+  28030n {vlow-0.016}   28050n {vlow-0.018}
+  28620n {vlow-0.018}   28640n {vlow-0.020}
+  29210n {vlow-0.020}   29230n {vlow-0.022}
+  29800n {vlow-0.022}   29820n {vlow-0.024}
+  30390n {vlow-0.024}   30410n {vlow-0.026}
+  30980n {vlow-0.026}   31000n {vlow-0.028}
+  31570n {vlow-0.028}   31590n {vlow-0.030}
+  32160n {vlow-0.030}   32180n {vlow-0.032}
+  32750n {vlow-0.032}   32770n {vlow-0.034}
+  33340n {vlow-0.034}   33360n {vlow-0.036}
+  33930n {vlow-0.036}   33950n {vlow-0.038}
+  34520n {vlow-0.038}   34540n {vlow-0.040}
+  35110n {vlow-0.040}   35130n {vlow-0.042}
+  35700n {vlow-0.042}   35720n {vlow-0.044}
+  36290n {vlow-0.044}   36310n {vlow-0.046}
+  36880n {vlow-0.046}   36900n {vlow-0.048}
+  37470n {vlow-0.048}   37490n {vlow-0.050}
+  38060n {vlow-0.050}   38080n {vlow-0.052}
+  38650n {vlow-0.052}   38670n {vlow-0.054}
+  39240n {vlow-0.054}   39260n {vlow-0.056}
+  39830n {vlow-0.056}   39850n {vlow-0.058} )
rsense vsense_s vs 100

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------

* Launch, one edge a race
vclk   clk_s  0  pwl(
+       0n {vdd}
+   999.5n {vdd}   1000.5n 0   1294.5n 0   1295.5n {vdd}
+  1589.5n {vdd}   1590.5n 0   1884.5n 0   1885.5n {vdd}
+  2179.5n {vdd}   2180.5n 0   2474.5n 0   2475.5n {vdd}
+  2769.5n {vdd}   2770.5n 0   3064.5n 0   3065.5n {vdd}
+  3359.5n {vdd}   3360.5n 0   3654.5n 0   3655.5n {vdd}
+  3949.5n {vdd}   3950.5n 0   4244.5n 0   4245.5n {vdd}
+  4539.5n {vdd}   4540.5n 0   4834.5n 0   4835.5n {vdd}
+  5129.5n {vdd}   5130.5n 0   5424.5n 0   5425.5n {vdd}
+  5719.5n {vdd}   5720.5n 0   6014.5n 0   6015.5n {vdd}
+  6309.5n {vdd}   6310.5n 0   6604.5n 0   6605.5n {vdd}
+  6899.5n {vdd}   6900.5n 0   7194.5n 0   7195.5n {vdd}
+  7489.5n {vdd}   7490.5n 0   7784.5n 0   7785.5n {vdd}
+  8079.5n {vdd}   8080.5n 0   8374.5n 0   8375.5n {vdd}
+  8669.5n {vdd}   8670.5n 0   8964.5n 0   8965.5n {vdd}
+  9259.5n {vdd}   9260.5n 0   9554.5n 0   9555.5n {vdd}
+  9849.5n {vdd}   9850.5n 0  10144.5n 0  10145.5n {vdd}
+ 10439.5n {vdd}  10440.5n 0  10734.5n 0  10735.5n {vdd}
+ 11029.5n {vdd}  11030.5n 0  11324.5n 0  11325.5n {vdd}
+ 11619.5n {vdd}  11620.5n 0  11914.5n 0  11915.5n {vdd}
+ 12209.5n {vdd}  12210.5n 0  12504.5n 0  12505.5n {vdd}
+ 12799.5n {vdd}  12800.5n 0  13094.5n 0  13095.5n {vdd}
+ 13389.5n {vdd}  13390.5n 0  13684.5n 0  13685.5n {vdd}
+ 13979.5n {vdd}  13980.5n 0  14274.5n 0  14275.5n {vdd}
+ 14569.5n {vdd}  14570.5n 0  14864.5n 0  14865.5n {vdd}
+ 15159.5n {vdd}  15160.5n 0  15454.5n 0  15455.5n {vdd}
+ 15749.5n {vdd}  15750.5n 0  16044.5n 0  16045.5n {vdd}
+ 16339.5n {vdd}  16340.5n 0  16634.5n 0  16635.5n {vdd}
+ 16929.5n {vdd}  16930.5n 0  17224.5n 0  17225.5n {vdd}
+ 17519.5n {vdd}  17520.5n 0  17814.5n 0  17815.5n {vdd}
+ 18109.5n {vdd}  18110.5n 0  18404.5n 0  18405.5n {vdd}
+ 18699.5n {vdd}  18700.5n 0  18994.5n 0  18995.5n {vdd}
+ 19289.5n {vdd}  19290.5n 0  19584.5n 0  19585.5n {vdd}
+ 19879.5n {vdd}  19880.5n 0  20174.5n 0  20175.5n {vdd}
+ 20469.5n {vdd}  20470.5n 0  20764.5n 0  20765.5n {vdd}
+ 21059.5n {vdd}  21060.5n 0  21354.5n 0  21355.5n {vdd}
+ 21649.5n {vdd}  21650.5n 0  21944.5n 0  21945.5n {vdd}
+ 22239.5n {vdd}  22240.5n 0  22534.5n 0  22535.5n {vdd}
+ 22829.5n {vdd}  22830.5n 0  23124.5n 0  23125.5n {vdd}
+ 23419.5n {vdd}  23420.5n 0  23714.5n 0  23715.5n {vdd}
+ 24009.5n {vdd}  24010.5n 0  24304.5n 0  24305.5n {vdd}
+ 24599.5n {vdd}  24600.5n 0  24894.5n 0  24895.5n {vdd}
+ 25189.5n {vdd}  25190.5n 0  25484.5n 0  25485.5n {vdd}
+ 25779.5n {vdd}  25780.5n 0  26074.5n 0  26075.5n {vdd}
+ 26369.5n {vdd}  26370.5n 0  26664.5n 0  26665.5n {vdd}
+ 26959.5n {vdd}  26960.5n 0  27254.5n 0  27255.5n {vdd}
+ 27549.5n {vdd}  27550.5n 0  27844.5n 0  27845.5n {vdd}
+ 28139.5n {vdd}  28140.5n 0  28434.5n 0  28435.5n {vdd}
+ 28729.5n {vdd}  28730.5n 0  29024.5n 0  29025.5n {vdd}
+ 29319.5n {vdd}  29320.5n 0  29614.5n 0  29615.5n {vdd}
+ 29909.5n {vdd}  29910.5n 0  30204.5n 0  30205.5n {vdd}
+ 30499.5n {vdd}  30500.5n 0  30794.5n 0  30795.5n {vdd}
+ 31089.5n {vdd}  31090.5n 0  31384.5n 0  31385.5n {vdd}
+ 31679.5n {vdd}  31680.5n 0  31974.5n 0  31975.5n {vdd}
+ 32269.5n {vdd}  32270.5n 0  32564.5n 0  32565.5n {vdd}
+ 32859.5n {vdd}  32860.5n 0  33154.5n 0  33155.5n {vdd}
+ 33449.5n {vdd}  33450.5n 0  33744.5n 0  33745.5n {vdd}
+ 34039.5n {vdd}  34040.5n 0  34334.5n 0  34335.5n {vdd}
+ 34629.5n {vdd}  34630.5n 0  34924.5n 0  34925.5n {vdd}
+ 35219.5n {vdd}  35220.5n 0  35514.5n 0  35515.5n {vdd}
+ 35809.5n {vdd}  35810.5n 0  36104.5n 0  36105.5n {vdd}
+ 36399.5n {vdd}  36400.5n 0  36694.5n 0  36695.5n {vdd}
+ 36989.5n {vdd}  36990.5n 0  37284.5n 0  37285.5n {vdd}
+ 37579.5n {vdd}  37580.5n 0  37874.5n 0  37875.5n {vdd}
+ 38169.5n {vdd}  38170.5n 0  38464.5n 0  38465.5n {vdd}
+ 38759.5n {vdd}  38760.5n 0  39054.5n 0  39055.5n {vdd}
+ 39349.5n {vdd}  39350.5n 0  39644.5n 0  39645.5n {vdd}
+ 39939.5n {vdd}  39940.5n 0  40234.5n 0  40235.5n {vdd} )
rclk   clk_s  launch_b  1k
vclr   clr_s  0  pwl(0 {vdd} 1449.5n {vdd} 1450.5n 0)
rclr   clr_s  clr  1k
vdbl   dbl_s  0  0
rdbl   dbl_s  dbl  1k

* ---------------------------------------------------------------------------
* Launch inverters, chains and arbiter
* ---------------------------------------------------------------------------

XPL1 in_s launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL1 in_s launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPL2 in_r launch_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL2 in_r launch_b 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xsense in_s out_s vs 0 dbl delay_chain
Xref   in_r out_r vr 0 dbl delay_chain
Xarb   out_s out_r lost vlow 0 clr arbiter

.save v(out_s) v(out_r) v(lost) v(vs) v(vr)
.tran 50n 40.6u 0 100n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Race k launches at 1000 ns + k x 590 ns. The decision is read 500 ns after
* the launch, when both chain outputs are low again and only the capture
* holds it.

.control
run

* a run cut short by a convergence failure prints no figures
let t_last = time[length(time)-1]
if t_last lt 40.5e-6
  quit 1
end

* capture margin on edge 1
meas tran v_vlow  find v(vr) at=1590n
meas tran v_race1 find v(vs) at=1590n
let lost_level  = 0.9*v_vlow
let sense_level = 0.9*v_race1
let ref_level   = 0.9*v_vlow
meas tran t_lost    when v(lost)=$&lost_level  rise=1 td=1590n
meas tran t_sfall   when v(out_s)=$&sense_level fall=1 td=1590n
meas tran t_rfall   when v(out_r)=$&ref_level   fall=1 td=1590n
let t_fall = t_sfall
if t_rfall lt t_sfall
  let t_fall = t_rfall
end
let capture_margin_ns = (t_fall - t_lost)*1e9

* decisions on races 0 to 6
let expected = vector(7)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 1
let expected[6] = 0
let lost_ok = 1
let half = v_vlow/2
let k = 0
while k lt 7
  let t_read = 1000e-9 + k*590e-9 + 500e-9
  let sample = -1
  meas tran sample find v(lost) at=$&t_read
  if sample lt 0
    let lost_ok = 0
  end
  let decision = sample gt half
  let want = expected[k]
  if decision ne want
    let lost_ok = 0
  end
  let k = k + 1
end

* offset sweep, first lost race from the top
let offset_mv = 1e9
let k = 7
while k lt 67
  let t_read = 1000e-9 + k*590e-9 + 500e-9
  let t_launch = 1000e-9 + k*590e-9
  let sample = -1
  meas tran sample find v(lost) at=$&t_read
  meas tran v_sense find v(vs) at=$&t_launch
  meas tran v_ref   find v(vr) at=$&t_launch
  if sample gt half
    if offset_mv gt 1e8
      let offset_mv = (v_sense - v_ref)*1e3
    end
  end
  let k = k + 1
end

print capture_margin_ns lost_ok
if offset_mv lt 1e8
  print offset_mv
end
.endc
.end
