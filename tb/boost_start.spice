* nitro_boost alone on the schematic (block bench): cell start-up on a supply ramp, pre toggled, nodes from either rail
.include spice/nitro_boost.spice

.param t_ramp=10u t_end=70u
.csparam t_end={t_end}
.csparam supply={vdd}
.csparam rail_shift={-vdd}

* supplies
* The block's vss sits on vlow and its vdda on vhigh above it. The run from the operating point starts
* with supply_start at 0, so vhigh ramps up from vlow over t_ramp. The runs from the rails hold the supply
* from t = 0 and start with uic, which starts every node at 0 V. With vlow at rail_low = -vdd that start
* is at vdda instead of vss. The rails and the drive nodes need their .ic, because uic starts them at 0 V
* too, and a supply stepping up across every device capacitance leaves both runs in the same state.
.param rail_low=0 supply_start=0
vlow vlow 0 {rail_low}
vhigh vhigh vlow pwl(0 {supply_start} {t_ramp} {vdd})
.ic v(vlow)={rail_low} v(vhigh)={rail_low+supply_start}
.ic v(pre_drive)={rail_low} v(pre)={rail_low} v(on_n)={rail_low}
.ic v(pre_n_drive)={rail_low+supply_start} v(pre_n)={rail_low+supply_start} v(on)={rail_low+supply_start}
.ic v(probe_drain)={rail_low+0.5}

* pre pulses of 7 us after short and long gaps, pre_n from vdda, 1 ns edges through 1 kohm
vpre pre_drive vlow pwl(0 0 15u 0 15.001u {vdd} 22u {vdd} 22.001u 0 24u 0 24.001u {vdd}
+ 31u {vdd} 31.001u 0 60u 0 60.001u {vdd} 67u {vdd} 67.001u 0)
rpre pre_drive pre 1k
vpre_n pre_n_drive vlow pwl(0 {supply_start} {t_ramp} {vdd} 15u {vdd} 15.001u 0 22u 0 22.001u {vdd} 24u {vdd}
+ 24.001u 0 31u 0 31.001u {vdd} 60u {vdd} 60.001u 0 67u 0 67.001u {vdd})
rpre_n pre_n_drive pre_n 1k

* en held high, so on follows the supply and on_n stays at the block's vss
ron vhigh on 1k
ron_n vlow on_n 1k

xdut vhigh vlow on on_n pre pre_n feed_gate replica nrep prep nitro_boost

* loads of nbias and pbias
cnrep nrep vlow 1p
cprep prep vlow 1.5p

* cell current probe, a copy of one mirror unit
xprobe probe_drain feed_gate vhigh vhigh sg13_lv_pmos w=1u l=2.5u
vprobe probe_drain vlow 0.5

.control
set wr_singlescale
set wr_vecnames
save v(pre) v(vlow) i(vprobe)

* The step is held to 5 ns, because at 20 ns the start time read 4 ns short at ff_cold_high against
* 2 ns steps, and at 5 ns it reads within 0.3 ns of them.

* from the operating point
tran 1n $&t_end 0 5n
let pre = v(pre) - v(vlow)
let probe = i(vprobe)
wrdata boost_start_op.dat pre probe
destroy all

* every node from vss, supply held from t = 0
alterparam supply_start = $&supply
reset
tran 1n $&t_end 0 5n uic
let pre = v(pre) - v(vlow)
let probe = i(vprobe)
wrdata boost_start_vss.dat pre probe
destroy all

* every node from vdda
alterparam rail_low = $&rail_shift
reset
tran 1n $&t_end 0 5n uic
let pre = v(pre) - v(vlow)
let probe = i(vprobe)
wrdata boost_start_vdda.dat pre probe

echo "t_end $&t_end" > boost_start.par
echo "pulses 3" >> boost_start.par
.endc
.end
