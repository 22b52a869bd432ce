smidgenull small-signal response from inp to out - com
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.include circuits/smidgenull.spice

.include benches/idle.inc

vtone src com dc 0 ac 1
rsource src inp 100
xdut vdd vss vddo vsso vdl inp out com vcm t0 t1 t2 t3 t4 t5 t6 cmp_clk swap cmp_en cmp_out smidgenull
rload out com 32
cload out com 200p

.control
save out com
ac dec 50 10 1meg
let gain_db = db(v(out) - v(com))
meas ac dc_db find gain_db at=20
meas ac at20k_db find gain_db at=20e3
meas ac at384k_db find gain_db at=384e3
meas ac corner_hz when gain_db=-3 fall=1
let droop_db = dc_db - at20k_db
let atten_384k_db = at384k_db - dc_db
let corner_khz = corner_hz / 1e3
echo "dc_gain_db = $&dc_db"
echo "droop_db = $&droop_db"
echo "atten_384k_db = $&atten_384k_db"
echo "corner_khz = $&corner_khz"
* RESPONSE FOR THE DATASHEET
wrdata ac_response.txt gain_db
.endc
.end
