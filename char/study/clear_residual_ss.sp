* Clear residual at ss, 3.0 V, 125 C

.lib cornerMOShv.lib mos_ss
.param vpeak=3.0
.temp 125
.include clear_residual.inc

.end
