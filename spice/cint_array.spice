* ---------------------------------------------------------------------------
* cint_array.spice    Binary C_int array, 2.0 to 9.5 pF
* ---------------------------------------------------------------------------
.subckt cint_array ci avdd vss vlow sel0 sel1 sel2 sel3

* ---------------------------------------------------------------------------
* Base capacitor
* ---------------------------------------------------------------------------
XCB ci vss cap_cmim w=36.45u l=36.45u  $ 2.0 pF at ci with the off switches, typical

* ---------------------------------------------------------------------------
* Pad twin
* ---------------------------------------------------------------------------
* The external count sees the pad of the pin as well, about 0.3 pF. This twin
* gives the internal count the same, so that the code of the trim's 3.5 pF
* (code 3) balances it with its neighbours far from a tie.
XCP ci vss cap_cmim w=14.09u l=14.09u  $ 0.30 pF, 1.5 fF/um2 plus edges

* ---------------------------------------------------------------------------
* Group 0, 1 unit
* ---------------------------------------------------------------------------
XMPI0 sel0_b sel0 avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, gate load only
XMNI0 sel0_b sel0 vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* In any code each group leaves one PMOS path on the rail: the off switch
* (subthreshold, falls with L) or the on switch (gate tunnelling, grows with
* L). L = 2 um balances the two, so the leakage hardly moves with the code.
* The park is an NMOS alone, because an off PMOS park would add a third path.
XMPS0 ci     sel0_b top0 avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ about 0.15 MOhm on, tau 0.6 us with 4 pF
XMNS0 ci     sel0   top0 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, off at Vgs = -0.75 V
XMNP0 vlow   sel0_b top0 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak at slow, holds a plate near vlow
XC0_0 top0 vss cap_cmim w=18.185u l=18.185u  $ 499 fF, each group adds 4 fF of switch

* ---------------------------------------------------------------------------
* Group 1, 2 units
* ---------------------------------------------------------------------------
XMPI1 sel1_b sel1 avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ same in every group
XMNI1 sel1_b sel1 vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMPS1 ci     sel1_b top1 avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS1 ci     sel1   top1 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNP1 vlow   sel1_b top1 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC1_0 top1 vss cap_cmim w=18.185u l=18.185u
XC1_1 top1 vss cap_cmim w=18.185u l=18.185u

* ---------------------------------------------------------------------------
* Group 2, 4 units
* ---------------------------------------------------------------------------
XMPI2 sel2_b sel2 avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ same in every group
XMNI2 sel2_b sel2 vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMPS2 ci     sel2_b top2 avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS2 ci     sel2   top2 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNP2 vlow   sel2_b top2 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC2_0 top2 vss cap_cmim w=18.185u l=18.185u
XC2_1 top2 vss cap_cmim w=18.185u l=18.185u
XC2_2 top2 vss cap_cmim w=18.185u l=18.185u
XC2_3 top2 vss cap_cmim w=18.185u l=18.185u

* ---------------------------------------------------------------------------
* Group 3, 8 units
* ---------------------------------------------------------------------------
XMPI3 sel3_b sel3 avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ same in every group
XMNI3 sel3_b sel3 vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMPS3 ci     sel3_b top3 avdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS3 ci     sel3   top3 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNP3 vlow   sel3_b top3 vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC3_0 top3 vss cap_cmim w=18.185u l=18.185u
XC3_1 top3 vss cap_cmim w=18.185u l=18.185u
XC3_2 top3 vss cap_cmim w=18.185u l=18.185u
XC3_3 top3 vss cap_cmim w=18.185u l=18.185u
XC3_4 top3 vss cap_cmim w=18.185u l=18.185u
XC3_5 top3 vss cap_cmim w=18.185u l=18.185u
XC3_6 top3 vss cap_cmim w=18.185u l=18.185u
XC3_7 top3 vss cap_cmim w=18.185u l=18.185u

.ends cint_array
