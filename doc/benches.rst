Design benches
==============

These benches have no row of their own. Each was run with
``signoff sim signoff/smidgenull.toml BENCH --corner C`` on the schematic of this revision,
without mismatch unless a sample count is given. tt is 3.3 V and 27 C, ss_cold 2.7 V and
-20 C with res and cap high, ff_hot 3.6 V and 85 C with res and cap low, and ss_hot 2.7 V
and 85 C with res and cap high. vlogic is 1.8 V at tt, 1.98 V at ff_hot and 1.62 V at both
slow corners.

Trim range
----------

The trim bench holds codes 0, 64 and 127 on the whole circuit and reads OUT - COM. The
step stays inside the 0.56 mV that the residual budget allows, and the range covers the
specification's ±25 mV at every corner and stays inside ±36 mV at ff_hot, where it is
widest. Each row is ``signoff sim signoff/smidgenull.toml trim --corner C`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (mV)
     - code 64 (mV)
     - code 127 (mV)
     - step (mV)
   * - tt
     - -26.2
     - 0.02
     - 25.9
     - 0.410
   * - ss_cold
     - -26.4
     - 0.08
     - 26.2
     - 0.414
   * - ff_hot
     - -29.6
     - 0.26
     - 29.8
     - 0.468
   * - ss_hot
     - -29.4
     - 0.09
     - 29.2
     - 0.462

Level shifter
-------------

The lsup bench drives ls_up through 1 kohm with 10 ns edges into 20 fF. The margin is the
pull-down current with its gate at vlogic over the cross-coupled PMOS current with its gate
at 0 V, both at vdd/2. The hardest case is ss at -20 C with vdd 3.6 V and vlogic 1.62 V,
which no locked corner pairs; it was run as ss_cold with vdd moved to 3.6 V.

.. list-table::
   :header-rows: 1

   * - case
     - rise delay (ns)
     - fall delay (ns)
     - margin
     - idle current (nA)
   * - tt
     - 1.15
     - 3.59
     - 13.1
     - 0.02
   * - ss_cold
     - 2.31
     - 5.82
     - 15.4
     - 0.01
   * - ff_hot
     - 0.27
     - 2.54
     - 13.8
     - 0.56
   * - ss, -20 C, 3.6 V, 1.62 V
     - 2.98
     - 5.27
     - 7.7
     - 0.01

Comparator
----------

The cmp bench drives out and com through 10 ohm and 200 pF each, with the logic's clock
timing, and strobes ±0.3 mV in both swap states and a staircase for the offset. Without
mismatch all decisions were right and the held result never changed at any corner. Kickback
is the largest step seen on out and com at the source side. The offset is read in the
staircase's 0.5 mV steps, so ±0.25 mV means a trip inside the step around zero, and clk to
q is taken at the trip, with 0 to 0.5 mV of overdrive. Each row is
``signoff sim signoff/smidgenull.toml cmp --corner C`` on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - wrong decisions
     - kickback out / com (mV)
     - offset (mV)
     - clk to q (ns)
   * - tt
     - 0
     - 0.17 / 0.17
     - -0.25
     - 66
   * - ss_cold
     - 0
     - 0.04 / 0.03
     - +0.25
     - 333
   * - ff_hot
     - 0
     - 0.27 / 0.27
     - -0.25
     - 47
   * - ss_hot
     - 0
     - 0.07 / 0.07
     - +0.25
     - 170

Ten mismatch samples at each corner (``signoff sim signoff/smidgenull.toml cmp --corner C
--samples 10``, schematic) gave these trip offsets. In those samples the ±0.3 mV decisions
follow each sample's own offset, as they should, and the held result never changed.

.. list-table::
   :header-rows: 1

   * - corner
     - offset range (mV)
     - sigma (mV)
   * - tt
     - -1.75 to +0.75
     - 0.78
   * - ss_cold
     - -1.75 to +0.75
     - 0.76
   * - ff_hot
     - -2.25 to +0.75
     - 1.06
   * - ss_hot
     - -1.25 to +0.75
     - 0.62

Every sigma is inside the 2 mV budget, though ten samples pin a sigma down only to about a
quarter of its value.

Comparator noise
----------------

ngspice has no periodic noise analysis, so the cmp_noise bench estimates the comparator's
input noise from ``.noise`` at the start of a decision. clk is held high by a DC level, so
the tail is on, the resets are off and the enable switches are open. Sources at vdd/2 drive
the pair's gates directly, as the sampled inputs would hold them, which also keeps the swap
switches' noise away from the pair. Zero-volt sources hold dp and dn at vss, their reset
level, and read the differential current that the pair integrates onto them.

The pair integrates until its drains reach about 1 V, where the latch pfets begin to
conduct and regeneration takes over. A second comparator in the same deck, released from
reset with 1 mV of input, gives that integration time T in a transient, and the noise is
integrated from 100 Hz to 1/(2T), the noise bandwidth of an integration over T. Noise below
100 Hz barely changes over the 1.7 ms of both searches, so it acts as offset, which the swap
cancels. Each row is ``signoff sim signoff/smidgenull.toml cmp_noise --corner C`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - pair current (uA)
     - T (ns)
     - 1/(2T) (MHz)
     - density at 100 Hz / at 1/(2T) (nV/√Hz)
     - input noise (uVrms)
   * - tt
     - 53
     - 12.8
     - 39
     - 103 / 11.4
     - 80
   * - ss_cold
     - 9.6
     - 99.6
     - 5.0
     - 65 / 18.4
     - 42
   * - ff_hot
     - 85
     - 8.0
     - 62
     - 131 / 10.1
     - 97
   * - ss_hot
     - 19
     - 55.4
     - 9.0
     - 85 / 20.2
     - 61

