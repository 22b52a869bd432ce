smidgenull inner Miller loop of the op-amp, broken at the far end of Rz, with a DC current in the load
.param vinject=1 iinject=0 iload=0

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

* OP-AMP
* ota_rr's out port reaches only Rz, so the probe between it and out opens the Miller loop
* alone; the output devices, the Zobel and the load stay on out.
xstage1 vdd vss mid inn drv rz_far ibias_ch trima trimb ota_rr
xstage2 vdd vss vddo vsso drv out ibias_ch ab_core
xzobel out vsso zobel
cwire out vss 200f

* HEADPHONE AND DC LOAD CURRENT
* mid stands for com. The current is drawn from out into mid, so the op-amp sources iload.
vmid mid 0 {vdd/2}
rload out mid 32
cload out mid 200p
iload out mid dc {iload}

* OUTER LOOP, CLOSED AT DC ONLY
* The follower's feedback passes 1 kH with 1 F to mid, so it sets the operating point and
* is open above a few hertz.
lfeedback out inn 1000
cfeedback inn mid 1

* Middlebrook double injection: voltage run, then current run.
vprobe rz_far out dc 0 ac {vinject}
iprobe 0 rz_far dc 0 ac {iinject}

.control
save out rz_far i(vprobe)
ac dec 40 100 1g
let tv = -v(out) / v(rz_far)
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 100 1g
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop.txt loop_db loop_deg
.endc
.end
