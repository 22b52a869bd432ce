Trim residual model
===================

The model follows the calibration logic strobe by strobe over 20000 mismatch draws and
reports the offset left at OUT - COM once the loaded code is in place. Its parameters come
from block runs that the model bench makes at its own corner, through signoff's header and
netlist, with nothing shared with other benches and nothing cached.

Equations
---------

At each strobe the comparator sees

    v(code) = V0 + T(code) + e,

where V0 is the channel's offset at code 64, T the trim transfer at OUT - COM relative to
code 64, and e what the earlier trim steps still leave at that strobe. Every step's ring is
the step response of the channel scaled to the step's size, so e is the sum of the steps
taken so far, each times the share of a step still to come at its delay.

- Search A starts from code 64, sets each trial bit from bit 6 down, and clears it when
  v + vos + w > 0.
- Search B starts again from code 64 with the inputs swapped and the sense inverted, and
  clears the bit when v - vos - w >= 0.
- The loaded code is (A + B + 1) >> 1, and the residual is V0 + T(loaded code).

Here vos is the comparator's offset and w its input noise, drawn anew at every strobe. Both
searches truncate, so neither can leave 0 to 127. The times follow the logic with
SETTLE_CYCLES = 6 and a 50 kHz clock. A strobe comes 110 us after its trim change, changes
are 120 us apart, and the first strobe of search B comes 230 us after code 64 is loaded
again. INL and DNL are taken in steps against the line through codes 0 and 127.

Block runs
----------

All runs are at the model bench's corner. The channel's blocks are schematics, and ab_core
comes from its extracted layout (capacitance only).

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what it gives
   * - trim_step
     - bias_gm, trim_dac, the channel and the common output, 32 ohm and 200 pF, a
       transient from code 64 to 96
     - V0 and the 32-code step, the ring left in the 10 us before the strobes at 110 us
       and 230 us, the bias currents, and the trim nodes' levels
   * - trim_dac
     - trim_dac alone, fed the bias current that trim_step read, its outputs held at the
       levels that the channel holds them
     - the difference current at all 128 codes in one DC sweep
   * - trim_dac_draws
     - 32 copies of that DAC with the kit's mismatch on, in one deck
     - 32 mismatched DAC curves
   * - trim_gain
     - opamp_ab as a follower of vdd/2, with a difference current drawn from trima and
       trimb by the bench in 17 steps over the DAC's span
     - the op-amp's input-referred level against trim current, pair curvature included
   * - trim_cmp
     - cmp_sa at the start of a decision (clk high, switches open, gates on sources,
       drains and latch outputs held at vss)
     - the pair's offset and slope from a DC sweep, and its input noise from ``.noise``
       up to 1/(2T), with T from a released comparator, as in the comparator noise bench
   * - trim_draw_1 to trim_draw_16
     - the follower with the DAC at code 64, and the comparator fixture, with the kit's
       mismatch on, one seed a run
     - 16 op-amp offsets and 16 comparator offsets
   * - model (Python)
     - none
     - T, the noise gain, the sigmas and the 20000 draws

T is the DAC's difference current at each code passed through the follower's curve (a
cubic spline through its 17 points), times the channel's noise gain. The noise gain is the
channel's 64 to 96 step in trim_step over the follower's step for the same codes, 2.00 at
every corner. At ss_cold the model's ends, -26.27 mV at code 0 and +26.146 mV at code 127,
agree with the whole circuit at those codes in
``signoff sim signoff/smidgenull.toml trim --corner ss_cold`` (schematic) to the last digit
printed.

We did not sweep the whole channel through 128 codes. Every DC point of the channel, and of
the op-amp with the DAC on it, needs gmin stepping, about 2 s a point, and a transient
staircase costs more. The DAC alone and the follower with bench currents converge directly.

Mismatch draws
--------------

The header that signoff gives has the kit's mismatch off and its seed fixed, and the seed
line fixes every parse of a deck. Each mismatch run therefore includes a copy of that
header with ``MC_MM_SWITCH=1`` and its own seed (1 to 16 for the draws, 1000 for the DAC
copies). A header without either line makes the model fail.

