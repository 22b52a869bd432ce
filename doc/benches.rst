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

Crossings
---------

The specification asks for each block's shortest bench once, outside CI, at the crossings
that its ranges allow but no locked corner pairs. We ran them on this revision with the
output core ab_core simulated from its extracted layout (build/layout/ab_core.gds,
capacitance only) and every other block from its schematic, without mismatch except in the
THD spot check. Every command below starts with ``signoff sim signoff/smidgenull.toml``,
shortened here to ``sim``, and ``--samples 0`` was given to iq and top so that only their
unsampled rows ran. vlogic was moved only where the deck uses it, since the tool refuses
an ``--at`` key that a deck never reads.

Slow and cold at the highest supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is ss at -20 C with vdd 3.6 V, res and cap high and vlogic 1.62 V, run as ss_cold
with ``--at vdd=3.6``.

.. list-table::
   :header-rows: 1

   * - command
     - figure
     - value
     - limit
     - met
   * - ``sim lsup --corner ss_cold --at vdd=3.6``
     - delay rise / fall, margin
     - 2.98 / 5.27 ns, 7.7
     - no row
     - not judged
   * - ``sim startup --corner ss_cold --at vdd=3.6``
     - iref_ua at tramp 10 us / 1 ms
     - 7.44 / 7.45
     - at least 2.5
     - yes
   * - ``sim pm --corner ss_cold --at vdd=3.6``
     - pm channel / common, 32 ohm
     - 72.2 / 73.1 deg
     - at least 50
     - yes
   * - same run
     - pm channel / common, open
     - 72.2 / 78.6 deg
     - at least 50
     - yes
   * - same run
     - pm channel / common, 300 ohm
     - 72.3 / 77.7 deg
     - at least 50
     - yes
   * - ``sim stab --corner ss_cold --at vdd=3.6``
     - ring_diff_mv open / 32 ohm
     - 0.032 / 0.032
     - at most 1
     - yes
   * - same run
     - ring_before_mv
     - 1.4e-8
     - at most 1
     - yes
   * - ``sim iq --corner ss_cold --at vdd=3.6 --samples 0``
     - iq channel / common
     - 341 / 341 uA
     - 150 to 600
     - yes
   * - ``sim thd --corner ss_cold --at vdd=3.6 --at arms=0.7``
     - thd_db
     - -74.7 dB
     - at most -60
     - yes
   * - ``sim top --corner ss_cold --at vdd=3.6 --samples 0``
     - gain_db, idd_ma
     - +0.03 dB, 1.39 mA
     - ±0.5 dB, idd judged at tt only
     - yes
   * - same run
     - offset_mv, strobe_error_mv
     - -0.37 mV, 0.0046 mV
     - ±1 mV, at most 0.05 mV
     - yes

Fast and hot at the lowest supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is ff at 85 C with vdd 2.7 V, res and cap low and vlogic 1.62 V, run as ff_hot with
``--at vdd=2.7``, and with ``--at vlogic=1.62`` for the benches that use vlogic (lsup, cmp,
thd and top).

