* nitro_boost: specific-current cell and the replicas of vref and the bias lines that it feeds
.subckt nitro_boost vdda vss on on_n pre pre_n feed_gate replica nrep prep

* The cell is a small copy of the bias loop. Its MOS resistor is gated by cell_gate, a diode
* stack that sits near VREF, so its current follows I_P over process, supply and
* temperature. It runs only while pre is high.

* cell supply switch
xsw cell_top pre_n vdda vdda sg13_lv_pmos w=4u l=0.5u

* mirror units at about 0.55 uA, small so the cell starts within 1 us
xpa feed_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpb cell_n feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_0 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_1 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_2 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_3 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpc_4 cell_gate feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u

* pair, K = 8 in weak inversion, 10 um2 units
* With V_R near 60 mV an offset of the pair or the mirror moves the current a third as much as
* at K = 2. The short 8/1.25 um unit holds the feed within 2% between ss and ff at 70 C. With the
* old 5/2 um unit at K = 8 the feed fell 17% at ff from 0 to 70 C.
xm1_0 cell_n cell_n vss vss sg13_lv_nmos w=8u l=1.25u
xm1_1 cell_n cell_n vss vss sg13_lv_nmos w=8u l=1.25u
xcas feed_gate cell_gate m2_drain vss sg13_lv_nmos w=5u l=1u
xm2_0 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_1 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_2 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_3 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_4 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_5 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_6 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_7 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_8 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_9 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_10 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_11 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_12 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_13 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_14 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u
xm2_15 m2_drain cell_n cell_r vss sg13_lv_nmos w=8u l=1.25u

* MOS resistor, MR units as in MR1, three and a half in parallel for about 41 I_P
xmr_0 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_1 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_2 cell_r cell_gate vss vss sg13_lv_nmos w=0.15u l=8u
xmr_h0 cell_r cell_gate mr_h1 vss sg13_lv_nmos w=0.15u l=8u
xmr_h1 mr_h1 cell_gate vss vss sg13_lv_nmos w=0.15u l=8u

* gate stacks, six strings of four on five mirror units
* The units stay 0.15 um wide like the MR units, since 0.3 um units let the feed spread 60% between
* ss and ff. The 1.53 um length holds the feed flat from 0 to 70 C at K = 8 and sets it at tt.
xga_0 cell_gate cell_gate ga_1 vss sg13_lv_nmos w=0.15u l=1.53u
xga_1 ga_1 cell_gate ga_2 vss sg13_lv_nmos w=0.15u l=1.53u
xga_2 ga_2 cell_gate ga_3 vss sg13_lv_nmos w=0.15u l=1.53u
xga_3 ga_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u
xgb_0 cell_gate cell_gate gb_1 vss sg13_lv_nmos w=0.15u l=1.53u
xgb_1 gb_1 cell_gate gb_2 vss sg13_lv_nmos w=0.15u l=1.53u
xgb_2 gb_2 cell_gate gb_3 vss sg13_lv_nmos w=0.15u l=1.53u
xgb_3 gb_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u
xgc_0 cell_gate cell_gate gc_1 vss sg13_lv_nmos w=0.15u l=1.53u
xgc_1 gc_1 cell_gate gc_2 vss sg13_lv_nmos w=0.15u l=1.53u
xgc_2 gc_2 cell_gate gc_3 vss sg13_lv_nmos w=0.15u l=1.53u
xgc_3 gc_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u
xgd_0 cell_gate cell_gate gd_1 vss sg13_lv_nmos w=0.15u l=1.53u
xgd_1 gd_1 cell_gate gd_2 vss sg13_lv_nmos w=0.15u l=1.53u
xgd_2 gd_2 cell_gate gd_3 vss sg13_lv_nmos w=0.15u l=1.53u
xgd_3 gd_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u
xge_0 cell_gate cell_gate ge_1 vss sg13_lv_nmos w=0.15u l=1.53u
xge_1 ge_1 cell_gate ge_2 vss sg13_lv_nmos w=0.15u l=1.53u
xge_2 ge_2 cell_gate ge_3 vss sg13_lv_nmos w=0.15u l=1.53u
xge_3 ge_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u
xgf_0 cell_gate cell_gate gf_1 vss sg13_lv_nmos w=0.15u l=1.53u
xgf_1 gf_1 cell_gate gf_2 vss sg13_lv_nmos w=0.15u l=1.53u
xgf_2 gf_2 cell_gate gf_3 vss sg13_lv_nmos w=0.15u l=1.53u
xgf_3 gf_3 cell_gate vss vss sg13_lv_nmos w=0.15u l=1.53u

