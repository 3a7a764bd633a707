.subckt delay_chain in out vsup vss dbl
XP11 n1 in p11 vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XP12 p11 in vsup vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XN11 n1 in m11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XN12 m11 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XC1 n1 vss cap_cmim w=1.6u l=1.6u
XD1 n1 x1 cap_cmim w=2.0u l=2.0u
XS11 x1 dbl s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XS12 s1 dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XP21 n2 n1 p21 vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XP22 p21 n1 vsup vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XN21 n2 n1 m21 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XN22 m21 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XC2 n2 vss cap_cmim w=1.6u l=1.6u
XD2 n2 x2 cap_cmim w=2.0u l=2.0u
XS21 x2 dbl s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XS22 s2 dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XP31 n3 n2 p31 vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XP32 p31 n2 vsup vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XN31 n3 n2 m31 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XN32 m31 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XC3 n3 vss cap_cmim w=1.6u l=1.6u
XD3 n3 x3 cap_cmim w=2.0u l=2.0u
XS31 x3 dbl s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XS32 s3 dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XP41 out n3 p41 vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XP42 p41 n3 vsup vsup sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0510p as=0.0510p pd=0.98u ps=0.98u
XN41 out n3 m41 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XN42 m41 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XC4 out vss cap_cmim w=1.6u l=1.6u
XD4 out x4 cap_cmim w=2.0u l=2.0u
XS41 x4 dbl s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
XS42 s4 dbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1020p as=0.1020p pd=1.28u ps=1.28u
.ends delay_chain
