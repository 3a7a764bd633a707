* ---------------------------------------------------------------------------
* vlow_filter.spice    V_low RC filter, 100 kOhm and 10 pF
* ---------------------------------------------------------------------------
.subckt vlow_filter vlow_in vlow vss

XR1 vlow_in vlow vss rhigh w=0.5u l=30.8u  $ 67 squares of rhigh for 100 kOhm
XC1 vlow    vss      cap_cmim w=81.6u l=81.6u  $ 10 pF

.ends vlow_filter