* power-down levels
* feed_gate is held low, so every mirror unit comes out of power-down fully on and the cell
* starts clear of its zero-current state. cell_gate is held low, because held high its gate
* area tunnels into the power-down current at ff and 70 C.
xoff_g cell_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ga1 ga_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ga2 ga_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ga3 ga_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gb1 gb_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gb2 gb_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gb3 gb_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gc1 gc_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gc2 gc_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gc3 gc_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gd1 gd_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gd2 gd_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gd3 gd_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ge1 ge_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ge2 ge_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ge3 ge_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gf1 gf_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gf2 gf_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gf3 gf_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_f feed_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_n cell_n pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_r cell_r pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_mrh1 mr_h1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_d m2_drain pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* vref replica, four strings of seven on three mirror units
* The 0.57 um length sets the precharge on the settled output at tt.
xpd_0 replica feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpd_1 replica feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpd_2 replica feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xra_0 replica replica ra_1 vss sg13_lv_nmos w=0.15u l=0.57u
xra_1 ra_1 replica ra_2 vss sg13_lv_nmos w=0.15u l=0.57u
xra_2 ra_2 replica ra_3 vss sg13_lv_nmos w=0.15u l=0.57u
xra_3 ra_3 replica ra_4 vss sg13_lv_nmos w=0.15u l=0.57u
xra_4 ra_4 replica ra_5 vss sg13_lv_nmos w=0.15u l=0.57u
xra_5 ra_5 replica ra_6 vss sg13_lv_nmos w=0.15u l=0.57u
xra_6 ra_6 replica vss vss sg13_lv_nmos w=0.15u l=0.57u
xrb_0 replica replica rb_1 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_1 rb_1 replica rb_2 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_2 rb_2 replica rb_3 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_3 rb_3 replica rb_4 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_4 rb_4 replica rb_5 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_5 rb_5 replica rb_6 vss sg13_lv_nmos w=0.15u l=0.57u
xrb_6 rb_6 replica vss vss sg13_lv_nmos w=0.15u l=0.57u
xrc_0 replica replica rc_1 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_1 rc_1 replica rc_2 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_2 rc_2 replica rc_3 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_3 rc_3 replica rc_4 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_4 rc_4 replica rc_5 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_5 rc_5 replica rc_6 vss sg13_lv_nmos w=0.15u l=0.57u
xrc_6 rc_6 replica vss vss sg13_lv_nmos w=0.15u l=0.57u
xrd_0 replica replica rd_1 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_1 rd_1 replica rd_2 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_2 rd_2 replica rd_3 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_3 rd_3 replica rd_4 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_4 rd_4 replica rd_5 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_5 rd_5 replica rd_6 vss sg13_lv_nmos w=0.15u l=0.57u
xrd_6 rd_6 replica vss vss sg13_lv_nmos w=0.15u l=0.57u
* The replica outputs are cleared by en, not by pre, so that no clamp pulls a line through its
* switch while the switch is still opening at the release of boost.
xoff_rep replica on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra1 ra_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra2 ra_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra3 ra_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra4 ra_4 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra5 ra_5 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_ra6 ra_6 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb1 rb_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb2 rb_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb3 rb_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb4 rb_4 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb5 rb_5 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rb6 rb_6 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc1 rc_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc2 rc_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc3 rc_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc4 rc_4 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc5 rc_5 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rc6 rc_6 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd1 rd_1 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd2 rd_2 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd3 rd_3 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd4 rd_4 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd5 rd_5 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_rd6 rd_6 pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* nbias replica feed, about 10 I_P from four mirror units in series
* The cascode holds the chain's drain a long diode's drop below cell_top, about 0.3 V, so the
* feed does not follow vdda through the chain's drain voltage.
xpe_0 pe_1 feed_gate cell_top vdda sg13_lv_pmos w=1u l=2.5u
xpe_1 pe_2 feed_gate pe_1 vdda sg13_lv_pmos w=1u l=2.5u
xpe_2 pe_3 feed_gate pe_2 vdda sg13_lv_pmos w=1u l=2.5u
xpe_3 pe_out feed_gate pe_3 vdda sg13_lv_pmos w=1u l=2.5u
xpe_cas sink_gate pe_bias pe_out vdda sg13_lv_pmos w=2u l=0.5u
xpe_level pe_bias pe_bias cell_top vdda sg13_lv_pmos w=0.15u l=5u
xpe_sink pe_bias cell_n vss vss sg13_lv_nmos w=5u l=1u
xoff_pb pe_bias pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* sink cascode level, nrep plus one cascode's gate-source voltage
* In weak inversion at 70 C nbias is only 3 U_T, where the M1 units are not yet saturated, so
* the sinks must see the drain voltage of M1. Long units keep this diode saturated too.
xcref_0 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_1 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_2 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_3 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xcref_4 sink_gate sink_gate nrep vss sg13_lv_nmos w=1u l=4u
xoff_cg sink_gate pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* nbias replica, nine M1 units at 7.75 um
* The shorter length takes both lines down 1.4%, which re-centres them over the corners after the
* composite PMOS mirror lowered I_P against the feed.
* The bias-line replicas' own switches follow en, not pre. Switched at the release, their wiring kicked
* nrep and prep through the line switches while these were still opening, and both lines stepped by 10%.
* After the release the cell stops, nrep decays through its diodes and the sinks let go of prep.
xnrep0 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep1 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep2 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep3 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep4 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep5 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep6 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep7 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep8 nrep nrep nrep_foot vss sg13_lv_nmos w=2u l=7.75u
xnrep_sw nrep_foot on vss vss sg13_lv_nmos w=1.5u l=0.5u
xnrep_off nrep on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* pbias replica, eight mirror units on eight sinks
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
* Two 1.25/4 um cascodes against five level diodes offset their higher drain voltage. Wider ones
* lift pbias at ff and 70 C, narrower ones lower it.
xpcas_0 prep sink_gate psink_drain vss sg13_lv_nmos w=1.25u l=4u
xpcas_1 prep sink_gate psink_drain vss sg13_lv_nmos w=1.25u l=4u
* sinks 8.3 um long, a little weaker than an M1 unit, which centres pbias between ss and ff
xpsink0 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink1 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink2 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink3 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink4 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink5 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink6 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink7 psink_drain nrep psink_foot vss sg13_lv_nmos w=2u l=8.3u
xpsink_swa psink_foot on psink_sw_mid vss sg13_lv_nmos w=2.1u l=0.5u
xpsink_swb psink_sw_mid on vss vss sg13_lv_nmos w=2.1u l=0.5u

.ends nitro_boost