The estimate stays inside the 0.15 mVrms budget at every corner, with ff_hot the worst at
97 uVrms, where the short integration passes the widest band. A run of the same deck at tt
that also printed ngspice's noise summary gave all of it to the two input devices. Five
nfets that hold control nodes at vss read nan there, which is the kit's fully-on nfet, and
they reach the pair only in common mode. The kT/C noise that the enable switches leave on
the pair's gates when they open is not in this figure, since ``.noise`` cannot see a
sampling event.

Settling at the strobes
-----------------------

The top bench prints strobe_error_mv, the largest movement of OUT - COM over the 10 us
before any of the fourteen strobes, where the comparator's switches open. A trim step
reaches the output through the filter's noise gain and rings. In the ss_hot waveform the
ring is near 23 kHz and the error falls by about five for every extra cycle of settling, a
decay time near 12 us. The largest error follows the first step of 32 codes in each search.
Each figure is ``signoff sim signoff/smidgenull.toml top --corner C`` on the schematic
without mismatch. The four mismatch samples of the same runs stayed within 0.02 mV of these
errors.

.. list-table::
   :header-rows: 1

   * - corner
     - SETTLE_CYCLES 4 (mV)
     - SETTLE_CYCLES 5 (mV)
     - SETTLE_CYCLES 6 (mV)
   * - tt
     - 0.069
     - not run
     - 0.0006
   * - ss_cold
     - 0.190
     - not run
     - 0.007
   * - ff_hot
     - 0.014
     - not run
     - 0.0001
   * - ss_hot
     - 0.315
     - 0.059
     - 0.011

Five cycles, the first fix in the plan, still missed the 0.05 mV budget at ss_hot, so the
logic holds each trial for six cycles and strobes 110 us after the change. The whole
calibration takes 300 us more than with five cycles and 600 us more than with four, and the
bench's tone now starts at 2.3 ms and the run ends at 2.6 ms. With six cycles the residual
offset after calibration was -0.37 mV at tt, -0.45 mV at ss_cold, -0.09 mV at ff_hot and
+0.09 mV at ss_hot, and the tone's gain was +0.02 to +0.03 dB. These are the same figures
as with four cycles at the first three corners. With four cycles the ss_hot run loaded code
63 and ended at -0.46 mV.

Half-supply reference
---------------------

The vmid bench ramps the supply in 10 us and loads vmid with the buffer's input pairs.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm - vdd/2 (mV)
     - settling to 1 mV after the ramp (us)
     - supply current (uA)
   * - tt
     - 0.00
     - 72
     - 9.8
   * - ss_cold
     - 0.00
     - 87
     - 1.4
   * - ff_hot
     - 0.00
     - 58
     - 16.6

Calibration logic in d_cosim
----------------------------

The cosim bench runs cal_ctrl in d_cosim through the bridges against a behavioural stand-in
of the channel (0.4 mV a code) and of a comparator with +1.2 mV of offset. At a true
offset of +17.3 codes the searches gave 78 and 84 and the logic loaded 81, the rounded mean,
with ``done`` at 2.15 ms, 106 cycles after reset
(``signoff sim signoff/smidgenull.toml cosim --corner tt``). The stand-in lives in that bench
only; no row uses it.

Run times
---------

CPU seconds of one run on one thread, read from the CI run of this revision and from the
runs above: top 41 s at tt with six settling cycles against 35 s with four (both with gear
integration), thd about 8 s, iq about 2 s, pm, ac, noise,
startup, trim, vmid and cmp_noise under 5 s, cmp about 20 s. The whole ``signoff run`` took 108 s of
wall time on 8 cores with four settling cycles, and has not been run with six.
