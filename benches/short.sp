smidgenull output current limit: out shorted to com during a 0.7 Vrms tone
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.include circuits/smidgenull.spice
* LEAF BLOCKS: signoff supplies every cell that a configuration lists and drops
* these copies
.include circuits/bias_gm.spice
.include circuits/ota_rr.spice
.include circuits/zobel.spice
.include circuits/lpf_rc.spice
.include circuits/vmid.spice
.include circuits/trim_dac.spice
.include circuits/ls_up.spice
.include circuits/cmp_sa.spice
.param arms=0.7

.include benches/idle.inc

* TONE RELATIVE TO COM
vtone src com dc 0 sin(0 {arms*sqrt(2)} 10k)
rsource src inp 100

xdut vdd vss vddo vsso vdl inp out com vcm t0 t1 t2 t3 t4 t5 t6 cmp_clk swap cmp_en cmp_out smidgenull
rload out com 32
cload out com 200p

* SHORT
* 0.1 ohm from out to com for 50 us, from the tone's peak at 25 us through its zero at 50 us
* to its opposite peak, so both output devices of each stage are tried.
vshort ctl 0 pwl(0 0 25u 0 25.01u 1 75u 1 75.01u 0)
sshort out com ctl 0 swshort
.model swshort sw(vt=0.5 vh=0 ron=0.1 roff=1e9)

.options reltol=1e-4 method=gear
.control
save vsup vddo vsso out com
tran 0.5u 80u
let vdrop = v(vsup) - v(vddo)

* PEAK CURRENT FROM VDDO AND INTO VSSO, EACH THROUGH ITS 0.1 OHM
meas tran vddo_drop max vdrop from=24u to=76u
meas tran vsso_rise max v(vsso) from=24u to=76u
meas tran vddo_before max vdrop from=10u to=24u
* CURRENT HELD BY THE LIMIT, EACH HALF OF THE SHORT, AWAY FROM ITS EDGES
meas tran vddo_first avg vdrop from=35u to=45u
meas tran vddo_second avg vdrop from=60u to=70u
let iddo_peak_ma = vddo_drop / 0.1 * 1e3
let isso_peak_ma = vsso_rise / 0.1 * 1e3
let short_peak_ma = max(iddo_peak_ma, isso_peak_ma)
let tone_peak_ma = vddo_before / 0.1 * 1e3
let hold_first_ma = vddo_first / 0.1 * 1e3
let hold_second_ma = vddo_second / 0.1 * 1e3
let short_hold_ma = min(hold_first_ma, hold_second_ma)
echo "hold_first_ma = $&hold_first_ma"
echo "hold_second_ma = $&hold_second_ma"
echo "short_hold_ma = $&short_hold_ma"
echo "iddo_peak_ma = $&iddo_peak_ma"
echo "isso_peak_ma = $&isso_peak_ma"
echo "tone_peak_ma = $&tone_peak_ma"
echo "short_peak_ma = $&short_peak_ma"
.endc
.end
