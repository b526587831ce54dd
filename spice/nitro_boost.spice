* nitro_boost: specific-current cell and the replicas of vref and the bias lines that it feeds
.subckt nitro_boost vdda vss on on_n pre pre_n feed_gate replica nrep prep

* The cell is a small copy of the bias loop. Its MOS resistor is gated by cell_gate, a diode
* stack that sits where VREF sits, so its current follows I_P over process, supply and
* temperature. It runs only while pre is high.

* cell supply switch
xsw cell_top pre_n vdda vdda sg13_lv_pmos w=4u l=0.5u

* mirror units, strong inversion at about 0.7 uA, small so the cell starts within 1 us
xpa feed_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpb cell_n feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_0 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_1 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_2 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u

* pair, K = 2 in weak inversion, 10 um2 units
* At twice the current density of 10/2 um units the cell holds its current against I_P at ff
* and 70 C, where the larger units let it run 8% high.
xm1_0 cell_n cell_n vss vss sg13_lv_nmos w=5u l=2u
xm1_1 cell_n cell_n vss vss sg13_lv_nmos w=5u l=2u
xcas feed_gate cell_gate m2_drain vss sg13_lv_nmos w=5u l=1u
xm2_0 m2_drain cell_n cell_r vss sg13_lv_nmos w=5u l=2u
xm2_1 m2_drain cell_n cell_r vss sg13_lv_nmos w=5u l=2u
xm2_2 m2_drain cell_n cell_r vss sg13_lv_nmos w=5u l=2u
xm2_3 m2_drain cell_n cell_r vss sg13_lv_nmos w=5u l=2u

* MOS resistor, MR units as in MR1, about eleven and five sixths in parallel for 56 I_P
xmr_0 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_1 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_2 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_3 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_4 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_5 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_6 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_7 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_8 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_9 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_10 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_t0 cell_r cell_gate mr_t1 vss sg13_lv_nmos w=0.15u l=8u
xmr_t1 mr_t1 cell_gate mr_t2 vss sg13_lv_nmos w=0.15u l=8u
xmr_t2 mr_t2 cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_h0 cell_r cell_gate mr_h1 vss sg13_lv_nmos w=0.15u l=8u
xmr_h1 mr_h1 cell_gate vss vss sg13_lv_nmos w=0.15u l=8u

* gate stacks, three on three mirror units, so cell_gate charges within 1 us from its low power-down level
* Four 0.15/0.7 um devices in series need, at V_GS = VREF, a current that follows I_P within
* about 5% over every process, supply and temperature corner. A longer unit overshoots at ff and
* 70 C, a shorter one at ss and 0 C (doc/design_notes.md, Boost feed).
xg_0 cell_gate cell_gate g_1 vss sg13_lv_nmos w=0.15u l=0.7u
xg_1 g_1 cell_gate g_2 vss sg13_lv_nmos w=0.15u l=0.7u
xg_2 g_2 cell_gate g_3 vss sg13_lv_nmos w=0.15u l=0.7u
xg_3 g_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=0.7u
xh_0 cell_gate cell_gate h_1 vss sg13_lv_nmos w=0.15u l=0.7u
xh_1 h_1 cell_gate h_2 vss sg13_lv_nmos w=0.15u l=0.7u
xh_2 h_2 cell_gate h_3 vss sg13_lv_nmos w=0.15u l=0.7u
xh_3 h_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=0.7u
xk_0 cell_gate cell_gate k_1 vss sg13_lv_nmos w=0.15u l=0.7u
xk_1 k_1 cell_gate k_2 vss sg13_lv_nmos w=0.15u l=0.7u
xk_2 k_2 cell_gate k_3 vss sg13_lv_nmos w=0.15u l=0.7u
xk_3 k_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=0.7u

