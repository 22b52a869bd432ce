smidgenull thd at 10 kHz into 32 ohm and 200 pF
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.include circuits/smidgenull.spice
* LEAF BLOCKS: signoff supplies every cell that a configuration lists and drops
* these copies; the output core's configuration lists ab_core alone, so there the
* other blocks come from these schematics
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

.options reltol=1e-5 vntol=1e-7 abstol=1e-12 method=gear
.control
save out com vss
tran 0.1u 600u 0 0.1u
let vdiff = v(out) - v(com)
wrdata thd_wave.txt vdiff

* PEAK CURRENT FROM VSS, THROUGH ITS 0.1 OHM
meas tran vss_peak max v(vss) from=100u to=600u
let ivss_peak_ma = vss_peak / 0.1 * 1e3
echo "ivss_peak_ma = $&ivss_peak_ma"
.endc
.end
