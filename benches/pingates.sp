pin gates on-resistance, rail leakage and rail capacitance
* ---------------------------------------------------------------------------
* pingates.sp    Pin gate resistance, rail leakage and capacitance
* ---------------------------------------------------------------------------
.include ../spice/pin_gates.spice
.include ../spice/vlow_filter.spice

* ---------------------------------------------------------------------------
* Supplies and V_low
* ---------------------------------------------------------------------------
Vavdd    avdd     0 {vdd}
Vlow     vlow_src 0 {vlow}
Rlow     vlow_src vlow_in 1k
Xfilter  vlow_in  vlow    0 vlow_filter

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
Von  on_src  0 pwl(0 0 100n 0 101n {vdd})
Ron  on_src  on  1k
Voff off_src 0 0
Roff off_src off 1k

* ---------------------------------------------------------------------------
* On-resistance at 0.75 V
* ---------------------------------------------------------------------------
* 10 mV across each selected gate, with the other pin parked as in a count.
Vvse vse_src 0 0.75
Rvse vse_src vse 1k
Vdpe dpe_src 0 0.76
Rdpe dpe_src dpe 1k
Xext avdd 0 vlow dpe cie vse off on off off on off pin_gates

Vvsi vsi_src 0 0.75
Rvsi vsi_src vsi 1k
Vcii cii_src 0 0.76
Rcii cii_src cii 1k
Xint avdd 0 vlow dpi cii vsi off off on on off off pin_gates

* ---------------------------------------------------------------------------
* Rail leakage, external count
* ---------------------------------------------------------------------------
* Held at vdd, then at 0.75 V, with 5 pF on dp through the ext gate.
Vvsl vsl_src 0 pwl(0 {vdd} 20u {vdd} 21u 0.75 40u 0.75)
Rvsl vsl_src vsl 100
Cext dpl 0 5p
Xleak avdd 0 vlow dpl cil vsl off on off off on off pin_gates

* ---------------------------------------------------------------------------
* Rail capacitance, external count
* ---------------------------------------------------------------------------
* dp carries nothing but the pin gates here. Sweeps at 0.2 V/us, and the up
* and down halves cancel the leakage.
Vvsc vsc_src 0 pwl(0 0.9 30u 0.9 31u 1.1 33u 1.1 34u 0.9 40u 0.9)
Rvsc vsc_src vsc 100
Xcap avdd 0 vlow dpc cic vsc off on off off on off pin_gates

.save i(Vdpe) i(Vcii) v(dpe) v(vse) v(cii) v(vsi) i(Vvsl) i(Vvsc)
.tran 20n 40u 0 100n

.control
run

* on-resistance
meas tran i_ext  find i(Vdpe) at=10u
meas tran v_dpe  find v(dpe)  at=10u
meas tran v_vse  find v(vse)  at=10u
meas tran i_int  find i(Vcii) at=10u
meas tran v_cii  find v(cii)  at=10u
meas tran v_vsi  find v(vsi)  at=10u

* rail leakage
meas tran leak_high avg i(Vvsl) from=15u to=20u
meas tran leak_low  avg i(Vvsl) from=35u to=40u

* rail capacitance, sweep windows at 0.95 to 1.05 V
meas tran i_up avg i(Vvsc) from=30.25u to=30.75u
meas tran i_dn avg i(Vvsc) from=33.25u to=33.75u

* a window past the end of the run averages to zero without an error
let tend = time[length(time) - 1]
let bad = (tend lt 39.9u) + (i_ext ge 0) + (i_int ge 0)
let bad = bad + (leak_high eq 0) + (leak_low eq 0) + (i_up ge 0) + (i_dn le 0)
if bad > 0
  echo "error: a measurement is empty or has the wrong sign"
  quit 1
end

let r_ext = (v_dpe - v_vse) / abs(i_ext) / 1e3
let r_int = (v_cii - v_vsi) / abs(i_int) / 1e3
let leak_hi_na = leak_high * 1e9
let leak_lo_na = leak_low * 1e9
let leak_max = max(abs(leak_high), abs(leak_low)) * 1e9
let c_rail = (i_dn - i_up) / (2 * 0.2e6) * 1e15
echo "ron_ext_kohm = $&r_ext"
echo "ron_int_kohm = $&r_int"
echo "rail_leak_high_na = $&leak_hi_na"
echo "rail_leak_low_na = $&leak_lo_na"
echo "rail_leak_na = $&leak_max"
echo "c_rail_ff = $&c_rail"
.endc
.end
