smidgenull loop gain of the channel and the common output, double injection, 32 ohm and 200 pF between them
.include circuits/opamp_ab.spice
.param vchannel=1 ichannel=0 vcommon=0 icommon=0 rload=32 cload=200p iload=0

* SUPPLIES
vsupply vsup 0 {vdd}
rvdd vsup vdd 0.1
rvddo vsup vddo 0.1
rvss vss 0 0.1
rvsso vsso 0 0.1

* BIAS AND TRIM AT MID-CODE
xbias vdd vss ibias_ch ibias_com ibias_dac bias_gm
rt0 vss t0 1k
rt1 vss t1 1k
rt2 vss t2 1k
rt3 vss t3 1k
rt4 vss t4 1k
rt5 vss t5 1k
rt6 vdd t6 1k
xdac vdd vss t0 t1 t2 t3 t4 t5 t6 ibias_dac trima trimb trim_dac

* COMMON OUTPUT LOOP, BROKEN AT THE BUFFER OUTPUT
xmid vdd vss vcm vmid
xbuf vdd vss vddo vsso vcm com com_drive ibias_com trima_com trimb_com opamp_ab
vprobe_com com com_drive dc 0 ac {vcommon}
iprobe_com 0 com dc 0 ac {icommon}

* CHANNEL LOOP, BROKEN AT THE OP-AMP OUTPUT
* The headphone between out and com loads both loops, as in use.
rsource com inp 100
xfilter inp vg out com lpf_rc
xamp vdd vss vddo vsso com vg out_drive ibias_ch trima trimb opamp_ab
vprobe out out_drive dc 0 ac {vchannel}
iprobe 0 out dc 0 ac {ichannel}
rload out com {rload}
cload out com {cload}

* DC LOAD CURRENT
* Drawn from out into com, so the channel sources iload and the common output sinks it.
iload out com dc {iload}

* DC PATH FOR THE OPERATING POINT
* With the jack open ngspice finds no operating point at ss_cold, so 50 ohm through 1 kH
* holds out and com together at DC and is open from 100 Hz up. Where the operating point
* falls back to ngspice's transient, the inductor keeps whatever current gmin stepping left
* in it (5 mA at ss_cold with 45 mA), so with a resistive load the path is cut.
rdc out ndc {rload > 1k ? 50 : 1e12}
ldc ndc com 1000

* OPERATING POINT
* Each ac analysis finds the operating point again. With the configuration's itl2 of 1000
* true gmin stepping takes about 30000 iterations a time; with 100 a tenth of that, to the
* same figures at ss_cold and ff_hot for every load and current tried.
.options itl2=100

* Middlebrook double injection, one loop at a time: voltage run, then current run.
.control
save out out_drive com com_drive i(vprobe) i(vprobe_com)
ac dec 40 100 1g
let tv = -v(out_drive) / v(out)
alterparam vchannel=0
alterparam ichannel=1
reset
ac dec 40 100 1g
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alterparam ichannel=0
alterparam vcommon=1
reset
ac dec 40 100 1g
let tv_com = -v(com_drive) / v(com)
alterparam vcommon=0
alterparam icommon=1
reset
ac dec 40 100 1g
let ti_com = i(vprobe_com) / (1 - i(vprobe_com))
let loop_com = (ac3.tv_com * ti_com - 1) / (ac3.tv_com + ti_com + 2)
let loop = ac2.loop
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_com_db = db(loop_com)
let loop_com_deg = 180 / pi * cph(loop_com)
meas ac ugf_channel when loop_db=0 fall=1
meas ac phase_channel find loop_deg when loop_db=0 fall=1
meas ac gain30k_channel find loop_db at=30e3
meas ac ugf_common when loop_com_db=0 fall=1
meas ac phase_common find loop_com_deg when loop_com_db=0 fall=1
meas ac gain30k_common find loop_com_db at=30e3
let pm_channel_deg = 180 + phase_channel
let pm_common_deg = 180 + phase_common
let ugf_channel_mhz = ugf_channel / 1e6
let ugf_common_mhz = ugf_common / 1e6
echo "pm_channel_deg = $&pm_channel_deg"
echo "pm_common_deg = $&pm_common_deg"
echo "ugf_channel_mhz = $&ugf_channel_mhz"
echo "ugf_common_mhz = $&ugf_common_mhz"
echo "loop30k_channel_db = $&gain30k_channel"
echo "loop30k_common_db = $&gain30k_common"
wrdata loop.txt loop_db loop_deg loop_com_db loop_com_deg
.endc
.end
