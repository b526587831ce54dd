* nitro_power: enable and boost receivers, power-down clamps, vref precharge
.subckt nitro_power vdda vss en boost on on_n pbias nbias vref

* enable receiver
* en comes from vddd, which can sit 0.24 V below vdda. The pull-up is two long
* narrow PMOS in series so that it draws about 1 nA at ff, 70 C with en high.
xrecv_pa recv_pmid en vdda vdda sg13_lv_pmos w=0.15u l=5u
xrecv_pb recv_n en recv_pmid vdda sg13_lv_pmos w=0.15u l=5u
* minimum length leaks least, stacked for power-down
xrecv_na recv_n en recv_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xrecv_nb recv_nmid en vss vss sg13_lv_nmos w=0.15u l=0.13u

* on and on_n drivers
* Pull-ups are kept to 0.3 um2 of gate, because an on PMOS tunnels about
* 0.4 nA per um2 of gate at ff, 70 C and adds to the power-down current.
xon_p on recv_n vdda vdda sg13_lv_pmos w=0.3u l=1u
xon_n on recv_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_p on_n on vdda vdda sg13_lv_pmos w=0.3u l=1u
* stacked, off in power-down
xon_n_na on_n on on_n_mid vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_nb on_n_mid on vss vss sg13_lv_nmos w=0.3u l=0.13u

* boost receiver, gated by on
* weak pull-up for the 0.24 V supply offset, as in the enable receiver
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

* pbias clamp
* A long PMOS leaks least (under 10 pA at ff, 70 C) and still pulls pbias up in
* well under a microsecond.
xclamp_p pbias on vdda vdda sg13_lv_pmos w=0.15u l=4u

* nbias and vref clamps
* While on, the middle node of each stack is pulled to vdda. The device on the
* loop node then has a negative gate-source voltage, so a minimum-length NMOS,
* which alone would leak 0.2 nA at ff, 70 C, puts almost nothing on the node.
xclamp_na nbias on_n clamp_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nb clamp_nmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nup clamp_nmid on_n vdda vdda sg13_lv_pmos w=0.15u l=1u
xclamp_va vref on_n clamp_vmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vb clamp_vmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vup clamp_vmid on_n vdda vdda sg13_lv_pmos w=0.15u l=1u

* replica current reference
* A wide PMOS diode on a triode NMOS string gated by pre sets about 0.3 uA at
* tt. It moves by -25% to +17% over the corners, which is less than a
* saturated source with its gate at vss would, and the feed stays saturated at
* 1.08 V because the diode runs near threshold.
xref_sw ref_top pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xref_p ref_gate ref_gate ref_top vdda sg13_lv_pmos w=2u l=2u
* holds the feed off between boosts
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

* replica feed, four units of the reference diode, each with its switch
xfeed_sw0 feed_top0 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p0 replica ref_gate feed_top0 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw1 feed_top1 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p1 replica ref_gate feed_top1 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw2 feed_top2 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p2 replica ref_gate feed_top2 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw3 feed_top3 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p3 replica ref_gate feed_top3 vdda sg13_lv_pmos w=2u l=2u

* replica, three M4 units (0.15/8 um) in parallel
* Three units put the diode at the settled vref of tt for the feed current.
xreplica0 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica1 replica replica vss vss sg13_lv_nmos w=0.15u l=8u
xreplica2 replica replica vss vss sg13_lv_nmos w=0.15u l=8u

* precharge switch
* 1 um wide so that it still conducts at ss, 0 C with only 0.58 V of gate
* drive above vref. Its middle node is pulled to vdda while on and not boosting,
* for the same reason as in the clamps.
xpass_a replica pre pass_mid vss sg13_lv_nmos w=1u l=0.13u
xpass_b pass_mid pre vref vss sg13_lv_nmos w=1u l=0.13u
xpass_upa pass_up pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xpass_upb pass_mid on_n pass_up vdda sg13_lv_pmos w=0.15u l=1u
.ends nitro_power
