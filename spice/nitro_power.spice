* nitro_power: enable receivers, power-down clamps and boost precharge
.subckt nitro_power vdda vss en boost on on_n pbias nbias vref

* enable receiver
* en comes from vddd, which can sit 0.24 V below vdda, so the pull-up is two
* long narrow PMOS in series and draws about 1 nA at ff, 70 C while en is high.
xrecv_pa recv_pmid en vdda vdda sg13_lv_pmos w=0.15u l=10u
xrecv_pb recv_n en recv_pmid vdda sg13_lv_pmos w=0.15u l=10u
xrecv_na recv_n en recv_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xrecv_nb recv_nmid en vss vss sg13_lv_nmos w=0.15u l=0.13u

* on and on_n drivers
* Pull-downs that are off in power-down are stacked minimum-length NMOS, the
* least leaky NMOS in the kit. The PMOS are 2 um long for the same reason.
xon_p on recv_n vdda vdda sg13_lv_pmos w=0.5u l=2u
xon_n on recv_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_p on_n on vdda vdda sg13_lv_pmos w=0.5u l=2u
xon_n_na on_n on on_n_mid vss sg13_lv_nmos w=0.3u l=0.13u
xon_n_nb on_n_mid on vss vss sg13_lv_nmos w=0.3u l=0.13u

* boost receiver, gated by on
xbst_pa bst_pmid boost vdda vdda sg13_lv_pmos w=0.15u l=10u
xbst_pb bst_n boost bst_pmid vdda sg13_lv_pmos w=0.15u l=10u
xbst_pc bst_n on vdda vdda sg13_lv_pmos w=0.15u l=2u
xbst_na bst_n boost bst_nmid vss sg13_lv_nmos w=0.3u l=0.13u
xbst_nb bst_nmid on vss vss sg13_lv_nmos w=0.3u l=0.13u

* pre and pre_n drivers
xpre_p pre bst_n vdda vdda sg13_lv_pmos w=0.5u l=2u
xpre_na pre bst_n pre_mid vss sg13_lv_nmos w=0.3u l=0.13u
xpre_nb pre_mid bst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xpre_n_p pre_n pre vdda vdda sg13_lv_pmos w=0.5u l=2u
xpre_n_n pre_n pre vss vss sg13_lv_nmos w=0.3u l=0.13u

* pbias clamp, long because a long PMOS leaks least
xclamp_p pbias on vdda vdda sg13_lv_pmos w=0.3u l=10u

* nbias and vref clamps
* While on, the middle node of each stack is pulled to vdda. The device on the
* loop node then sees a negative gate-source voltage and leaks nothing into it.
xclamp_na nbias on_n clamp_nmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nb clamp_nmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_nup clamp_nmid on_n vdda vdda sg13_lv_pmos w=0.15u l=10u
xclamp_va vref on_n clamp_vmid vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vb clamp_vmid on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xclamp_vup clamp_vmid on_n vdda vdda sg13_lv_pmos w=0.15u l=10u

* replica current reference
* A wide PMOS diode on a triode NMOS string gated by pre gives a current that
* stays within about 25% over corners and supply, and the replica after it
* keeps its feed saturated down to 1.08 V.
xref_sw ref_top pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xref_p ref_gate ref_gate ref_top vdda sg13_lv_pmos w=2u l=2u
xref_off ref_gate pre vdda vdda sg13_lv_pmos w=0.15u l=10u
xref_r0 ref_gate pre ref_r1 vss sg13_lv_nmos w=0.15u l=10u
xref_r1 ref_r1 pre ref_r2 vss sg13_lv_nmos w=0.15u l=10u
xref_r2 ref_r2 pre ref_r3 vss sg13_lv_nmos w=0.15u l=10u
xref_r3 ref_r3 pre ref_r4 vss sg13_lv_nmos w=0.15u l=10u
xref_r4 ref_r4 pre ref_r5 vss sg13_lv_nmos w=0.15u l=10u
xref_r5 ref_r5 pre ref_r6 vss sg13_lv_nmos w=0.15u l=10u
xref_r6 ref_r6 pre ref_r7 vss sg13_lv_nmos w=0.15u l=10u
xref_r7 ref_r7 pre vss vss sg13_lv_nmos w=0.15u l=10u

* replica feed, mirror units of the reference diode
xfeed_sw0 feed_top0 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p0 rep_top ref_gate feed_top0 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw1 feed_top1 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p1 rep_top ref_gate feed_top1 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw2 feed_top2 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p2 rep_top ref_gate feed_top2 vdda sg13_lv_pmos w=2u l=2u
xfeed_sw3 feed_top3 pre_n vdda vdda sg13_lv_pmos w=2u l=0.5u
xfeed_p3 rep_top ref_gate feed_top3 vdda sg13_lv_pmos w=2u l=2u

* replica, two M4-type diodes in series
* Two diodes follow the corner spread of vref, which is about twice that of
* one M4-type V_GS.
xrep_top0 rep_top rep_top vss vss sg13_lv_nmos w=0.15u l=8u
xrep_top1 rep_top rep_top vss vss sg13_lv_nmos w=0.15u l=8u
xrep_top2 rep_top rep_top vss vss sg13_lv_nmos w=0.15u l=8u

* precharge switch, pulled up in the middle while on and not boosting
xpass_a rep_top pre pass_mid vss sg13_lv_nmos w=0.3u l=0.13u
xpass_b pass_mid pre vref vss sg13_lv_nmos w=0.3u l=0.13u
xpass_upa pass_up pre vdda vdda sg13_lv_pmos w=0.15u l=10u
xpass_upb pass_mid on_n pass_up vdda sg13_lv_pmos w=0.15u l=10u
.ends nitro_power
