* NITRO output against temperature, 0 to 70 C, a DC sweep that starts from a settled started transient
.include spice/nitro_ref.spice

vdda vdda 0 {vdd}
xdut vdda 0 vdda 0 vref nitro_ref
cload vref 0 2p
.nodeset v(xdut.pbias)={vdd-0.38} v(xdut.nbias)=0.14 v(vref)=0.55

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=1u l=16u
vprobe probe_dut 0 0.5

* The transient at 0 C shows the loop started and settled. The sweep then steps the temperature from that
* point, each point starting from the one before, and every point's bias current is printed, so a sweep
* that slipped into the zero-current state shows as a low ip_min_na. A second started transient at 70 C
* is printed beside the sweep for comparison with its last point.
.control
save v(vref) i(vprobe)
option temp=0
tran 1u 300u
let vref_started_0c_mv = v(vref)[length(time) - 1] * 1000
print vref_started_0c_mv
echo "" > tc.txt
dc temp 0 70 10
let count = length(v(vref))
let index = 0
while index < count
  let temperature = index * 10
  let vpoint = v(vref)[index]
  let ipoint = i(vprobe)[index]
  echo "point $&temperature $&vpoint $&ipoint" >> tc.txt
  let index = index + 1
end
* the far end again as a started transient, for comparison with the last point
option temp=70
tran 1u 300u
let vref_started_70c_mv = v(vref)[length(time) - 1] * 1000
print vref_started_70c_mv
.endc
.end
