* NITRO enable cycles with off gaps of 0.5 us, 1.5 us and a long gap, sequencer in the loop
.include spice/nitro_top.spice

.param t_ref=1u t_boost=7u
.param t_first=5.48u t_on=44.5u t_long=5.5u
.param t_end={t_first+4*t_on+2u+t_long}
.csparam t_end={t_end}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* digital drivers, 1 ns edges through 1 kohm
* The clock lists every corner, because a PULSE source can lose the breakpoint at the end of a rising edge
* and then step across the whole edge (tb/bench_clock.spice).
.include tb/bench_clock.spice
xclock clk_drive 0 bench_clock
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 2u 0 2.001u {vddd})
rrst rst_drive rst_n 1k

* enable cycles
* Every enable comes 20 ns before a rising clock edge, so boost and ready take their earliest phase (ready
* 41.0 us after en), and each gap is a whole number of periods and a half to keep that phase. Each on-time
* ends 3.5 us after ready. The long gap only has to let the clamps take vref, pbias and nbias to their
* power-down levels, which the measurement prints at the re-enable.
.param t_on1={t_first+t_on} t_en2={t_on1+0.5u} t_on2={t_en2+t_on} t_en3={t_on2+1.5u} t_on3={t_en3+t_on}
.param t_en4={t_on3+t_long}
ven en_drive 0 pwl(0 0 {t_first} 0 {t_first+1n} {vddd} {t_on1} {vddd} {t_on1+1n} 0
+ {t_en2} 0 {t_en2+1n} {vddd} {t_on2} {vddd} {t_on2+1n} 0
+ {t_en3} 0 {t_en3+1n} {vddd} {t_on3} {vddd} {t_on3+1n} 0
+ {t_en4} 0 {t_en4+1n} {vddd})
ren en_drive en 1k

xdut vdda vddd 0 en clk rst_n vref ready nitro_top
cload vref 0 2p

* independent settled run
* It wakes from power-down on its own en and boost (boost as long as the sequencer's), because the operating
* point of the whole deck can leave a self-biased instance near zero current.
ven_settled en_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd})
ren_settled en_settled_drive en_settled 1k
vboost_settled boost_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd} {t_ref+t_boost} {vddd} {t_ref+t_boost+1n} 0)
rboost_settled boost_settled_drive boost_settled 1k
xsettled vdda 0 en_settled boost_settled vref_settled nitro_ref
csettled vref_settled 0 2p

* bias current probes, a copy of one mirror unit on each pbias
xprobe probe_dut xdut.xref.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5
xprobe_settled probe_settled xsettled.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe_settled probe_settled 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(vref) v(vref_settled) i(vprobe) i(vprobe_settled) v(vdda) v(xdut.xref.pbias) v(xdut.xref.nbias)
tran 0.1u $&t_end
let en = v(en)
let ready = v(ready)
let vref = v(vref)
let vref_settled = v(vref_settled)
let ip = i(vprobe)
let ip_settled = i(vprobe_settled)
let vdda = v(vdda)
let pbias = v(xdut.xref.pbias)
let nbias = v(xdut.xref.nbias)
wrdata cycle.dat en ready vref vref_settled ip ip_settled vdda pbias nbias
echo "cycles 4" > cycle.par
echo "t_end $&t_end" >> cycle.par
.endc
.end
