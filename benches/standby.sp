Filtamp standby: macro powered down, sequencer held in reset
* ---------------------------------------------------------------------------
* standby.sp    Supply current in power-down
* ---------------------------------------------------------------------------
.include macro.spice
.param trst=1 tstart=1 tagain=2

.save i(vavdd) i(vvlow) v(pd)

.control
tran 50n 30u 0 100n uic
meas tran pd_level find v(pd) at=29u
meas tran i_avdd avg i(vavdd) from=20u to=30u
meas tran i_vlow avg i(vvlow) from=20u to=30u
let powered_down = pd_level gt 0.5
let current_na = -(i_avdd + i_vlow) * 1e9
if pd_level lt 0.5
  echo Error: the macro is not powered down
end
print powered_down current_na
.endc
.end
