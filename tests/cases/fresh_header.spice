* tt_27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 27
.option seed=7
.param vdd=1.2
