* NITRO start-up on a 10 us supply ramp, enable held high, no boost
.include spice/nitro_ref.spice

.param t_ramp=10u t_end=510u
.csparam t_end={t_end}

* ramped supply, enable tied to it through 1 kohm
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
ren vdda en 1k
xdut vdda 0 en 0 vref nitro_ref
cload vref 0 2p

* independent settled run on a steady supply, started from its operating point
vsettled vdda_settled 0 {vdd}
xsettled vdda_settled 0 vdda_settled 0 vref_settled nitro_ref
csettled vref_settled 0 2p
.nodeset v(xsettled.pbias)={vdd-0.38} v(xsettled.nbias)=0.14 v(vref_settled)=0.55

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=1u l=16u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vref_settled) i(vprobe)
tran 0.1u $&t_end
let vref = v(vref)
let vref_settled = v(vref_settled)
let ip = i(vprobe)
wrdata startup.dat vref vref_settled ip
echo "t_end $&t_end" > startup.par
.endc
.end
