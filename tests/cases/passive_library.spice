* two sections in the layout of the kit's combined library, with the passives
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/ss.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss

.lib ss_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include corners/ss.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss_mm

.lib ff
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ff.spice
.include corners/ff.spice
.include rescap/res_typical__cap_typical.spice
.endl ff
