Op-amp compensation
===================

The op-amp is a two-stage Miller design. The folded-cascode first stage drives the
high-impedance node o1. From o1 the PMOS common source xmd drives the diode-and-sink
node drv, M1 and M2 copy drv into the adaptive loads at A and B, and the adaptive loads
mirror into Mp and Mn. Everything from o1 to out is the second stage, with one
transconductance Gm2 from o1 to the output current. Cc (3.24 pF) in series with Rz (about
1.5 kohm) runs from out back to o1. A Zobel leaf (8 ohm in series with 200 pF, to vsso)
sits on each op-amp's output, outside the drawn core.

Design
------

With Miller compensation the loop's unity-gain frequency is gm1/Cc times
x/(1 + x), where x, Gm2 times the magnitude of Z_load, is the second stage's gain into the
load. The first circuit's second stage was a 1:1 current copy of the driver and gave x of
about 0.6 into 32 ohm, so the crossover moved from 4.8 MHz into 32 ohm to 12 MHz with the
jack open, past the output pole. We raised Gm2 instead of moving Cc:

- xdd carried a third of M1's current and a sink xds took the rest, so M1 and M2 were
  three times xdd (the 1:3 driver, a voltage gain of 4.4 from o1 to drv). The loop still
  sets M1 and M2 to 100 uA, so the quiescent current of Mp and Mn does not depend on the
  sink.
- xmd is twice as wide (W = 160 um, gm/ID 13 at 100 uA).
- M1 and M2 are shorter (W = 40 um, L = 1 um), so the drv pole stayed above 200 MHz.

The second stage's small-signal transconductance was then 51 mS at tt (an AC run of the
stage with out held at AC ground), against about 20 mS before. Its internal poles, from the
operating point at tt, were A at 90 MHz (gm5 over Mp's gate), B at 160 MHz, drv at
210 MHz, and its phase reached -45 deg at about 20 MHz. These figures belong to the 1:3
driver and were not rerun. The next section raised the driver's gain in the audio band and
left it near its old value above 500 kHz.

The second stage's internal poles are also inside the inner Miller loop (out, Cc, o1,
the second stage, out). With nothing on the output that loop crosses over far above
those poles and oscillates near 35 MHz with a rail-to-rail swing, with the 200 pF
between out and com or without it, because out and com then swing together and the
headphone capacitance sees no voltage. The Zobel holds the inner loop: at 30 MHz it is
8 ohm in series with 27 ohm of reactance, to vsso. Without it the kick bench oscillates,
4.1 V peak-to-peak at tt and 3.6 V at ff_hot (a copy with the planted fault
opamp_without_zobel). With the 1:3 driver an idle transient without it oscillated at
ss_cold, and an ideal 100 pF with no resistor still left the kick bench oscillating at tt.

Cc is sized against the largest load capacitance, 300 pF of cable plus the Zobel. Rz near 1 kohm
keeps the right-half-plane zero away. A larger Rz (2 kohm and up) moves the zero low
enough to lift the loop gain near 30 MHz above 0 dB again with the jack open at ff_hot,
so we kept the smaller one.

Audio-band gain of the driver
-----------------------------

THD at low levels is set by the handover from Mp to Mn. Within about 1 mA of quiescence
both adaptive loads sit in their diodes and the second stage's transconductance from o1 is
small. Once one side leaves its diode, node A or B swings freely and the transconductance
rises many times. With Miller compensation the loop sees the second stage through
x / (1 + x), where x = Gm2 times 32 ohm, so a small x at quiescence makes the loop's gain
move with the output current. With the 1:3 driver the DC sweep of the closed channel gave
90 mS within 0.5 mA of quiescence (tt, 2.7 V), x of 2.9, and THD of -55.8 dB at 0.03 Vrms
(ss_cold, 2.7 V).

The driver's gain from o1 to drv now depends on frequency:

- xdd, the diode that M1 and M2 copy, carries a sixteenth of M1's current (6.25 uA), so
  drv's gain below about 100 kHz is 17 and the stage's transconductance at quiescence is
  about four times what it was (362 mS at tt, 2.7 V, in the model's quasi-static sweep,
  against 90 mS).
