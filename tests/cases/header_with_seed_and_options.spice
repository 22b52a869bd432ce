* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 rshunt=1e12 itl2=1000
.temp 27
