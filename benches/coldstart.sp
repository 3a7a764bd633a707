Filtamp cold start: first reading after power-down against a warm one
* ---------------------------------------------------------------------------
* coldstart.sp    Cold and warm conversions back to back
* ---------------------------------------------------------------------------
.include macro.spice
.param cext=5.0p code0=1 code1=1 code2=0 code3=0

* both pins drained during a long power-down
.ic v(dp)=0 v(sensor)=0 v(xanalog.ci)=0

.save v(done) v(rst_n) v(ce0) v(ce1) v(ce2) v(ce3) v(ce4) v(ce5) v(ce6) v(ce7) v(ce8)
+ v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(ci8)

* ---------------------------------------------------------------------------
* Cold conversion, then a warm one
* ---------------------------------------------------------------------------
* The warm conversion is started 2 us after the cold one ends. Each reading
* is taken 1 us after its done.

.control
* The race window caps the step in every race (Filtamp design notes,
* section 2.19), and outside it the step is bounded at 10 ns, since coarser
* steps after a race ran Newton's iterates to NaN at ss, -40 C. The
* sequencer's bridges would cut the truncation tolerance to 1, which the
* window does not need, so the default of 7 is restored.
set xtrtol=7
stop when v(done) > 0.9
tran 50n 600u 0 10n uic
let supply = v(rst_n)[length(time) - 1]
let t_cold = time[length(time) - 1]
delete all
let t_raise = t_cold + 2u
stop when time > $&t_raise
resume
delete all
alter vstart_step dc = $&supply
let t_drop = t_raise + 5u
stop when time > $&t_drop
resume
delete all
alter vstart_step dc = 0
stop when v(done) < 0.3
resume
delete all
stop when v(done) > 0.9
resume
delete all
let t_warm = time[length(time) - 1]
let t_end = t_warm + 1.5u
stop when time > $&t_end
resume
let t_last = time[length(time) - 1]
let done_last = v(done)[length(time) - 1]
if (t_warm lt t_raise) + (t_last lt t_end) + (done_last lt 0.9)
  echo Error: the warm conversion did not end
  quit 1
end

let t_read_cold = t_cold + 1u
let t_read_warm = t_warm + 1u
let ext_cold = 0
let int_cold = 0
let ext_warm = 0
let int_warm = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran cold_ext_bit find v(ce$bit) at=$&t_read_cold
  meas tran cold_int_bit find v(ci$bit) at=$&t_read_cold
  meas tran warm_ext_bit find v(ce$bit) at=$&t_read_warm
  meas tran warm_int_bit find v(ci$bit) at=$&t_read_warm
  let ext_cold = ext_cold + weight * (cold_ext_bit gt 0.5)
  let int_cold = int_cold + weight * (cold_int_bit gt 0.5)
  let ext_warm = ext_warm + weight * (warm_ext_bit gt 0.5)
  let int_warm = int_warm + weight * (warm_int_bit gt 0.5)
  let weight = 2 * weight
end
let delta_ext = abs(ext_cold - ext_warm)
let delta_int = abs(int_cold - int_warm)
let delta_counts = (delta_ext gt delta_int) * delta_ext + (delta_ext le delta_int) * delta_int
print ext_cold ext_warm int_cold int_warm delta_counts
.endc
.end
