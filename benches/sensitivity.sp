Filtamp sensitivity: external counts 250 fF apart
* ---------------------------------------------------------------------------
* sensitivity.sp    External counts 250 fF apart
* ---------------------------------------------------------------------------
.include macro.spice
.param code0=1 code1=1 code2=0 code3=0

* ---------------------------------------------------------------------------
* Sensor with a second electrode
* ---------------------------------------------------------------------------
* The sensor reads cext less 125 fF first. A 250 fF electrode is then
* switched on while the macro is held in reset, so both counts come from
* one transient. The co-simulated sequencer cannot be loaded twice in one
* ngspice run, which rules out alterparam and reset.
.param coffset=-0.125p
Cstep        step   0 0.25p
Sstep        sensor step step_on 0 sensor_switch
Vstep_on     step_on 0 0
.model sensor_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.save v(sel_int) v(rst_n) v(ce0) v(ce1) v(ce2) v(ce3) v(ce4) v(ce5) v(ce6) v(ce7) v(ce8)

* ---------------------------------------------------------------------------
* Two external counts
* ---------------------------------------------------------------------------
* Each count ends when sel_int rises, read there. The bridges drive vdd/2
* until the first clock edge, so the stop level lies above the highest vdd/2
* and below the lowest vdd.

.control
* The race window caps the step in every race (Filtamp design notes,
* section 2.19), and outside it the step is bounded at 10 ns, since coarser
* steps after a race ran Newton's iterates to NaN at ss, -40 C. The
* sequencer's bridges would cut the truncation tolerance to 1, which the
* window does not need, so the default of 7 is restored.
set xtrtol=7
stop when v(sel_int) > 0.9
tran 50n 300u 0 10n uic
let last = length(time) - 1
if v(sel_int)[last] lt 0.9
  echo Error: the first external count did not end
  quit 1
end
let count_low = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let count_low = count_low + weight * (v(ce$bit)[last] gt 0.5)
  let weight = 2 * weight
end
let supply = v(rst_n)[last]
let t_first = time[last]
echo first external count $&count_low, ended at $&t_first s

* reset, electrode on
delete all
alter vrst_step dc = -$&supply
alter vstep_on dc = $&supply
let t_release = t_first + 2u
stop when time > $&t_release
resume

* reset released, start raised for 5 us
delete all
alter vrst_step dc = 0
let t_raise = t_release + 1u
stop when time > $&t_raise
resume
delete all
alter vstart_step dc = $&supply
let t_drop = t_raise + 5u
stop when time > $&t_drop
resume
delete all
alter vstart_step dc = 0
stop when v(sel_int) > 0.9
resume

let last = length(time) - 1
if v(sel_int)[last] lt 0.9
  echo Error: the second external count did not end
  quit 1
end
let count_high = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let count_high = count_high + weight * (v(ce$bit)[last] gt 0.5)
  let weight = 2 * weight
end
let t_second = time[last]
echo second external count $&count_high, ended at $&t_second s
let counts_per_250ff = count_high - count_low
print count_low count_high counts_per_250ff
.endc
.end
