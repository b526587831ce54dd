* NITRO model parameters: settled output, both modes of a small step and the supply currents at the corner

.param t_step=250u t_off=350u t_end=450u
.csparam t_step={t_step}
.csparam t_off={t_off}
.csparam t_end={t_end}

* supply, en and boost as the sequencer gives them, 1 ns edges through 1 kohm
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd} {t_off} {vdd} {t_off+1n} 0)
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 1u 0 1.001u {vdd} 8.5u {vdd} 8.501u 0)
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
cload vref 0 2p

* 1 nA into the settled output
istep 0 vref pwl(0 0 {t_step} 0 {t_step+10n} 1n)

* bias current probe on its own supply, so it stays out of the analog current
vprobe_supply probe_supply 0 {vdd}
xprobe probe_dut xdut.pbias probe_supply probe_supply sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vprobe) i(vdda)
tran 0.1u $&t_end
let vref = v(vref)
let ip = i(vprobe)
let idda = i(vdda)
wrdata step.dat vref ip idda
echo "t_step $&t_step" > step.par
echo "t_off $&t_off" >> step.par
echo "t_end $&t_end" >> step.par
echo "i_step 1e-9" >> step.par
.endc
.end
