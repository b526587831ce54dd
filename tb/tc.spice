* NITRO output against temperature, 0 to 70 C, each point a boosted wake-up that settles
.include spice/nitro_ref.spice

.param t_end=200u t_early=150u
.csparam t_end={t_end}
.csparam t_early={t_early}

* supply, with en and boost as the sequencer gives them, 1 ns edges through 1 kohm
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

* Every temperature starts from power-down and wakes on its own, so no point inherits a state from
* the one before. vref is also taken 50 us before the end, so the measurement can refuse a point
* that has not settled.
.control
save v(vref) i(vprobe)
echo "" > tc.txt
foreach temperature 0 10 20 30 40 50 60 70
  option temp=$temperature
  tran 1u $&t_end
  meas tran vearly find v(vref) at=$&t_early
  let last = length(time) - 1
  let vend = v(vref)[last]
  let iend = i(vprobe)[last]
  echo "point $temperature $&vend $&vearly $&iend" >> tc.txt
  destroy all
end
.endc
.end
