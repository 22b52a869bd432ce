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

The DAC has no pedestal: its spare unit only balances the two sides at code 64. Any
current of the DAC that does not follow the code enters V0 and T as it is, since the block
runs read the whole DAC and T is taken from code 64.

What the searches leave
-----------------------

Take a transfer that rises by s a code and crosses zero at the fractional code c, and
write x = vos/s for the comparator's offset in steps (no noise, no ring).

- Search A keeps a trial bit when v + vos <= 0, so it ends on the last code that reads at
  or below -vos: A = floor(c - x).
- Search B keeps it when v - vos < 0, so it ends on the last code below +vos:
  B = ceil(c + x) - 1, which is floor(c + x) off the whole codes.
- The residual is r = (L - c)·s with L = (A + B + 1) >> 1.

With no comparator offset both searches end on floor(c), and r lies in (-1, 0] step,
half a step low on average. This holds for any DAC: the loaded code is one that the
comparator read at or below zero, so the residual is never positive and can reach minus
the step at the crossing. With comparator offsets of several steps the fractions
fA = frac(c - x) and fB = frac(c + x) spread evenly. An even A + B leaves
r = -(fA + fB)/2, in (-1, 0] step; an odd one rounds up and leaves r = 1/2 - (fA + fB)/2,
in (-1/2, 1/2]. Over both, r lies in (-1, 1/2] step with a mean of -1/4 step, which is
the -0.10 to -0.12 mV mean that the model finds at the four corners.

A pedestal present at every code and at every strobe does not change this, whatever its
sign. The comparator sees it, so it acts as one more channel offset: the crossing moves
to c - P/s, both searches stop below the moved crossing, and since the op-amp's offset
spreads c over about four steps (1 sigma), r keeps its range and its mean. Only a level that the
comparator sees differently from the loaded state can centre the residual.

.. list-table::
   :header-rows: 1

   * - pedestal, in steps of the trim
     - comparator offset 0
     - offsets spread over several steps
   * - none, or any constant one
     - (-1, 0], mean -1/2
     - (-1, 1/2], mean -1/4
   * - -1/2 while swap is high (search B only)
     - (-1/2, 1/2], mean 0
     - (-3/4, 3/4], mean 0
   * - +1/4 once the searches end (cmp_en low)
     - (-3/4, 1/4], mean -1/4
     - (-3/4, 3/4], mean 0

With the pedestal during search B, B = floor(c + 1/2 + x), so with no offset the loaded
code is c rounded. No fixed shift between the strobes and the loaded state does better
than ±3/4 step once the offsets spread: the mean of two floors spreads over one step, and
rounding it to a code adds half a step. The tests of the model check the first row, on
linear and on uneven transfers, and that a constant pedestal leaves the residuals
unchanged.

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

The design as it stands is that of 82b3fee, whose circuits and model are those of 615ef52.
Its figures at tt and ss_cold come from ``signoff sim signoff/smidgenull.toml model
--corner C`` on 82b3fee: model figures from block runs on the schematic with ab_core
extracted. At ff_hot and ss_hot the slots for the whole model bench ran out, and the
figures come from the model's trim part run alone on 82b3fee, with the same block runs
and a header written as signoff writes it for the corner. Run so at tt it gives every
trim figure of the signoff run to the last digit printed, and its largest residuals
(0.726 mV at ff_hot, 0.661 mV at ss_hot) are those of CI's whole run of 615ef52. The
residual is the largest over the 20000 draws, and the yield is the share within 1 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - residual_mv (stretch, at most 0.5)
     - 0.565
     - 0.715
     - 0.726
     - 0.661
   * - cal_yield (stretch, at least 1)
     - 1
     - 1
     - 1
     - 1
   * - mean residual (mV)
     - -0.102
     - -0.104
     - -0.116
     - -0.115
   * - trim step (mV)
     - 0.409
     - 0.413
     - 0.468
     - 0.461
   * - code 0 / code 127 (mV)
     - -26.17 / +25.83
     - -26.27 / +26.15
     - -29.83 / +29.58
     - -29.44 / +29.15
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
     - 1.73
     - 1.66
     - 1.71
     - 1.76
   * - comparator offset sigma (mV)
     - 0.84
     - 0.80
     - 0.86
     - 0.81
   * - comparator input noise (uVrms)
     - 80
     - 42
     - 97
     - 61
   * - largest settling error at a strobe (mV)
     - 0.0004
     - 0.0031
     - 0.0001
     - 0.0110

