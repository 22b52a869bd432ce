smidgenull datasheet
====================

smidgenull is one self-calibrating class AB headphone driver channel for SKY130, on
g5v0d10v5 devices, for a 2.7 to 3.6 V supply and -20 to 85 C. A third-order Butterworth
low-pass with a DC gain of -1 and a 35 kHz passband is built around a class AB op-amp with
an adaptive-load output buffer, so the amplifier that filters also drives a 32 ohm
headphone. A second copy of the op-amp buffers a half-supply divider and returns the
headphone current at com. At power-up, calibration logic on sky130_fd_sc_hd trims the
channel's first stage through a 7-bit current DAC until out equals com. It runs two binary
searches with a StrongARM comparator whose inputs it swaps, and loads the rounded mean of
the two codes.

Every figure below names the run that made it and says whether it comes from the model,
the schematic or the extracted layout. "ab_core extracted, rest schematic" means the drawn
output core after Magic extraction (capacitance only) inside a channel whose other blocks
are schematics with junction areas and estimated wire loads. Only ab_core is drawn.

Block diagram
-------------

::

    inp ──► lpf_rc (R1 C1 pole, MFB biquad, caps to com) ──► opamp_ab ──┬──► out ── 32 ohm ── com
                                                       ota_rr + ab_core │   (zobel to vsso)
    bias_gm ──► 10 uA to the channel, the common output and the DAC     │
    vmid ──► common_out (opamp_ab follower) ────────────────────────────┴──────────────► com
    cal_ctrl (1.8 V) ──► ls_up x10 ──► trim_dac ──► trima/trimb of the channel's first stage
    cmp_sa: enable and swap switches on (out, com), StrongARM, SR latch, down-shifter ──► cmp_out

Pins
----

The analog macro smidgenull and the logic cal_ctrl are separate blocks. The system joins
cal_ctrl's outputs to the macro's 1.8 V inputs and cmp_out to cmp.

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - direction
     - what it is
   * - vdd, vss
     - smidgenull
     - supply
     - 2.7 to 3.6 V analog supply and its ground; vss is the only substrate tap
   * - vddo, vsso
     - smidgenull
     - supply
     - supply and ground of the two output stages alone, carrying the headphone current
   * - vdl
     - smidgenull
     - supply
     - 1.62 to 1.98 V logic supply of the level shifters and the comparator's down-shifter
   * - inp
     - smidgenull
     - input
     - signal input, driven relative to com, held at com with no signal from the release of
       rst_n until done rises, because the comparator reads out against com; the filter's
       DC gain is -1
   * - out
     - smidgenull
     - output
     - headphone output, 32 ohm and up to 200 pF (300 pF held with less margin) to com
   * - com
     - smidgenull
     - output
     - common output at vdd/2, returns the headphone current
   * - vcm
     - smidgenull
     - output
     - filtered half-supply reference, for probing; leave unloaded
   * - t0 to t6
     - smidgenull
     - input, 1.8 V
     - trim code from cal_ctrl's trim[6:0], code 64 at mid-scale
   * - cmp_clk, swap, cmp_en
     - smidgenull
     - input, 1.8 V
     - comparator strobe, input swap and enable from cal_ctrl
   * - cmp_out
     - smidgenull
     - output, 1.8 V
     - comparator decision, held until the next strobe
   * - clk, rst_n
     - cal_ctrl
     - input
     - 50 kHz clock; active-low reset, released once vdd is 2.7 V or more and vdl is good
   * - cmp
     - cal_ctrl
     - input
     - from cmp_out
   * - trim[6:0], cmp_clk, swap, cmp_en
     - cal_ctrl
     - output
     - to the macro's pins of the same names
   * - done, offset[7:0]
     - cal_ctrl
     - output
     - calibration finished; offset before trim as the loaded code less 64, two's complement

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - note
   * - vdd, vddo
     - 2.7 to 3.6 V
     - 0.7 Vrms into 32 ohm from 3.0 V up, 0.5 Vrms at 2.7 V
   * - vdl
     - 1.62 to 1.98 V
     - sky130_fd_sc_hd logic supply
   * - temperature
     - -20 to 85 C
     -
   * - load, out to com
     - 32 ohm and 200 pF, 300 ohm, or 200 pF alone
     - phase margin rows cover all three; 300 pF alone is held at 51.7 deg worst
   * - clock
     - 50 kHz
     - one calibration takes about 110 cycles (2.2 ms)

