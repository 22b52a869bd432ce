Signal model
============

The model bench (``python3 -m model.run``, a command bench of signoff/smidgenull.toml)
predicts the channel's THD, output noise, attenuation at 384 kHz and THD+N from a PWM
input. It takes every parameter from block runs that it makes itself at the run's corner,
through signoff's header and netlist, so the drawn ab_core enters extracted and the other
blocks as schematics. It shares no result with any other bench and keeps no cache. The
trim residual and the calibration yield are a separate part of the same bench and are not
described here.

THD at 10 kHz
-------------

The output stage (the driver xmd with its diode and sink, and ab_core) is the one large
nonlinearity in the channel. Its incremental gain is far from constant. From quiescence
to the 31 mA peak of 0.7 Vrms into 32 ohm it rises 56 to 147 times at tt, so the loop
gain seen by the stage moves with the output current, as finding DR13 of the design review
says.
A single small-signal loop gain cannot carry that, so the model takes the stage's whole
transfer curve.

We use two block runs at the run's supply and corner.

- **Stage curve.** The op-amp (opamp_ab with bias_gm and the trim DAC at mid-code) runs as
  a follower into 32 ohm, and its input ramps at 1 V/ms from quiescence to the top of the
  swing and down to the bottom. The loop puts out on the input and o1 settles where the
  stage needs it, so the run gives the drive v1 = D(s) against the output s across 32 ohm.
  We keep the stretch around quiescence where out moves one way and stays within 20 mV of
  the input. Past it the stage has clipped.
- **Channel response.** An AC run of the whole channel (lpf_rc, the channel op-amp, the
  common output, 32 ohm and 200 pF between out and com, input muted to com through
  100 ohm) at the tone's first 32 harmonics. Middlebrook's double injection at the op-amp's
  output gives the loop gain T. The same runs give the filter's feedback factor
  b = (vg - com)/(out - com), the closed-loop output impedance Zcl, and the responses of
  o1 and of out to the input and to a current injected at out.

The noise gain is NG = 1/b and the op-amp's gain into its load is A = T·NG, so that
T = A/NG. With the filter's loop open (the op-amp's own Miller loop still closed) the
output impedance is Zol = Zs || Zload, where Zs = Zload (1 + Tv)/(1 + Ti) from the two
injections. Blackman's formula then gives Zcl = Zol/(1 + T). The runs agree with it within
0.003 dB at every harmonic and corner (figure ``blackman_error_db``).

We write the stage's current as its quiescent transconductance gm times v1 plus a
remainder

    r = s/RL - gm (D(s) - V0),

where gm comes from the curve's slope at quiescence (it agrees with the AC run's
-1/(dv1/di) within about 1 %). The rest of the channel is linear, so at each harmonic k of the
tone

    D(s) - V0 = Gd vin + Hd r,        out - com = G vin + Zcl r,

where G and Gd are the responses of out and o1 to the input and Hd the response of o1 to a
current at out. Over one period we solve the first equation for s (harmonic balance, 32
harmonics, 256 points, s at zero mean because the loop holds out at com at DC) and read THD
from harmonics 2 to 10 of out - com. The tone is the thd bench's, arms·√2 at the input.

The first step of that solution is the classic estimate. When out is a clean sine of the
needed amplitude, the stage needs the drive D(s), and its remainder current r appears at
out suppressed by the loop, as r·Zol/(1 + T) at each harmonic. The model prints this as
``thd_first_order_db``. It lies within 0.2 dB of the full solution at every corner, so the
loop holds the output close to a sine and the first-order method is sound here once the
stage is described by the drive that it needs for a sine output. Driving the stage alone
with a sine at o1 and dividing its harmonics by the small-signal magnitude of 1 + T gave
-48.7 dB at tt and 3.3 V, 26 dB too pessimistic, because such a drive never occurs inside the loop.

Noise from 20 Hz to 20 kHz
--------------------------

Every source is referred to the op-amp's input, between vg and com, and reaches
out - com as e·NG·T/(1 + T). Three block runs give the densities.

- ``.noise`` of the op-amp as a follower with bias_gm and the trim DAC, into 32 ohm and
  200 pF. ngspice writes each generator's density. We add them by instance (op-amp, DAC,
  bias) and divide by the follower's gain, which is 1 within 0.01 %.
