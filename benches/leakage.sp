Filtamp leakage: sense rail held, ext and int count settings, codes 0, 3 and 15
* ---------------------------------------------------------------------------
* leakage.sp    Rail leakage in both count settings
* ---------------------------------------------------------------------------
.include ../spice/filtamp_analog.spice

.param code=0 rail_high=1

* one macro in a count setting, launch idle
.subckt leakage_point avdd vlow_in sel_ext sel_int park_ext park_int code0 code1 code2 code3
Rsensor dp sensor 100
Csensor sensor 0 5p
Cpad    dp 0 0.3p
Xanalog avdd 0 vlow_in dp 0 0 0 sel_ext sel_int park_ext park_int 0 0 0 code0 code1 code2 code3 finish filtamp_analog
Cfinish finish 0 2f
.ends leakage_point

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 2
Vvlow vlow_src 0 {vlow}
Rvlow vlow_src vlow_in 1k
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k

Vcode0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
Vcode1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3 code3_src 0 {vdd * floor(code / 8)}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k

* rail held at the supply or at 0.75 V
Vrail rail 0 {rail_high * vdd + (1 - rail_high) * 0.75}

* ---------------------------------------------------------------------------
* Ext setting (sel_ext, park_int) and int setting (sel_int, park_ext)
* ---------------------------------------------------------------------------
* Twelve macros in one netlist gave no operating point at ss, -40 C, so each
* run solves one pair, at the code and rail level that the rows give.

Xext avdd vlow_in high 0 0 high code0 code1 code2 code3 leakage_point
Xint avdd vlow_in 0 high high 0 code0 code1 code2 code3 leakage_point
Vext rail xext.xanalog.xcore.vs 0
Vint rail xint.xanalog.xcore.vs 0

.save i(vext) i(vint)

.control
* At ss, -40 C no operating point was found from scratch, so the solution
* is followed down a DC sweep of temperature to the corner's. The sweep
* starts at 130 C, since with the pin gates of Filtamp design notes,
* section 1.17, a start at 60 C or below failed at slow with the rail at the
* supply; 130 C keeps a span at the fast corner too.
let temp_step = ($temp - 130) / 10
dc temp 130 $temp $&temp_step
let last = length(i(vext)) - 1
let ext_leak = i(vext)[last]
let int_leak = i(vint)[last]
echo "$temp C: ext $&ext_leak A, int $&int_leak A"
let rail_leak_na = abs(ext_leak) * 1e9
print rail_leak_na
let rail_leak_na = abs(int_leak) * 1e9
print rail_leak_na
let one_count_leak_na = abs(ext_leak - int_leak) * 1e9
print one_count_leak_na
.endc
.end
