* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.param vdd=1.8
