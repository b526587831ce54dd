* nitro_core: M4 on MR2 and the source-coupled pairs M3/M6, M5/M7
.subckt nitro_core vdda vss on on_n pbias nbias vref

* M4 leg, 3 I_P from three mirror units
xmp4_0 m4_gate pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp4_1 m4_gate pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp4_2 m4_gate pbias vdda vdda sg13_lv_pmos w=0.5u l=8u

* M4, eight MR units in parallel so its threshold tracks MR1 and MR2
xm4_0 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_1 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_2 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_3 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_4 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_5 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_6 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u
xm4_7 m4_gate m4_gate vr2 vss sg13_lv_nmos w=0.15u l=8u

* MR2, three copies of the MR1 string, each with its own switch as in MR1
* Each copy carries I_P at the drain voltage of MR1, so V_R2 = V_R1.
xmr2a_0 vr2 vref mr2a_1 vss sg13_lv_nmos w=0.15u l=8u
xmr2a_1 mr2a_1 vref mr2a_2 vss sg13_lv_nmos w=0.15u l=8u
xmr2a_2 mr2a_2 vref mr2a_3 vss sg13_lv_nmos w=0.15u l=8u
xmr2a_3 mr2a_3 vref mr2a_foot vss sg13_lv_nmos w=0.15u l=8u
xsw_mr2a mr2a_foot on vss vss sg13_lv_nmos w=0.15u l=0.5u

xmr2b_0 vr2 vref mr2b_1 vss sg13_lv_nmos w=0.15u l=8u
xmr2b_1 mr2b_1 vref mr2b_2 vss sg13_lv_nmos w=0.15u l=8u
xmr2b_2 mr2b_2 vref mr2b_3 vss sg13_lv_nmos w=0.15u l=8u
xmr2b_3 mr2b_3 vref mr2b_foot vss sg13_lv_nmos w=0.15u l=8u
xsw_mr2b mr2b_foot on vss vss sg13_lv_nmos w=0.15u l=0.5u

xmr2c_0 vr2 vref mr2c_1 vss sg13_lv_nmos w=0.15u l=8u
xmr2c_1 mr2c_1 vref mr2c_2 vss sg13_lv_nmos w=0.15u l=8u
xmr2c_2 mr2c_2 vref mr2c_3 vss sg13_lv_nmos w=0.15u l=8u
xmr2c_3 mr2c_3 vref mr2c_foot vss sg13_lv_nmos w=0.15u l=8u
xsw_mr2c mr2c_foot on vss vss sg13_lv_nmos w=0.15u l=0.5u

* First pair, I_3 = I_P and I_6 = 2 I_P
* The ratios follow equation 16 of CMOS Voltage Reference Based on Threshold
* Voltage of a MOSFET, section 3.3, redone for V_R2 = V_R1, and were set in
* simulation with the fingers as drawn. The kit's lv NMOS carries two to four
* times more current per um in a 12 or 16 um finger than in a 1 um one, so a
* pair's ratio depends on its finger width as well as its total width.
xmp6_0 m6_gate pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp6_1 m6_gate pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xm6 m6_gate m6_gate pair1 vss sg13_lv_nmos w=1u l=4u
* M3, two fingers either side of M6
xm3_0 m3_drain m4_gate pair1 vss sg13_lv_nmos w=12u l=4u
xm3_1 m3_drain m4_gate pair1 vss sg13_lv_nmos w=12u l=4u

* M3 and M5 take their drain current straight from vdda. Cascodes gated by vref
* hold their drains near 0.45 V, because a weak-inversion NMOS here moves its
* threshold by about 15 mV per volt of drain voltage. The wide cascodes leak a
* few nA at ff_hot while off, so PMOS switches cut them from vdda.
xsw_m3 m3_supply on_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmc3_0 m3_supply vref m3_drain vss sg13_lv_nmos w=5u l=1u
xmc3_1 m3_supply vref m3_drain vss sg13_lv_nmos w=5u l=1u

* First tail, 3 I_P as three M1 units, switch three units wide
xmt1_0 pair1 nbias tail1_foot vss sg13_lv_nmos w=2u l=8u
xmt1_1 pair1 nbias tail1_foot vss sg13_lv_nmos w=2u l=8u
xmt1_2 pair1 nbias tail1_foot vss sg13_lv_nmos w=2u l=8u
xsw_tail1 tail1_foot on vss vss sg13_lv_nmos w=0.45u l=0.5u

* Second pair, I_5 = I_7 = 3 I_P for the output time constant
xmp7_0 vref pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp7_1 vref pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xmp7_2 vref pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
xm7 vref vref pair2 vss sg13_lv_nmos w=1u l=4u
* M5, two fingers either side of M7
xm5_0 m5_drain m6_gate pair2 vss sg13_lv_nmos w=16u l=4u
xm5_1 m5_drain m6_gate pair2 vss sg13_lv_nmos w=16u l=4u
xsw_m5 m5_supply on_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xmc5_0 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u
xmc5_1 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u
xmc5_2 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u
xmc5_3 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u
xmc5_4 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u
xmc5_5 m5_supply vref m5_drain vss sg13_lv_nmos w=5u l=1u

* Second tail, 6 I_P as six M1 units, switch six units wide
xmt2_0 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xmt2_1 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xmt2_2 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xmt2_3 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xmt2_4 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xmt2_5 pair2 nbias tail2_foot vss sg13_lv_nmos w=2u l=8u
xsw_tail2 tail2_foot on vss vss sg13_lv_nmos w=0.9u l=0.5u

* power-down levels
* With en low every leg is cut, so these nodes would keep whatever charge they held. A start with pbias
* low (a supply ramp) left them near vdda, and the next wake-up then took 14 us longer. Minimum devices
* leak least on the low loop nodes while on.
xoff_m4 m4_gate on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_vr2 vr2 on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_m6 m6_gate on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_pair1 pair1 on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_pair2 pair2 on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_m3 m3_drain on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_m5 m5_drain on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* The cascode supplies go low too: held at vdda they put the whole supply across the wide cascodes,
* which then leak about 0.4 uA at ff, 70 C.
xoff_m3s m3_supply on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_m5s m5_supply on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends nitro_core
