Design review
=============

The plan was reviewed before circuit work by readers who had no part in it. They worked
cases by hand against the specification, the locked limits and the plan, and each finding
below was fixed in the plan before the first circuit. A second reading of the plan added
case R1. The last column names the run or test that covers the case, and says plainly
where that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR1
     - Cc and Rz wrapped a non-inverting path through the output stage, which gave
       positive feedback and a right-half-plane pair at a few MHz.
     - high
     - Inverting common-source driver between o1 and the output stage; Cc and Rz from out
       to o1.
     - pm rows (pm_channel, pm_common) at every corner; the iq bench prints the ripple on
       out and com with the headphone disconnected.
   * - DR2
     - A follower filter moved the input common mode across the rail-to-rail handover,
       near -54 dB THD at ss_cold.
     - high
     - Inverting single-amplifier filter with the op-amp's inputs and the filter
       capacitors at com.
     - thd rows at every corner. The mismatch spot check at ss_cold (ten samples, -74.9
       to -73.3 dB) is in the crossings section of the bench notes.
   * - DR3
     - The THD budget used open-loop gain instead of gain over the filter's noise gain.
     - high
     - Loop gain budgeted as A over noise gain at 30 kHz.
     - thd rows at every corner; the pm bench prints the loop gain at 30 kHz. model_thd at
       every corner, and the goal thd_model_error_db (model -86.12 dB against -85.44 dB in the
       CI run of 615ef52; -74.99 against -75.0 dB with the 1:3 driver).
   * - DR4
     - Trim steps reach the output through the noise gain and ring; an early strobe keeps
       a wrong decision.
     - high
     - Code 64 held from reset; each trial held six cycles and strobed 110 us after the
       change. Four cycles, as first planned, left 0.32 mV of movement at ss_hot.
     - offset_cal at every corner and sample (top bench), which also prints the error at
       each strobe as strobe_error_mv.
   * - DR5
     - Two truncating searches leave up to one step after rounding, and transient runs
       have no comparator noise.
     - high
     - One step budgeted for rounding, the rest shrunk; step 0.56 mV or less.
     - offset_cal; the trim bench gives the step at each corner; the cosim bench ran the
       case A = B at a true fraction of 0.95 (code 64 at 64.95). model_residual and
       model_cal_yield over 20000 draws (yield 1; residual 0.57 to 0.72 mV, the stretch
       missed as this finding predicts); logic_bench and logic_cases (208 cases).
   * - DR6
     - A DAC current taken from the constant-gm bias moved the trim range 2:1 over corners.
     - medium
     - Input pairs near weak inversion and a DAC unit that is a fixed fraction of the pair
       tail.
     - trim bench (codes 0, 64, 127) run at each corner and recorded in the datasheet notes.
   * - DR7
     - The noise budget left out the filter's noise gain and the common output's and
       vmid's noise.
     - high
     - Input and filter referenced to com; noise budget split with the noise gain.
     - noise row at every corner, input muted to com.
   * - DR8
     - Calibration started before com had settled, and a 1 ms ramp ended below 2.7 V.
     - medium
     - WAIT_CYCLES = 16; rst_n released once the supplies are good.
     - offset_cal. The top bench with a 1 ms ramp, run as a copy of the tool's run folder
       at tt and ss_cold, gave the same code and offset (bench notes, crossings).
   * - DR9
     - The level shifters' hardest case (ss, -20 C, 3.6 V, vlogic 1.62 V) is never switched.
     - medium
     - ls_up sized with margin 2 there.
     - lsup bench at that crossing (margin 7.7), and the top bench at ss_cold with 3.6 V
       (bench notes, crossings).
   * - DR10
     - The CPU table undercounted the longer calibration and the logic runs.
     - medium
     - 155 CPU minutes planned; faults aim at short rows.
     - CI wall time and the longest run's CPU time recorded in the closing note of each
       landing.
   * - R1
     - Output drive was sized at ss and -20 C, but ss at 85 C is weaker, and no locked
       corner or listed crossing pairs slow with hot.
     - high
     - Mp and Mn sized for 31 mA with 0.5 V across them at ss, 85 C and 3.0 V.
     - The locked corner ss_hot (ss, 2.7 V, 85 C, res and cap high) carries every row;
       thd_0v7 at 3.0 V there gives -73.2 dB on the schematic. The project's own row
       thd_slow_hot was dropped, since ss_hot covers it.

