* NITRO enable cycles with off gaps of 0.5 us, 1.5 us and 100 us, sequencer in the loop
.include spice/nitro_top.spice

.param t_end=346u
.csparam t_end={t_end}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* digital drivers, 1 ns edges through 1 kohm
vclk clk_drive 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 2u 0 2.001u {vddd})
rrst rst_drive rst_n 1k

* enable on for 60 us each time, off gaps 0.5 us, 1.5 us, 100 us
ven en_drive 0 pwl(0 0 5u 0 5.001u {vddd} 65u {vddd} 65.001u 0
+ 65.5u 0 65.501u {vddd} 125.5u {vddd} 125.501u 0
+ 127u 0 127.001u {vddd} 187u {vddd} 187.001u 0
+ 287u 0 287.001u {vddd})
ren en_drive en 1k

xdut vdda vddd 0 en clk rst_n vref ready nitro_top
cload vref 0 2p

* independent settled run, started from its operating point
xsettled vdda 0 vdda 0 vref_settled nitro_ref
csettled vref_settled 0 2p
.nodeset v(xsettled.pbias)={vdd-0.38} v(xsettled.nbias)=0.14 v(vref_settled)=0.55

* bias current probe, a copy of one mirror unit
xprobe probe_dut xdut.xref.pbias vdda vdda sg13_lv_pmos w=1u l=16u
vprobe probe_dut 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(vref) v(vref_settled) i(vprobe)
tran 0.1u $&t_end
let en = v(en)
let ready = v(ready)
let vref = v(vref)
let vref_settled = v(vref_settled)
let ip = i(vprobe)
wrdata cycle.dat en ready vref vref_settled ip
echo "cycles 4" > cycle.par
echo "t_end $&t_end" >> cycle.par
.endc
.end
