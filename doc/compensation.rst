Op-amp compensation
===================

The op-amp is a two-stage Miller design. The folded-cascode first stage drives the
high-impedance node o1. From o1 the PMOS common source xmd drives the diode-and-sink
node drv, M1 and M2 copy drv into the adaptive loads at A and B, and the adaptive loads
mirror into Mp and Mn. Everything from o1 to out is the second stage, with one
transconductance Gm2 from o1 to the output current. Cc (3.0 pF) in series with Rz (about
1 kohm) runs from out back to o1. A Zobel leaf (16 ohm in series with 100 pF, to vsso)
sits on each op-amp's output, outside the drawn core.

Design
------

With Miller compensation the loop's unity-gain frequency is gm1/Cc times
x/(1 + x), where x = Gm2 |Z_load| is the second stage's gain into the load. The first
circuit's second stage was a 1:1 current copy of the driver and gave x of about 0.6 into
32 ohm, so the crossover moved from 4.8 MHz into 32 ohm to 12 MHz with the jack open, past
the output pole. We raised Gm2 instead of moving Cc:

- xdd carries a third of M1's current and a sink xds takes the rest, so drv has a
  voltage gain of three and M1 and M2 are three times xdd. The loop still sets M1 and M2 to
  100 uA, so the quiescent current of Mp and Mn does not depend on the sink.
- xmd is twice as wide (W = 160 um, gm/ID 13 at 100 uA).
- M1 and M2 are shorter (W = 40 um, L = 1 um), so the drv pole stays above 200 MHz.

The second stage's small-signal transconductance is 51 mS at tt (an AC run of the stage
with out held at AC ground), against about 20 mS before. Its internal poles, from the
operating point at tt, are A at 90 MHz (gm5 over Mp's gate), B at 160 MHz, drv at
210 MHz. Its phase reaches -45 deg at about 20 MHz.

The second stage's internal poles are also inside the inner Miller loop (out, Cc, o1,
the second stage, out). With nothing on the output that loop crosses over far above
those poles and oscillates near 35 MHz with a rail-to-rail swing, with the 200 pF
between out and com or without it, because out and com then swing together and the
headphone capacitance sees no voltage. The Zobel holds the inner loop: at 30 MHz it is
16 ohm in series with 53 ohm of reactance, to vsso. Without it the kick bench oscillates
at tt (1.2 V peak-to-peak) and an idle transient oscillates at ss_cold. With an ideal
100 pF and no resistor the kick bench still oscillates at tt.

Cc is sized against the largest load capacitance, 200 pF plus the Zobel. Rz near 1 kohm
keeps the right-half-plane zero away. A larger Rz (2 kohm and up) moves the zero low
enough to lift the loop gain near 30 MHz above 0 dB again with the jack open at ff_hot,
so we kept the smaller one.

Crossover and phase margin
--------------------------

From the pm bench's runs in the CI run of this revision (``signoff run
signoff/smidgenull.toml`` through ``.ci/run``, run logs of the pm rows), with the drawn
core extracted and the other blocks schematic, no mismatch. Open is the load capacitance
alone between out and com. Channel and common loops, with the channel's loop gain at
30 kHz. No run fell back to ngspice's transient operating point.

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
     - 69.0
     - 5.8
     - 69.3
     - 7.1
     - 30.6
   * - tt
     - 300 ohm, 200 pF
     - 66.6
     - 8.5
     - 73.4
     - 8.6
     - 32.7
   * - tt
     - open, 200 pF
     - 65.6
     - 9.1
     - 74.3
     - 8.8
     - 33.0
   * - tt
     - open, 300 pF
     - 57.1
     - 9.5
     - 69.2
     - 9.4
     - 33.0
   * - ss_cold
     - 32 ohm, 200 pF
     - 72.0
     - 3.7
     - 71.1
     - 4.8
     - 26.7
   * - ss_cold
     - 300 ohm, 200 pF
     - 70.7
     - 5.7
     - 75.6
     - 5.8
     - 29.2
   * - ss_cold
     - open, 200 pF
     - 70.1
     - 6.1
     - 76.8
     - 6.0
     - 29.6
   * - ss_cold
     - open, 300 pF
     - 63.8
     - 6.3
     - 73.5
     - 6.3
     - 29.6
   * - ff_hot
     - 32 ohm, 200 pF
     - 66.1
     - 8.1
     - 67.8
     - 9.7
     - 34.8
   * - ff_hot
     - 300 ohm, 200 pF
     - 63.1
     - 11.5
     - 71.6
     - 11.5
     - 36.6
   * - ff_hot
     - open, 200 pF
     - 62.0
     - 12.2
     - 72.4
     - 11.8
     - 36.8
   * - ff_hot
     - open, 300 pF
     - 51.7
     - 12.9
     - 65.4
     - 12.9
     - 36.8
   * - ss_hot
     - 32 ohm, 200 pF
     - 71.7
     - 3.8
     - 70.9
     - 4.9
     - 27.0
   * - ss_hot
     - 300 ohm, 200 pF
     - 70.0
     - 5.9
     - 75.3
     - 6.1
     - 29.7
   * - ss_hot
     - open, 200 pF
     - 69.0
     - 6.5
     - 76.5
     - 6.3
     - 30.1
   * - ss_hot
     - open, 300 pF
     - 61.6
     - 6.7
     - 72.4
     - 6.6
     - 30.1

