* NITRO model parameters: current that the loop drives into vref held at one level below its settled value

* The model bench sets the level in its own .param line.
.param t_end=100u t_from=90u
.csparam t_end={t_end}
.csparam t_from={t_from}
.csparam level={level}

* supply and en, no boost, so the loop starts on its own with vref held
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k
vboost boost 0 0
xdut vdda 0 en boost vref nitro_ref
vhold vref 0 {level}

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
save i(vhold) i(vprobe)
tran 0.1u $&t_end
meas tran idrive avg i(vhold) from=$&t_from to=$&t_end
meas tran ip avg i(vprobe) from=$&t_from to=$&t_end
echo "point $&level $&idrive $&ip" > drive.txt
.endc
.end
