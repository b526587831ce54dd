* nitro_ref: NITRO analog macro
.include nitro_power.spice
.include nitro_bias.spice
.include nitro_core.spice
.include nitro_startup.spice

.subckt nitro_ref vdda vss en boost vref
xpower vdda vss en boost on on_n pbias nbias vref nitro_power
xbias vdda vss on on_n pbias nbias vref nitro_bias
xcore vdda vss on on_n pbias nbias vref nitro_core
xstartup vdda vss on on_n pbias nbias nitro_startup

* estimated wire loads, dropped once the layout is extracted
* vref and the two bias lines run across the whole macro (about 150 um of Metal2 each)
xwire_vref vref vss cparasitic c=20f
xwire_pbias pbias vss cparasitic c=15f
xwire_nbias nbias vss cparasitic c=15f
xwire_on on vss cparasitic c=10f
xwire_on_n on_n vss cparasitic c=10f
.ends nitro_ref
