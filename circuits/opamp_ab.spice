.subckt opamp_ab vdd vss vddo vsso inp inn out ibias trima trimb
xstage1 vdd vss inp inn drv out ibias trima trimb ota_rr
xstage2 vdd vss vddo vsso drv out ibias ab_core
xzobel out vsso zobel
.ends opamp_ab
