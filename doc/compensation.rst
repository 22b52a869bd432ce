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

From ``build/scratch/pm3.sh``-style runs of ``signoff sim signoff/smidgenull.toml pm
--corner C --at rload=R`` on this revision, with the drawn core extracted and the other
blocks schematic. Open is 200 pF alone between out and com. Channel and common loops, with
the channel's loop gain at 30 kHz.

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
     - 69.7
     - 6.0
     - 70.4
     - 7.3
     - 30.9
   * - tt
     - 300 ohm, 200 pF
     - 68.5
     - 8.5
     - 74.8
     - 8.5
     - 32.8
   * - tt
     - open
     - 68.0
     - 9.0
     - 75.7
     - 8.7
     - 33.0
   * - ss_cold
     - 32 ohm, 200 pF
     - 72.6
     - 3.9
     - 72.1
     - 4.9
     - 27.0
   * - ss_cold
     - 300 ohm, 200 pF
     - 72.4
     - 5.7
     - 76.8
     - 5.8
     - 29.3
   * - ss_cold
     - open
     - 72.1
     - 6.1
     - 77.9
     - 5.9
     - 29.6
   * - ff_hot
     - 32 ohm, 200 pF
     - 67.0
     - 8.4
     - 69.0
     - 9.9
     - 35.0
   * - ff_hot
     - 300 ohm, 200 pF
     - 65.2
     - 11.4
     - 73.1
     - 11.3
     - 36.6
   * - ff_hot
     - open
     - 64.7
     - 12.0
     - 73.9
     - 11.6
     - 36.8
   * - ss_hot
     - 32 ohm, 200 pF
     - 72.3
     - 4.0
     - 71.9
     - 5.0
     - 27.3
   * - ss_hot
     - 300 ohm, 200 pF
     - 71.8
     - 5.9
     - 76.7
     - 6.1
     - 29.8
   * - ss_hot
     - open
     - 71.3
     - 6.4
     - 77.8
     - 6.2
     - 30.1

The crossover now moves by a factor of 1.5 to 1.6 between 32 ohm and open, against 2.6
before. Every case holds 55 deg. The loop gain at 30 kHz into 32 ohm is 27.0 dB at
ss_cold, 1 dB short of the 28 dB that the plan's budget asks. We did not close that gap
with a smaller Cc, since 2.5 pF leaves 36 deg open at ff_hot with the Zobel in place. The
THD rows keep 9.8 dB of margin at their worst case (ss_cold, 2.7 V, 0.5 Vrms, -69.8 dB),
because the second stage's linearity improved with its gain.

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

With out clipped (2.7 V, 0.9 Vrms at tt) xmd's current is not limited, and the thd bench
prints a peak of 2.46 mA from vss against 0.97 mA at 0.7 Vrms (4.1 mA before). A cascode
limiter in series with xmd (limit at 2.5 times its quiescent current) brought the clipping
peak to 1.0 mA, but ngspice then found no operating point at ss_cold in any ac bench, so
it was taken out. This stays open in signoff/pending.

Open after this revision
------------------------

- After M5 and M6 were widened to bring the quiescent current to 306 uA at tt (500 uA at
  ff_hot), the pm table above was not rerun at every corner. A rerun at ss_cold with 32 ohm
  fell back to ngspice's transient operating point and gave 2.8 MHz and 25.7 dB, which we
  do not trust; with the DC path at 50 ohm instead of 32 ohm no run at ss_cold fell back.
  The pm rows of the next whole run decide these figures.
- Cables above 300 pF between out and com are outside what the op-amp holds: 51.9 deg
  with 300 pF alone at ff_hot (row pm_cable_channel), 46 deg with 400 pF, 14 deg with 1 nF.
