C_int group errors of one array
* ---------------------------------------------------------------------------
* cint_mismatch.sp    C_int group errors of one array
* ---------------------------------------------------------------------------
.include ../spice/cint_array.spice
.include ../spice/vlow_filter.spice

* ---------------------------------------------------------------------------
* Supplies, V_low and selects
* ---------------------------------------------------------------------------
.param sel0=0 sel1=0 sel2=0 sel3=0
Vavdd    avdd     0 {vdd}
Vlow     vlow_src 0 {vlow}
Rlow     vlow_src vlow_in 1k
Xfilter  vlow_in  vlow    0 vlow_filter
Vsel0    sel0_src 0 {sel0*vdd}
Vsel1    sel1_src 0 {sel1*vdd}
Vsel2    sel2_src 0 {sel2*vdd}
Vsel3    sel3_src 0 {sel3*vdd}
Rsel0    sel0_src sel0 1k
Rsel1    sel1_src sel1 1k
Rsel2    sel2_src sel2 1k
Rsel3    sel3_src sel3 1k

* ---------------------------------------------------------------------------
* One array, ci held at 1.0 V
* ---------------------------------------------------------------------------
* The capacitance comes from the admittance at 1 kHz, where the 0.15 MOhm
* group switches lag by well under 0.1 %.
Vci ci 0 dc 1.0 ac 1
Xarray ci avdd 0 vlow sel0 sel1 sel2 sel3 cint_array

.control
ac lin 1 1e3 1e3
let c_base = imag(-i(vci)) / (2 * pi * 1e3)
set c_base_value = $&c_base

* group 0, 1 unit
alterparam sel0 = 1
reset
ac lin 1 1e3 1e3
let group0_error_ff = (imag(-i(vci)) / (2 * pi * 1e3) - $c_base_value - 0.5e-12) * 1e15
print group0_error_ff
alterparam sel0 = 0

* group 1, 2 units
alterparam sel1 = 1
reset
ac lin 1 1e3 1e3
let group1_error_ff = (imag(-i(vci)) / (2 * pi * 1e3) - $c_base_value - 1.0e-12) * 1e15
print group1_error_ff
alterparam sel1 = 0

* group 2, 4 units
alterparam sel2 = 1
reset
ac lin 1 1e3 1e3
let group2_error_ff = (imag(-i(vci)) / (2 * pi * 1e3) - $c_base_value - 2.0e-12) * 1e15
print group2_error_ff
alterparam sel2 = 0

* group 3, 8 units
alterparam sel3 = 1
reset
ac lin 1 1e3 1e3
let group3_error_ff = (imag(-i(vci)) / (2 * pi * 1e3) - $c_base_value - 4.0e-12) * 1e15
print group3_error_ff
alterparam sel3 = 0

let base_error_ff = ($c_base_value - 2.3e-12) * 1e15
print base_error_ff
.endc
.end
