Calibration logic in d_cosim against a behavioural channel and comparator
.param offset_true=17.3
.param cmp_offset=1.2m
.param step=0.4m
.param vdd=3.3
.param vlogic=1.8

* CLOCK AND RESET
vclock clk_source 0 pulse(0 {vlogic} 10u 10n 10n 9.99u 20u)
rclock clk_source clk 1k
cclock clk 0 10f
vreset reset_source 0 pwl(0 0 45u 0 45.01u {vlogic})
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

* CELL OUTPUTS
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

* LEVEL SHIFTER INPUTS
ct6 t6 0 20f
ct5 t5 0 20f
ct4 t4 0 20f
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f
ccmp_clk cmp_clk 0 20f
cswap swap 0 20f
ccmp_en cmp_en 0 20f

* CHANNEL STAND-IN
* Each code step moves out by step, and the 5 us lag stands in for the channel's settling.
bcode code 0 v=64*u(v(t6)-{vlogic/2}) + 32*u(v(t5)-{vlogic/2}) + 16*u(v(t4)-{vlogic/2}) + 8*u(v(t3)-{vlogic/2})
+ + 4*u(v(t2)-{vlogic/2}) + 2*u(v(t1)-{vlogic/2}) + u(v(t0)-{vlogic/2})
bchannel channel 0 v={vdd/2} + (v(code) - 64 - {offset_true})*{step}
rlag channel out 5k
clag out 0 1n
vcom com 0 {vdd/2}

* COMPARATOR STAND-IN
* Decides on the rising strobe and holds until the next one, with its own offset at its input.
bsense sense 0 v={vlogic/2}*(1 + tanh(((v(swap) > {vlogic/2} ? v(com) - v(out) : v(out) - v(com)) + {cmp_offset})/1u))
astrobe [sense cmp_clk] [sense_d strobe_d] logic_in
alatch sense_d strobe_d null null result_d null latch
aresult [result_d] [cmp_out] logic_out
.model latch d_dff

* READOUT
boffset offset_value 0 v=u(v(offset0)-{vlogic/2}) + 2*u(v(offset1)-{vlogic/2}) + 4*u(v(offset2)-{vlogic/2})
+ + 8*u(v(offset3)-{vlogic/2}) + 16*u(v(offset4)-{vlogic/2}) + 32*u(v(offset5)-{vlogic/2})
+ + 64*u(v(offset6)-{vlogic/2}) - 128*u(v(offset7)-{vlogic/2})
bdecision decision 0 v=u(v(cmp_out)-{vlogic/2})

.save v(code) v(decision) v(cmp_clk) v(cmp_en) v(done) v(rst_n) v(offset_value)
.tran 0.5u 2.2m

* TIMING
.meas tran release_time when v(rst_n)={vlogic/2} rise=1
.meas tran first_strobe when v(cmp_clk)={vlogic/2} rise=1
.meas tran done_time when v(done)={vlogic/2} rise=1
.meas tran first_strobe_us param='(first_strobe - release_time)*1e6'
.meas tran done_at_us param='done_time*1e6'
.meas tran cal_cycles param='ceil((done_time - release_time)/20u)'

* SEARCH RESULTS
* The last trial of each search and the decision latched on it give that search's code.
.meas tran trial_a find v(code) when v(cmp_clk)={vlogic/2} rise=7
.meas tran decision_a find v(decision) when v(cmp_clk)={vlogic/2} fall=7
.meas tran trial_b find v(code) when v(cmp_clk)={vlogic/2} rise=14
.meas tran decision_b find v(decision) when v(cmp_clk)={vlogic/2} fall=14
.meas tran code_a param='trial_a - decision_a'
.meas tran code_b param='trial_b + decision_b - 1'
.meas tran cal_code find v(code) at=2.19m
.meas tran offset_code find v(offset_value) at=2.19m

* EXPECTED CODES
.meas tran expected_a param='max(0, min(127, floor(64 + offset_true - cmp_offset/step)))'
.meas tran expected_b param='max(0, min(127, floor(64 + offset_true + cmp_offset/step)))'
.meas tran expected_code param='floor((expected_a + expected_b + 1)/2)'
.end
