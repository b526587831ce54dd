* NITRO output against analog supply, 1.08 to 1.32 V at 27 C, each point a boosted wake-up that settles
.include spice/nitro_ref.spice

.param t_end=200u t_early=150u
.csparam t_end={t_end}
.csparam t_early={t_early}

* en and boost follow the supply of each point, 1 ns edges through 1 kohm
vdda vdda 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k
vboost boost_drive 0 pwl(0 0 1u 0 1.001u {vdd} 8.5u {vdd} 8.501u 0)
rboost boost_drive boost 1k
xdut vdda 0 en boost vref nitro_ref
cload vref 0 2p

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
save v(vref) i(vprobe)
echo "" > line.txt
foreach supply 1.08 1.14 1.2 1.26 1.32
  alter vdda dc = $supply
  alter @ven[pwl] = [ 0 0 1u 0 1.001u $supply ]
  alter @vboost[pwl] = [ 0 0 1u 0 1.001u $supply 8.5u $supply 8.501u 0 ]
  tran 1u $&t_end
  meas tran vearly find v(vref) at=$&t_early
  let last = length(time) - 1
  let vend = v(vref)[last]
  let iend = i(vprobe)[last]
  echo "point $supply $&vend $&vearly $&iend" >> line.txt
  destroy all
end
.endc
.end
