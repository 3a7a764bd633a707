cint array capacitance and leakage at ci
* ---------------------------------------------------------------------------
* cint.sp    C_int array capacitance and rail leakage
* ---------------------------------------------------------------------------
.include ../spice/cint_array.spice
.include ../spice/vlow_filter.spice

* ---------------------------------------------------------------------------
* Supplies and V_low
* ---------------------------------------------------------------------------
Vavdd    avdd     0 {vdd}
Vlow     vlow_src 0 {vlow}
Rlow     vlow_src vlow_in 1k
Xfilter  vlow_in  vlow    0 vlow_filter

* ---------------------------------------------------------------------------
* Selects
* ---------------------------------------------------------------------------
Vsel_on  sel_on_src  0 pwl(0 0 100n 0 101n {vdd})
Rsel_on  sel_on_src  sel_on  1k
Vsel_off sel_off_src 0 0
Rsel_off sel_off_src sel_off 1k

* ---------------------------------------------------------------------------
* Arrays at codes 0, 3, 4 and 15
* ---------------------------------------------------------------------------
* ci is held at vdd for the leakage window, then swept from 0.9 to 1.1 V and
* back at 2 mV/us. The up and down halves cancel the leakage. Each window
* starts 30 us into its sweep, because the groups lag ci behind their
* switches by up to a few microseconds at slow.
Vci0  ci0_src  0 pwl(0 {vdd} 60u {vdd} 70u 0.9 90u 0.9 190u 1.1 200u 1.1 300u 0.9)
Vci3  ci3_src  0 pwl(0 {vdd} 60u {vdd} 70u 0.9 90u 0.9 190u 1.1 200u 1.1 300u 0.9)
Vci4  ci4_src  0 pwl(0 {vdd} 60u {vdd} 70u 0.9 90u 0.9 190u 1.1 200u 1.1 300u 0.9)
Vci15 ci15_src 0 pwl(0 {vdd} 60u {vdd} 70u 0.9 90u 0.9 190u 1.1 200u 1.1 300u 0.9)
Rci0  ci0_src  ci0  100
Rci3  ci3_src  ci3  100
Rci4  ci4_src  ci4  100
Rci15 ci15_src ci15 100

X0  ci0  avdd 0 vlow sel_off sel_off sel_off sel_off cint_array
X3  ci3  avdd 0 vlow sel_on  sel_on  sel_off sel_off cint_array
X4  ci4  avdd 0 vlow sel_off sel_off sel_on  sel_off cint_array
X15 ci15 avdd 0 vlow sel_on  sel_on  sel_on  sel_on  cint_array

.save i(Vci0) i(Vci3) i(Vci4) i(Vci15)
.tran 50n 300u 0 100n

.control
run

* leakage, ci at vdd
meas tran leak0  avg i(Vci0)  from=55u to=60u
meas tran leak3  avg i(Vci3)  from=55u to=60u
meas tran leak15 avg i(Vci15) from=55u to=60u

* capacitance, 2000 V/s sweeps
meas tran up0   avg i(Vci0)  from=120u to=160u
meas tran dn0   avg i(Vci0)  from=230u to=270u
meas tran up3   avg i(Vci3)  from=120u to=160u
meas tran dn3   avg i(Vci3)  from=230u to=270u
meas tran up4   avg i(Vci4)  from=120u to=160u
meas tran dn4   avg i(Vci4)  from=230u to=270u
meas tran up15  avg i(Vci15) from=120u to=160u
meas tran dn15  avg i(Vci15) from=230u to=270u

* a window past the end of the run averages to zero without an error
let tend = time[length(time) - 1]
let bad = (tend lt 299u) + (leak0 eq 0) + (leak3 eq 0) + (leak15 eq 0)
let bad = bad + (up0 ge 0) + (up3 ge 0) + (up4 ge 0) + (up15 ge 0)
let bad = bad + (dn0 le 0) + (dn3 le 0) + (dn4 le 0) + (dn15 le 0)
if bad > 0
  echo "error: a measurement window is empty or has the wrong sign"
  quit 1
end

* source current is negative when it charges ci
let c0  = (dn0  - up0)  / (2 * 2000) * 1e12
let c3  = (dn3  - up3)  / (2 * 2000) * 1e12
let c4  = (dn4  - up4)  / (2 * 2000) * 1e12
let c15 = (dn15 - up15) / (2 * 2000) * 1e12
let l0  = abs(leak0)  * 1e9
let l3  = abs(leak3)  * 1e9
let l15 = abs(leak15) * 1e9
echo "c_code0_pf = $&c0"
echo "c_code3_pf = $&c3"
echo "c_code4_pf = $&c4"
echo "c_code15_pf = $&c15"
echo "leak_na_code0 = $&l0"
echo "leak_na_code3 = $&l3"
echo "leak_na_code15 = $&l15"
.endc
.end
