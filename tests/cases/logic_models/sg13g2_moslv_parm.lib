.model sg13g2_lv_nmos_psp psp103va type = +1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
.model sg13g2_lv_pmos_psp psp103va type = -1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