The four locked corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C, res and cap high),
ff_hot (3.6 V, 85 C, res and cap low) and ss_hot (2.7 V, 85 C, res and cap high). THD rows
run at their own supplies. Mismatch samples are the locked ones (ten for the quiescent
currents, four for the offset, at all four corners).

Rows
----

Each row of both configurations, minimum, typical (tt, no mismatch) and maximum over the
four corners, their supplies and loads, and the mismatch samples. Rows named model_* come
from the Python model, whose block runs are made in the same run at the same corner (method
in the model notes). The logic and flow rows come from the RTL in Icarus and from the
OpenROAD flow. The stretch row model_residual is missed at every corner: the two truncating
searches leave the residual a quarter step low on average and up to one step low, and the
DAC's DNL and the comparator's noise add to the worst draw (trim model notes, section "What
the searches leave"); it gates nothing and is listed in signoff/pending.

.. rows: generated by tools/results_table.py

Generated by tools/results_table.py from signoff run on both configurations, .ci/run on a clean clone of e38a469.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - min
     - typ
     - max
     - unit
     - where the extremes are
     - run and netlist
   * - THD at 10 kHz, 0.7 Vrms into 32 ohm, supply 3.0 V and 3.6 V (thd_0v7)
     - <= -60
     - -87.4
     - -85 to -83.3
     - -81.5
     - dB
     - ff_hot arms=0.7 vdd=3.6; ss_hot arms=0.7 vdd=3.0
     - smidgenull: ab_core extracted, rest schematic
   * - THD at 10 kHz, 0.5 Vrms into 32 ohm, supply 2.7 V (thd_0v5)
     - <= -60
     - -85.5
     - -81.2
     - -80.7
     - dB
     - ff_hot arms=0.5 vdd=2.7; ss_cold arms=0.5 vdd=2.7
     - smidgenull: ab_core extracted, rest schematic
   * - THD at 10 kHz, 0.7 Vrms into 32 ohm, typical (thd_typ)
     - <= -70 (stretch)
     - -84.1
     - -84.1
     - -84.1
     - dB
     - tt arms=0.7; tt arms=0.7
     - smidgenull: ab_core extracted, rest schematic
   * - Quiescent current of the channel output stage (iq_channel)
     - 150 to 600
     - 177
     - 
     - 524
     - uA
     - ss_cold sample 4; ff_hot sample 10
     - smidgenull: ab_core extracted, rest schematic
   * - Quiescent current of the common output stage (iq_common)
     - 150 to 600
     - 175
     - 
     - 524
     - uA
     - ss_cold sample 3; ff_hot sample 9
     - smidgenull: ab_core extracted, rest schematic
   * - Output offset to the common output after calibration, whole circuit with the logic (offset_cal)
     - -1 to 1
     - -0.513
     - 
     - 0.208
     - mV
     - ss_hot sample 2; tt sample 1
     - smidgenull: ab_core extracted, rest schematic
   * - Residual offset after calibration, stretch (offset_tight)
     - -0.5 to 0.5 (stretch)
     - -0.513
     - 
     - 0.208
     - mV
     - ss_hot sample 2; tt sample 1
     - smidgenull: ab_core extracted, rest schematic
   * - Whole circuit after power-up and calibration: 10 kHz tone gain, typical (function_tt)
     - -0.5 to 0.5
     - 0.029
     - 0.029
     - 0.029
     - dB
     - tt; tt
     - smidgenull: ab_core extracted, rest schematic
   * - Whole circuit after power-up and calibration: 10 kHz tone gain (function)
     - -0.5 to 0.5
     - 0.0232
     - 0.029
     - 0.0358
     - dB
     - ff_hot; ss_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Supply current from the 3.3 V pins, idle after calibration, 32 ohm load (idd)
     - <= 2.4
     - 1.53
     - 1.53
     - 1.53
     - mA
     - tt; tt
     - smidgenull: ab_core extracted, rest schematic
   * - Phase margin of the channel loop into 32 ohm and 200 pF (pm_channel)
     - >= 50
     - 68.6
     - 71.1
     - 73
     - deg
     - ff_hot; ss_cold
     - smidgenull: ab_core extracted, rest schematic
   * - Phase margin of the common output buffer into 32 ohm and 200 pF (pm_common)
     - >= 50
     - 70.9
     - 72.4
     - 73.5
     - deg
     - ff_hot; ss_cold
     - smidgenull: ab_core extracted, rest schematic
   * - Bias reference current after a supply ramp from 0 V (startup)
     - >= 2.5
     - 7.43
     - 9.91 to 9.92
     - 13.7
     - uA
     - ss_cold tramp=1m; ff_hot tramp=10u
     - smidgenull: schematic
   * - Droop at 20 kHz relative to the DC gain (droop)
     - <= 1
     - 9.89e-03
     - 0.105
     - 0.619
     - dB
     - ff_hot; ss_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Output noise between output and common output, 20 Hz to 20 kHz, from .noise (noise)
     - <= 20
     - 12.8
     - 13.2
     - 17.5
     - uV
     - ff_hot; ss_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Model THD at 10 kHz, 0.7 Vrms into 32 ohm, supply 3.0 V and 3.6 V (model_thd)
     - <= -60
     - -87.7
     - -85.9 to -85.2
     - -83.7
     - dB
     - ff_hot arms=0.7 vdd=3.6; ss_hot arms=0.7 vdd=3.0
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model THD at 10 kHz, 0.7 Vrms, typical, for the agreement goal (model_thd_tt)
     - none (stretch)
     - -85.6
     - -85.6
     - -85.6
     - dB
     - tt arms=0.7; tt arms=0.7
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model THD+N from a supply-swing 384 kHz PWM input (model_thdn_pwm)
     - none (stretch)
     - -94.1
     - -93.3
     - -89.8
     - dB
     - ff_hot; ss_hot
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model attenuation of the filter at 384 kHz (model_atten_384k)
     - none (stretch)
     - -69.3
     - -62.4
     - -56.2
     - dB
     - ss_hot; ff_hot
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model share of mismatch draws within 1 mV after calibration (model_cal_yield)
     - >= 1 (stretch)
     - 1
     - 1
     - 1
     - 
     - tt; tt
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model largest residual offset over its mismatch draws, stretch (model_residual)
     - <= 0.5 (stretch)
     - 0.606
     - 0.606
     - 0.715
     - mV
     - tt; ss_cold
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Model output noise, 20 Hz to 20 kHz (model_noise)
     - <= 20 (stretch)
     - 12.8
     - 13.3
     - 17.5
     - uV
     - ff_hot; ss_hot
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Self-checking bench of the calibration logic around the behavioural channel (logic_bench)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - tt; tt
     - smidgenull: RTL in Icarus
   * - Offsets tried by the self-checking bench (logic_cases)
     - >= 128
     - 208
     - 208
     - 208
     - 
     - tt; tt
     - smidgenull: RTL in Icarus
   * - Outputs unknown after reset, in Icarus (logic_reset)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - tt; tt
     - smidgenull: RTL in Icarus
   * - Worst setup slack at the slow corner with a 5% derate (flow_setup)
     - >= 0
     - 5998
     - 5998
     - 5998
     - ns
     - tt; tt
     - smidgenull: OpenROAD flow of the RTL
   * - Worst hold slack at the fast corner with a 5% derate (flow_hold)
     - >= 0
     - 0.178
     - 0.178
     - 0.178
     - ns
     - tt; tt
     - smidgenull: OpenROAD flow of the RTL
   * - Violations left after detailed routing (flow_route)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - tt; tt
     - smidgenull: OpenROAD flow of the RTL
   * - THD at 10 kHz into 32 ohm, 0.01 to 0.3 Vrms, supply 2.7 V and 3.6 V (thd_low)
     - <= -60
     - -96.6
     - -96.6 to -70.4
     - -66.4
     - dB
     - tt arms=0.01 vdd=3.6; ss_hot arms=0.03 vdd=2.7
     - smidgenull: ab_core extracted, rest schematic
   * - THD at 10 kHz into 32 ohm, 0.01 to 0.3 Vrms, supply 2.7 V and 3.6 V, typical (thd_low_typ)
     - <= -70
     - -96.6
     - -96.6 to -70.4
     - -70.4
     - dB
     - tt arms=0.01 vdd=3.6; tt arms=0.1 vdd=2.7
     - smidgenull: ab_core extracted, rest schematic
   * - Channel phase margin with 200 pF alone between out and com (pm_open_channel)
     - >= 50
     - 65.4
     - 69.7
     - 74.1
     - deg
     - ff_hot rload=1000000000.0; ss_cold rload=1000000000.0
     - smidgenull: ab_core extracted, rest schematic
   * - Common output phase margin with 200 pF alone between out and com (pm_open_common)
     - >= 50
     - 75.8
     - 78.1
     - 80.1
     - deg
     - ff_hot rload=1000000000.0; ss_cold rload=1000000000.0
     - smidgenull: ab_core extracted, rest schematic
   * - Channel phase margin into 300 ohm with 200 pF (pm_300_channel)
     - >= 50
     - 66.4
     - 70.5
     - 74.3
     - deg
     - ff_hot rload=300; ss_cold rload=300
     - smidgenull: ab_core extracted, rest schematic
   * - Common output phase margin into 300 ohm with 200 pF (pm_300_common)
     - >= 50
     - 75
     - 77.1
     - 78.9
     - deg
     - ff_hot rload=300; ss_cold rload=300
     - smidgenull: ab_core extracted, rest schematic
   * - Channel phase margin with 300 pF alone between out and com, the largest cable stated (pm_cable_channel)
     - >= 50
     - 55.1
     - 61.7
     - 68.3
     - deg
     - ff_hot cload=3e-10 rload=1000000000.0; ss_cold cload=3e-10 rload=1000000000.0
     - smidgenull: ab_core extracted, rest schematic
   * - Common output phase margin with 300 pF alone between out and com (pm_cable_common)
     - >= 50
     - 69.3
     - 73.9
     - 77.6
     - deg
     - ff_hot cload=3e-10 rload=1000000000.0; ss_cold cload=3e-10 rload=1000000000.0
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com 2 us after a kick into each o1, jack open (ring_open)
     - <= 1
     - 0.0335
     - 0.0409
     - 0.0472
     - mV
     - ss_hot; ff_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com before any kick, jack open (ring_open_before)
     - <= 1
     - 8.16e-09
     - 1.38e-08
     - 2.21e-08
     - mV
     - ss_hot; ff_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com 2 us after a kick into each o1, 32 ohm and 200 pF (ring_32)
     - <= 1
     - 0.0334
     - 0.0409
     - 0.0472
     - mV
     - ss_hot cload=2e-10 rload=32; ff_hot cload=2e-10 rload=32
     - smidgenull: ab_core extracted, rest schematic
   * - Largest movement of out - com in the 10 us before any comparator strobe (strobe_error)
     - <= 0.05
     - 1.00e-04
     - 3.90e-04
     - 0.0104
     - mV
     - ff_hot; ss_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Model THD at 10 kHz, 0.1 Vrms into 32 ohm, supply 2.7 V and 3.6 V (model_thd_low)
     - <= -60
     - -76.9
     - -72.9 to -70.8
     - -69.1
     - dB
     - ff_hot arms=0.1 vdd=3.6; ss_cold arms=0.1 vdd=2.7
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Peak output current with out shorted to com through 0.1 ohm (short_limit)
     - <= 80
     - 71.3
     - 123
     - 135
     - mA
     - ss_hot; ff_hot
     - smidgenull: ab_core extracted, rest schematic
   * - Output current the limit holds into a short, above the 31 mA that 0.7 Vrms into 32 ohm needs (short_drive)
     - >= 40
     - 68.6
     - 112
     - 128
     - mA
     - ss_hot; ff_hot
     - smidgenull: ab_core extracted, rest schematic
   * - THD at 10 kHz, 0.1 Vrms into 32 ohm, 3.3 V, typical, for the agreement goal (thd_0v1_typ)
     - none (stretch)
     - -72
     - -72
     - -72
     - dB
     - tt arms=0.1 vdd=3.3; tt arms=0.1 vdd=3.3
     - smidgenull: ab_core extracted, rest schematic
   * - Model THD at 10 kHz, 0.1 Vrms into 32 ohm, 3.3 V, typical, for the agreement goal (model_thd_0v1_typ)
     - none (stretch)
     - -72.3
     - -72.3
     - -72.3
     - dB
     - tt arms=0.1 vdd=3.3; tt arms=0.1 vdd=3.3
     - smidgenull: model (block runs of the schematic with ab_core extracted)
   * - Channel phase margin at every 0 dB crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (pm_load_channel)
     - >= 50
     - 51.8
     - 52.8 to 71
     - 73
     - deg
     - ss_cold iload=0.001; ss_cold iload=0
     - smidgenull: ab_core extracted, rest schematic
   * - Common output phase margin at every 0 dB crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (pm_load_common)
     - >= 50
     - 55.7
     - 55.9 to 81.1
     - 83
     - deg
     - ss_cold iload=0.001; ss_cold iload=-0.045
     - smidgenull: ab_core extracted, rest schematic
   * - Channel gain margin at every -180 deg crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (gm_load_channel)
     - >= 10
     - 10.7
     - 12.8 to 18.8
     - 20.6
     - dB
     - ff_hot iload=-0.045; ss_cold iload=-0.001
     - smidgenull: ab_core extracted, rest schematic
   * - Common output gain margin at every -180 deg crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (gm_load_common)
     - >= 10
     - 11.2
     - 13.5 to 18.5
     - 20.6
     - dB
     - ff_hot iload=-0.0015; ss_cold iload=0.001
     - smidgenull: ab_core extracted, rest schematic
   * - Channel phase margin at every 0 dB crossing, 300 ohm and 200 pF, DC load current 1.5 mA each way (pm_load_300_channel)
     - >= 50
     - 51.9
     - 51.9 to 54
     - 67.9
     - deg
     - tt iload=-0.0015 rload=300; ss_hot iload=0.0015 rload=300
     - smidgenull: ab_core extracted, rest schematic
   * - Common output phase margin at every 0 dB crossing, 300 ohm and 200 pF, DC load current 1.5 mA each way (pm_load_300_common)
     - >= 50
     - 58.1
     - 58.1 to 70.7
     - 81.6
     - deg
     - tt iload=0.0015 rload=300; ss_hot iload=-0.0015 rload=300
     - smidgenull: ab_core extracted, rest schematic
   * - Inner Miller loop phase margin at every 0 dB crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (pm_inner)
     - >= 45
     - 51.8
     - 51.8 to 127
     - 127
     - deg
     - tt iload=0.045; tt iload=-0.001
     - smidgenull: ab_core extracted, rest schematic
   * - Inner Miller loop gain margin at every -180 deg crossing, 32 ohm and 200 pF, DC load current up to 45 mA each way (gm_inner)
     - >= 10
     - 11.4
     - 11.8 to 23.8
     - 24.9
     - dB
     - ss_cold iload=0.045; ss_cold iload=-0.001
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com from 1.5 us after a kick into each o1, 32 ohm and 200 pF, DC load current up to 45 mA each way (ring_load)
     - <= 1
     - 0.0511
     - 0.0633 to 0.0636
     - 0.0749
     - mV
     - ss_hot cload=2e-10 iload=0.045 rload=32; ff_hot cload=2e-10 iload=-0.01 rload=32
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com before any kick, 32 ohm and 200 pF, DC load current up to 45 mA each way (ring_load_before)
     - <= 1
     - 1.94e-09
     - 7.39e-09 to 1.93e-08
     - 1.32e-05
     - mV
     - ss_hot cload=2e-10 iload=0.001 rload=32; ss_cold cload=2e-10 iload=0.045 rload=32
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com above 2 MHz over one period of a 10 kHz tone at 0.5 Vrms, 32 ohm and 200 pF (tone_hf)
     - <= 1
     - 0.0317
     - 0.42
     - 1.22
     - mV
     - ff_hot arms=0.5; ss_cold arms=0.5
     - smidgenull: ab_core extracted, rest schematic
   * - Peak-to-peak of out - com above 2 MHz over one period of a 10 kHz tone at 0.7 Vrms, supply 3.0 V (tone_hf_0v7)
     - <= 1
     - 0.219
     - 1.08
     - 1.82
     - mV
     - ff_hot arms=0.7 vdd=3.0; ss_cold arms=0.7 vdd=3.0
     - smidgenull: ab_core extracted, rest schematic
   * - THD at 10 kHz, 0.7 Vrms into 32 ohm at 3.0 V, channel with the extracted output core (thd_extracted)
     - <= -60
     - -83.7
     - 
     - -81.5
     - dB
     - ss_cold arms=0.7 vdd=3.0; ss_hot arms=0.7 vdd=3.0
     - ab_core: ab_core extracted, rest schematic

.. end of rows

Output current limit
--------------------

This core has no output current limit. With out shorted to com through 0.1 ohm during a
0.7 Vrms tone, the short bench read a peak current from vddo or into vsso of 80.2 mA at
ss_hot, 93.7 mA at ss_cold, 131.7 mA at tt and 151.7 mA at ff_hot, and a held current of
68.6 to 130.2 mA (CI run of e9dc538, ab_core extracted, rest schematic). The row
short_limit (at most 80 mA) is missed at every corner and listed in signoff/pending;
short_drive (at least 40 mA held) is met. A limit that met both rows is on branch
limit-wip but made the channel oscillate at tt with 32 ohm (doc/current_limit.rst).

Stability under load
--------------------

Both op-amps hold their loops at every output current from 0 to 45 mA either way into
32 ohm and 200 pF, at every corner, with the drawn core extracted (CI run of e38a469): the
outer loops keep 51.8 deg or more and 10.7 dB of gain margin, the inner Miller loop 51.8 deg
and 11.4 dB, and a kick into each first stage leaves 0.075 mV or less of out - com 1.5 us
later. A series R and C across each limiter of the output core damps the gate of the device
that carries the current (Op-amp compensation, Stability at every output current). During a
tone the output carries a burst above 2 MHz of up to 1.82 mV peak-to-peak at each zero
crossing at the slow corners, which misses the 1 mV of tone_hf and tone_hf_0v7; it is not a
ring (0.0004 mV or less away from the crossings), and both rows are in signoff/pending.

Curves
------

Drawn by tools/plot_datasheet.py from the runs of ``make datasheet-runs`` at 52afe59 (ab_core
extracted, rest schematic, as the results table gives it; no mismatch), and by
tools/plot_top.py from ``make top``. Each title names the netlist that its runs simulated.

.. image:: datasheet_thd.png

THD at 10 kHz into 32 ohm and 200 pF against output level, 0.01 to 0.7 Vrms, at each corner
at its own supply: tt at 3.3 V, ss_cold at 2.7 V, ff_hot at 3.6 V and ss_hot at 2.7 V. Each
point is one run of ``signoff sim signoff/smidgenull.toml thd --corner C --at vdd=V --at
arms=0.01,0.03,0.1,0.2,0.3,0.5,0.7`` from ``make datasheet-runs``, with ab_core extracted and
the other blocks schematic, as in the results table. At 0.01 Vrms the tone's peak current
(0.44 mA) stays inside the handover from Mp to Mn and the harmonics are 0.2 to 1.2 uV. THD
is worst between 0.03 and 0.1 Vrms, where the peak current (1.3 to 4.4 mA) first carries
the stage through the handover: -66.9 dB at ss_hot and 0.03 Vrms is the worst point, 6.9 dB
inside the -60 dB of thd_low. From 0.1 Vrms up the harmonics stay between 14 and 49 uV at
every corner, so THD falls as the level rises, to between -83.1 dB (ss_cold) and -87.9 dB
(ff_hot) at 0.7 Vrms. No run clipped, 2.7 V at 0.7 Vrms included. Levels above 0.7 Vrms were
not run. These runs are of the core on main, which has no output current limit. Two runs of
the core with the limit of branch limit-wip at 0.7 Vrms and 2.7 V (``thd --corner C --at
vdd=2.7 --at arms=0.7`` on d554cb4) gave -82.6 dB at ss_cold and -79.6 dB at ss_hot, against -83.1 and -84.5 dB in the
table. The loss at ss_hot is most likely the limit's followers starting to conduct at the
tone's peaks, where Mp and Mn have 0.36 V across them; no node was probed to confirm it.
The rows at 0.5 and 0.7 Vrms are in the results table.

.. list-table::
   :header-rows: 1

   * - level (Vrms)
     - tt, 3.3 V (dB)
     - ss_cold, 2.7 V (dB)
     - ff_hot, 3.6 V (dB)
     - ss_hot, 2.7 V (dB)
   * - 0.01
     - -96.2
     - -89.6
     - -95.5
     - -78.4
   * - 0.03
     - -75.1
     - -67.4
     - -79.4
     - -66.9
   * - 0.1
     - -72.5
     - -69.0
     - -77.2
     - -70.0
   * - 0.2
     - -76.3
     - -73.4
     - -80.1
     - -74.4
   * - 0.3
     - -79.0
     - -76.6
     - -82.4
     - -77.3
   * - 0.5
     - -83.4
     - -80.7
     - -85.7
     - -80.9
   * - 0.7
     - -85.4
     - -83.1
     - -87.9
     - -84.5

.. image:: datasheet_response.png

Frequency response from inp to out - com at the four corners, with 384 kHz marked, and the
audio band enlarged for the droop.

.. image:: datasheet_noise.png

Output noise density between out and com from ``.noise``, input muted to com, at tt and
ss_hot. ngspice has no periodic noise analysis, so the comparator's switches are open and
the figure is an estimate for the idle channel.

.. image:: top_tt.png

The calibration sequence at tt from the top bench: out - com during the two searches, the
strobes, done, and the tone that follows. From ``make top`` (``signoff sim
signoff/smidgenull.toml top --corner tt`` at 288993f, schematic with ab_core extracted,
the run without mismatch): code 63, offset -0.36 mV after calibration, gain 0.03 dB at
0.5 Vrms.

Area
----

Only ab_core is drawn: 35696 um2 (203.6 um by 175.3 um) by its bounding box, in
``signoff run signoff/ab_core.toml --only drc,lvs`` on the layout of this revision. Its
two limiter bypass MIMs (30 and 20 pF) take 25000 um2 of it. cal_ctrl, placed and routed by the OpenROAD flow on
sky130_fd_sc_hd (``signoff sim signoff/smidgenull.toml flow``), has 200 logic cells of
2200 um2 and 77 tap cells in a 6277 um2 core. The other blocks are not drawn. Their device areas below
are summed from the schematics by tools/block_area.py (MOS gate area w times l, MIM and
resistor bodies). A layout adds wells, spacing, taps and wiring on top, and the filter's
MIM, 0.68 mm2 for 1350 pF, dominates the macro.

.. block areas: generated by tools/block_area.py

.. list-table::
   :header-rows: 1

   * - block
     - copies
     - MOS gate (um2)
     - MIM (um2)
     - res_high_po (um2)
   * - bias_gm
     - 1
     - 3099
     - 0
     - 102
   * - ota_rr
     - 2
     - 1702
     - 12415
     - 975
   * - ab_core
     - 2
     - 1222
     - 25000
     - 18
   * - zobel
     - 2
     - 0
     - 100000
     - 92
   * - lpf_rc
     - 1
     - 0
     - 675000
     - 509
   * - vmid
     - 1
     - 192
     - 4900
     - 350
   * - trim_dac
     - 1
     - 5786
     - 0
     - 0
   * - ls_up
     - 10
     - 7
     - 0
     - 0
   * - cmp_sa
     - 1
     - 856
     - 0
     - 0

.. end of block areas

What was not measured
---------------------

- No block but ab_core is drawn, so no figure includes the other blocks' layout parasitics.
- The noise is an estimate from ``.noise``. The comparator's and the logic's switching
  noise, and supply noise, are not simulated.
- THD is simulated at 10 kHz only, and no row covers a supply ripple rejection, a click at
  power-up, or a short on out.
- No row holds a gain margin with light loads: the channel's outer loop has 5.0 dB with
  300 pF alone at ff_hot (pm bench, CI run of e38a469).
- The current from vss when out clips is simulated at six cases of corner and supply
  only (1.09 mA at tt, 2.7 V, 0.9 Vrms against 0.93 mA unclipped, thd bench, Op-amp
  compensation, Current at clipping), with no row in the locked limits.
