* nitro_power: enable and boost receivers, power-down clamps, precharge switches
.subckt nitro_power vdda vss en boost on on_n pre pre_n pbias nbias vref replica nrep prep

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

* precharge switch
* Wide, because at ss, 0 C it has only 0.45 V of gate drive above vref. The
* middle node is pulled to vdda while on and not boosting, as in the clamps.
xpass_a replica pre pass_mid vss sg13_lv_nmos w=4u l=0.13u
xpass_b pass_mid pre vref vss sg13_lv_nmos w=4u l=0.13u
xpass_upa pass_up pre vdda vdda sg13_lv_pmos w=0.15u l=1u
xpass_upb pass_mid on_n pass_up vdda sg13_lv_pmos w=0.15u l=1u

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
