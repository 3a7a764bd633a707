Filtamp top: 5.0 pF with the 3.5 pF code, untrimmed
* ---------------------------------------------------------------------------
* top.sp    Whole macro, one 5.0 pF conversion
* ---------------------------------------------------------------------------
.include conversion.spice
.param cext=5.0p code0=1 code1=1 code2=0 code3=0
.end