The nominal comparator offset is below 1e-12 mV at every corner, since the nominal pair is
symmetric. The range covers ±25 mV at every corner, stays inside ±36 mV at ff_hot, and the
step stays inside 0.56 mV. Every draw ends within 1 mV, so the yield row is met at all
four corners. The 0.5 mV stretch is missed at all four, and the mean residual is a
quarter of a step low at each, as the searches predict.

The whole circuit with the logic, ``signoff sim signoff/smidgenull.toml top --corner
ss_hot`` on 82b3fee (schematic with ab_core extracted), leaves -0.234, -0.147, -0.197 and
+0.060 mV at samples 1 to 4 and +0.057 mV without mismatch, with 0.010 mV of settling at
the strobes; offset_cal and offset_tight are met there. The top bench was not rerun at the
other corners, whose circuits are those of 615ef52.

Terms and centring
------------------

We reran the model's own search on each run's draws (levels at every code, comparator
offsets and noise) with one term changed at a time, and with the two pedestals of the
table in "What the searches leave" put in. Neither pedestal is in the circuit: trim_dac
has no input that tells search B or the loaded state from the strobes. "Nominal DAC" gives
every draw the DAC without mismatch. Each cell is the largest residual over the 20000
draws in mV, with the model's noise samples; the last two rows give the range over five
other seeds of the comparator noise.

.. list-table::
   :header-rows: 1

   * - model, 82b3fee
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - as built
     - 0.565
     - 0.715
     - 0.726
     - 0.661
   * - as built, no comparator noise
     - 0.547
     - 0.715
     - 0.596
     - 0.710
   * - nominal DAC
     - 0.564
     - 0.545
     - 0.656
     - 0.593
   * - nominal DAC, no comparator noise
     - 0.401
     - 0.501
     - 0.507
     - 0.528
   * - -1/2 step while swap is high
     - 0.502
     - 0.584
     - 0.567
     - 0.633
   * - +1/4 step once the searches end
     - 0.500
     - 0.612
     - 0.609
     - 0.546
   * - -1/2 step while swap is high, nominal DAC
     - 0.451
     - 0.442
     - 0.541
     - 0.487
   * - the same with half the comparator noise
     - 0.354
     - 0.398
     - 0.456
     - 0.411
   * - as built, five other noise seeds
     - 0.588 to 0.607
     - 0.695 to 0.770
     - 0.638 to 0.738
     - 0.705 to 0.752
   * - -1/2 step while swap is high, five other noise seeds
     - 0.494 to 0.585
     - 0.563 to 0.685
     - 0.539 to 0.624
     - 0.552 to 0.631

Three terms stand above the one step of rounding, and no change inside trim_dac as it is
wired reaches 0.5 mV at every corner.

- The bias. Centring takes 0.03 to 0.16 mV off the worst draw, and needs a pedestal that
  switches with swap or cmp_en.
- The DAC's DNL. The worst of the 32 copies sits 0.59 to 0.99 step off at a carry that
  draws reach. At ss_cold the nominal DAC alone has 0.27 step at the mid-scale carry and
  0.22 to 0.23 step at codes 31 and 95: the kit scales its corner shift of the threshold
  with each instance's total width (and bins on it), so a bit drawn as one device of 2^k
  fingers carries slightly more current a unit than bit 0 at ss and slightly less at ff.
  The unit current in bit 6 and in bit 0 is 12.73 and 12.02 nA at ss_cold, 14.76 and
  14.17 nA at ss_hot, and 21.46 and 22.40 nA at ff_hot, where the mid-scale carry is
  0.24 step short.
- The comparator's noise. At ff_hot (97 uV) it leaves 0.54 mV even with the pedestal and
  the nominal DAC; half of it would leave 0.46 mV. With the pedestal, the nominal DAC and
  half the noise, the worst draw is 0.35 to 0.46 mV over the corners: within 0.5 mV, and
  within 0.4 mV only at tt and ss_cold.

The worst draw is a tail statistic: over other noise seeds it moves by up to 0.1 mV, so a
figure within a few tens of uV of the limit is not a margin.

The model's own code is tested in tests/test_model_trim.py (``python3 -m pytest tests``)
against hand-worked searches, a known staircase and damaged block-run output.
