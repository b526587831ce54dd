* NITRO wake-up, sequencer in the loop, 2 pF on vref
.include spice/nitro_top.spice

.param t_en=5.48u t_step=150u t_end=200u
.param t_ref=1u t_boost=7u
.csparam t_step={t_step}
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

* en 20 ns before the clock rises at 5.5 us, so the synchroniser takes it at that edge and boost and ready
* come at their earliest phase (7.0 us and 41.0 us after en)
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd})
ren en_drive en 1k

xdut vdda vddd 0 en clk rst_n vref ready nitro_top
cload vref 0 2p

* independent settled run
* It wakes from power-down on its own en and boost (boost as long as the sequencer's), because the operating
* point of the whole deck can leave a self-biased instance near zero current. Its value is taken at
* t_step = 150 us, after the measurement has checked its drift over the 50 us before, because at ss_hot_low
* the bias loop's slow mode still moved it 0.15% over 75 to 125 us.
ven_settled en_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd})
ren_settled en_settled_drive en_settled 1k
vboost_settled boost_settled_drive 0 pwl(0 0 {t_ref} 0 {t_ref+1n} {vddd} {t_ref+t_boost} {vddd} {t_ref+t_boost+1n} 0)
rboost_settled boost_settled_drive boost_settled 1k
xsettled vdda 0 en_settled boost_settled vref_settled nitro_ref
csettled vref_settled 0 2p

* small-step time constant: 1 nA into the settled output
istep 0 vref_settled pwl(0 0 {t_step} 0 {t_step+10n} 1n)

* bias current probes, a copy of one mirror unit on each pbias
xprobe probe_dut xdut.xref.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe probe_dut 0 0.5
xprobe_settled probe_settled xsettled.pbias vdda vdda sg13_lv_pmos w=0.5u l=8u
vprobe_settled probe_settled 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.boost) v(ready) v(vref) v(vref_settled) i(vprobe) i(vprobe_settled)
* The run pauses every 10 us of simulated time to write how far it got, which make wakeup prints.
let next = 10u
stop when time > $&next
tran 0.1u $&t_end
let end_us = t_end * 1e6
while next < t_end
  let next_us = next * 1e6
  echo "wakeup: $&next_us us simulated of $&end_us us" > progress.txt
  delete all
  let next = next + 10u
  stop when time > $&next
  resume
end
let en = v(en)
let boost = v(xdut.boost)
let ready = v(ready)
let vref = v(vref)
let vref_settled = v(vref_settled)
let ip = i(vprobe)
let ip_settled = i(vprobe_settled)
wrdata wakeup.dat en boost ready vref vref_settled ip ip_settled
echo "t_step $&t_step" > wakeup.par
echo "t_end $&t_end" >> wakeup.par
.endc
.end
