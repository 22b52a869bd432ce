cmp_sa input-referred noise at the start of evaluation

* SUPPLIES
vvdd vdd 0 {vdd}
vvdl vdl 0 {vlogic}

* CONTROLS HELD AT DC
* clk high turns the tail on and holds the resets off and the enable switches open, as at
* the start of a decision. These are the vdd-level controls after the level shifters.
vclk clk 0 {vdd}
ven en 0 {vdd}
vswap swap 0 0

* INPUTS
* The open switches leave the pair's gates on what they sampled, so sources at vdd/2 hold
* them there directly. Driven gates also keep the switches' noise away from the pair.
vmid mid 0 {vdd/2}
vin xdut.inp mid dc 0 ac 1
vinn xdut.inn mid dc 0
vout out 0 {vdd/2}
vcom com 0 {vdd/2}

* DRAINS AT THEIR RESET LEVEL
* The pair integrates its differential current onto dp and dn until the latch takes over.
* Zero-volt sources hold both drains at vss and read that current.
vdp xdut.dp 0 0
vdn xdut.dn 0 0
hdp sense middle vdp 1
hdn middle 0 vdn -1

* DEVICE AND LOAD
xdut vdd vdl 0 out com clk swap en q cmp_sa
cq q 0 10f

* INTEGRATION TIME
* A second comparator, released from reset at 100 ns with 1 mV of input, gives the time
* from its tail turning on to the drains' mean reaching 1 V, near where the latch pfets
* begin to conduct and regeneration takes over.
vclk_step clk_step 0 pulse(0 {vdd} 100n 1n 1n 1u 2u)
vout_step out_step 0 {vdd/2 + 0.5m}
vcom_step com_step 0 {vdd/2 - 0.5m}
xstep vdd vdl 0 out_step com_step clk_step swap en q_step cmp_sa
cq_step q_step 0 10f
.ic v(xstep.state)=0 v(xstep.stateb)={vdd}

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
op
let pair_ua = (i(vdp) + i(vdn)) * 1e6
echo "pair_ua = $&pair_ua"
tran 0.1n 300n
meas tran supply_level find v(vdd) at=50n
let clk_level = supply_level / 2
let drains = (v(xstep.dp) + v(xstep.dn)) / 2
meas tran tail_at when v(xstep.tail_gate)=$&clk_level fall=1
meas tran latch_at when drains=1 rise=1
let integration_ns = (latch_at - tail_at) * 1e9
echo "integration_ns = $&integration_ns"

* NOISE OVER THE DECISION
* Integrating for a time T passes white noise in a bandwidth of 1/(2T). Noise below 100 Hz
* barely changes over both searches, so it acts as offset, which the swap cancels.
let band_top = 1 / (2 * (latch_at - tail_at))
noise v(sense) vin dec 50 100 $&band_top
setplot noise2
let cmp_noise_uvrms = inoise_total * 1e6
echo "cmp_noise_uvrms = $&cmp_noise_uvrms"
setplot noise1
let density = inoise_spectrum * 1e9
let points = length(density)
let density_low_nv = density[0]
let density_top_nv = density[points - 1]
echo "density_low_nv = $&density_low_nv"
echo "density_top_nv = $&density_top_nv"
.endc
.end