- xdh, a second NMOS on drv, has its gate coupled to drv through xcg (2 pF) and held at
  its own 2.5 uA reference diode through xrg (160 kohm). At DC it is a 25 uA sink. Above
  about 500 kHz its gate follows drv and it acts as a diode, so drv's gain falls to about
  five, near the 4.4 of the 1:3 driver, before either loop crosses over.
- xds sinks the rest of xmd's 100 uA.
- The Zobel is 8 ohm with 200 pF, so its resistance halves the inner loop's gain above
  100 MHz.

A single diode at 1:16 (gain 17 at every frequency) gave the same THD, but the inner loop
kept 2 to 5 deg with the jack open at ff_hot and out rang at 60 to 110 MHz after a kick.
Each change is in Design failures.

drv's gain from o1, from AC runs of scratch copies of the pm bench's run folder (32 ohm and
200 pF, no mismatch, drawn core extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - 10 kHz
     - 100 kHz
     - 500 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
   * - tt, 1:3 driver
     - 4.40
     - 4.40
     - 4.39
     - 4.39
     - 4.21
     - 3.36
   * - tt
     - 17.7
     - 13.8
     - 6.75
     - 5.95
     - 5.38
     - 4.00
   * - ss_cold
     - 17.6
     - 12.1
     - 5.91
     - 5.37
     - 4.91
     - 3.58
   * - ff_hot
     - 17.3
     - 15.0
     - 7.81
     - 6.64
     - 5.91
     - 4.46

The inner Miller loop's phase margin, from Middlebrook double injection at Rz's end on out
in scratch copies of the stab bench's run folder (jack open, drawn core extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - 1:3 driver, 16 ohm Zobel (deg)
     - present driver and Zobel (deg)
     - crossover now (MHz)
   * - tt
     - 31.0
     - 37.1
     - 71
   * - ss_cold
     - 39.7
     - 45.8
     - 56
   * - ff_hot
     - 24.9
     - 30.3
     - 84
   * - ss_hot
     - 40.4
     - 48.5
     - 50

With 32 ohm and 200 pF the inner loop keeps 35.1 deg at tt and 29.1 deg at ff_hot (30.5 and
25.2 deg before). A 40 fC kick into o1 at ff_hot with the jack open decays within 100 ns, as
before: 0.49 mV peak-to-peak 50 to 100 ns after it and 0.010 mV from 100 to 200 ns (a
scratch copy of the stab run folder, drawn core extracted).

THD at 10 kHz into 32 ohm at the listening levels is held by the rows thd_low (-60 dB at
every corner) and thd_low_typ (-70 dB at tt), at 2.7 and 3.6 V. The worst cases, before and
after, from the thd bench at each corner (``signoff sim signoff/smidgenull.toml thd --corner
C --at vdd=2.7,3.6 --at arms=0.01,0.03,0.1,0.3``):

Each cell is the worse of 2.7 and 3.6 V, with the 1:3 driver before the slash and the
present driver after it. The figures after it are from the CI run of 615ef52; those before
it from the same bench on the previous revision. THD peaks at 0.03 Vrms, where the tone's
peak current (1.3 mA) first carries the stage through the handover; at 0.01 Vrms it stays
inside it.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.01 Vrms (dB)
     - 0.03 Vrms (dB)
     - 0.1 Vrms (dB)
     - 0.3 Vrms (dB)
   * - tt
     - -81.4 / -92.5
     - -60.4 / -71.1
     - -60.6 / -71.0
     - -67.7 / -78.2
   * - ss_cold
     - -78.0 / -89.6
     - -55.8 / -67.4
     - -57.9 / -69.0
     - -65.7 / -76.6
   * - ff_hot
     - -74.0 / -83.8
     - -65.8 / -75.5
     - -67.0 / -76.5
     - -72.7 / -82.4
   * - ss_hot
     - -67.6 / -78.4
     - -56.4 / -66.9
     - -59.7 / -70.0
     - -67.1 / -77.3

The worst case over the corners moved from -55.8 dB (ss_cold) to -66.9 dB (ss_hot), both at
2.7 V and 0.03 Vrms, and THD at 0.5 and 0.7 Vrms moved from -69.8 to -80.7 dB at its worst
(ss_cold, 2.7 V, 0.5 Vrms).

Crossover and phase margin
--------------------------

From the pm bench's runs in the CI run of 615ef52 (``signoff run signoff/smidgenull.toml``
through ``.ci/run``, run logs of the pm rows), with the drawn core extracted and the other
blocks schematic, no mismatch. Open is the load capacitance alone between out and com.
Channel and common loops, with the channel's loop gain at 30 kHz. At ss_cold the two open
cases took their operating point from ngspice's 500 us pseudo-transient (What the benches
can show); every other case converged without it.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - channel PM (deg)
     - channel UGF (MHz)
     - common PM (deg)
     - common UGF (MHz)
     - loop gain at 30 kHz (dB)
   * - tt
     - 32 ohm, 200 pF
     - 67.8
     - 6.2
     - 68.5
     - 7.4
     - 32.3
   * - tt
     - 300 ohm, 200 pF
     - 66.9
     - 8.6
     - 72.8
     - 8.5
     - 33.0
   * - tt
     - open, 200 pF
     - 66.4
     - 9.0
     - 73.6
     - 8.7
     - 33.0
   * - tt
     - open, 300 pF
     - 59.7
     - 9.4
     - 70.2
     - 9.2
     - 33.0
   * - ss_cold
     - 32 ohm, 200 pF
     - 70.5
     - 4.1
     - 70.2
     - 5.0
     - 28.8
   * - ss_cold
     - 300 ohm, 200 pF
     - 70.8
     - 5.7
     - 75.0
     - 5.8
     - 29.5
   * - ss_cold
     - open, 200 pF
     - 70.2
     - 6.1
     - 76.2
     - 6.0
     - 29.6
   * - ss_cold
     - open, 300 pF
     - 65.1
     - 6.3
     - 73.9
     - 6.2
     - 29.6
   * - ff_hot
     - 32 ohm, 200 pF
     - 65.2
     - 8.7
     - 67.1
     - 10.0
     - 36.1
   * - ff_hot
     - 300 ohm, 200 pF
     - 63.7
     - 11.5
     - 71.2
     - 11.4
     - 36.8
   * - ff_hot
     - open, 200 pF
     - 63.1
     - 12.1
     - 71.9
     - 11.6
     - 36.9
   * - ff_hot
     - open, 300 pF
     - 54.9
     - 12.8
     - 67.4
     - 12.5
     - 36.9
   * - ss_hot
     - 32 ohm, 200 pF
     - 70.2
     - 4.1
     - 69.9
     - 5.2
     - 29.1
   * - ss_hot
     - 300 ohm, 200 pF
     - 70.0
     - 6.0
     - 74.6
     - 6.1
     - 30.0
   * - ss_hot
     - open, 200 pF
     - 69.6
     - 6.4
     - 75.7
     - 6.3
     - 30.1
   * - ss_hot
     - open, 300 pF
     - 63.8
     - 6.6
     - 72.8
     - 6.5
     - 30.1