Second round
------------

A second reading after the first circuit found the cases below. Figures before the fix
come from that reading; figures after it come from the runs named in the last column, on
the schematic with the drawn ab_core extracted, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR11
     - Noise at ss and 85 C was 23.5 uV against 20 uV, from first-stage flicker (the mirror
       sinks) and the filter resistors.
     - high
     - Mirror sinks four times larger with bypassed degeneration, filter impedance divided
       by 2.25 (1350 pF of MIM). The split is in Output noise.
     - noise row at every corner; 17.5 uV at ss_hot.
   * - DR12
     - With a diode-loaded 1:1 driver the crossover moved from 4.8 MHz into 32 ohm to
       12 MHz with the jack open, 18 deg of margin at tt and 5.6 deg at ff_hot.
     - high
     - Driver with a voltage gain of three (1:3 diode and a sink), Cc 3.0 pF, a Zobel leaf
       at each output (Op-amp compensation, Design). The driver's gain is now 17 in the
       audio band and about five above 500 kHz (Op-amp compensation, Audio-band gain of
       the driver).
     - pm_open_channel, pm_open_common, pm_300_channel and pm_300_common at every corner.
       The lowest with 200 pF is the channel with the jack open at ff_hot (Op-amp
       compensation, Crossover and phase margin): 63.15 deg, crossover 12.1 MHz, in
       ``signoff sim signoff/smidgenull.toml pm --corner ff_hot --at rload=1e9`` at
       288993f (schematic with ab_core extracted), and 54.92 deg with 300 pF alone in the
       same run.
   * - DR13
     - The loop-gain budget could not be met, and THD at 0.5 Vrms, 2.7 V, ss_cold had
       0.3 dB of margin.
     - high
     - Output stage linearity from the higher Gm2; loop gain at 30 kHz 26.7 dB at ss_cold
       into 32 ohm with the 1:3 driver, 1.3 dB short of the restated 28 dB budget.
     - thd rows at every corner (-69.8 dB worst, ss_cold, 2.7 V, 0.5 Vrms, with the 1:3
       driver; -80.7 dB with the driver of the review of the driver change below);
       thd_extracted in the drawn core's configuration (-86.4 and -83.6 dB now). The loop
       gain at 30 kHz is now 28.8 dB at ss_cold. The model agrees with thd_typ within
       0.68 dB (goal thd_model_error_db).
   * - DR14
     - The iq bench's 0.5 us step could not see a ring near 10 to 14 MHz.
     - medium
     - stab bench: a 40 fC kick into each o1 and a 2 ns step, with the jack open and with
       32 ohm and 200 pF. It found a rail-to-rail 35 MHz oscillation of the inner Miller
       loop that the pm bench reported as 78 deg of margin.
     - ring_open, ring_open_before and ring_32 at every corner; planted fault
       opamp_without_zobel.
   * - DR15
     - The driver had no current limit: 4.1 mA peak from vss when out clips.
     - medium
     - A 1:20 copy of the driver's diode mirrors its current above 200 uA back into o1,
       which holds the driver near 300 uA: 1.09 mA at tt, 2.7 V, 0.9 Vrms and 1.23 mA at
       3.6 V, 1.4 Vrms (Op-amp compensation, Current at clipping). With the present driver
       the copy is 1:3.75 (LV1): 1.09 and 1.28 mA.
     - thd bench prints ivss_peak_ma.
   * - DR16
     - The Zobel network was 16 ohm, not 25 ohm, and acts as 100 pF between 5 and 20 MHz.
     - low
     - Kept, since the inner loop needs it with the jack open, as its own leaf zobel
       outside the drawn core. It is 8 ohm with 200 pF since the driver change (LV5).
     - stab bench with and without it (the planted fault removes it).
   * - DR17
     - Out - com still moved 0.19 mV in the 10 us before a strobe at ss_cold.
     - medium
     - SETTLE_CYCLES of 6. Five left 0.059 mV at ss_hot.
     - strobe_error row at every corner (0.011 mV worst, ss_hot; 0.0104 mV in the CI run
       of 615ef52); offset_cal.

