* ---------------------------------------------------------------------------
* ext_count.spice    External count alone, stopped at the int charge
* ---------------------------------------------------------------------------
.include macro.spice

.save v(start) v(sel_int) v(ce0) v(ce1) v(ce2) v(ce3) v(ce4) v(ce5) v(ce6) v(ce7) v(ce8)

.control
stop when v(sel_int) > 0.6
tran 50n 290u 0 100n uic
let t_read = time[length(time) - 1]
meas tran sel_int_level find v(sel_int) at=$&t_read
if sel_int_level lt 0.5
  echo Error: the external count did not end
end
let count_ext = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level_ext find v(ce$bit) at=$&t_read
  let count_ext = count_ext + weight * (level_ext gt 0.5)
  let weight = 2 * weight
end
print count_ext
.endc
