* ---------------------------------------------------------------------------
* ext_count.spice    External count alone, stopped at the int charge
* ---------------------------------------------------------------------------
.include macro.spice

.save v(start) v(sel_int) v(ce0) v(ce1) v(ce2) v(ce3) v(ce4) v(ce5) v(ce6) v(ce7) v(ce8)

.control
* The bridges drive vdd/2 until the first clock edge, so the stop level
* lies above the highest vdd/2 and below the lowest vdd.
stop when v(sel_int) > 0.9
tran 50n 290u 0 100n uic
let last = length(time) - 1
let t_read = time[last]
let sel_int_level = v(sel_int)[last]
if t_read lt 20u
  echo Error: the run stopped before the external count
end
if sel_int_level lt 0.9
  echo Error: the external count did not end
end
let count_ext = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let level_ext = v(ce$bit)[last]
  let count_ext = count_ext + weight * (level_ext gt 0.5)
  let weight = 2 * weight
end
print t_read count_ext
.endc
