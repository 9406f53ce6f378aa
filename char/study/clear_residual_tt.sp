* Clear residual at tt, 3.3 V, 25 C

.lib cornerMOShv.lib mos_tt
.param vpeak=3.3
.temp 25
.include clear_residual.inc

.end
