smidgenull output stage transconductance, output current against drv with out held at vdd/2

* SUPPLIES
vsupply vsup 0 {vdd}
rvdd vsup vdd 0.1
rvddo vsup vddo 0.1
rvss vss 0 0.1
rvsso vsso 0 0.1

* BIAS
* The channel's 10 uA from the bias block into a copy of ota_rr's diode xbd, which sets
* ibias for ab_core as the driver does in the op-amp.
xbias vdd vss ibias_ch ibias_com ibias_dac bias_gm
xbd ibias_ch ibias_ch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbias_com vdd ibias_com 50k
rbias_dac vdd ibias_dac 50k

* OUTPUT STAGE
* drv from a source in place of the driver; out held at vdd/2, where the loop holds it at
* com. i(vhold) is the current that the stage delivers into out.
vdrv drv 0 dc 1
xstage vdd vss vddo vsso drv out ibias_ch ab_core
vhold out 0 dc {vdd/2}

* SWEEP
* A coarse sweep finds drv at -45 and +45 mA, then 0.1 mV steps between them; the
* post-processing keeps |i| <= 40 mA. Every point needs gmin stepping, so the fine sweep
* spans that stretch alone.
.control
save drv i(vhold)
dc vdrv 0.5 1.6 5m
let iout = i(vhold)
meas dc drv_lo find v(drv) when iout=-45m
meas dc drv_hi find v(drv) when iout=45m
echo "drv_lo_v = $&drv_lo"
echo "drv_hi_v = $&drv_hi"
dc vdrv $&drv_lo $&drv_hi 0.1m
let iout = i(vhold)
wrdata gm_sweep.txt iout
meas dc drv_q find v(drv) when iout=0
echo "drv_q_v = $&drv_q"
.endc
.end
