* NITRO supply rejection at 100 Hz, from the operating point of a started loop
.include spice/nitro_ref.spice

vdda vdda 0 dc {vdd} ac 1
xdut vdda 0 vdda 0 vref nitro_ref
cload vref 0 2p
.nodeset v(xdut.pbias)={vdd-0.38} v(xdut.nbias)=0.14 v(vref)=0.55

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5

.control
op
let ip_na = abs(i(vprobe)) * 1e9
print ip_na
ac dec 20 10 10k
let gain_db = vdb(vref)
meas ac vref_gain_db find gain_db at=100
let psrr_db = -vref_gain_db
print psrr_db
.endc
.end