The crossover moves by a factor of 1.4 to 1.6 between 32 ohm and open with 200 pF (1.5 to
1.6 with the 1:3 driver). Every case with 200 pF holds 55 deg (63.2 deg worst, channel,
open, ff_hot), and 300 pF alone keeps 54.9 deg at ff_hot (51.7 deg with the 1:3 driver).
The channel's margin into 32 ohm fell most at ss_cold, 70.5 deg against 72.0 deg, where
the review of the change expected drv's pole and zero to cost most (LV3). With
the higher gain the loop gain at 30 kHz into 32 ohm is 28.8 dB at ss_cold and 29.1 dB at
ss_hot (26.7 and 27.0 dB before), so it now meets the 28 dB of the plan's budget. We kept
Cc at 3.0 pF, which holds the 300 pF case above 50 deg at ff_hot.

Transconductance against output current
---------------------------------------

The loop gain above is a small-signal figure at quiescence. Within a tone the output
current moves, and with it the second stage's transconductance. The gm_sweep bench holds
out at vdd/2 (where the loop holds it at com) with a DC source, drives ab_core's drv from a
source in place of the driver, takes ab_core's bias from bias_gm through a copy of the
driver's diode xbd, and sweeps drv in 0.1 mV steps from -45 to +45 mA of output current.
dIout/ddrv is the slope of that curve. The runs are ``make gm``, that is ``signoff sim
signoff/smidgenull.toml gm_sweep --corner tt,ss_cold --schematic`` and ``signoff sim
signoff/smidgenull.toml gm_sweep --corner tt --at vdd=2.7 --schematic`` at 52afe59, on
ab_core's schematic, no mismatch. Iout is the current that the stage delivers into out.

