* ---------------------------------------------------------------------------
* pin_gates.spice    Sense rail charge, pin select, park and clamp
* ---------------------------------------------------------------------------
.subckt pin_gates avdd vss vlow dp ci vs chg sel_ext sel_int park_ext park_int pd

* ---------------------------------------------------------------------------
* Control inverters
* ---------------------------------------------------------------------------
XMPC  chg_b      chg      avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, gate load only
XMNC  chg_b      chg      vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMPE  sel_ext_b  sel_ext  avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMNE  sel_ext_b  sel_ext  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMPI  sel_int_b  sel_int  avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPE
XMNI  sel_int_b  sel_int  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMNE
XMPPE park_ext_b park_ext avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMNPE park_ext_b park_ext vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMPPI park_int_b park_int avdd avdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPPE
XMNPI park_int_b park_int vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMNPE

* ---------------------------------------------------------------------------
* Charge gate
* ---------------------------------------------------------------------------
* The off PMOS has Vsg = 0 and up to 0.57 V across it when vs is low, so its
* channel is long to keep that leakage into vs below 1 nA at fast.
XMPCG vs   chg_b avdd avdd sg13_lv_pmos w=0.5u  l=1u    ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ about 20 kOhm at slow
XMNCG avdd chg   vs   vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, helps only from a cold rail

* ---------------------------------------------------------------------------
* Ext and int gates
* ---------------------------------------------------------------------------
* Each PMOS path is a T: two devices in series, and a park PMOS that holds
* the middle at avdd while the gate is off. The off gate then leaks from avdd
* into the rail as it falls, never out of it, where a single 2.4/0.5 um PMOS
* drew 2.8 nA from the rail at ff, 125 C with Vsg = 0 at the top of a count.
* The inward current is common to both counts and raises k at the hot end.
* The rail-side device is the narrower one, since it alone sets that current.
* In power-down the park lets go, because the clamp holds vs at 0 V and a
* parked middle then leaked about 5 nA per gate into it at 125 C.
XMPEG1 ext_mid  sel_ext_b vs       avdd sg13_lv_pmos w=2.0u  l=0.25u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ rail side, sized for k at ff, 125 C, 1.08 V
XMPEG2 dp       sel_ext_b ext_mid  avdd sg13_lv_pmos w=3.2u  l=0.25u ad=1.088p as=1.088p pd=7.08u ps=7.08u  $ pin side, 9 kOhm for the pair at slow
XMPEM  ext_mid  sel_ext   ext_park avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long, since it leaks into the rail while its gate is on
XMPEP  ext_park pd        avdd     avdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ releases the middle in power-down
XMNEG  dp       sel_ext   vs       vss  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ conducts below about 0.5 V only
XMPIG1 int_mid  sel_int_b vs       avdd sg13_lv_pmos w=2.0u  l=0.25u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ copy of XMPEG1
XMPIG2 ci       sel_int_b int_mid  avdd sg13_lv_pmos w=3.2u  l=0.25u ad=1.088p as=1.088p pd=7.08u ps=7.08u  $ copy of XMPEG2
XMPIM  int_mid  sel_int   int_park avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPEM
XMPIP  int_park pd        avdd     avdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPEP
XMNIG  ci       sel_int   vs       vss  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ copy of XMNEG

* ---------------------------------------------------------------------------
* Parks
* ---------------------------------------------------------------------------
* The two parks are exact copies, so the leakage of the off park during its
* own count cancels in the count ratio.
XMPPEG dp   park_ext_b vlow avdd sg13_lv_pmos w=0.15u l=4u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ slow on purpose, 55 pA off at fast
XMNPEG dp   park_ext   vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, pulls a cold pin up
XMPPIG ci   park_int_b vlow avdd sg13_lv_pmos w=0.15u l=4u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMPPEG
XMNPIG ci   park_int   vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of XMNPEG

* ---------------------------------------------------------------------------
* Array twins
* ---------------------------------------------------------------------------
* During the int count each of the four array groups leaves one off path
* from ci to vlow. These copies of a group's switch give dp the same four
* paths during the ext count, so that leakage is seen by both counts.
XMPT0 dp avdd vlow avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ copy of the array's group switch
XMNT0 dp vss  vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPT1 dp avdd vlow avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNT1 dp vss  vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPT2 dp avdd vlow avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNT2 dp vss  vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPT3 dp avdd vlow avdd sg13_lv_pmos w=0.15u l=2u    ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNT3 dp vss  vlow vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Rail clamp
* ---------------------------------------------------------------------------
* Stacked minimum devices, because a longer lv NMOS leaks more.
XMNCL1 vs     pd vs_cl1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stack of four, about 0.3 nA off at fast
XMNCL2 vs_cl1 pd vs_cl2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNCL3 vs_cl2 pd vs_cl3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNCL4 vs_cl3 pd vss    vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends pin_gates