Review of the compensation change
---------------------------------

A reader with no part in the change read the specification and the note Op-amp compensation,
opened the circuits and benches it names, and worked the cases below with
``signoff sim signoff/smidgenull.toml BENCH`` runs (drawn core extracted, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - CR1
     - Quiescent current over 600 uA at ff_hot under mismatch: 620 uA in one of 10 iq
       samples, 568 uA without mismatch.
     - high
     - M5 and M6 widened (196 and 65 um): 306 uA at tt, 500 uA at ff_hot, 194 uA at
       ss_cold without mismatch; 444 to 534 uA over 10 samples at ff_hot.
     - iq_channel and iq_common with their samples.
   * - CR2
     - No margin above 200 pF of cable: 46 deg with 400 pF alone and 14 deg with 1 nF at
       ff_hot; the kick bench rings at 2 nF.
     - medium
     - 300 pF stated as the largest cable.
     - pm_cable_channel and pm_cable_common (51.7 deg at ff_hot).
   * - CR3
     - The clipping current was quoted only at 2.7 V; at 3.6 V and 1.4 Vrms it is 3.92 mA.
     - low
     - Both cases and four more corners in Op-amp compensation, Current at clipping.
     - thd bench prints ivss_peak_ma.
   * - CR4
     - strobe_error read as not measured at tt, where the figure is 0.00042 mV.
     - low
     - The top bench declares strobe_error_mv as printed.
     - strobe_error row.
   * - CR5
     - The note gave no area for the Zobels: 0.100 mm2 of MIM for the two, and their wiring
       resistance is not budgeted against 14 ohm at ff_hot.
     - low
     - Recorded here; the Zobel stays a schematic leaf. Its area and wiring are not
       budgeted yet.
     - none.

The reader also recomputed the Zobel's resistance (14.2 to 18.6 ohm over the corners), Rz
(860 to 1120 ohm), Cc (3.0 pF), the sink's independence from the quiescent current, the
worst THD (-69.7 dB) and the slew rate (about 3 V/us), and ran a 20 us ramp and a 30 pC
kick at ff_hot without a ring. The pm table, Gm2 and the pole figures were not rerun.

Third round: beyond the specification
-------------------------------------

The plan's third revision adds linearity at every listening level, an output current
limit, and quiet transitions (standby, a soft start of com, a parked channel that
calibrates through a replica stage, mute and under-voltage lockout). Its review found the
cases below. The linearity at every level (next section) is built. The output current limit
was built on a branch and is not on main, because it made ring_32 oscillate at tt (Output
current limit, a note of its own); the residual after calibration is not centred yet. Both
are in signoff/pending. None of DR18 to DR22 is built: each belongs to the modes
(standby, park, aux_loop, uvlo), which the next work builds. None is part of the output current limit or of the work on the
calibration residual, though DR20 budgets the pop from that residual.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR18
     - The parked loop had no phase margin with out held at com by the headphone.
     - high
     - Rz moves to outc while parked; a capacitor across the divider's upper leg.
     - pm_parked row and the top bench's strobe_error row. Not built yet; the next work
       builds them with the park and aux_loop modes.
   * - DR19
     - With both output stages on one drv, out would sit at half the replica's offset.
     - medium
     - One edge of run, no overlap.
     - pop_unpark and pop_mute rows. Not built yet; the next work builds them with the
       park mode.
   * - DR20
     - The unpark budget did not close, and point resampling misreads short glitches.
     - medium
     - Pop budgeted as 0.97 times the residual plus the glitch, measured on 1 us bins.
     - Tests of the A-weighted peak on 1 us bins, and the pop_unpark and pop_mute rows. Not built yet; the next work builds them with the park mode.
   * - DR21
     - Standby current was 2.5 to 12 times the limit.
     - medium
     - com_run cuts vmid's stack, bias_en cuts the start-up pull-up.
     - standby row. Not built yet; the next work builds it with the standby mode.
   * - DR22
     - A late vdd calibrated a dead channel.
     - medium
     - uvlo parks the channel and resets the logic.
     - uvlo rows and a top run with vdd late. Not built yet; the next work builds them
       with the uvlo mode.

Review of the driver change
---------------------------

Low-level THD was raised by giving the driver a gain of 17 in the audio band, with a
capacitively coupled second diode xdh that brings it back to five above 500 kHz, and a
Zobel of 8 ohm and 200 pF (Op-amp compensation, Audio-band gain of the driver). A reader
with no part in the change read the specification and a one-page note of it, and worked
the cases below by hand and with small Python models, with no circuit simulation. The
covering runs are on the schematic with the drawn ab_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - LV1
     - The limit still tripped at 200 uA in xdd, but with xdd 5.3 times smaller that
       let drv rise about 0.37 V further before it acted. The peak current from vss with
       out clipped rose from 1.09 to 1.34 mA (tt, 2.7 V, 0.9 Vrms).
     - medium
     - xsense is W/L 0.67/1, 1:3.75 of xdd at the same length, so the limit caps drv where
       it did before: 1.09 mA at tt, 2.7 V, 0.9 Vrms and 1.28 mA at 3.6 V, 1.4 Vrms. THD at
       0.5 and 0.7 Vrms moved by 0.03 dB or less.
     - thd bench at 0.9 and 1.4 Vrms, which prints ivss_peak_ma (Op-amp compensation,
       Current at clipping).
   * - LV2
     - The note's share x / (1 + x) of 0.6 at quiescence does not follow from its own
       90 mS at DC, which gives 0.74.
     - low
     - None needed. The expected gain in THD, 13 dB by the reader's figures, stands
       against 11.5 dB measured at ss_cold, 2.7 V, 0.03 Vrms.
     - thd_low at every corner.
   * - LV3
     - Phase margin was given at ff_hot only, while the new pole and zero cost most at
       ss_cold, 2.7 V, where the second stage's gain into 32 ohm is lowest.
     - low
     - None needed once every corner holds.
     - pm rows at every corner with every load (Op-amp compensation, Crossover and phase
       margin).
   * - LV4
     - xrg was the only DC path from xdh's gate, so each fast step of drv pushed 1.3 to
       1.6 pC into the shared bias node nb_n, 4 to 5 uA for about 1 us against its 10 uA.
     - low
     - xrg ends on a 2.5 uA diode of its own (xhp, xhn), which feeds xdh alone.
     - The netlist. The clipping runs of LV1 do not probe the bias nodes.
   * - LV5
     - The note gave no area: the Zobels add 0.1 mm2 of MIM, xcg 0.002 mm2.
     - low
     - Recorded in the datasheet's block areas.
     - tools/block_area.py in the datasheet.

The reader also checked the note's sums, the headroom of the new devices at the worst
corners, the quiescent current (set by the loop, not by the driver's load), the noise of
xrg and xdh (10 to 25 nV at the output), the settling of a 25 mV trim step to 0.05 mV
(1.8 us before, 2.3 us after), slewing and recovery from clipping, and the 300 ohm and open
loads, and found them sound. It could not check the transfer of the output buffer, the
limit loop's own stability or the extracted parasitics.

Review of the switched pedestal (not built)
-------------------------------------------

A constant pedestal in the trim DAC does not centre the residual, because the comparator
sees it at every strobe (doc/failures.rst, trim model notes). The change proposed instead
gives trim_dac one more input, swap: while swap is high (search B only) a switched cell
pulls out - com down by half a step, and dumps its current while swap is low, so the loaded
state has no pedestal. A reader with no part in it read the specification and a short note
of the change, and worked the cases below by hand and with a numpy model of the two
searches (400000-draw populations, worst of 20000 draws with comparator noise of 0 to
0.5 step). No transistor was simulated, and the project's model, logic timing and DNL were
not read. Figures are in steps s of the trim (0.41 to 0.47 mV). Nothing of this change is
built; each covering run below is to be made with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - finding
     - severity
     - fix
     - covering run
   * - PR1
     - The sign is right (residual (-3/4, 3/4] step, mean 0, against (-1, 1/2], mean
       -1/4), but a cell on the wrong trim node gives (-5/4, 1/4], mean -1/2, which still
       passes the 1 mV row.
     - high
     - A bench of the cell's sign and size.
     - A DC bench on transistors at every corner: out - com moves by -0.4 to -0.6 s when
       swap toggles at a fixed code, 0 with swap low; a planted fault with the cell on the
       wrong node, aimed at the model.
   * - PR2
     - Half a step needs one whole unit switched from a dump into one node; half a unit
       gives a quarter step and loses half the gain.
     - medium
     - An exact copy of the LSB unit and its switch pair, dumped near the trim node's
       voltage.
     - The PR1 bench.
   * - PR3
     - Cell mismatch costs little (worst 3/4 + abs(h - 1/2)/2 steps); DNL at the crossing
       costs 0.06 to 0.11 step.
     - low
     - Mirror the cell from the DAC's reference; the model takes the pedestal as a current.
     - The model's yield run with h from the PR1 bench.
   * - PR4
     - swap must now be low in every state but search B; left high it adds -s/2 to the
       loaded state.
     - medium
     - An assertion in the logic's self-checking bench.
     - logic_bench, the reset test, a planted logic fault (swap not cleared on load).
   * - PR5
     - The half step arrives with the jump to B's first trial code and settles long before
       B's last strobes.
     - low
     - swap rises no later than B's first trial and does not toggle inside B.
     - strobe_error at every corner.
   * - PR6
     - Only trim_dac's port list changes if it gets its own level shifter for swap.
     - low
     - An eighth level shifter beside the code shifters.
     - idd and the trim bench.
   * - PR7
     - The gain is statistical: the population's worst falls by 1/4 step (0.10 to 0.12 mV),
       6.3 % of draws get worse. Two searches with an integer load cannot do better than
       3/4 step, so the 0.4 mV that the unpark budget wants needs lower comparator noise
       and a finer loaded step.
     - medium
     - Take the change for the centred mean; do not count it toward 0.4 mV.
     - model_residual at every corner.
   * - PR8
     - A quarter step added once the searches end ties on the population but stays in the
       loaded signal path and steps at every enable edge.
     - low
     - Prefer the swap-gated cell.
     - None.
   * - PR9 to PR11
     - Range ends clip as before; the +1 of the rounded mean must stay; at zero offset the
       residual is [-1/2, 1/2) step, not (-1/2, 1/2].
     - low
     - Known-answer cases in the model's tests (c = 10.5 gives 10, c = 10.99 gives 11).
     - tests of the model.

Fourth round: stability at every output current
------------------------------------------------

Both op-amps oscillated near 44 MHz once their output carried 4 mA or more (Design
failures, entry 49). The plan's fourth revision added gate damping in ab_core and stability
rows across the output current, and its review found the cases below. The damping that the
plan named, a series R and C from A to vddo and from B to vsso, was not built: it cost the
outer loop its margin with light loads (Design failures, entries 50 and 51). A series R and
C across each limiter was built instead, after a review of its own (next section). The
figures in the last column come from the runs named there, with the drawn ab_core extracted
and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR23
     - out and com oscillate near 44 MHz with 4 mA or more in the load, and a 0.1 Vrms tone
       carries 83 mV above 2 MHz. pm and ring_32 tested zero current only, and the thd
       bench's 0.1 us gear steps damp 44 MHz.
     - high
     - 500 ohm and 30 pF across M7 (A to ya), 500 ohm and 20 pF across M8 (B to zb), in
       both op-amps, drawn in the core; Cc 3.24 pF and Rz 1.5 kohm in ota_rr.
     - pm_load_channel, pm_load_common, gm_load_channel, gm_load_common, pm_inner,
       gm_inner, ring_load, ring_load_before, tone_hf and tone_hf_0v7 at every corner
       in ``.ci/run`` on a clean clone of e38a469: pm_load 51.8 deg at worst (channel, ss_cold, 1 mA
       sourced), gain margin 10.7 dB (channel, ff_hot, 45 mA sunk), pm_inner 51.8 deg
       (tt, 45 mA sourced), gm_inner 11.4 dB (ss_cold, 45 mA), ring_load 0.075 mV. tone_hf
       and tone_hf_0v7 miss 1 mV at the slow corners and at tt at 0.7 Vrms with the
       handover's burst (1.82 mV worst) and are in signoff/pending (Design failures, entry
       54).
   * - DR24
     - The output probe leaves the inner Miller loop closed, so an unstable inner loop can
       read 50 deg in pm_load while the circuit rings.
     - high
     - The inner bench opens the Miller loop at the far end of Rz (ota_rr's out port, which
       reaches only Rz) on the op-amp alone, its outer loop closed at DC through 1 kH.
       The stab and tone_hf transients use 2 ns steps and trapezoidal integration.
     - pm_inner and gm_inner at every corner and current; they read -17 to -3.8 deg at tt
       with 4 and 30 mA on the core before the change (``signoff sim
       signoff/smidgenull.toml inner --corner tt`` on the extracted core of 4b0e622 with
       this revision's benches). The planted fault bypass_resistor_narrow (the A side's
       resistor at the narrowest standard width, about 4 kohm) takes pm_inner to -7.1 to
       -0.8 deg at 45 mA.
   * - DR25
     - The short bench's stability figure looked at out - com, which a 0.1 ohm short
       hides, across the release edge.
     - high
     - v(out) and v(com) through the probe inside the held halves of the short, with 2 ns
       steps there.
     - Not built: it belongs to the output current limit, which this core does not have
       yet (signoff/pending, short_limit).
   * - DR26
     - The rows stopped at 30 mA, while the output carries up to 45 mA unclipped.
     - medium
     - Currents of 0, 1, 4, 10, 30 and 45 mA each way, and 1.5 mA, where the outer loop's
       margin is least (Design failures, entry 53; LB1 below).
     - The rows of DR23 at every corner.
   * - DR27
     - The damping could cost the main loop at zero current more than the 4.9 deg that
       pm_cable_channel had to spare at ff_hot.
     - medium
     - Sized first with ideal parts against every zero-current pm row. The planned R-C to
       the rails cost 50 deg (entry 50); the bypass across the limiters with the new Cc
       and Rz cost none at 300 pF alone: 55.1 deg at ff_hot against 54.9 deg.
     - pm rows at every corner and load before (CI run of 9cd351f) and after (``.ci/run`` on a clean clone of e38a469):
       the channel with the jack open at ff_hot 65.4 deg against 63.1 deg, 300 ohm 66.4
       against 63.7 deg, 32 ohm 68.6 against 65.2 deg.
   * - DR28
     - The new rows cost far more CPU time than the plan counted, and the lever of a
       cheaper operating point was not tried.
     - medium
     - Each new row budgeted as runs times measured seconds (Design benches, CPU time of
       the stability rows). The operating point was studied: each pm run spends most of its
       time in four operating points, each about 30000 Newton iterations of true gmin
       stepping. itl2 of 100 cuts that five to ten times. In the configuration it flips
       the idle comparator's latch of the benches that hold it, so it stays 1000 there;
       the pm bench sets 100 for itself, once its 1 kH DC path, whose stale current had
       moved the operating point, is cut with a resistive load (Design failures, entry
       55). The tone at 0.7 Vrms runs at 3.0 V only, where the burst is larger.
     - CI wall and CPU time in signoff/pending (ci_wall_time) and in Design benches.

Review of the limiter bypass
----------------------------

The damping that was built differs from the plan's, so it had a review of its own. A reader
with no part in it read the specification and a two-page note of the change (what the plan
had, why it was not built, the bypass across each limiter, Cc and Rz, the new rows), and
worked cases by hand and with small numpy calculations, reading the kit's resistor,
capacitor and corner model files but no netlist, bench or document of the project, and
running no circuit simulation. The note's figures were those of an earlier sizing (40 pF on
A's side). Each case below names what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - LB1
     - The outer loop's worst margin, 51 deg near 1 to 2 mA from ideal parts at three
       corners, could fall under 50 deg with the kit's passives at their corners (cap low
       takes Cc from 3.24 to 2.88 pF) or between the listed currents, since the handover
       lies at four times the quiescent current (0.6 to 2.4 mA).
     - high
     - The locked corners already pair the passives with the process (ff_hot has res and
       cap low, ss_cold and ss_hot high), so every row runs there. A sweep from 0.5 to 3 mA
       in 0.5 mA steps each way at the four corners, outside CI (schematic, itl2 of 100),
       found the least margin at 1.5 mA sourcing, 52.1 deg for the channel at tt against
       53.5 deg at 2 mA and 52.7 deg at 1 mA (ss_cold), so 1.5 mA joined every current
       list. The crossing of passives against transistors (ff with cap high, ss
       with cap low) was not run.
     - pm_load_channel and pm_load_common at every corner: 51.8 deg at worst in ``.ci/run`` on a clean clone of e38a469.
   * - LB2
     - A 300 ohm headphone spends its whole swing near the handover, and no row combined a
       light load with a load current.
     - medium
     - Rows at 300 ohm and 200 pF with 1.5 mA each way. The same sweep with 300 ohm gave
       its least margin at 1.5 mA (51.2 deg sinking and 52.3 deg sourcing, channel, tt). The gain
       margin with 300 ohm is 6 to 10 dB at zero current and was so before this change
       (6.2 dB at ff_hot in the CI run of 9cd351f); no row holds a gain margin with light
       loads.
     - pm_load_300_channel and pm_load_300_common at every corner: 51.9 deg at worst (tt,
       1.5 mA sunk) in ``.ci/run`` on a clean clone of e38a469.
   * - LB3
     - The new rows cost 52 to 207 CPU minutes.
     - medium
     - Measured and kept in Design benches. The operating point, not the model loading,
       is most of each run, so one process a corner that steps the current would save
       little.
     - CI wall and CPU time (signoff/pending, ci_wall_time).
   * - LB4
     - A MIM's bottom plate (about 0.17 pF to the substrate a unit) on A or B would add to
       the node being damped.
     - low
     - Each bottom plate is on ya or zb, which the capacitor ties to the resistor's end at
       every frequency that matters. The extracted core carries the plates' capacitance.
     - The rows of DR23 on the extracted core.
   * - LB5
     - ring_load can show an oscillation only, since any decaying ring is under 1 mV
       1.5 us after its kick.
     - low
     - None needed. The margin rows hold the margin, and the row's own comment says so.
     - pm_inner and pm_load.

The reader also checked and found sound: the damping resistor (488 ohm from the kit's model)
and its spread over the corners, so the network stays resistive at the ring's frequency at
every corner; the network's invisibility in the audio band (398 kohm at 10 kHz against the
diode's 1.7 kohm); its noise (negligible); mismatch (no DC flows); the charge each half cycle
of a tone (a few microamps); recovery from clipping (0.35 to 0.5 us, only in clipping); the
common output, which carries the opposite current; and the 0.67 dB of loop gain that the
larger Cc costs. It could not check the THD margin, the headroom for 45 mA at 2.7 V,
whether trapezoidal integration makes tone_hf fail falsely, or the layout. Those are
covered by the thd rows at every corner, the tone_hf floor check (Design benches) and DRC
and LVS of the drawn core.
