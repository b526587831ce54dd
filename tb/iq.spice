* NITRO analog supply current, settled on and then off
.include spice/nitro_top.spice

.param t_off=125u t_end=165u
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
ven en_drive 0 pwl(0 0 5u 0 5.001u {vddd} {t_off} {vddd} {t_off+1n} 0)
ren en_drive en 1k

xdut vdda vddd 0 en clk rst_n vref ready nitro_top
cload vref 0 2p

* bias current probe on its own supply, so it stays out of the analog current
vprobe_supply probe_supply 0 {vdd}
xprobe probe_dut xdut.xref.pbias probe_supply probe_supply sg13_lv_pmos w=1u l=16u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vprobe)
tran 0.1u $&t_end
let idda = i(vdda)
let ip = i(vprobe)
wrdata iq.dat idda ip
echo "on_from 105e-6" > iq.par
echo "on_to 125e-6" >> iq.par
echo "off_from 145e-6" >> iq.par
echo "off_to 165e-6" >> iq.par
.endc
.end