.. image:: gm_sweep.png

.. list-table::
   :header-rows: 1

   * - Iout (mA)
     - tt, 3.3 V (mS)
     - tt, 2.7 V (mS)
     - ss_cold, 2.7 V (mS)
   * - -40
     - 3758
     - 3101
     - 3386
   * - -20
     - 2547
     - 2443
     - 2500
   * - -10
     - 1415
     - 1449
     - 1552
   * - -5
     - 659
     - 709
     - 804
   * - -2
     - 157
     - 185
     - 207
   * - -1
     - 25.4
     - 34.4
     - 39.5
   * - 0
     - 24.3
     - 21.6
     - 21.3
   * - 1
     - 109
     - 154
     - 219
   * - 2
     - 425
     - 497
     - 747
   * - 5
     - 1254
     - 1353
     - 2024
   * - 10
     - 2295
     - 2311
     - 3228
   * - 20
     - 3767
     - 3436
     - 4319
   * - 40
     - 5478
     - 4080
     - 4612
   * - least within 2 mA
     - 16.6 at -0.80 mA
     - 14.6 at -0.67 mA
     - 12.4 at -0.50 mA
   * - drv at 0 mA (V)
     - 0.9953
     - 0.9948
     - 1.0379

The slope is least just on the sinking side of quiescence, and rises about 100 times by
5 mA either way and about 200 times by 40 mA. The tone's peak current at 0.03 Vrms into
32 ohm, 1.3 mA, just reaches the rise, which is where THD peaks (Audio-band gain of the
driver).

Beside the loop gain: with the Miller share x/(1 + x) of Design, x = Gm2 times 32 ohm and
Gm2 = dIout/ddrv times drv's gain from o1 (17.7 at tt and 17.6 at ss_cold at 10 kHz, from
the table of Audio-band gain of the driver), the sweep gives the estimates below. They are
worked by hand from the two runs and were not simulated as such. The loop gain at 30 kHz is
the pm bench's into 32 ohm and 200 pF at the corner's supply in the CI run of 615ef52 (ab_core
extracted); the gm_sweep runs above are on ab_core's schematic. drv's gain at 30 kHz lies
between the 10 kHz and 100 kHz figures (17.7 and 13.8 at tt), so x is a little smaller
there than these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at 30 kHz, quiescent (dB)
     - Gm2 at quiescence (mS)
     - x at quiescence
     - x at the least slope
     - loop gain at the least slope (dB)
     - x at 5 mA
   * - tt, 3.3 V
     - 32.3
     - 430
     - 13.8
     - 9.4
     - 32.0
     - 710 (-5 mA: 373)
   * - ss_cold, 2.7 V
     - 28.8
     - 375
     - 12.0
     - 7.0
     - 28.3
     - 1140 (-5 mA: 453)

The loop gain at the least slope is the quiescent figure plus 20 log of the ratio of the
two shares x/(1 + x). Over a tone's swing the loop gain at 30 kHz therefore moves by about
0.3 dB at tt and 0.5 dB at ss_cold below its quiescent figure, and by 0.6 to 0.7 dB above
it once the current passes a few mA. With the 1:3 driver, x was 2.9 at quiescence (tt,
2.7 V), a share of 0.74, so by the same estimate the loop gain rose by up to 2.6 dB over
the swing, against 0.6 to 0.7 dB now. The model's
stage, swept through the op-amp's follower at tt and 3.3 V, gave 426 mS at quiescence from
o1 (Signal model, Agreement at 0.1 Vrms, ab_core extracted), against 430 mS here.

