* NITRO start-up on a 10 us supply ramp, enable held high, no boost
.include spice/nitro_ref.spice

.param t_ramp=10u t_end=510u
.param t_ref=1u t_boost=8u
.csparam t_end={t_end}

* ramped supply, enable tied to it through 1 kohm
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
ren vdda en 1k
xdut vdda 0 en 0 vref nitro_ref
cload vref 0 2p

* independent settled run on a steady supply
* It wakes from power-down on its own en and boost (boost as long as the sequencer's), because a bad
* operating point can leave a self-biased instance near zero current.
vsettled vdda_settled 0 {vdd}
ven_settled en_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vdd})
ren_settled en_settled_drive en_settled 1k
vboost_settled boost_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vdd} {t_ref+t_boost} {vdd} {t_ref+t_boost+1n} 0)
rboost_settled boost_settled_drive boost_settled 1k
xsettled vdda_settled 0 en_settled boost_settled vref_settled nitro_ref
csettled vref_settled 0 2p

* bias current probes, a copy of one mirror unit on each pbias
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5
xprobe_settled probe_settled xsettled.pbias vdda_settled vdda_settled sg13_lv_pmos w=0.5u l=8u
vprobe_settled probe_settled 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vref_settled) i(vprobe) i(vprobe_settled)
tran 0.1u $&t_end
let vref = v(vref)
let vref_settled = v(vref_settled)
let ip = i(vprobe)
let ip_settled = i(vprobe_settled)
wrdata startup.dat vref vref_settled ip ip_settled
echo "t_end $&t_end" > startup.par
.endc
.end
