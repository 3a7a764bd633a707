* ---------------------------------------------------------------------------
* conversion.spice    One conversion and its figures
* ---------------------------------------------------------------------------
.include macro.spice

* At ss, -40 C and 1.32 V the near-tie that ends the internal count stalled
* with the 1 fA tolerance of macro.spice and ran through with 0.1 fA. The
* sensitivity and cold-start decks stalled at slow with 0.1 fA, so only
* whole conversions take it.
.option abstol=1e-16

.save v(start) v(done) v(run) v(sel_int) v(oor) i(vavdd) i(vvlow)
+ v(ce0) v(ce1) v(ce2) v(ce3) v(ce4) v(ce5) v(ce6) v(ce7) v(ce8)
+ v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(ci8)
+ v(cc0) v(cc1) v(cc2) v(cc3)

.control
* One stop at each phase. The bridges drive vdd/2 until the first clock
* edge, so the stop level lies above the highest vdd/2 and below the lowest
* vdd. The run ends 1 us after done.
* The sequencer's bridges cut ngspice's truncation tolerance to 1, which
* doubles the time points outside the races. The race window caps the
* step where the races need it, so the default of 7 is restored.
set xtrtol=7
echo phase: charge ext
stop when v(run) > 0.9
tran 50n 300u 0 10n uic
delete all
echo phase: count ext
stop when v(sel_int) > 0.9
resume
delete all
echo phase: charge int
stop when v(run) > 0.9
resume
delete all
echo phase: count int
stop when v(done) > 0.9
resume
delete all
let t_end = time[length(time) - 1] + 1u
stop when time > $&t_end
resume
let t_last = time[length(time) - 1]
let done_last = v(done)[length(time) - 1]
if (t_last lt t_end) + (done_last lt 0.9)
  echo Error: the conversion did not end
  quit 1
end
echo phase: done

meas tran t_start when v(start)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
let t_read = t_done + 0.5u
meas tran q_avdd integ i(vavdd) from=$&t_start to=$&t_done
meas tran q_vlow integ i(vvlow) from=$&t_start to=$&t_done
let conversion_us = (t_done - t_start) * 1e6
let supply_ua = -(q_avdd + q_vlow) / (t_done - t_start) * 1e6
let count_ext = 0
let count_int = 0
let code_out = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level_ext find v(ce$bit) at=$&t_read
  meas tran level_int find v(ci$bit) at=$&t_read
  let count_ext = count_ext + weight * (level_ext gt 0.5)
  let count_int = count_int + weight * (level_int gt 0.5)
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2 3
  meas tran level_code find v(cc$bit) at=$&t_read
  let code_out = code_out + weight * (level_code gt 0.5)
  let weight = 2 * weight
end
meas tran level_oor find v(oor) at=$&t_read
let out_of_range = level_oor gt 0.5
let reading_pf = (2.0 + 0.5 * code_out) * count_ext / count_int
print reading_pf count_ext count_int code_out out_of_range conversion_us supply_ua
.endc