- The op-amp's offset sigma is the spread of the 16 follower offsets times the noise gain.
  It includes the DAC's mid-scale imbalance and every device of ota_rr and ab_core, but not
  bias_gm, whose mismatch moves only the bias current.
- The comparator's offset sigma is the spread of the 16 pair current differences over the
  nominal slope. With the latch held at reset it is the input pair's offset alone. It agrees
  with the transient samples in the comparator section of the design benches note
  (0.62 to 1.06 mV from ten samples).
- Sixteen runs give a sigma to within about 18 % (one sigma).

The model then makes 20000 draws with numpy's generator at seed 20260. V0 is normal about
the nominal offset with the op-amp's sigma, vos normal about the nominal comparator offset
with its sigma, and draw i uses DAC copy i mod 32 for T.

Results
-------

Each row is ``signoff sim signoff/smidgenull.toml model --corner C``, model figures from
block runs on the schematic with ab_core extracted. THD, noise and the filter parts of the
bench were stand-ins that returned nothing in these runs, so only this part ran. The
residual is the largest over the draws, and the yield is the share within 1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - residual_mv (stretch, at most 0.5)
     - 0.583
     - 0.724
     - 0.672
     - 0.675
   * - cal_yield (stretch, at least 1)
     - 1
     - 1
     - 1
     - 1
   * - trim step (mV)
     - 0.409
     - 0.413
     - 0.468
     - 0.461
   * - code 0 / code 127 (mV)
     - -26.17 / +25.83
     - -26.27 / +26.15
     - -29.81 / +29.58
     - -29.43 / +29.15
   * - INL, nominal (steps)
     - 0.11
     - 0.43
     - 0.23
     - 0.24
   * - worst DNL over the 32 DAC copies (steps)
     - 0.59
     - 0.99
     - 0.70
     - 0.71
   * - op-amp offset sigma at OUT (mV)
     - 2.33
     - 2.16
     - 2.34
     - 2.34
   * - comparator offset sigma (mV)
     - 0.76
     - 0.73
     - 0.78
     - 0.74
   * - comparator input noise (uVrms)
     - 80
     - 42
     - 97
     - 61
   * - largest settling error at a strobe (mV)
     - 0.0004
     - 0.0034
     - 0.0001
     - 0.011

The nominal comparator offset is below 1e-12 mV at every corner, since the nominal pair is
symmetric. The range covers ±25 mV at every corner, stays inside ±36 mV at ff_hot, and the
step stays inside 0.56 mV. Each run took 36 to 44 s of user CPU, all of it this part.

Every draw ends within 1 mV, so the yield row is met at all four corners. The 0.5 mV
stretch is missed at all four. At ss_hot we reran the model's own functions on that run's
tables with one term at a time removed.

.. list-table::
   :header-rows: 1

   * - ss_hot, model
     - largest residual (mV)
     - mean (mV)
   * - all terms
     - 0.675
     - -0.116
   * - nominal DAC for every draw
     - 0.578
     - -0.114
   * - nominal DAC, no comparator noise
     - 0.530
     - -0.116
   * - no comparator offset
     - 0.812
     - -0.201
   * - no settling error
     - 0.675
     - -0.116

With the nominal DAC and no noise the worst case is still 0.53 mV, which is the one step of
truncation (0.46 mV at ss_hot) that the design review's finding on rounding (DR5) budgets,
plus the nominal INL. The DAC's mismatch adds 0.1 mV to the worst draw. The comparator's
offset helps, because it puts A and B on different codes, and their mean then rounds.
At ss_hot the settling error, 0.011 mV at most, changes neither figure.

The DAC's DNL at the mid-scale carry has a sigma of 0.30 steps (0.12 mV) at tt over the 32
copies, against the 0.1 mV that the residual budget of the architecture allows for it.
The nominal DAC alone shows 0.27 steps of DNL at that carry at ss_cold.

The model's own code is tested in tests/test_model_trim.py (``python3 -m pytest tests``)
against hand-worked searches, a known staircase and damaged block-run output.
