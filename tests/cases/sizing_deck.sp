corner test deck
.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3
.option seed=1
.end
