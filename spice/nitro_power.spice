* nitro_power: enable and boost receivers, power-down clamps, boost precharge of vref and the bias lines
.subckt nitro_power vdda vss en boost on on_n pre pbias nbias vref

* enable receiver
* en comes from vddd, which can sit 0.24 V below vdda, so the pull-up is two
* long narrow PMOS in series (about 1 nA at ff, 70 C with en high).
xrecv_pa recv_pmid en vdda vdda sg13_lv_pmos w=0.15u l=5u
xrecv_pb recv_n en recv_pmid vdda sg13_lv_pmos w=0.15u l=5u
* minimum length leaks least, stacked for power-down
xrecv_na recv_n en recv_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xrecv_nb recv_nmid en vss vss sg13_lv_nmos w=0.15u l=0.13u

* on and on_n drivers
* Pull-ups stay at 0.3 um2 of gate, because an on PMOS tunnels about 0.4 nA
* per um2 at ff, 70 C into the power-down current.
xon_p on recv_n vdda vdda sg13_lv_pmos w=0.3u l=1u
xon_n on recv_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_p on_n on vdda vdda sg13_lv_pmos w=0.3u l=1u
* stacked, off in power-down
xon_n_na on_n on on_n_mid vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_nb on_n_mid on vss vss sg13_lv_nmos w=0.3u l=0.13u

* boost receiver, gated by on
xbst_pa bst_pmid boost vdda vdda sg13_lv_pmos w=0.15u l=5u
xbst_pb bst_n boost bst_pmid vdda sg13_lv_pmos w=0.15u l=5u
xbst_pc bst_n on vdda vdda sg13_lv_pmos w=0.15u l=1u
xbst_na bst_n boost bst_nmid vss sg13_lv_nmos w=0.3u l=0.13u
xbst_nb bst_nmid on vss vss sg13_lv_nmos w=0.3u l=0.13u

* pre and pre_n drivers
xpre_p pre bst_n vdda vdda sg13_lv_pmos w=0.3u l=1u
* stacked, off in power-down
xpre_na pre bst_n pre_mid vss sg13_lv_nmos w=0.3u l=0.13u
xpre_nb pre_mid bst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xpre_n_p pre_n pre vdda vdda sg13_lv_pmos w=0.3u l=1u
xpre_n_n pre_n pre vss vss sg13_lv_nmos w=0.3u l=0.13u

* pbias clamp, long for least leakage
xclamp_p pbias on vdda vdda sg13_lv_pmos w=0.15u l=4u

* nbias and vref clamps
* While on, the middle node of each stack is pulled to vdda, so the device on
* the loop node sees a negative gate-source voltage and leaks almost nothing.
xclamp_na nbias on_n clamp_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nb clamp_nmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nup clamp_nmid on_n vdda vdda sg13_lv_pmos w=0.15u l=1u
xclamp_va vref on_n clamp_vmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vb clamp_vmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vup clamp_vmid on_n vdda vdda sg13_lv_pmos w=0.15u l=1u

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
xcref_p cref_gate cref_gate cref_top vdda sg13_lv_pmos w=4u l=2u
xcref_pg cref_drive cref_gate cref_top vdda sg13_lv_pmos w=4u l=2u
xcref_follow cref_gate cref_drive cref_sense vss sg13_lv_nmos w=4u l=1u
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
xcref_off cref_gate pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xcref_drive_off cref_drive pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* start-up of the reference loop, about 40 nA
xcref_start cref_drive ref_gate cref_top vdda sg13_lv_pmos w=0.3u l=2u

* replica feed, 1.22 uA at tt, mostly from the second reference
xfeed_sw0 feed_top0 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p0 replica ref_gate feed_top0 vdda sg13_lv_pmos w=0.6u l=2u
xfeed_sw1 feed_top1 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p1 replica cref_gate feed_top1 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw2 feed_top2 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p2 replica cref_gate feed_top2 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw3 feed_top3 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p3 replica cref_gate feed_top3 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw4 feed_top4 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p4 replica cref_gate feed_top4 vdda sg13_lv_pmos w=4u l=2u
xfeed_sw5 feed_top5 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p5 replica cref_gate feed_top5 vdda sg13_lv_pmos w=4u l=2u

* replica, four M4 units in parallel
xreplica0 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica1 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica2 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica3 replica replica vss vss sg13_lv_nmos w=0.15u l=8u

* precharge switch
* Wide, because at ss, 0 C it has only 0.45 V of gate drive above vref. The
* middle node is pulled to vdda while on and not boosting, as in the clamps.
xpass_a replica pre pass_mid vss sg13_lv_nmos w=4u l=0.13u
xpass_b pass_mid pre vref vss sg13_lv_nmos w=4u l=0.13u
xpass_upa pass_up pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xpass_upb pass_mid on_n pass_up vdda sg13_lv_pmos w=0.15u l=1u

* bias line precharge
* While boost is high, nbias and pbias are driven from replicas at the current
* density of I_P, because I_P alone charges the tail gates too slowly.
xbfeed_sw bfeed_top pre_n vdda vdda sg13_lv_pmos w=1u l=0.5u
* about 5 I_P at tt
xbfeed_p nrep cref_gate bfeed_top vdda sg13_lv_pmos w=1.2u l=2u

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

* nbias switch
* Minimum size, because nbias sits at only 76 mV at ff, 70 C and a longer
* device leaks more there.
xnpass_a nrep pre npass_mid vss sg13_lv_nmos w=0.15u l=0.13u
xnpass_b npass_mid pre nbias vss sg13_lv_nmos w=0.15u l=0.13u
xnpass_upa npass_up pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xnpass_upb npass_mid on_n npass_up vdda sg13_lv_pmos w=0.15u l=1u

* pbias switch
* The middle node is pulled to vss while on and not boosting, and floats in
* power-down to keep leakage off the clamped pbias.
xppass_a prep pre_n ppass_mid vdda sg13_lv_pmos w=0.3u l=0.5u
xppass_b ppass_mid pre_n pbias vdda sg13_lv_pmos w=0.3u l=0.5u
xppass_dna ppass_mid pre_n ppass_dn vss sg13_lv_nmos w=0.15u l=0.13u
xppass_dnb ppass_dn on vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends nitro_power
