* NITRO model parameters: current into vref and bias current after boost, vref held at its precharge level

* The model bench sets the level in its own .param line.
.param t_en=1u t_release=8.5u t_end=60u
.csparam t_en={t_en}
.csparam t_release={t_release}
.csparam t_end={t_end}
.csparam level={level}

* supply, en and boost as the sequencer gives them, 1 ns edges through 1 kohm
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
vhold vref 0 {level}

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) i(vhold)
tran 10n $&t_end
let ip = i(vprobe)
let ihold = i(vhold)
wrdata release.dat ip ihold
echo "t_release $&t_release" > release.par
echo "t_end $&t_end" >> release.par
echo "level $&level" >> release.par
.endc
.end
