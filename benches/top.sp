smidgenull whole circuit: power-up, calibration with the logic, idle, then a 0.5 Vrms tone
.include circuits/opamp_ab.spice
.include circuits/lpf3.spice
.include circuits/common_out.spice
.include circuits/smidgenull.spice
.param arms=0.5 tone_start=2.3m

* SUPPLIES, RAMPED FROM 0 V IN 10 US
vsupply vsup 0 pwl(0 0 10u {vdd})
rvdd vsup vdd 0.1
rvddo vsup vddo 0.1
rvss vss 0 0.1
rvsso vsso 0 0.1
vlogic vlsup 0 pwl(0 0 10u {vlogic})
rvdl vlsup vdl 0.1

* CLOCK AND RESET
vclock clk_source 0 pulse(0 {vlogic} 10u 10n 10n 9.99u 20u)
rclock clk_source clk 1k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 35u 0 35.01u {vlogic})
rreset reset_source rst_n 1k
creset rst_n 0 10f

* LOGIC
alogic_in [clk rst_n cmp_out] [clk_d rst_n_d cmp_d] logic_in
acal [clk_d rst_n_d cmp_d]
+ [t6_d t5_d t4_d t3_d t2_d t1_d t0_d cmp_clk_d swap_d cmp_en_d done_d
+ offset7_d offset6_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d] cal_logic
alogic_out [t6_d t5_d t4_d t3_d t2_d t1_d t0_d cmp_clk_d swap_d cmp_en_d]
+ [t6_drive t5_drive t4_drive t3_drive t2_drive t1_drive t0_drive cmp_clk_drive swap_drive cmp_en_drive] logic_out
areadout [done_d offset7_d offset6_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d]
+ [done offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0] logic_out
.model logic_in adc_bridge(in_low={vlogic/2} in_high={vlogic/2})
.model logic_out dac_bridge(out_low=0 out_high={vlogic} t_rise=10n t_fall=10n)
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]

* CELL OUTPUTS, 1 KOHM EACH
rt6 t6_drive t6 1k
rt5 t5_drive t5 1k
rt4 t4_drive t4 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k
rcmp_clk cmp_clk_drive cmp_clk 1k
rswap swap_drive swap 1k
rcmp_en cmp_en_drive cmp_en 1k

* TONE RELATIVE TO COM
vtone src com dc 0 sin(0 {arms*sqrt(2)} 10k {tone_start})
rsource src inp 100

xdut vdd vss vddo vsso vdl inp out com vcm t0 t1 t2 t3 t4 t5 t6 cmp_clk swap cmp_en cmp_out smidgenull
rload out com 32
cload out com 200p

.options method=gear
.control
save src out com vdl done rst_n cmp_out cmp_clk swap cmp_en t0 t1 t2 t3 t4 t5 t6 offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 i(vsupply)
tran 0.2u 2.6m 0 0.5u
let vdiff = v(out) - v(com)
wrdata top_wave.txt vdiff v(cmp_clk) v(done)
meas tran logic_level find v(vdl) at=100u
let half = logic_level / 2

* OFFSET BEFORE TRIM, CODE 64 HELD SINCE RESET
meas tran pre avg vdiff from=300u to=340u
let offset_pre_mv = pre * 1e3
echo "offset_pre_mv = $&offset_pre_mv"

* SETTLING AT THE STROBES
* The comparator's input switches open as cmp_clk rises, so each of the fourteen strobes
* reads out - com over the 10 us before that edge. A strobe not found leaves the figure out.
let strobe_error = 0
let strobes_found = 0
let strobe_last = 0
let strobe_n = 1
while strobe_n <= 14
  let strobe_at = 0
  meas tran strobe_at when v(cmp_clk)=$&half rise=$&strobe_n
  if strobe_at > strobe_last
    let window_from = strobe_at - 10u
    let window_high = -1
    let window_low = 1
    meas tran window_high max vdiff from=$&window_from to=$&strobe_at
    meas tran window_low min vdiff from=$&window_from to=$&strobe_at
    let movement = window_high - window_low
    if movement >= 0
      let strobes_found = strobes_found + 1
      if movement > strobe_error
        let strobe_error = movement
      end
    end
    let strobe_last = strobe_at
  end
  let strobe_n = strobe_n + 1
end
* A further strobe after the fourteenth would mean that the count above was off.
let after_from = strobe_last + 25u
let clock_after = 2 * logic_level
meas tran clock_after max v(cmp_clk) from=$&after_from
if strobes_found = 14 & clock_after < half
  let strobe_error_mv = strobe_error * 1e3
  echo "strobe_error_mv = $&strobe_error_mv"
else
  echo "strobes found: $&strobes_found of 14, no strobe_error_mv"
end

* AFTER DONE RISES
meas tran done_at when v(done)=$&half rise=1
let idle_from = done_at + 40u
let idle_to = done_at + 140u
meas tran post avg vdiff from=$&idle_from to=$&idle_to
meas tran supply avg i(vsupply) from=$&idle_from to=$&idle_to
let offset_mv = post * 1e3
let idd_ma = -supply * 1e3
let done_us = done_at * 1e6
echo "offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"
echo "done_us = $&done_us"

* CODES
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5 t6
  meas tran level find v($bit) at=$&idle_to
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
let reported = 0
let weight = 1
foreach bit offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
  meas tran level find v($bit) at=$&idle_to
  if level > half
    let reported = reported + weight
  end
  let weight = weight * 2
end
if reported > 127
  let reported = reported - 256
end
echo "cal_code = $&code"
echo "offset_code = $&reported"

* TONE GAIN OVER THE LAST TWO PERIODS
let vin = v(src) - v(com)
meas tran tone_rms rms vdiff from=2.4m to=2.6m
meas tran input_rms rms vin from=2.4m to=2.6m
let gain_db = 20 * log10(tone_rms / input_rms)
echo "gain_db = $&gain_db"
.endc
.end
