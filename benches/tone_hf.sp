smidgenull content of out - com above 2 MHz during a 10 kHz tone into 32 ohm and 200 pF
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.param arms=0.5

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

* TONE RELATIVE TO COM
vtone src com dc 0 sin(0 {arms*sqrt(2)} 10k)
rsource src inp 100

* CHANNEL, COMMON OUTPUT AND HEADPHONE
xchannel vdd vss vddo vsso inp out com ibias_ch trima trimb lpf3
xcommon vdd vss vddo vsso vcm com ibias_com common_out
cwire_out out vss 200f
cwire_com com vss 200f
rload out com 32
cload out com 200p

* PROBE, OUTSIDE THE IP
* Three buffered first-order high-pass sections at 2 MHz on out - com: the 10 kHz tone is
* 138 dB down and a ring from 10 MHz up passes at full height.
ediff hp0 0 out com 1
chp1 hp0 hp1 1n
rhp1 hp1 0 79.58
ebuf1 hb1 0 hp1 0 1
chp2 hb1 hp2 1n
rhp2 hp2 0 79.58
ebuf2 hb2 0 hp2 0 1
chp3 hb2 hp3 1n
rhp3 hp3 0 79.58

.options method=trap
.control
save hp3 out com
tran 2n 120u 0 2n
meas tran hf_pp pp v(hp3) from=20u to=120u
let tone_hf_mv = hf_pp * 1e3
echo "tone_hf_mv = $&tone_hf_mv"

* AWAY FROM THE HANDOVER
* The same probe outside 5 us either side of each zero crossing of out - com, where the
* output current passes from one device to the other.
let vdiff = v(out) - v(com)
meas tran first_zero when vdiff=0 cross=1 from=20u
meas tran second_zero when vdiff=0 cross=2 from=20u
let edge1 = first_zero - 5u
let edge2 = first_zero + 5u
let edge3 = second_zero - 5u
let edge4 = second_zero + 5u
meas tran away1 pp v(hp3) from=20u to=$&edge1
meas tran away2 pp v(hp3) from=$&edge2 to=$&edge3
meas tran away3 pp v(hp3) from=$&edge4 to=120u
let tone_hf_away_mv = max(max(away1, away2), away3) * 1e3
echo "tone_hf_away_mv = $&tone_hf_away_mv"
.endc
.end
