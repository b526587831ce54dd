* nitro_ref: NITRO analog macro
.include nitro_power.spice
.include nitro_boost.spice
.include nitro_bias.spice
.include nitro_core.spice
.include nitro_startup.spice

.subckt nitro_ref vdda vss en boost vref
xpower vdda vss en boost on on_n pre pre_n pbias nbias vref replica nrep prep nitro_power
xboost vdda vss on on_n pre pre_n feed_gate replica nrep prep nitro_boost
xbias vdda vss on on_n pbias nbias vref nitro_bias
xcore vdda vss on on_n pbias nbias vref nitro_core
xstartup vdda vss on on_n pre pbias nbias nitro_startup
.ends nitro_ref
