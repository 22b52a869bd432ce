smidgenull output noise between out and com, 20 Hz to 20 kHz
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.include circuits/smidgenull.spice

.include benches/idle.inc

* INPUT MUTED TO COM
vtone src com dc 0 ac 1
rsource src inp 100
xdut vdd vss vddo vsso vdl inp out com vcm t0 t1 t2 t3 t4 t5 t6 cmp_clk swap cmp_en cmp_out smidgenull
rload out com 32
cload out com 200p

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
noise v(out, com) vtone dec 20 20 20k
* DENSITY FOR THE DATASHEET
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
