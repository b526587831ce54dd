* NITRO model bench: wake-up of nitro_ref alone, en and boost as the sequencer gives them, 2 pF on vref

.param t_en=1u t_release=8.5u t_end=150u
.csparam t_en={t_en}
.csparam t_end={t_end}
.csparam t_release={t_release}

* supply, en and boost, 1 ns edges through 1 kohm
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
cload vref 0 2p

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vprobe) i(vdda)
tran 0.1u $&t_end
let vref = v(vref)
let ip = i(vprobe)
let idda = i(vdda)
wrdata wake.dat vref ip idda
echo "t_en $&t_en" > wake.par
echo "t_release $&t_release" >> wake.par
echo "t_end $&t_end" >> wake.par
.endc
.end