.. list-table::
   :header-rows: 1

   * - command
     - figure
     - value
     - limit
     - met
   * - ``sim startup --corner ff_hot --at vdd=2.7``
     - iref_ua at tramp 10 us / 1 ms
     - 13.7 / 13.7
     - at least 2.5
     - yes
   * - ``sim pm --corner ff_hot --at vdd=2.7``
     - pm channel / common, 32 ohm
     - 66.6 / 67.6 deg
     - at least 50
     - yes
   * - same run
     - pm channel / common, open
     - 63.7 / 72.7 deg
     - at least 50
     - yes
   * - same run
     - pm channel / common, 300 ohm
     - 64.5 / 71.8 deg
     - at least 50
     - yes
   * - ``sim stab --corner ff_hot --at vdd=2.7``
     - ring_diff_mv open / 32 ohm
     - 0.052 / 0.052
     - at most 1
     - yes
   * - same run
     - ring_before_mv
     - 8.7e-9
     - at most 1
     - yes
   * - ``sim iq --corner ff_hot --at vdd=2.7 --samples 0``
     - iq channel / common
     - 456 / 456 uA
     - 150 to 600
     - yes
   * - ``sim thd --corner ff_hot --at vdd=2.7 --at vlogic=1.62 --at arms=0.5``
     - thd_db
     - -76.6 dB
     - at most -60
     - yes
   * - ``sim cmp --corner ff_hot --at vdd=2.7 --at vlogic=1.62``
     - wrong decisions, hold errors
     - 0, 0
     - no row
     - not judged
   * - same run
     - kickback out / com, offset, clk to q
     - 0.12 / 0.12 mV, +0.25 mV, 109 ns
     - no row
     - not judged
   * - ``sim lsup --corner ff_hot --at vdd=2.7 --at vlogic=1.62``
     - delay rise / fall, margin, idle
     - 1.14 / 3.99 ns, 16.2, 0.42 nA
     - no row
     - not judged
   * - ``sim top --corner ff_hot --at vdd=2.7 --at vlogic=1.62 --samples 0``
     - gain_db, idd_ma, offset_mv
     - +0.02 dB, 2.08 mA, -0.02 mV
     - ±0.5 dB, idd judged at tt only, ±1 mV
     - yes
   * - same run
     - strobe_error_mv
     - 0.00007 mV
     - at most 0.05 mV
     - miss, not measured

The strobe_error row is a miss at this crossing only because the tool could not judge it.
The value lies far inside the limit, and the tool reported it as not measured, saying that
a figure so far below its limit seems not to be printed in mV. The same happened in
``sim top --corner tt --samples 0`` (0.00042 mV). The top bench needs
``as_printed = ["strobe_error_mv"]`` in the configuration, which was not changed here.

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tool cannot move res and cap off a corner. ``--at res=high`` is taken as a deck
parameter and refused, because no deck reads ``{res}``, and ``-D`` only sets entries of
``[vars]``, which this configuration has none of. The locked corners pair fast devices with
low passives and slow devices with high passives. Moving ff_hot to -20 C or ss_hot to 3.6 V
changes only temperature or supply and leaves that pairing as it is, so neither is a
crossing.

We therefore copied each run folder that ``sim ac``, ``sim noise`` and ``sim pm`` made at
ff_hot, ss_cold and ss_hot, changed only the kit's include lines of its header
(parameters_res, parameters_cap and the rescap files) to the opposite passive corner, with
its first comment line saying so, and
ran that copy with ngspice in batch mode with the tool's own start-up file (one thread).
These scratch copies live under build/ and are not committed. The locked-corner runs are
given beside them.

.. list-table::
   :header-rows: 1

   * - devices, supply, temperature
     - passives
     - droop (dB)
     - noise (uVrms)
     - pm channel / common, 32 ohm (deg)
     - pm channel / common, open (deg)
     - pm channel / common, 300 ohm (deg)
   * - ff, 3.6 V, 85 C
     - low (ff_hot)
     - 0.010
     - 12.8
     - 67.0 / 69.0
     - 64.7 / 73.9
     - 65.2 / 73.1
   * - ff, 3.6 V, 85 C
     - high (copy)
     - 0.686
     - 17.2
     - 72.7 / 73.5
     - 73.5 / 79.4
     - 73.5 / 78.4
   * - ss, 2.7 V, -20 C
     - high (ss_cold)
     - 0.436
     - 14.5
     - 72.6 / 72.1
     - 72.1 / 77.9
     - 72.4 / 76.8
   * - ss, 2.7 V, -20 C
     - low (copy)
     - -0.010
     - 11.2
     - 67.4 / 66.8
     - 63.1 / 72.0
     - 64.2 / 71.2
   * - ss, 2.7 V, 85 C
     - high (ss_hot)
     - 0.617
     - 17.5
     - 72.3 / 71.9
     - 71.3 / 77.8
     - 71.8 / 76.7
   * - ss, 2.7 V, 85 C
     - low (copy)
     - -0.001
     - 13.2
     - 66.8 / 67.1
     - 63.3 / 72.0
     - 64.3 / 71.1

