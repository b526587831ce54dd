* nitro_bias: self-biased current source M1, M2, MR1 with its PMOS mirror
.subckt nitro_bias vdda vss on on_n pbias nbias vref

* PMOS mirror, each side two by two mirror units in series and parallel
* A single 4 um2 unit a side moved the bias lines 5.9% and the precharge 4.6 mV for one sigma of its
* threshold. Four units keep the unit's W/L and quarter that variance, at a slow mode of 8 to 10 us
* instead of 7 to 8 us (doc/design_notes.md, Slow mode).
xmp1_0 mp1_mid pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp1_1 mp1_mid pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp1_2 nbias pbias mp1_mid vdda sg13_lv_pmos w=0.5u l=8u
xmp1_3 nbias pbias mp1_mid vdda sg13_lv_pmos w=0.5u l=8u
xmp2_0 mp2_mid pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp2_1 mp2_mid pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp2_2 pbias pbias mp2_mid vdda sg13_lv_pmos w=0.5u l=8u
xmp2_3 pbias pbias mp2_mid vdda sg13_lv_pmos w=0.5u l=8u

* M1, reference of every tail sink, 16 um2 for matching
xm1 nbias nbias m1_source vss sg13_lv_nmos w=2u l=8u

* M2, two M1 units (K2/K1 = 2, V_R1 near 25 mV at 27 C)
xm2_0 m2_drain nbias vr1 vss sg13_lv_nmos w=2u l=8u
xm2_1 m2_drain nbias vr1 vss sg13_lv_nmos w=2u l=8u

* In weak inversion these NMOS devices move their threshold by about 15 mV per
* volt of drain voltage even at L = 8 um. The cascode on vref keeps vdda off
* M2's drain, so V_R1 and I_P do not follow the supply.
xmc2_0 pbias vref m2_drain vss sg13_lv_nmos w=5u l=1u
xmc2_1 pbias vref m2_drain vss sg13_lv_nmos w=5u l=1u

* MR1, four MR units in series in deep triode
* The unit length sets the threshold of M4 and so VREF. The minimum width keeps
* the 16 MR units of MR1 and MR2 at about 0.24 pF on vref.
xmr1_0 vr1 vref mr1_1 vss sg13_lv_nmos w=0.15u l=8u
xmr1_1 mr1_1 vref mr1_2 vss sg13_lv_nmos w=0.15u l=8u
xmr1_2 mr1_2 vref mr1_3 vss sg13_lv_nmos w=0.15u l=8u
xmr1_3 mr1_3 vref mr1_foot vss sg13_lv_nmos w=0.15u l=8u

* power-down switches, one width unit per I_P
xsw_m1 m1_source on vss vss sg13_lv_nmos w=0.15u l=0.5u
xsw_mr1 mr1_foot on vss vss sg13_lv_nmos w=0.15u l=0.5u

.ends nitro_bias
