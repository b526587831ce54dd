* NITRO output against analog supply, 1.08 to 1.32 V, each point a settled transient started at the operating point
.include spice/nitro_ref.spice

vdda vdda 0 {vdd}
xdut vdda 0 vdda 0 vref nitro_ref
cload vref 0 2p
.nodeset v(xdut.pbias)={vdd-0.38} v(xdut.nbias)=0.14 v(vref)=0.55

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=1u l=16u
vprobe probe_dut 0 0.5

.control
save v(vref) i(vprobe)
echo "" > line.txt
foreach supply 1.08 1.14 1.2 1.26 1.32
  alter vdda dc = $supply
  tran 1u 300u
  let last = length(time) - 1
  let vend = v(vref)[last]
  let iend = i(vprobe)[last]
  echo "point $supply $&vend $&iend" >> line.txt
  destroy all
end
.endc
.end
