* ---------------------------------------------------------------------------
* filtamp_analog.spice    Filtamp analog top
* ---------------------------------------------------------------------------
.subckt filtamp_analog avdd vss vlow_in dp clk run chg sel_ext sel_int park_ext park_int pd dbl clr code0 code1 code2 code3 finish
Xfilter vlow_in vlow vss vlow_filter
Xcore   avdd vlow vss dp ci clk run chg sel_ext sel_int park_ext park_int pd dbl clr lost filtamp_core
Xarray  ci avdd vss vlow code0 code1 code2 code3 cint_array
Xshift  lost finish vlow avdd vss level_shift
.ends filtamp_analog