Every point of the DC sweep needs ngspice's gmin stepping, so the bench sweeps that stretch
alone, found by a 5 mV sweep from 0.5 to 1.6 V first, and each run takes about 5 minutes on
one thread. The same sweep with ab_core extracted (``signoff sim signoff/smidgenull.toml
gm_sweep --corner tt,ss_cold`` at 449fb62, 3.3 and 2.7 V) gave the same slopes at tt to
0.1 mS and at ss_cold within 3 mS at every listed current (12.4 mS least, 21.2 mS at
quiescence), with drv 1.2 mV higher at ss_cold. ff_hot and ss_hot were not swept, nor was
the extracted core at tt and 2.7 V.

What the benches can show
-------------------------

- The pm bench breaks the loop at the op-amp's output with double injection. Cc and Rz
  close the inner loop inside the op-amp, on the amplifier side of the break, so an
  unstable inner loop gives a loop gain with right-half-plane poles, which its phase
  margin cannot flag. Into 1 pF it reported 78 deg while the circuit oscillated.
- The stab bench starts from the operating point, kicks each o1 with 40 fC, and runs with
  a 2 ns maximum step. It prints the peak-to-peak of out - com before the kicks and 2 us
  after them, with the jack open (nothing on out but 200 fF of wire) and with 32 ohm and
  200 pF. It found the 35 MHz oscillation in one 20 s run.
- The iq bench's 0.5 us maximum step spans 17 periods of a 35 MHz oscillation. A
  rail-to-rail oscillation still shows as a large ripple in its window (it did, 2.6 V at
  ss_cold), but a small or growing ring near 10 to 40 MHz is damped by the integration and
  reads as settled. Its ripple is a check on gross faults only.

Both ac benches (pm and stab) need an operating point, and ngspice found none at ss_cold
with 300 ohm or no load. A 50 ohm path through 1 kH between out and com holds them
together at DC and is open above 100 Hz. With the driver's gain of 17, gmin stepping
still fails in some runs at ss_cold. ngspice then falls back to a pseudo-transient, which
the configurations run for 500 us instead of the default 10 us, so that vcm's 10 us filter
and both loops settle; the points it gives match those that Newton finds where it converges
(out and com at 1.3500 V).

Current at clipping
-------------------