* power-down levels
* feed_gate is held low, so every mirror unit comes out of power-down fully on and the cell
* starts clear of its zero-current state. cell_gate is held low, because held high its 24 um2 of
* gate tunnels about 0.16 uA at ff and 70 C.
xoff_g cell_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_g1 g_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_g2 g_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_g3 g_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_h1 h_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_h2 h_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_h3 h_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_k1 k_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_k2 k_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_k3 k_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_f feed_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_n cell_n pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_r cell_r pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_d m2_drain pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* vref replica, two stacks at about the gate stacks' current density
* The 0.48 um unit sets the precharge on the settled output at tt.
xpd_0 replica feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpd_1 replica feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xra_0 replica replica ra_1 vss sg13_lv_nmos w=0.15u l=0.48u
xra_1 ra_1 replica ra_2 vss sg13_lv_nmos w=0.15u l=0.48u
xra_2 ra_2 replica ra_3 vss sg13_lv_nmos w=0.15u l=0.48u
xra_3 ra_3 replica vss vss sg13_lv_nmos w=0.15u l=0.48u
xrb_0 replica replica rb_1 vss sg13_lv_nmos w=0.15u l=0.48u
xrb_1 rb_1 replica rb_2 vss sg13_lv_nmos w=0.15u l=0.48u
xrb_2 rb_2 replica rb_3 vss sg13_lv_nmos w=0.15u l=0.48u
xrb_3 rb_3 replica vss vss sg13_lv_nmos w=0.15u l=0.48u
* The replica outputs are cleared by en, not by pre, so that no clamp pulls a line through its
* switch while the switch is still opening at the release of boost.
xoff_rep replica on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra1 ra_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra2 ra_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra3 ra_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb1 rb_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb2 rb_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb3 rb_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* nbias replica feed, about 10 I_P from five mirror units in series
xpe_0 pe_1 feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpe_1 pe_2 feed_gate pe_1 vdda sg13_lv_pmos w=1u l=2.5u
xpe_2 pe_3 feed_gate pe_2 vdda sg13_lv_pmos w=1u l=2.5u
xpe_3 pe_4 feed_gate pe_3 vdda sg13_lv_pmos w=1u l=2.5u
xpe_4 sink_gate feed_gate pe_4 vdda sg13_lv_pmos w=1u l=2.5u

* sink cascode level, nrep plus one cascode's gate-source voltage
* In weak inversion at 70 C nbias is only 3 U_T, where the M1 units are not yet saturated, so
* the sinks must see the drain voltage of M1. Long units keep this diode saturated too.
xcref_0 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_1 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_2 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_3 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_4 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xoff_cg sink_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* nbias replica, ten M1 units
* The bias-line replicas' own switches follow en, not pre. Switched at the release, their wiring kicked
* nrep and prep through the line switches while these were still opening, and both lines stepped by 10%.
* After the release the cell stops, nrep decays through its diodes and the sinks let go of prep.
xnrep0 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep1 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep2 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep3 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep4 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep5 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep6 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep7 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep8 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep9 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=8u
xnrep_sw nrep_foot on vss vss sg13_lv_nmos w=1.5u l=0.5u
xnrep_off nrep on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* pbias replica, eight mirror units on eight M1 units
xprep_sw prep_top on_n vdda vdda sg13_lv_pmos w=1u l=0.5u
xprep0 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep1 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep2 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep3 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep4 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep5 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep6 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep7 prep prep prep_top vdda sg13_lv_pmos w=0.5u l=8u
xprep_off prep on vdda vdda sg13_lv_pmos w=0.15u l=1u
* two cascodes against five in the level diode, which offsets their higher drain voltage
xpcas_0 prep sink_gate psink_drain vss sg13_lv_nmos w=1u l=4u
xpcas_1 prep sink_gate psink_drain vss sg13_lv_nmos w=1u l=4u
xpsink0 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink1 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink2 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink3 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink4 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink5 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink6 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink7 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8u
xpsink_swa psink_foot on psink_sw_mid vss sg13_lv_nmos w=2.1u l=0.5u
xpsink_swb psink_sw_mid on vss vss sg13_lv_nmos w=2.1u l=0.5u

.ends nitro_boost
