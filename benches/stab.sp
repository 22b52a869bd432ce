smidgenull stability after a kick into each op-amp's first-stage output, 2 ns steps
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.param rload=1e9 cload=0 iload=0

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

* CHANNEL AND COMMON OUTPUT, INPUT MUTED TO COM
rsource com inp 100
xchannel vdd vss vddo vsso inp out com ibias_ch trima trimb lpf3
xcommon vdd vss vddo vsso vcm com ibias_com common_out
cwire_out out vss 200f
cwire_com com vss 200f

* HEADPHONE, OPEN BY DEFAULT
rload out com {rload}
cload out com {cload+1f}

* DC LOAD CURRENT
* Drawn from out into com, so the channel sources iload and the common output sinks it.
iload out com dc {iload}

* DC PATH FOR THE OPERATING POINT
* Like the pm bench, 32 ohm through 1 kH holds out and com together at DC with the jack
* open, so that ngspice finds the operating point at ss_cold, and carries a constant current
* over the window. With a resistive load the path is cut, as in the pm bench.
rdc out ndc {rload > 1k ? 32 : 1e12}
ldc ndc com 1000

* KICKS
* 40 fC into each o1, about 15 mV there, at 3 us for the channel and 5 us for the common output.
ikick_channel 0 xchannel.xamp.xstage1.o1 pulse(0 2u 3u 2n 2n 18n 1)
ikick_common 0 xcommon.xbuf.xstage1.o1 pulse(0 2u 5u 2n 2n 18n 1)

.control
save out com
tran 2n 8u 0 2n
let vdiff = v(out) - v(com)
meas tran before_mv pp vdiff from=1u to=3u
meas tran after_channel pp vdiff from=4u to=5u
meas tran after_common pp v(com) from=7u to=8u
meas tran after_diff pp vdiff from=7u to=8u
meas tran settled_channel pp vdiff from=4.5u to=5u
meas tran settled_common pp vdiff from=6.5u to=8u
let ring_before_mv = before_mv * 1e3
let ring_channel_mv = after_channel * 1e3
let ring_common_mv = after_common * 1e3
let ring_diff_mv = after_diff * 1e3
let ring_settled_mv = max(settled_channel, settled_common) * 1e3
echo "ring_before_mv = $&ring_before_mv"
echo "ring_channel_mv = $&ring_channel_mv"
echo "ring_common_mv = $&ring_common_mv"
echo "ring_diff_mv = $&ring_diff_mv"
echo "ring_settled_mv = $&ring_settled_mv"
.endc
.end
