* NITRO model parameters: precharge of vref while boost is high, and the current it takes

.param t_en=1u t_release=8.5u
.csparam t_en={t_en}
.csparam t_release={t_release}

* supply, en and boost, 1 ns edges through 1 kohm; the run ends as boost falls
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vdda)
tran 10n $&t_release
let vref = v(vref)
let idda = i(vdda)
wrdata precharge.dat vref idda
echo "t_en $&t_en" > precharge.par
echo "t_release $&t_release" >> precharge.par
.endc
.end