- ``.noise`` of lpf_rc alone with out held at com and the input muted to com through
  100 ohm, which gives the filter resistors' noise at vg. An AC run of the same block
  gives b and so NG.
- The channel response above, on the same 61 frequencies, gives T.

One generator, the thermal noise of the DAC's fully-on bit-6 inverter NMOS, comes out as
nan because the kit gives a fully-on g5v0d10v5 NMOS negative thermal noise. The model
counts it as zero and fails the run unless the rest adds up to ngspice's total within 1 %.
The common output and vmid are left out, since they move out and com together.

Attenuation and PWM THD+N
-------------------------

An AC run of the channel gives its gain at 20 Hz and from 1 kHz to 384 kHz in 1 kHz steps.
The attenuation at 384 kHz is relative to the gain at 20 Hz, as in the ac bench.

The PWM input swings between vss and vdd, that is ±vdd/2 about com. It is uniformly sampled
(each period's width follows the tone's value at the start of the period), double-edged
(the pulse is centred in its period) and not quantised. The tone is 1 kHz, exactly 1/384
of the carrier, and the modulation depth is 0.6, which gives 0.70 Vrms at 3.3 V. Each
pulse's Fourier integral gives the input's lines at the tone's harmonics exactly, and the
channel's gain carries them to out - com. THD+N takes harmonics 2 to 20 and the model's
own output noise over 20 Hz to 20 kHz, relative to the fundamental. The channel is linear
here. Its own distortion at 1 kHz is not added, and the carrier at the output is outside
the band (it is printed as ``pwm_carrier_out_mv``).

Results
-------