The crossover moves by a factor of 1.5 to 1.6 between 32 ohm and open with 200 pF, against 2.6
before. Every case with 200 pF holds 55 deg (62.0 deg worst, channel, open, ff_hot). The
loop gain at 30 kHz into 32 ohm is 26.7 dB at ss_cold and 27.0 dB at ss_hot, 1.3 dB short
of the 28 dB that the plan's budget asks. We did not close that gap with a smaller Cc,
since 2.5 pF leaves 36 deg open at ff_hot with the Zobel in place. The THD rows keep
9.8 dB of margin at their worst case (ss_cold, 2.7 V, 0.5 Vrms, -69.8 dB), because the
second stage's linearity improved with its gain.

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
together at DC and is open above 100 Hz.

Current at clipping
-------------------

When out clips high the loop drives o1 toward vss. Without a limit xmd then drove 1.7 mA
at tt, 2.7 V, 0.9 Vrms and 3.1 mA at 3.6 V, 1.4 Vrms into its diode and the analog
ground (scratch decks made from the thd run folder, with a probe in xmd's drain). The
driver now has a current limit of four devices in ota_rr:

- xsense, a 1:20 copy of the diode xdd on drv, draws 1.7 uA at quiescence.
- xsenseref, a copy of the 10 uA bias source, pulls the node sense to within a few mV of
  vdd while xsense draws less than 10 uA, so xsensediode and xpullup are off.
- Once xdd carries more than about 200 uA (xmd near three times its 100 uA), the excess
  over 10 uA flows through the diode xsensediode and xpullup copies it 1:4 into o1. This
  holds o1 at the point where xmd carries about 300 uA.

The limit's loop (o1, xmd, drv, xsense, xpullup) has one high-impedance node, o1, so it
settles without ringing. The limit engages only once out is already clipped: at 0.7 Vrms
into 32 ohm xmd peaks near 117 uA (tt, 2.7 V). We did not use a cascode in series with
xmd (ngspice found no operating point at ss_cold in the ac benches with it) or a clamp on
o1 (below).

Peak current from vss in the thd bench, on the schematic with the drawn core extracted,
from ``signoff sim signoff/smidgenull.toml thd --corner C --at vdd=V --at arms=A``. The
unclipped figure is the same corner and supply at 0.7 Vrms, or at 0.5 Vrms for 2.7 V
away from tt. Before the limit, 2.46 mA comes from the same run on the previous revision
and 3.92 mA from its scratch copy with the probe in xmd.

.. list-table::
   :header-rows: 1

   * - corner
     - supply (V)
     - tone (Vrms)
     - before (mA)
     - with the limit (mA)
     - unclipped (mA)
   * - tt
     - 2.7
     - 0.9
     - 2.46
     - 1.09
     - 0.91
   * - tt
     - 3.6
     - 1.4
     - 3.92
     - 1.23
     - 1.01
   * - ss_cold
     - 2.7
     - 0.9
     - not run
     - 0.84
     - 0.68
   * - ss_hot
     - 2.7
     - 0.9
     - not run
     - 1.13
     - 0.91
   * - ff_hot
     - 2.7
     - 0.9
     - not run
     - 1.48
     - 1.24
   * - ff_hot
     - 3.6
     - 1.4
     - not run
     - 1.64
     - 1.36

Every clipped case stays within 1.24 times its unclipped figure. We ran thd, pm (all four
loads), stab and noise at every corner and iq at tt, ss_cold and ff_hot with the limit
(``signoff sim signoff/smidgenull.toml BENCH --corner C``), and compared them with runs of
the previous revision where we had them:

- thd at all four corners moves by 0.01 dB or less (-69.8 dB worst, ss_cold, 2.7 V,
  0.5 Vrms).
- pm at tt and ff_hot moves by 0.2 deg or less (62.0 deg open and 51.7 deg with 300 pF
  at ff_hot, against 62.1 and 51.9 deg). At ss_cold and ss_hot it is within 0.1 deg of
  the table above.
- stab at ss_cold and ff_hot and noise at ss_hot (17.5 uV) are unchanged.
- The quiescent current of an idle transient without mismatch is 305.7 uA at tt with and
  without the limit (a scratch deck from the iq run folder). The iq row's mismatch samples
  moved (159 to 215 uA before, 165 to 223 uA now at ss_cold, 451 to 541 uA at ff_hot),
  because the new devices take draws of their own.

An NMOS clamp from vdd to o1, its gate set by a replica of xmd at 320 uA through an NMOS
diode, failed for lack of headroom. The clamp's gate must sit one NMOS gate voltage with
body effect above vdd minus xmd's gate voltage, which is above vdd at 2.7 V and at 3.6 V,
so the bias source fell into triode and o1 still fell to 1.36 V. It gave 1.94 mA at tt,
2.7 V, 0.9 Vrms and 3.20 mA at 3.6 V, 1.4 Vrms (scratch decks from the thd run folder).

Open after this revision
------------------------

- The loop gain at 30 kHz stays 1.3 dB under the plan's 28 dB budget at ss_cold (above).
- Cables above 300 pF between out and com are outside what the op-amp holds: 51.7 deg
  with 300 pF alone at ff_hot (row pm_cable_channel), 46 deg with 400 pF, 14 deg with 1 nF.
