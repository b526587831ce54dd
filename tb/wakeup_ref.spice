* NITRO wake-up of nitro_ref alone, 2 pF on vref, from the operating point and from either rail
.include spice/nitro_ref.spice

* settled reference with its small step, then the wake-ups
.param t_ref=1u t_step=250u t_settled_end=330u
.param t_op=5u t_rail=20u t_boost=7u t_window=75u
.param t_op_end={t_op+t_window} t_rail_end={t_rail+t_window}
.csparam t_step={t_step}
.csparam t_settled_end={t_settled_end}
.csparam t_op={t_op}
.csparam t_op_edge={t_op+1n}
.csparam t_op_release={t_op+t_boost}
.csparam t_op_release_edge={t_op+t_boost+1n}
.csparam t_op_end={t_op_end}
.csparam t_rail={t_rail}
.csparam t_rail_edge={t_rail+1n}
.csparam t_rail_release={t_rail+t_boost}
.csparam t_rail_release_edge={t_rail+t_boost+1n}
.csparam t_rail_end={t_rail_end}
.csparam logic_high={vddd}
.csparam rail_shift={-vdd}

* supplies
* The macro's vss sits on vlow and its vdda on vhigh above it. A run with uic starts every node at 0 V,
* so moving vlow from 0 to -vdd turns that start from vss into vdda. uic also starts the nodes of the
* sources at 0 V unless they have an initial condition. Without one the supply steps up across every
* device capacitance and leaves both runs in the same state, and en steps down from vdda, which stopped a
* mismatch sample at its first time point.
.param rail_low=0
vlow vlow 0 {rail_low}
vhigh vhigh vlow {vdd}
.ic v(vlow)={rail_low} v(vhigh)={rail_low+vdd}
.ic v(en_drive)={rail_low} v(en)={rail_low} v(boost_drive)={rail_low} v(boost)={rail_low}
.ic v(probe_p)={rail_low+0.5} v(probe_n)={rail_low+0.5} v(probe_feed)={rail_low+0.5}

* en and boost as the sequencer drives them at its earliest phase, from the logic supply, 1 ns edges
* through 1 kohm
ven en_drive vlow pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd})
ren en_drive en 1k
vboost boost_drive vlow pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd} {t_ref+t_boost} {vddd} {t_ref+t_boost+1n} 0)
rboost boost_drive boost 1k
xdut vhigh vlow en boost vref nitro_ref
cload vref vlow 2p

* 1 nA into the settled output
istep vlow vref pwl(0 0 {t_step} 0 {t_step+10n} 1n)

* bias line probes, a mirror unit on pbias and an M1 unit on nbias
xprobe_p probe_p xdut.pbias vhigh vhigh sg13_lv_pmos w=0.5u l=8u
vprobe_p probe_p vlow 0.5
xprobe_n probe_n xdut.nbias vlow vlow sg13_lv_nmos w=2u l=8u
vprobe_n probe_n vlow 0.5

* feed unit probe
xprobe_feed probe_feed xdut.feed_gate vhigh vhigh sg13_lv_pmos w=1u l=2.5u
vprobe_feed probe_feed vlow 0.5

.control
set wr_singlescale
set wr_vecnames
save v(en) v(boost) v(vref) v(vlow) i(vprobe_p) i(vprobe_n) i(vprobe_feed)
echo "t_step $&t_step" > wakeup_ref.par
echo "t_settled_end $&t_settled_end" >> wakeup_ref.par
echo "t_op_end $&t_op_end" >> wakeup_ref.par
echo "t_rail_end $&t_rail_end" >> wakeup_ref.par

* settled reference
tran 0.1u $&t_settled_end
let en = v(en) - v(vlow)
let boost = v(boost) - v(vlow)
let vref = v(vref) - v(vlow)
let pbias_current = i(vprobe_p)
let nbias_current = i(vprobe_n)
let feed_current = i(vprobe_feed)
wrdata wakeup_ref_settled.dat en boost vref pbias_current nbias_current feed_current
destroy all

* wake-up from the operating point
alter @istep[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 $&t_op 0 $&t_op_edge $&logic_high ]
alter @vboost[pwl] = [ 0 0 $&t_op 0 $&t_op_edge $&logic_high $&t_op_release $&logic_high $&t_op_release_edge 0 ]
tran 0.1u $&t_op_end
let en = v(en) - v(vlow)
let boost = v(boost) - v(vlow)
let vref = v(vref) - v(vlow)
let pbias_current = i(vprobe_p)
let nbias_current = i(vprobe_n)
let feed_current = i(vprobe_feed)
wrdata wakeup_ref_op.dat en boost vref pbias_current nbias_current feed_current
destroy all

* wake-ups with every node started at vss, then at vdda
* The first step is cut to 1 ns, because with the default of a tenth of the 0.1 us step a mismatch sample
* at ss_hot_low found no solution at the first time point from vdda.
alter @ven[pwl] = [ 0 0 $&t_rail 0 $&t_rail_edge $&logic_high ]
alter @vboost[pwl] = [ 0 0 $&t_rail 0 $&t_rail_edge $&logic_high $&t_rail_release $&logic_high $&t_rail_release_edge 0 ]
tran 1n $&t_rail_end 0 0.1u uic
let en = v(en) - v(vlow)
let boost = v(boost) - v(vlow)
let vref = v(vref) - v(vlow)
let pbias_current = i(vprobe_p)
let nbias_current = i(vprobe_n)
let feed_current = i(vprobe_feed)
wrdata wakeup_ref_low.dat en boost vref pbias_current nbias_current feed_current
destroy all

alterparam rail_low = $&rail_shift
reset
alter @istep[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 $&t_rail 0 $&t_rail_edge $&logic_high ]
alter @vboost[pwl] = [ 0 0 $&t_rail 0 $&t_rail_edge $&logic_high $&t_rail_release $&logic_high $&t_rail_release_edge 0 ]
tran 1n $&t_rail_end 0 0.1u uic
let en = v(en) - v(vlow)
let boost = v(boost) - v(vlow)
let vref = v(vref) - v(vlow)
let pbias_current = i(vprobe_p)
let nbias_current = i(vprobe_n)
let feed_current = i(vprobe_feed)
wrdata wakeup_ref_high.dat en boost vref pbias_current nbias_current feed_current
.endc
.end
