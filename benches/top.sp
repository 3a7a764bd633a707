Filtamp top: 5.0 pF at code 4
* ---------------------------------------------------------------------------
* top.sp    Whole macro, one 5.0 pF conversion
* ---------------------------------------------------------------------------
* Code 4 is the highest code the trim picks at any corner (4 with the bcs
* MIM of fast, 3 at typ, 2 with the wcs MIM of slow), so the conversion time
* here bounds the trimmed one. The accuracy bench prints the time at the
* code its own trim picks.
.include conversion.spice
.param cext=5.0p code0=0 code1=0 code2=1 code3=0
.end