Every figure meets its row (droop at most 1 dB, noise at most 20 uVrms, phase margin at
least 50 degrees). The passives set droop and noise, and ss_hot stays the worst for both.
The lowest phase margin, 63.1 degrees on the open jack, comes with low passives whatever
the devices. In the ss copy at -20 C with 32 ohm, gmin and source stepping both failed
in every one of the four ac analyses, and ngspice took its operating point from a
transient. The pm bench holds no latch, and the margins follow the trend of the other
low-passive runs, but that operating point was not checked further.

Whole circuit with a 1 ms supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top bench ramps vsupply and vlogic in 10 us and has no parameter for the ramp. We
copied the run folders of ``sim top --corner tt --samples 0`` and
``sim top --corner ss_cold --samples 0``, ramped both supplies over 1 ms, released rst_n at
1.025 ms (25 us after the ramp, as in the bench) and moved the tone, the run's end and every
fixed measuring window 0.99 ms later. The copies were run with ngspice as above.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - offset_mv
     - strobe_error_mv
     - done (us)
     - cal_code
     - gain_db
     - idd_ma
   * - tt
     - 10 us (tool)
     - -0.364
     - 0.00042
     - 2150
     - 63
     - +0.028
     - 1.58
   * - tt
     - 1 ms (copy)
     - -0.364
     - 0.00042
     - 3130
     - 63
     - +0.028
     - 1.58
   * - ss_cold
     - 10 us (tool)
     - -0.445
     - 0.0056
     - 2150
     - 63
     - +0.033
     - 1.09
   * - ss_cold
     - 1 ms (copy)
     - -0.445
     - 0.0056
     - 3130
     - 63
     - +0.033
     - 1.09

With the slow ramp the calibration gives the same code and the same figures, and ends
980 us later, which is the later reset less half a clock period. The offset meets the
±1 mV row. At ss_cold it is just inside the ±0.5 mV stretch, as with the 10 us ramp.

THD with mismatch
~~~~~~~~~~~~~~~~~

The thd bench has no sampled row, but ``--samples`` still gives it samples, so
``sim thd --corner ss_cold --at vdd=3.0 --at arms=0.7 --samples 10 -j 1`` ran the nominal
case and ten mismatch samples. It was run on one core, not three, to stay within two runs
at once. The nominal THD was -73.8 dB. Over the samples THD lay between -74.9 and -73.3 dB
(sigma 0.57 dB), H3 between -77.1 and -75.5 dB, and H2 between -109.9 and -102.5 dB. Every
sample meets the -60 dB row.

Quiescent spread
~~~~~~~~~~~~~~~~

``make iq-spread SIM_FLAGS="-j 2"`` runs the iq bench with 40 mismatch samples at ss_cold,
ff_hot and ss_hot (ab_core extracted, rest schematic) and tools/iq_spread.py prints the
table below from the runs' values; it fails on a missing sample or on a mean +/- 3 sigma
outside 150 to 600 uA. Run on d554cb4, the core with the current limit of branch
limit-wip and its M5 and M6 4 % wider; the core on main keeps the M5 and M6 of before, and
the target was not run on it (signoff/pending).

.. list-table::
   :header-rows: 1

   * - corner
     - stage
     - mean (uA)
     - sigma (uA)
     - mean - 3 sigma
     - mean + 3 sigma
     - least
     - greatest
   * - ss_cold
     - channel
     - 194.7
     - 12.0
     - 158.6
     - 230.8
     - 173.0
     - 220.3
   * - ss_cold
     - common
     - 191.3
     - 13.6
     - 150.5
     - 232.1
     - 162.0
     - 224.9
   * - ff_hot
     - channel
     - 520.5
     - 21.4
     - 456.3
     - 584.8
     - 481.9
     - 580.8
   * - ff_hot
     - common
     - 520.7
     - 18.4
     - 465.5
     - 575.9
     - 476.7
     - 551.3
   * - ss_hot
     - channel
     - 253.0
     - 12.4
     - 216.0
     - 290.1
     - 231.1
     - 286.5
   * - ss_hot
     - common
     - 253.3
     - 10.7
     - 221.2
     - 285.4
     - 227.9
     - 271.2

