# smidgenull

smidgenull is one self-calibrating class AB headphone driver channel for SKY130 on
g5v0d10v5 devices, for 2.7 to 3.6 V and -20 to 85 C. A third-order Butterworth low-pass
(35 kHz, DC gain -1) is built around a class AB op-amp whose output buffer uses adaptive
loads, so the op-amp that filters is also the one that drives the 32 ohm headphone. A
second copy of the op-amp buffers a half-supply divider and returns the headphone current
at COM. The input, the filter capacitors and the op-amp's non-inverting input all refer to
COM, so the common output's offset and noise cancel in OUT - COM. At power-up the
calibration logic trims the channel's first stage through a 7-bit current DAC until OUT
equals COM, using a StrongARM comparator whose inputs it swaps between two binary
searches.

```
 inp ──► lpf_rc (R1 C1 pole, MFB biquad, caps to com) ──► opamp_ab ──┬──► out ── 32 ohm ── com
                                                    ota_rr + ab_core │
 bias_gm ──► 10 uA to the channel, the common output and the DAC     │
 vmid ──► common_out (opamp_ab follower) ────────────────────────────┴──────────────► com
 cal_ctrl (1.8 V) ──► ls_up x10 ──► trim_dac ──► trima/trimb of the channel's first stage
 cmp_sa: enable and swap switches on (out, com), StrongARM, SR latch, down-shifter ──► cmp_out
```

## Blocks

| block | file | what it is |
|---|---|---|
| bias_gm | circuits/bias_gm.spice | constant-gm beta multiplier on res_high_po with start-up, three 10 uA sinks |
| ota_rr | circuits/ota_rr.spice | NMOS and PMOS input pairs, folded cascode, driver with a gain of three, Cc and Rz |
| ab_core | circuits/ab_core.spice, layout/ab_core.py | M1 to M8 adaptive-load buffer (a = 0.25), Mp and Mn, MOS only, drawn |
| zobel | circuits/zobel.spice | 16 ohm and 100 pF from each op-amp's output to vsso |
| lpf_rc | circuits/lpf_rc.spice | R1 C1 pole and multiple-feedback biquad, 1350 pF of MIM |
| vmid | circuits/vmid.spice | two PMOS diodes in their own wells and an RC filter |
| trim_dac | circuits/trim_dac.spice | 7-bit binary current-steering DAC, code 64 at mid-scale |
| ls_up | circuits/ls_up.spice | 1.8 V to vdd level shifter |
| cmp_sa | circuits/cmp_sa.spice | sampling enable and swap switches, PMOS-input StrongARM, SR latch, down-shifter |
| cal_ctrl | rtl/cal_ctrl.sv | calibration sequencer, with rtl/cal_ctrl_cosim.sv for d_cosim |

opamp_ab, lpf3, common_out and smidgenull are parents that hold only instances.

## Results

The table below is from the first circuit, three corners, schematic, and is out of date.
This revision's compensation, its figures at four corners and the crossings are in
doc/compensation.rst, doc/noise.rst, doc/benches.rst and doc/layout.rst, from single-bench
runs with the drawn core extracted. The whole signoff run has not been made on this
revision (signoff/pending, whole_run).

![ab_core layout](doc/ab_core_layout.png)

Every figure below is from the schematic (transistors, junction areas and estimated wire
loads, no layout), run with `signoff sim signoff/smidgenull.toml BENCH --corner C` on this
revision, without mismatch. Four mismatch samples of the top bench at tt gave offsets of
-1.77 to +1.56 mV before calibration and -0.29 to +0.01 mV after it. The other mismatch
samples and the verdicts come from `signoff run` in CI. tt is 3.3 V and 27 C; ss_cold is
2.7 V, -20 C, res and cap high; ff_hot is 3.6 V, 85 C, res and cap low.

| figure | bench | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| THD, 0.7 Vrms, 3.0 V (dB) | thd | -60 | -65.5 | -63.9 | -68.3 |
| THD, 0.7 Vrms, 3.6 V (dB) | thd | -60 | -66.0 | -65.2 | -68.4 |
| THD, 0.5 Vrms, 2.7 V (dB) | thd | -60 | -62.5 | -60.3 | -67.0 |
| THD, 0.7 Vrms, at the corner's own supply (dB) | thd | -70 stretch, tt | -65.9 | | |
| THD, 0.7 Vrms, ss, 85 C, 3.0 V (dB) | thd | -60 | | -63.7 | |
| output stage quiescent current, each (uA) | iq | 150 to 600 | 312 | 210 | 490 |
| phase margin, channel / common (deg) | pm | 50 | 62.3 / 57.7 | 67.8 / 61.8 | 57.3 / 53.5 |
| unity-gain frequency, channel / common (MHz) | pm | | 4.8 / 7.2 | 3.0 / 4.8 | 6.8 / 9.7 |
| channel loop gain at 30 kHz (dB) | pm | | 29.1 | 24.8 | 33.4 |
| droop at 20 kHz (dB) | ac | 1 | 0.09 | 0.43 | 0.01 |
| attenuation at 384 kHz (dB) | ac | | -62.6 | -68.2 | -56.4 |
| output noise, 20 Hz to 20 kHz (uVrms) | noise | 20 | 17.9 | 19.4 | 17.5 |
| bias after 10 us and 1 ms ramps (uA) | startup | 2.5 | 9.9 | 7.4 | 13.7 |
| offset before / after calibration (mV) | top | 1 after | 0.02 / -0.37 | 0.08 / -0.45 | 0.26 / -0.09 |
| gain of the 0.5 Vrms tone after calibration (dB) | top | -0.5 to 0.5 | 0.02 | 0.03 | 0.02 |
| supply current, idle after calibration (mA) | top | 2.4 at tt | 1.50 | 1.06 | 2.20 |
| trim step (mV) / range at the output (mV) | trim | | 0.41 / ±26 | 0.41 / ±26 | 0.47 / ±30 |

The noise figure is an estimate from `.noise` with the comparator switches open, since
ngspice has no periodic noise analysis. The design review and its covering runs are in
doc/design_review.rst, the failures met during design are in doc/failures.rst, and the
design benches without rows (trim range, level shifter, comparator, vmid, logic in d_cosim)
are in doc/benches.rst.
What is not built yet (the model, the logic's own benches and flow, the drawn core, the
planted faults, the datasheet and the crossings outside CI) is listed in signoff/pending.

![Calibration and tone at tt](doc/top_tt.png)

## Running it

The main job, the whole circuit powering up, calibrating and playing a tone at tt, which also
redraws the plot above (doc/top_tt.png, made by tools/plot_top.py from the run's waveform):

    make top

The tests, which CI runs:

    make test

`make test` runs `signoff run signoff/smidgenull.toml` and the pytest tests of the THD
measurement (tests/). `make sim BENCH=thd CORNER=ss_cold` runs one bench at one corner.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 with d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, GNU make and
Python 3 with the packages pinned in requirements.txt. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list. `.ci/run` installs the packages and runs `make test`.
