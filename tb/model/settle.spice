* NITRO model parameters: settled output at 0, 17.5, 35, 52.5 and 70 C, each point its own boosted wake-up, long
* enough for a macro whose precharge has failed

.param t_end=300u t_early=250u
.csparam t_end={t_end}
.csparam t_early={t_early}

* supply, en and boost as the sequencer gives them, 1 ns edges through 1 kohm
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
echo "" > settle.txt
foreach temperature 0 17.5 35 52.5 70
  option temp=$temperature
  tran 1u $&t_end
  meas tran vearly find v(vref) at=$&t_early
  let last = length(time) - 1
  let vend = v(vref)[last]
  let iend = i(vprobe)[last]
  echo "point $temperature $&vend $&vearly $&iend" >> settle.txt
  destroy all
end
.endc
.end