Every mean +/- 3 sigma lies inside 150 to 600 uA, but with 0.5 uA to spare at ss_cold
(common output) and 15 uA at ff_hot. The corners alone span 191 to 521 uA, 2.7 to 1, and
sigma is 4 to 7 % of the mean, so the window leaves room for little more; a smaller sigma
needs larger M1 to M4. Before M5 and M6 were widened by 4 %, the same target on the core with
Mn in narrow fingers gave 601.5 and 611.1 uA at ff_hot (doc/failures.rst). The mismatch
draws follow the device list, so each redraw of the core moves the figures by a few uA: an
earlier run of the same target, on the core before its limit's followers were doubled, read
158.7 uA at ss_cold for the common output.

Crossing run times
~~~~~~~~~~~~~~~~~~

Wall time of each command above on one thread, with the extracted core: lsup and startup
under 3 s, iq 6 to 10 s, ac and noise about 8 s, pm and stab 14 to 19 s for their three or
two loads, cmp 20 s, thd about 40 s, top 85 to 105 s, and 208 s and 105 s for the 1 ms top
copies at tt and ss_cold. The sampled thd run took 451 s for eleven runs.

Stability at every output current
---------------------------------

Four benches hold the rows of this section of the compensation note (Op-amp compensation,
Stability at every output current). pm and stab take a DC current source from out into com
(iload), which loads the channel and the common output at opposite currents. inner holds
one op-amp with its bias and trim DAC, its Miller loop opened at the far end of Rz and its
outer loop closed at DC only. tone_hf plays a 10 kHz tone into the channel and common
output with a probe of three buffered first-order high-pass sections at 2 MHz (ideal parts,
outside the IP) on out - com, with 2 ns steps and trapezoidal integration over 20 to 120 us.
It also prints tone_hf_away_mv, the same probe outside 5 us either side of each zero
crossing of out - com.

