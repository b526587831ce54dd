* nitro_boost: boost references and the replicas of vref and the bias lines
.subckt nitro_boost vdda vss pre pre_n feed_gate replica nrep prep

* first boost reference, about 0.3 uA at tt
xref_sw ref_top pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xref_p ref_gate ref_gate ref_top vdda sg13_lv_pmos w=2u l=2u
* holds the feeds off between boosts
xref_off ref_gate pre vdda vdda sg13_lv_pmos w=0.15u l=1u
* string, 80 um of 0.15 um NMOS
xref_r0 ref_gate pre ref_r1 vss sg13_lv_nmos w=0.15u l=10u
xref_r1 ref_r1 pre ref_r2 vss sg13_lv_nmos w=0.15u l=10u
xref_r2 ref_r2 pre ref_r3 vss sg13_lv_nmos w=0.15u l=10u
xref_r3 ref_r3 pre ref_r4 vss sg13_lv_nmos w=0.15u l=10u
xref_r4 ref_r4 pre ref_r5 vss sg13_lv_nmos w=0.15u l=10u
xref_r5 ref_r5 pre ref_r6 vss sg13_lv_nmos w=0.15u l=10u
xref_r6 ref_r6 pre ref_r7 vss sg13_lv_nmos w=0.15u l=10u
xref_r7 ref_r7 pre vss vss sg13_lv_nmos w=0.15u l=10u

* second boost reference, about 0.23 uA at tt
* The V_GS of one M4 unit is forced across a copy of the string, so the current
* tracks the threshold of M4 across the corners.
xcref_sw cref_top pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
* wide, so the follower keeps 0.13 V of drain voltage at 1.08 V
xcref_p feed_gate feed_gate cref_top vdda sg13_lv_pmos w=4u l=2u
xcref_pg cref_drive feed_gate cref_top vdda sg13_lv_pmos w=4u l=2u
xcref_follow feed_gate cref_drive cref_sense vss sg13_lv_nmos w=4u l=1u
* one M4 unit
xcref_sense cref_drive cref_sense vss vss sg13_lv_nmos w=0.15u l=8u
xcref_r0 cref_sense pre cref_r1 vss sg13_lv_nmos w=0.15u l=10u
xcref_r1 cref_r1 pre cref_r2 vss sg13_lv_nmos w=0.15u l=10u
xcref_r2 cref_r2 pre cref_r3 vss sg13_lv_nmos w=0.15u l=10u
xcref_r3 cref_r3 pre cref_r4 vss sg13_lv_nmos w=0.15u l=10u
xcref_r4 cref_r4 pre cref_r5 vss sg13_lv_nmos w=0.15u l=10u
xcref_r5 cref_r5 pre cref_r6 vss sg13_lv_nmos w=0.15u l=10u
xcref_r6 cref_r6 pre cref_r7 vss sg13_lv_nmos w=0.15u l=10u
xcref_r7 cref_r7 pre vss vss sg13_lv_nmos w=0.15u l=10u
xcref_off feed_gate pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xcref_drive_off cref_drive pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* start-up of the reference loop, about 40 nA
xcref_start cref_drive ref_gate cref_top vdda sg13_lv_pmos w=0.3u l=2u

* replica feed, 1.22 uA at tt, mostly from the second reference
xfeed_sw0 feed_top0 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p0 replica ref_gate feed_top0 vdda sg13_lv_pmos w=0.6u l=2u
xfeed_sw1 feed_top1 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p1 replica feed_gate feed_top1 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw2 feed_top2 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p2 replica feed_gate feed_top2 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw3 feed_top3 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p3 replica feed_gate feed_top3 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw4 feed_top4 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p4 replica feed_gate feed_top4 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw5 feed_top5 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p5 replica feed_gate feed_top5 vdda sg13_lv_pmos w=4u l=2u

* replica, four M4 units in parallel
xreplica0 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica1 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica2 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica3 replica replica vss vss sg13_lv_nmos w=0.15u l=8u

* bias line precharge
* While boost is high, nbias and pbias are driven from replicas at the current
* density of I_P, because I_P alone charges the tail gates too slowly.
xbfeed_sw bfeed_top pre_n vdda vdda sg13_lv_pmos w=1u l=0.5u
* about 5 I_P at tt
xbfeed_p nrep feed_gate bfeed_top vdda sg13_lv_pmos w=1.2u l=2u

* nbias replica, five M1 units
xnrep0 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep1 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep2 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep3 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep4 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
* one width unit per M1 unit, as in nitro_bias
xnrep_sw nrep_foot pre vss vss sg13_lv_nmos w=0.75u l=0.5u
xnrep_off nrep pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* pbias replica, eight mirror units on seven M1 units
xprep_sw prep_top pre_n vdda vdda sg13_lv_pmos w=1u l=0.5u
xprep0 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep1 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep2 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep3 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep4 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep5 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep6 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
xprep7 prep prep prep_top vdda sg13_lv_pmos w=1u l=16u
* The cascode holds the sinks' drains near nbias, and seven sinks on eight
* units take out the rest of their drain-voltage error.
xpcas prep replica psink_drain vss sg13_lv_nmos w=2u l=1u
xpsink0 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink1 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink2 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink3 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink4 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink5 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink6 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
* stacked, because prep floats in power-down
xpsink_swa psink_foot pre psink_sw_mid vss sg13_lv_nmos w=2.1u l=0.5u
xpsink_swb psink_sw_mid pre vss vss sg13_lv_nmos w=2.1u l=0.5u

.ends nitro_boost
