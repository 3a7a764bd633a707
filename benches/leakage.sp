Filtamp leakage: sense rail held, ext and int count settings, codes 0, 3 and 15
* ---------------------------------------------------------------------------
* leakage.sp    Rail leakage in both count settings
* ---------------------------------------------------------------------------
.include ../spice/filtamp_analog.spice

* one macro in a count setting, launch idle
.subckt leakage_point avdd vlow_in sel_ext sel_int park_ext park_int code0 code1 code2 code3
Rsensor dp sensor 100
Csensor sensor 0 5p
Cpad    dp 0 0.5p
Xanalog avdd 0 vlow_in dp 0 0 0 sel_ext sel_int park_ext park_int 0 0 0 code0 code1 code2 code3 finish filtamp_analog
Cfinish finish 0 2f
.ends leakage_point

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 2
Vvlow vlow_src 0 {vlow}
Rvlow vlow_src vlow_in 1k
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k

* ext setting (sel_ext, park_int) and int setting (sel_int, park_ext)
Xeh0  avdd vlow_in high 0 0 high 0 0 0 0 leakage_point
Xih0  avdd vlow_in 0 high high 0 0 0 0 0 leakage_point
Xel0  avdd vlow_in high 0 0 high 0 0 0 0 leakage_point
Xil0  avdd vlow_in 0 high high 0 0 0 0 0 leakage_point
Xeh3  avdd vlow_in high 0 0 high high high 0 0 leakage_point
Xih3  avdd vlow_in 0 high high 0 high high 0 0 leakage_point
Xel3  avdd vlow_in high 0 0 high high high 0 0 leakage_point
Xil3  avdd vlow_in 0 high high 0 high high 0 0 leakage_point
Xeh15 avdd vlow_in high 0 0 high high high high high leakage_point
Xih15 avdd vlow_in 0 high high 0 high high high high leakage_point
Xel15 avdd vlow_in high 0 0 high high high high high leakage_point
Xil15 avdd vlow_in 0 high high 0 high high high high leakage_point

* rail held at the supply and at 0.75 V
Veh0  xeh0.xanalog.xcore.vs  0 {vdd}
Vih0  xih0.xanalog.xcore.vs  0 {vdd}
Vel0  xel0.xanalog.xcore.vs  0 0.75
Vil0  xil0.xanalog.xcore.vs  0 0.75
Veh3  xeh3.xanalog.xcore.vs  0 {vdd}
Vih3  xih3.xanalog.xcore.vs  0 {vdd}
Vel3  xel3.xanalog.xcore.vs  0 0.75
Vil3  xil3.xanalog.xcore.vs  0 0.75
Veh15 xeh15.xanalog.xcore.vs 0 {vdd}
Vih15 xih15.xanalog.xcore.vs 0 {vdd}
Vel15 xel15.xanalog.xcore.vs 0 0.75
Vil15 xil15.xanalog.xcore.vs 0 0.75

.save i(veh0) i(vih0) i(vel0) i(vil0) i(veh3) i(vih3) i(vel3) i(vil3) i(veh15) i(vih15) i(vel15) i(vil15)

.control
tran 20n 6u 0 100n
let rail_leak_na = 0
let one_count_leak_na = 0
foreach point h0 l0 h3 l3 h15 l15
  meas tran ext_na avg i(ve$point) from=4u to=6u
  meas tran int_na avg i(vi$point) from=4u to=6u
  let ext_na = -ext_na * 1e9
  let int_na = -int_na * 1e9
  let difference = abs(ext_na - int_na)
  echo "point $point: ext $&ext_na nA, int $&int_na nA"
  let rail_leak_na = (abs(ext_na) gt rail_leak_na) * abs(ext_na) + (abs(ext_na) le rail_leak_na) * rail_leak_na
  let rail_leak_na = (abs(int_na) gt rail_leak_na) * abs(int_na) + (abs(int_na) le rail_leak_na) * rail_leak_na
  let one_count_leak_na = (difference gt one_count_leak_na) * difference + (difference le one_count_leak_na) * one_count_leak_na
end
print rail_leak_na one_count_leak_na
.endc
.end