All figures are from the model in the CI run of 615ef52 (``signoff run`` through
``.ci/run``, the model bench's command logs), with ab_core extracted and the other blocks
schematic. The THD rows run at 3.0 V and 3.6 V with
0.7 Vrms, the row for the agreement goal at tt and 3.3 V. The transistor figures are from
the thd and noise rows of the CI run of the channel with the extracted ab_core, as the
Results table of the README gives them (worst of 3.0 V and 3.6 V for THD).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - model THD at 3.0 V (dB)
     - -85.77
     - -85.73
     - -87.85
     - -84.25
   * - model THD at 3.6 V (dB)
     - -86.42
     - -86.92
     - -88.21
     - -85.14
   * - first-order estimate, 3.0 V (dB)
     - -85.34
     - -84.99
     - -87.65
     - -83.63
   * - transistor THD, worst of 3.0 V and 3.6 V (dB)
     - -85.5
     - -85.4
     - -87.5
     - -83.6
   * - H3 at 3.0 V (dB)
     - -88.91
     - -87.94
     - -92.67
     - -86.31
   * - loop gain at 30 kHz, 3.0 V (dB)
     - 32.0
     - 29.8
     - 35.7
     - 29.7
   * - noise gain at 30 kHz
     - 6.17
     - 6.32
     - 5.21
     - 6.20
   * - Zol and Zcl at 30 kHz, 3.0 V (ohm)
     - 2.93, 0.074
     - 2.81, 0.090
     - 2.80, 0.046
     - 3.48, 0.112
   * - model noise (uVrms)
     - 13.25
     - 14.54
     - 12.83
     - 17.53
   * - of it op-amp, resistors, DAC, bias (uV)
     - 10.41, 7.89, 2.25, 0.05
     - 11.57, 8.31, 2.89, 0.08
     - 10.18, 7.54, 2.01, 0.07
     - 13.75, 10.41, 3.17, 0.10
   * - transistor noise (uVrms)
     - 13.2
     - 14.5
     - 12.8
     - 17.5
   * - attenuation at 384 kHz (dB)
     - -62.41
     - -67.95
     - -56.23
     - -69.33
   * - PWM THD+N (dB)
     - -93.3
     - -91.3
     - -94.1
     - -89.8
   * - PWM THD alone (dB)
     - -99.75
     - -99.75
     - -99.75
     - -99.75
   * - PWM output (Vrms)
     - 0.702
     - 0.574
     - 0.765
     - 0.574

At tt and 3.3 V the model gives -86.12 dB against -85.44 dB for the transistor row
thd_typ, 0.68 dB apart (goal thd_model_error_db). We compared only that one figure for the
agreement goal and the thd rows above as a check. The model was not adjusted to either. Its
only settings are the sweep rate, the 20 mV hold limit, the 5 mV span of the quiescent
slope and the number of harmonics. At tt the stage's incremental gain at the positive and
negative peaks is 95 and 125 times its quiescent value (3.3 V).

The row model_thd_low runs the model at 0.1 Vrms, 2.7 V and 3.6 V, where the tone's peaks
carry the stage through the handover from Mp to Mn. Worst of the two supplies, against the
thd_low row's runs at 0.1 Vrms in the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - model THD at 0.1 Vrms (dB)
     - -71.34
     - -69.66
     - -76.70
     - -70.49
   * - transistor THD at 0.1 Vrms (dB)
     - -70.99
     - -69.05
     - -76.50
     - -69.99

The PWM THD+N is set by the channel's noise, since uniform sampling at 384 kHz leaves its
harmonics near -100 dB. The attenuation at 384 kHz matches the ac bench (-62.5 dB at tt and
-69.5 dB at ss_hot in the Output noise note, section Results at the four corners).

Agreement at 0.1 Vrms
~~~~~~~~~~~~~~~~~~~~~

The rows thd_0v1_typ and model_thd_0v1_typ run the thd bench and the model at tt, 3.3 V and
0.1 Vrms, and the goal thd_model_error_0v1_db holds them within 3 dB of each other, as
thd_model_error_db does at 0.7 Vrms. Both runs are at 288993f, with ab_core extracted and
the other blocks schematic, no mismatch:

- transistors: ``signoff sim signoff/smidgenull.toml thd --corner tt --at vdd=3.3 --at
  arms=0.1`` gave -72.54 dB (H2 -94.07 dB, H3 -74.71 dB, H5 -78.56 dB);
- model: ``signoff sim signoff/smidgenull.toml model --corner tt --at vdd=3.3 --at
  arms=0.1`` gave -72.82 dB (H2 -96.01 dB, H3 -74.84 dB, H5 -78.82 dB), and -72.67 dB
  from the first-order estimate.

They are 0.28 dB apart, so the goal is met and the model was not changed. In the same model
run the stage's transconductance from o1 at quiescence was 426 mS from the sweep's slope
and 431 mS from the AC run, and the stage's incremental gain at the tone's positive and
negative peaks was 41 and 29 times its quiescent value. H3 sets THD at this level in both.
The 0.28 dB is worked from these two runs; no whole signoff run has judged the goal yet.

Limits of the model
-------------------

- The stage is taken as memoryless, with the curve of a sweep at 1 V/ms. The driver's
  gain falls from 17 to about 14 at 100 kHz and to about 6 by 1 MHz, so the balance's
  harmonics above about 100 kHz meet a smaller stage gain than the curve gives. THD counts
  harmonics up to the tenth (100 kHz), and the agreement figures above include this error.
- The model refuses a swing past the curve that the follower held. At 2.7 V and 0.7 Vrms
  the stage clips, and a run there stops with an error instead of a figure. No locked row
  runs the model at that supply.
- The first stage, the common output and the filter are taken as linear.
- Noise is an estimate from ``.noise``, with no periodic noise of the clocked parts.

A planted fault, tests/faults/cc_a_decade_large.patch, draws Cc at 30 pF. With it the
model's THD at 0.1 Vrms at tt rises to -53.7 dB at 2.7 V and -55.7 dB at 3.6 V, so the
model_thd_low row fails (``signoff sim signoff/smidgenull.toml model --corner tt --at
arms=0.1 --at vdd=2.7,3.6`` on a patched copy; the CI run's faults check caught it too).
The fault was first aimed at model_thd at 0.7 Vrms, where the present channel keeps more
than 20 dB of margin, so that row would no longer catch it.

In the CI run of 615ef52, with eight runs sharing the cores, the model run without a tone
took 427 s at tt and each run with a tone 130 to 155 s. The measurement code has its own tests in
tests/test_model_signal.py.