When out clips high the loop drives o1 toward vss. Without a limit xmd then drove 1.7 mA
at tt, 2.7 V, 0.9 Vrms and 3.1 mA at 3.6 V, 1.4 Vrms into its diode and the analog
ground (scratch decks made from the thd run folder, with a probe in xmd's drain). The
driver has a current limit of four devices in ota_rr:

- xsense, a copy of the diode xdd on drv at 1:3.75 (the same length), draws 1.7 uA at
  quiescence.
- xsenseref, a copy of the 10 uA bias source, pulls the node sense to within a few mV of
  vdd while xsense draws less than 10 uA, so xsensediode and xpullup are off.
- Once xdd carries more than about 37.5 uA (six times its quiescent current), the excess
  over 10 uA flows through the diode xsensediode and xpullup copies it 1:4 into o1. This
  caps drv, and with it the current that M1 and M2 draw, where the limit held it with the
  1:3 driver (xdd at 200 uA, 1:20 copy).

The limit's loop (o1, xmd, drv, xsense, xpullup) has one high-impedance node, o1, so it
settles without ringing. The limit engages only once out is already clipped: THD at 0.5 and
0.7 Vrms moved by 0.03 dB or less when it was added to the present driver. With the 1:20
copy kept from the 1:3 driver, the limit tripped 0.37 V higher on drv, and the peak current
from vss rose to 1.34 mA at tt, 2.7 V, 0.9 Vrms (design review, LV1). We did not use a
cascode in series with xmd (ngspice found no operating point at ss_cold in the ac benches
with it) or a clamp on o1 (below).

Peak current from vss in the thd bench, on the schematic with the drawn core extracted,
from ``signoff sim signoff/smidgenull.toml thd --corner C --at vdd=V --at arms=A``. The
unclipped figure is the same corner and supply at 0.7 Vrms, or at 0.5 Vrms for 2.7 V
away from tt. Without a limit, 2.46 mA comes from the same run on the 1:3 driver and
3.92 mA from its scratch copy with the probe in xmd.

.. list-table::
   :header-rows: 1

   * - corner
     - supply (V)
     - tone (Vrms)
     - no limit, 1:3 driver (mA)
     - limit, 1:3 driver (mA)
     - present (mA)
     - unclipped, present (mA)
   * - tt
     - 2.7
     - 0.9
     - 2.46
     - 1.09
     - 1.09
     - 0.93
   * - tt
     - 3.6
     - 1.4
     - 3.92
     - 1.23
     - 1.28
     - 1.04
   * - ss_cold
     - 2.7
     - 0.9
     - not run
     - 0.84
     - 0.94
     - 0.70
   * - ss_hot
     - 2.7
     - 0.9
     - not run
     - 1.13
     - 1.02
     - 0.93
   * - ff_hot
     - 2.7
     - 0.9
     - not run
     - 1.48
     - 1.35
     - 1.27
   * - ff_hot
     - 3.6
     - 1.4
     - not run
     - 1.64
     - 1.53
     - 1.40

Every clipped case stays within 1.34 times its unclipped figure (ss_cold). When the limit
was first added to the 1:3 driver we ran thd, pm (all four loads), stab and noise at every
corner and iq at tt, ss_cold and ff_hot (``signoff sim signoff/smidgenull.toml BENCH
--corner C``), and compared them with runs without it:

- thd at all four corners moved by 0.01 dB or less (-69.8 dB worst, ss_cold, 2.7 V,
  0.5 Vrms).
- pm at tt and ff_hot moved by 0.2 deg or less (62.0 deg open and 51.7 deg with 300 pF
  at ff_hot, against 62.1 and 51.9 deg). At ss_cold and ss_hot it was within 0.1 deg.
- stab at ss_cold and ff_hot and noise at ss_hot (17.5 uV) were unchanged.
- The quiescent current of an idle transient without mismatch was 305.7 uA at tt with and
  without the limit (a scratch deck from the iq run folder). The iq row's mismatch samples
  moved (159 to 215 uA before, 165 to 223 uA after at ss_cold, 451 to 541 uA at ff_hot),
  because the new devices take draws of their own.

An NMOS clamp from vdd to o1, its gate set by a replica of xmd at 320 uA through an NMOS
diode, failed for lack of headroom. The clamp's gate must sit one NMOS gate voltage with
body effect above vdd minus xmd's gate voltage, which is above vdd at 2.7 V and at 3.6 V,
so the bias source fell into triode and o1 still fell to 1.36 V. It gave 1.94 mA at tt,
2.7 V, 0.9 Vrms and 3.20 mA at 3.6 V, 1.4 Vrms (scratch decks from the thd run folder).

Stability at every output current
---------------------------------

Once the output carries a few milliamps, one output device turns off and the other's
limiter cuts in (M7 for A, M8 for B), so that gate node leaves its diode and keeps only its
own capacitance. The second stage's transconductance above 10 MHz then grows with Mp's or
Mn's, many times over its quiescent value, and the inner Miller loop crossed over past its
poles: both op-amps rang near 44 MHz from 4 mA up (Design failures, entry 49). A series R
and C across each limiter now holds the free node's impedance:

- A: 500 ohm (res_high_po, w 2.85, l 3.1) with 30 pF (cap_mim_m3_1, 100 by 150 um) from A
  to ya. B: 500 ohm with 20 pF from B to zb. A needs more because Mp's gate is larger.
- Once the limiter cuts in, M5 (or M6) is in triode and ya (or zb) sits at its rail, so the
  network damps the node to the rail exactly when it is free.
- While the diode is in use the limiter is closed and the network only bypasses it, so the
  quiescent loop keeps most of its margin. The series R-C to the rails that the plan named
  costs the outer loop with light loads 50 deg at zero current (entry 50).
- No DC flows in the network, so the swing of A and B, the output drive, the quiescent
  current and the offset do not move.

The bypass still costs the quiescent outer loop some margin with light loads (entry 52),
which Cc of 3.24 pF (3.0 before) and Rz of 1.5 kohm (0.97 kohm before) win back. The loop
gain at 30 kHz falls by 0.67 dB, to 28.1 dB at ss_cold (pm bench, zero current, 32 ohm, CI
run of e38a469 with ab_core extracted).

Rows hold the result at every corner with a DC current from out into com of 0, 1, 1.5, 4,
10, 30 and 45 mA each way, which loads the channel and the common output at opposite
currents: the outer loops by double injection at each output (pm_load_channel,
pm_load_common and their gain margins), 300 ohm with 1.5 mA, the inner loop opened at
the far end of Rz on the op-amp alone (pm_inner, gm_inner), a kick with 2 ns steps
(ring_load) and a tone (tone_hf). The inner bench is the op-amp with its bias and trim DAC,
its outer loop closed through 1 kH at DC only, 32 ohm and 200 pF to a mid-supply source.
The margins read by tools/margins.py are the least over every 0 dB crossing and every
crossing of -180 deg in 100 Hz to 1 GHz.

The least margins over the currents, from ``signoff run signoff/smidgenull.toml`` in ``.ci/run`` on a clean clone of e38a469 (ab_core extracted, rest schematic, no mismatch). The inner loop:

.. list-table::
   :header-rows: 1

   * - corner
     - inner PM, least (deg)
     - inner gain margin, least (dB)
   * - tt
     - 51.8 at +45 mA
     - 11.8 at +45 mA
   * - ss_cold
     - 53.7 at +45 mA
     - 11.4 at +45 mA
   * - ff_hot
     - 52.1 at +45 mA
     - 12.7 at +45 mA
   * - ss_hot
     - 61.6 at +45 mA
     - 13.0 at +45 mA

The outer loops, 32 ohm and 200 pF unless marked, in the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - channel PM (deg)
     - common PM (deg)
     - channel gain margin (dB)
     - common gain margin (dB)
     - channel PM, 300 ohm (deg)
     - common PM, 300 ohm (deg)
   * - tt
     - 52.8 at +1.5 mA
     - 55.9 at +1.5 mA
     - 12.8 at -45 mA
     - 13.5 at -45 mA
     - 51.9 at -1.5 mA
     - 58.1 at +1.5 mA
   * - ss_cold
     - 51.8 at +1 mA
     - 55.7 at +1 mA
     - 15.1 at -30 mA
     - 14.2 at -45 mA
     - 61.0 at -1.5 mA
     - 68.5 at +1.5 mA
   * - ff_hot
     - 57.7 at -4 mA
     - 59.0 at +1.5 mA
     - 10.7 at -45 mA
     - 11.2 at -1.5 mA
     - 54.9 at -1.5 mA
     - 60.7 at +1.5 mA
   * - ss_hot
     - 55.2 at +1 mA
     - 56.0 at +1 mA
     - 15.2 at -45 mA
     - 14.4 at -45 mA
     - 62.5 at -1.5 mA
     - 68.6 at +1.5 mA

The outer loop's margin is least just past the handover, near 1 to 2 mA (1.5 mA in a
sweep in 0.5 mA steps), where a gate
node has just left its diode while its output device's transconductance is still small
(entry 53). The inner loop's margin is least at 45 mA sourcing, where Mp's transconductance
is largest.

