* nitro_startup: start-up injectors for the bias loop
.subckt nitro_startup vdda vss on on_n pre pbias nbias

* Two injectors pull pbias down while the loop is dead. The fast one lets go
* within a few hundred nanoseconds of the first bias current. The slow one is
* current-limited and holds on until M2 itself carries current, so the loop
* also starts from vref = 0 without boost. It stays off during boost.

* slow sense leg, one mirror unit against a quarter of M1
* The kick mirror adds the injector's own current to the pull-down, so the
* injector alone can't satisfy the leg and lets go only once the loop's own
* current passes about the injector's.
xsense_sw sense_top on_n vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xsense_p sense pbias sense_top vdda sg13_lv_pmos w=0.5u l=8u
xsense_n sense nbias vss vss sg13_lv_nmos w=1u l=16u
xsense_ka sense kick sense_kmid vss sg13_lv_nmos w=0.15u l=26u
xsense_kb sense_kmid kick vss vss sg13_lv_nmos w=0.15u l=26u
xsense_rst sense on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* holds sense low while vdda ramps; source and drain at vdda, so no tunnelling
xsense_cap vdda sense vdda vss sg13_lv_nmos w=4u l=4u

* slow kick bias, about 0.3 uA into the diode while on and the loop is dead
xkick_pa kick_pmid sense vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xkick_pb kick on_n kick_pmid vdda sg13_lv_pmos w=0.15u l=20u
xkick_d kick kick vss vss sg13_lv_nmos w=0.5u l=2u
xkick_na kick sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xkick_nb kick on_n vss vss sg13_lv_nmos w=0.15u l=0.13u
* off while boost precharges the bias lines, which then start the loop alone
xkick_nc kick pre vss vss sg13_lv_nmos w=0.15u l=0.13u

* full-swing copy of the slow kick
xflag_pa flag_pmid sense vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xflag_pb flag on_n flag_pmid vdda sg13_lv_pmos w=0.15u l=0.5u
xflag_na flag sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xflag_nb flag on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* slow injector, about 6 nA at tt
* Once released, inj_mid is pulled to vdda, so the device on pbias leaks
* nothing into the loop.
xinj_a pbias kick inj_mid vss sg13_lv_nmos w=0.15u l=40u
xinj_b inj_mid kick inj_foot vss sg13_lv_nmos w=0.15u l=40u
xinj_sw inj_foot on vss vss sg13_lv_nmos w=0.15u l=0.13u
xinj_upa inj_up flag vdda vdda sg13_lv_pmos w=0.15u l=1u
xinj_upb inj_mid on_n inj_up vdda sg13_lv_pmos w=0.15u l=1u

* fast sense leg, a short PMOS against an eighth of M1
xfsense_sw fsense_top on_n vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xfsense_p fsense pbias fsense_top vdda sg13_lv_pmos w=2u l=2u
xfsense_n fsense nbias vss vss sg13_lv_nmos w=1u l=32u
xfsense_rst fsense on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* fast kick
xfkick_pa fkick_pmid fsense vdda vdda sg13_lv_pmos w=0.3u l=2u
xfkick_pb fkick on_n fkick_pmid vdda sg13_lv_pmos w=0.3u l=2u
xfkick_na fkick fsense vss vss sg13_lv_nmos w=0.15u l=0.13u
xfkick_nb fkick on_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* fast injector, a few uA through a 10 um device
xfinj_a pbias fkick finj_mid vss sg13_lv_nmos w=0.15u l=10u
xfinj_b finj_mid fkick vss vss sg13_lv_nmos w=0.15u l=0.13u
xfinj_upa finj_up fkick vdda vdda sg13_lv_pmos w=0.15u l=1u
xfinj_upb finj_mid on_n finj_up vdda sg13_lv_pmos w=0.15u l=1u
* power-down levels of the injector stacks, as while on and released
xon_inj inj_mid on vdda vdda sg13_lv_pmos w=0.15u l=1u
xon_finj finj_mid on vdda vdda sg13_lv_pmos w=0.15u l=1u
.ends nitro_startup
