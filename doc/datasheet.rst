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
     - signal input, driven relative to com; the filter's DC gain is -1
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
     - phase margin rows cover all three; 300 pF alone is held at 51.9 deg worst
   * - clock
     - 50 kHz
     - one calibration takes about 110 cycles (2.2 ms)

The four locked corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C, res and cap high),
ff_hot (3.6 V, 85 C, res and cap low) and ss_hot (2.7 V, 85 C, res and cap high). THD rows
run at their own supplies. Mismatch samples are the locked ones (ten for the quiescent
currents, four for the offset, at tt, ss_cold and ff_hot).

Rows
----

Each row of both configurations, minimum, typical (tt, no mismatch) and maximum over the
four corners, their supplies and loads, and the mismatch samples. Rows named model_* come
from the Python model, whose block runs are made in the same run at the same corner (method
in the model notes). The logic and flow rows come from the RTL in Icarus and from the
OpenROAD flow. The stretch row model_residual is missed at every corner (about one step of
rounding that the two truncating searches leave, plus DAC INL and DNL); it gates nothing
and is listed in signoff/pending.

.. rows: generated by tools/results_table.py
.. end of rows

Curves
------

Drawn by tools/plot_datasheet.py from the runs of ``make datasheet-runs`` (schematic with
ab_core extracted, no mismatch), and by tools/plot_top.py from ``make top``.

.. image:: datasheet_thd.png

THD at 10 kHz into 32 ohm and 200 pF against output level, at tt and 3.3 V and at ss_hot and
3.0 V. The harmonics keep roughly the same absolute size over level, about 60 to 90 uV of
third harmonic at tt, so THD rises as the level falls, to -61.9 dB at 0.1 Vrms at tt and
-59.8 dB at ss_hot. We read that as the crossover of the class AB stage. The rows hold THD
only at 0.5 and 0.7 Vrms, so no row covers the low levels. At ss_hot and 3.0 V the output
clips between 0.7 and 0.9 Vrms (-28.2 dB at 0.9 Vrms).

.. image:: datasheet_response.png

Frequency response from inp to out - com at the four corners, with 384 kHz marked, and the
audio band enlarged for the droop.

.. image:: datasheet_noise.png

Output noise density between out and com from ``.noise``, input muted to com, at tt and
ss_hot. ngspice has no periodic noise analysis, so the comparator's switches are open and
the figure is an estimate for the idle channel.

.. image:: top_tt.png

The calibration sequence at tt from the top bench: out - com during the two searches, the
strobes, done, and the tone that follows (``make top``).

Area
----

Only ab_core is drawn: 7418 um2 (101.7 um by 72.9 um) by its bounding box, in
``signoff run signoff/ab_core.toml``. cal_ctrl, placed and routed by the OpenROAD flow on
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
     - 1684
     - 11298
     - 737
   * - ab_core
     - 2
     - 1222
     - 0
     - 0
   * - zobel
     - 2
     - 0
     - 50000
     - 46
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
- The current from vss when out clips is simulated at six cases of corner and supply
  only (1.09 mA at tt, 2.7 V, 0.9 Vrms against 0.91 mA unclipped, thd bench, Op-amp
  compensation, Current at clipping), with no row in the locked limits.
