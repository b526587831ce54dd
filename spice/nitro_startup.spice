* nitro_startup: start-up injector for the bias loop
.subckt nitro_startup vdda vss on on_n pbias nbias

* sense leg
xsense_sw sense_top on_n vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xsense_p sense pbias sense_top vdda sg13_lv_pmos w=1u l=16u
xsense_n sense nbias vss vss sg13_lv_nmos w=0.6u l=8u
xsense_rst sense on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsense_ka sense kick sense_kmid vss sg13_lv_nmos w=0.15u l=14u
xsense_kb sense_kmid kick vss vss sg13_lv_nmos w=0.15u l=14u
xsense_cap vss sense vss vss sg13_lv_nmos w=2u l=2u

* kick bias, on while on and the loop is dead
xkick_pa kick_pmid sense vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xkick_pb kick on_n kick_pmid vdda sg13_lv_pmos w=0.15u l=20u
xkick_d kick kick vss vss sg13_lv_nmos w=0.5u l=2u
xkick_na kick sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xkick_nb kick on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* full-swing copy of kick for the pull-up of the injector's middle node
xflag_pa flag_pmid sense vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xflag_pb flag on_n flag_pmid vdda sg13_lv_pmos w=0.15u l=0.5u
xflag_na flag sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xflag_nb flag on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* injector on pbias, mirrored from the kick diode
xinj_a pbias kick inj_mid vss sg13_lv_nmos w=0.15u l=10u
xinj_b inj_mid kick vss vss sg13_lv_nmos w=0.15u l=10u
xinj_upa inj_up flag vdda vdda sg13_lv_pmos w=0.15u l=10u
xinj_upb inj_mid on_n inj_up vdda sg13_lv_pmos w=0.15u l=10u

* fast sense leg
xfsense_sw fsense_top on_n vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xfsense_p fsense pbias fsense_top vdda sg13_lv_pmos w=2u l=2u
xfsense_n fsense nbias vss vss sg13_lv_nmos w=0.3u l=8u
xfsense_rst fsense on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* fast kick
xfkick_pa fkick_pmid fsense vdda vdda sg13_lv_pmos w=0.3u l=2u
xfkick_pb fkick on_n fkick_pmid vdda sg13_lv_pmos w=0.3u l=2u
xfkick_na fkick fsense vss vss sg13_lv_nmos w=0.15u l=0.13u
xfkick_nb fkick on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* fast injector on pbias
xfinj_a pbias fkick finj_mid vss sg13_lv_nmos w=0.15u l=10u
xfinj_b finj_mid fkick vss vss sg13_lv_nmos w=0.15u l=0.13u
xfinj_upa finj_up fkick vdda vdda sg13_lv_pmos w=0.15u l=10u
xfinj_upb finj_mid on_n finj_up vdda sg13_lv_pmos w=0.15u l=10u
.ends nitro_startup