Before the bypass. The same benches on the core of 4b0e622 (extracted, with this
revision's benches, ``signoff sim signoff/smidgenull.toml BENCH --corner tt``) read what
each row guards: pm_inner -17.1 and -12.6 deg with 30 mA sunk and sourced and -6.5 and
-3.8 deg with 4 mA (67.6 deg at zero current); the pm bench's channel and common loops
gave no -180 deg crossing at 4 and 30 mA either way, so pm_load could not be read, and the
common output's gain margin was 9.5 dB with 4 mA; stab with 32 ohm read 440.5 mV before any
kick with 30 mA sunk and 70.3 mV with 4 mA sourced; tone_hf read 395.7 mV at 0.7 Vrms and
84.8 mV at 0.1 Vrms. pm_load_300 was not run on that core.

Floor of the tone bench. A copy of the folder of ``signoff sim build/fast/smidgenull.toml
tone_hf --corner tt --schematic --at arms=0.7`` (a scratch copy of the configuration with
itl2 of 100, on the schematic of an earlier sizing that was never committed: 40 pF on A's
side, 700 ohm and 30 pF on B's, Rz 1.1 kohm) was run with the step at 2 ns and at 1 ns:
1.0150 and 1.0153 mV, within the 0.1 mV that the plan asks. Only this case was run.

Supply at 0.7 Vrms. tone_hf_0v7 runs at 3.0 V only. ``signoff sim signoff/smidgenull.toml
tone_hf --corner tt,ss_cold,ff_hot,ss_hot`` at 11dae9b (ab_core extracted, rest schematic;
the rows then asked for 3.0 and 3.6 V) read, in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5 Vrms
     - 0.7 Vrms, 3.0 V
     - 0.7 Vrms, 3.6 V
     - away from the crossings, worst
   * - tt
     - 0.420
     - 1.085
     - 0.759
     - 0.0004
   * - ss_cold
     - 1.218
     - 1.824
     - 1.233
     - 0.0004
   * - ff_hot
     - 0.032
     - 0.219
     - 0.100
     - 0.0003
   * - ss_hot
     - 1.116
     - 1.701
     - 1.105
     - 0.0004

3.6 V reads less than 3.0 V at every corner, as it did in scratch decks with ideal damping
parts at two sizings, so 3.0 V bounds the range from 3.0 V up.

CPU time of the stability rows. Each run's time is from its folder in the CI run of
e38a469 (``.ci/run`` on a clean clone, eight runs at once on 8 cores), from its deck being
written to its log's last line:

.. list-table::
   :header-rows: 1

   * - rows
     - runs
     - mean (s)
     - CPU (min)
   * - pm_load and gm_load, channel and common (pm bench)
     - 52
     - 27
     - 23.7
   * - pm_load_300, channel and common (pm bench)
     - 8
     - 26
     - 3.5
   * - pm_inner and gm_inner (inner bench)
     - 52
     - 18
     - 16.0
   * - ring_load and ring_load_before (stab bench)
     - 40
     - 54
     - 36.2
   * - tone_hf and tone_hf_0v7 (tone_hf bench)
     - 8
     - 323
     - 43.0
   * - planted fault bypass_resistor_narrow (pm_inner again)
     - 52
     - not measured
     - not measured

Together 122 CPU minutes, the fault aside. The pm bench sets itl2 of 100 for itself (Design failures,
entry 55): its earlier rows' 16 runs took 20 s each, against 95 to 285 s with itl2 of 1000
in the CPU time note. Against the same bench at itl2 of 1000 on the same circuit, 41 points
at the four corners agree within 0.07 deg and 0.07 dB, but for ss_cold at 30 and 45 mA,
where both fall back to the transient operating point and the earlier one carried a stale
5 mA in the 1 kH DC path (0.22 deg). The whole ``.ci/run`` took 56 min 10 s of wall time
and 397 CPU minutes, against 37 min 14 s and 227 CPU minutes for 9cd351f. The sampled rows
now run at four corners as the locked limits ask (20 top runs and 40 iq runs), and all the
deck runs of the channel's configuration sum to 282 CPU minutes. signoff gave 519 s of
wall time for the four planted faults together.

Floor of the thd bench
----------------------

The thd bench integrates with reltol 1e-5 (vntol 1e-7, abstol 1e-12, gear) and a maximum
step of 0.1 us, and tools/thd.py takes harmonics 2 to 10 over the last four periods of the
600 us record. Its smallest figures are near -96 dB, at 0.01 Vrms and tt, where the
harmonics are about 0.2 uV. To see whether such a figure is the circuit's or the
integration's, the run folder of ``signoff sim signoff/smidgenull.toml thd --corner tt
--at vdd=3.3 --at arms=0.01`` (commit 288993f, schematic with ab_core extracted, no
mismatch) was copied, with reltol set to 1e-6 and the transient's maximum step to 0.01 us
in the copy's deck and everything else left as it was, the 0.1 us print step too. ngspice
reran the copy as the folder's script runs it, with the folder's own start-up file, and
tools/thd.py post-processed the new waveform.

.. list-table::
   :header-rows: 1

   * - run
     - reltol
     - maximum step (us)
     - points
     - THD (dB)
     - H2 (dB)
     - H3 (dB)
     - H5 (dB)
     - wall time (s)
   * - thd bench as written
     - 1e-5
     - 0.1
     - 6008
     - -96.186
     - -96.33
     - -111.15
     - -133.41
     - 139
   * - ten times tighter
     - 1e-6
     - 0.01
     - 60005
     - -96.188
     - -96.33
     - -111.15
     - -133.43
     - 367

The two agree within 0.002 dB, well inside 1 dB, so at this level and corner the bench's
figure is the circuit's and its own floor lies lower. Only this one case was run tighter;
other corners, levels and supplies were not.

Run times
---------

From ``.ci/run`` on a clean clone of e9dc538 (8 cores, empty HOME): 33 min 8 s of wall time
and 218 min of CPU for both configurations, the logic and flow benches, the model and the
pytest tests, over the 30 minutes that CI aims at (listed in signoff/pending). signoff's
spec check of the channel took 1512 s and its three planted faults 378 s; the core's
configuration took under two minutes. The short bench's four runs took 107 to 195 s each
with the other runs sharing the cores (file times of their folders). The run of 615ef52 took 38 min 4 s,
and an earlier run of 1e6c0a8, with the current limit and eight cores shared with other
work, ran its spec check for 3423 s. The flow bench took 134 s of wall time in the run of
615ef52.