The tone bench shows what the rows cannot: during a 10 kHz tone the output current passes
from one device to the other twice a period, and each time the gate node that turns off
falls by about 0.9 V while its bypass capacitor must move its charge through a limiter and
mirror device that are nearly off. out - com carries a short burst above 2 MHz there, up to
1.82 mV at the slow corners (ss_cold, 3.0 V, 0.7 Vrms) and 1.08 mV at tt, which misses tone_hf's 1 mV (entry 54). Away from the
crossings the same runs read 0.0004 mV or less, so it is the handover's burst, not a ring.

Open after this revision
------------------------

- tone_hf and tone_hf_0v7 miss 1 mV at the slow corners with the handover's burst (entry
  54), and stay in signoff/pending.
- Cables above 300 pF between out and com are outside what the op-amp holds: 55.1 deg
  with 300 pF alone at ff_hot (row pm_cable_channel). 46 deg with 400 pF and 14 deg with
  1 nF were measured with the 1:3 driver and not rerun.
- The gain margin of the channel's outer loop with light loads is 5 to 10 dB at zero current
  (5.0 dB with 300 pF alone at ff_hot in the same run; 5.2 dB before the bypass, in a scratch deck on the schematic of 4b0e622); no row holds a gain margin there.
- The inner loop measured in place, with the outer loop closed (Audio-band gain of the
  driver), is a different figure from pm_inner and was not rerun.
