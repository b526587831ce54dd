* NITRO analog supply current, settled on and then off
.include spice/nitro_ref.spice

.param t_off=80u t_end=120u
.csparam t_end={t_end}

* en and boost as the sequencer drives them from vddd (boost for two synchroniser and six count
* periods of the 1 MHz clock), 1 ns edges through 1 kohm
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vddd} {t_off} {vddd} {t_off+1n} 0)
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 1u 0 1.001u {vddd} 8.5u {vddd} 8.501u 0)
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
cload vref 0 2p

* bias current probe on its own supply, so it stays out of the analog current
vprobe_supply probe_supply 0 {vdd}
xprobe probe_dut xdut.pbias probe_supply probe_supply sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vprobe)
tran 0.1u $&t_end
let idda = i(vdda)
let ip = i(vprobe)
wrdata iq.dat idda ip
echo "on_from 60e-6" > iq.par
echo "on_to 80e-6" >> iq.par
echo "off_from 100e-6" >> iq.par
echo "off_to 120e-6" >> iq.par
.endc
.end
