Design failures
===============

Each failure below was met while the first whole-circuit schematic was brought up at the
typical corner and then run at the three locked corners. Figures come from schematic runs
of the named bench or from scratch decks of the block alone, as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - no.
     - failure
     - cause
     - fix
   * - 1
     - Output stage quiescent current 755 uA against 300 uA planned (channel op-amp alone,
       ideal 10 uA bias, typical).
     - The limiter M7 took most of the drop, so the mirror diode M5 sat at 0.22 V in
       triode while Mp saw 1.65 V. In weak inversion at L = 0.5 um the drain-induced
       barrier lowering alone nearly doubled the Mp to M5 ratio.
     - vb1 and vb2 now come from diodes at four times the limiter's current density, which
       leaves M5 and M6 saturated at about 0.45 V. The geometric ratio b was reduced to
       7.1 (Mp) and 7.5 (Mn) so that the measured current is near 300 uA.
   * - 2
     - THD of 58 % at 0.7 Vrms: the negative half of the tone clipped at -56 mV (scratch
       thd deck, typical, 3.0 V).
     - Node B never left the adaptive load. The limiter M8 passed more than the 60 uA that
       M4 sources into B, so Mn was only ever driven as a mirror.
     - Limiters resized so that they pass about 4 aI, below the source current
       (1 + 2a) I, so that B and A leave the diode and swing the output gates.
   * - 3
     - drv was a high-impedance node inside the Miller loop, with a pole near 4 MHz.
     - The common-source driver had a current-source load.
     - The driver now loads itself with an NMOS diode that is also the reference of M1 and
       M2, so the path from o1 to the output devices works in current.
   * - 4
     - Both op-amps oscillated near 90 to 130 MHz with the headphone disconnected: 1.5 V of
       ripple on out and com in the iq bench, and from 1 pF to 20 pF of load in a follower
       deck.
     - The Miller loop through Cc around the driver and output stage crosses unity near
       gm/CL, so with a light load it crossed far above the poles of nodes A and B. Larger
       Cc and Rz did not help. Closed-loop AC of the follower showed no peaking, so it had
       hidden the fault; only a transient from the operating point showed it.
     - An on-chip output Zobel network (25 ohm, 100 pF) holds the load near 25 ohm at high
       frequency, and the adaptive-load current aI was doubled to 20 uA, which raised the
       A and B poles. The driver runs at 100 uA. Stability is now judged only from loop
       gain and a transient step, never from closed-loop peaking.
   * - 5
     - The pm bench showed a second unity crossing of the common output loop near 60 MHz
       at ff_hot, with the phase past -180 degrees.
     - The bench loaded the common output with 32 ohm to ground, which drew 51 mA of DC
       current, and it injected into both loops at once.
     - The headphone now sits between out and com, as in use, and each loop is measured
       alone with the other probe at zero. The unity crossing is taken at its first fall.
   * - 6
     - Output noise 41 uV against 20 uV (noise bench, typical).
     - Flicker noise of the first stage, mostly the NMOS mirror sinks (23 uV each), then
       the NMOS input pair (12 uV each) and the PMOS fold sources (8 uV each).
     - 40 kohm source degeneration on the sinks, a 480 um2 NMOS pair, fold sources at
       L = 8 um, and the filter rescaled to 600 pF with two thirds of the resistance. The
       noise is now 17.9 uV at typical.
   * - 7
     - Phase margin fell from 69 to 46 degrees after the first noise fix.
     - The sinks had first been made 8 um by 16 um. Their gate capacitance put the mirror
       pole near 8 MHz, right under the unity-gain frequency.
     - The long sinks were replaced by short ones with source degeneration, which lowers
       their flicker current as well without the slow pole.
   * - 8
     - trim_dac did not simulate: "could not find a valid modelname".
     - The unit current sources were drawn at L = 40 um. The kit's g5v0d10v5 models stop at
       L = 20 um.
     - Units of W = 2 um, L = 20 um (40 um2 each).
   * - 9
     - Trim step 0.58 mV at typical and 0.64 mV at ff_hot, above the 0.56 mV that the
       residual budget allows.
     - The DAC reference was set from a first estimate of the input pairs' Gm.
     - Reference mirror lengthened to L = 11 um. The trim bench gives 0.42, 0.42 and
       0.48 mV a step at typical, ss_cold and ff_hot.
   * - 10
     - Bias start-up held on, the reference moved 11 % with supply, one false operating
       point at ss, -20 C and 3.6 V, and a squeezed cascode at ff_hot (bias_gm alone,
       startup and DC decks).
     - A weak single pull-up against a small sense device; no cascodes on the core
       mirrors; a single kick device; a cascode bias set too high.
     - Two pull-ups in series against a full-size sense copy; low-voltage cascodes on both
       core mirrors; two kick devices; the NMOS cascode bias lowered.
   * - 11
     - Comparator decisions at 0.3 mV changed with the time step, and its offset sigma was
       1.9 mV (cmp bench, 10 samples).
     - The default reltol lets the solver accept about 1.6 mV of error on 1.65 V nodes.
       The input pair's turn-on charge kicked its gates by about 200 mV through the
       mismatched pair while the enable switches were still closed.
     - reltol = 1e-5 in the comparator bench. The enable gates now sample: they open before
       the tail turns on, which gives 0.73 mV sigma over 30 samples.
   * - 12
     - The top bench showed 200 mV bursts at 34 MHz after each peak of the tone, and its
       ff_hot run took about ten minutes.
     - Trapezoidal integration rang on the stiff output nodes. The same tone in the thd
       bench, which integrates with gear, showed no such burst at any corner, and neither
       did the top bench once it used gear.
     - The top bench integrates with gear, like the thd bench.

Second round
------------

Each failure below was met while the compensation was redesigned, the noise lowered, the
calibration settled and the output core drawn. Figures come from the named bench on the
schematic, or from scratch decks made from its run folder, as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - no.
     - failure
     - cause
     - fix
   * - 13
     - With the driver's gain raised to three and no Zobel, an idle transient at ss_cold
       swung out and com rail to rail at 35 MHz, while the pm bench gave 59 to 78 deg.
     - The inner Miller loop (out, Cc, o1, the output stage) crosses over far above the
       output stage's poles when nothing loads the output. The double injection breaks
       the loop outside Cc, so an unstable inner loop hides in its phase margin. With the
       headphone's 200 pF between out and com, both outputs swing together and the
       capacitor carries nothing.
     - A Zobel leaf (16 ohm, 100 pF to vsso) at each output, and the stab bench with its
       kick and 2 ns step. Failure 12 of the first round, 34 MHz bursts in the top bench
       blamed on trapezoidal integration, was most likely the same loop, made marginal by
       the tone; gear's damping hid it.
   * - 14
     - ngspice found no operating point at ss_cold in the pm bench with 300 ohm or no
       load, and then none with 32 ohm once a cascode limiter was added to the driver.
     - Gmin and source stepping both failed; the transient fallback stopped after 10 us in
       an unsettled state and gave meaningless margins.
     - A 32 ohm path through 1 kH between out and com in the pm and stab benches; the
       limiter was taken out of the driver (see DR15).
   * - 15
     - Rz of 2 and 3 kohm lifted the open-load loop gain above 0 dB again near 30 to
       40 MHz at ff_hot (pm bench).
     - The lower zero raised the loop gain in the band of the output stage's own poles.
     - Rz kept near 1 kohm, Cc raised from 2.5 to 3.0 pF.
   * - 16
     - Cc of 2.5 pF with the Zobel gave 36 deg (channel) and 22 deg (common) with the jack
       open at ff_hot.
     - The Zobel's 100 pF adds to the 200 pF and lowers the output pole.
     - Cc 3.0 pF: 64.7 deg worst.
   * - 17
     - Mirror sinks nine times larger cut the noise to 21.1 uV at ss_hot but cost 11 to
       13 deg of margin at tt.
     - Gate capacitance at o1x, a high-impedance node because of the degeneration.
     - Four times the area, with a 10 pF bypass across each degeneration resistor.
   * - 18
     - Degeneration doubled to 80 kohm put xca in triode at ss_hot, and an xcpd of 2 um
       left the fold sources 0.06 V of margin there.
     - o1x rose by I R; the cascode gate set the fold sources' drain voltage.
     - 60 kohm and xcpd at 1.6 um.
   * - 19
     - Four settle cycles left 0.32 mV of movement before a strobe at ss_hot, and the
       search loaded 63 instead of 64 there; five left 0.059 mV.
     - The trim step rings through the filter's noise gain near 23 kHz with about 12 us of
       decay at ss_hot. A single RC pole in the trim path does not shorten the ring.
     - SETTLE_CYCLES of 6 (110 us): 0.011 mV.
   * - 20
     - First DRC of the drawn core: KLayout li.5 and Magic licon.7 and li.5 errors at the
       corners of the tap rings.
     - Contacts on the rings' horizontal sides ran to the ends and left 0.06 um of tap and
       li1 beyond them.
     - Those contacts stop 0.12 um from each side's ends.
   * - 21
     - Redraw with M5 at W 196 um, L 0.5 um in fingers of 24.5 um: the drawn core's DRC
       failed.
     - Fingers that wide did not fit the core's drawn rows; the rule names of that run were
       not kept.
     - nf 10 (19.6 um fingers) for M5 and nf 4 for M6; DRC and LVS clean, 7418 um2.
   * - 22
     - First whole run: the row thd_extracted failed in the drawn core's configuration,
       which listed every block of the channel; signoff held each undrawn block's lack of
       layout against the row, although its figure came from the extracted core.
     - The configuration of a drawn block judges what it lists; the other blocks stay
       schematic and are judged in the channel's configuration (kind models).
     - The core's configuration lists ab_core alone and the thd deck reads the other
       blocks from circuits/; signoff drops those copies where it supplies the cells.
   * - 23
     - With out clipped the driver pulled 2.46 mA from vss at tt, 2.7 V, 0.9 Vrms, against
       0.97 mA at 0.7 Vrms (thd bench).
     - Nothing bounded xmd's current once o1 fell toward vss.
     - A 1:20 copy of xdd mirrors its current above 200 uA 1:4 back into o1: 1.09 mA.
   * - 24
     - A cascode limiter in series with xmd left ngspice without an operating point at
       ss_cold in the pm and stab benches.
     - The extra internal node in xmd's source path.
     - Dropped for the mirror limit of failure 23.
   * - 25
     - A replica-biased NMOS clamp on o1 still let 1.94 mA (2.7 V) and 3.20 mA (3.6 V) flow
       when clipped (copies of the thd run folder at tt).
     - Its gate would have had to sit above vdd; xmd's gate voltage rises only 88 mV from
       100 to 300 uA at gm/ID 13, so a voltage clamp either leaks or acts too late.
     - Dropped for the mirror limit of failure 23.
   * - 26
     - Model: a DC sweep of the channel or of the op-amp follower needed gmin stepping at
       every point, about 2 s a point and 11 minutes a sweep.
     - Each DC point of the whole loop restarts from a hard operating point.
     - The DAC is swept alone, the follower's curve is taken against injected current, and
       the output stage's curve comes from a 1 V/ms transient ramp.
   * - 27
     - Model: a second ``.option seed`` and ``setseed`` with ``mc_source`` still gave
       identical mismatch draws.
     - The header sets the seed again at every parse of a deck.
     - One copy of the header for each draw, with its own seed and the mismatch switch on.
   * - 28
     - Model: the comparator's DC fixture gave a false 13 mV offset sigma.
     - With only the drains held, the latch outputs settled into arbitrary states at DC.
     - outn and outp held at vss as well.
   * - 29
     - Model: the stage's distortion at o1 divided by the quiescent loop gain gave -48.7 dB
       against -75 dB from the transistors at tt.
     - The stage's incremental gain rises 56 to 147 times from quiescence to the 31 mA peak,
       so one small-signal loop gain does not hold over the swing.
     - The DC curve is inverted for the drive a clean output needs, and the loop is solved by
       harmonic balance over 32 harmonics: -74.99 dB.
   * - 30
     - Model: the filter's feedback run read a DC noise gain of 1 instead of 2 and 7.1 uV of
       noise.
     - The input source still drove the filter in that run.
     - The input is muted there.
   * - 31
     - Model: the DAC's fully-on bit-6 NMOS gave nan noise.
     - The kit gives a fully-on g5v0d10v5 NFET negative thermal noise.
     - It is counted as zero, and the run fails unless the other generators add up to
       ngspice's total within 1%.
   * - 32
     - THD at 10 kHz rose as the level fell: -55.8 dB at 0.03 Vrms and -57.9 dB at
       0.1 Vrms at ss_cold and 2.7 V, -60.4 dB at tt (thd bench, levels 0.01 to 0.3 Vrms).
     - The output stage's transconductance from o1 was 90 mS within 0.5 mA of quiescence
       and rose past 1 S once one adaptive load left its diode (a DC sweep of the closed
       channel at tt, 2.7 V). Against 32 ohm the Miller loop's share x / (1 + x) moved by a
       quarter through the handover from Mp to Mn.
     - drv's voltage gain raised from 4.4 to 17 in the audio band (xdd 1:16 of M1):
       -66.9 dB worst (ss_hot, 2.7 V, 0.03 Vrms, CI run of 615ef52).
   * - 33
     - With xdd alone at 1:12 or 1:16 the inner Miller loop kept 2 to 5 deg at ff_hot with
       the jack open, and out rang at 60 to 110 MHz for 0.4 us after the stab bench's kick
       (scratch copies of the stab and pm run folders, ab_core's schematic).
     - The second stage's gain at 100 MHz rose with its audio-band gain, and xdd's smaller
       gm put drv's pole near 70 MHz.
     - xdh, coupled to drv through 2 pF, makes drv's gain fall to five above 500 kHz: 40 deg
       at ff_hot with the Zobel of failure 35 on ab_core's schematic, 30.3 deg with the drawn
       core extracted (24.9 deg before the change).
   * - 34
     - A first shunt of 2.5 kohm and 3.3 pF from drv to vss removed the ring but left the
       main loop with -35 deg at ff_hot with 200 pF alone (pm bench, scratch copy).
     - Its pole and zero, at 5 and 20 MHz, sat at the main loop's crossover, where the
       second stage's gain into the load is only about two.
     - The corner moved down to 120 to 500 kHz with the capacitively coupled diode xdh.
   * - 35
     - With the coupled diode the inner loop kept 23 to 25 deg at ff_hot with the jack
       open, against 30 deg before the change (scratch runs on ab_core's schematic).
     - The second stage's gain above 500 kHz is five, not three.
     - Zobel 8 ohm and 200 pF instead of 16 ohm and 100 pF: 40 deg on the schematic, and
       the main loop's margin with 300 pF alone at ff_hot is 54.9 deg (CI run of 615ef52,
       drawn core extracted).
   * - 36
     - A capacitor of 0.5 to 1 pF from o1 to vss, or Rz raised to 2.3 kohm, to lower the
       inner loop's gain made both op-amps oscillate rail to rail at 56 to 70 MHz at ff_hot
       with the jack open (scratch stab runs, ab_core's schematic).
     - Each adds a pole of Rz with o1's capacitance inside the inner loop, where its gain is
       still above one.
     - Dropped. A shorter Rz damped the ring a little but cost the main loop's margin.
   * - 37
     - ngspice found no operating point at ss_cold in the pm bench (32 ohm and jack open)
       and the stab bench (32 ohm). Its pseudo-transient fallback stopped with com at 0.76
       to 0.98 V instead of 1.35 V, and the figures came from that state (ring_32 read
       0.96 mV in a signoff sim run and 10.4 mV in the CI run of 3b41ae0, which failed on
       it; pm_channel read 66.3 deg instead of 69.9 deg).
     - With the driver's gain of 17, gmin stepping meets a fold on its path in some runs,
       and the pseudo-transient ran only 10 us, one time constant of vcm's filter. A 1 Tohm
       shunt on every node and more iterations a gmin step each cured some runs and broke
       others. A power-up transient of the same circuit settles at 1.35 V within 100 us.
     - The configurations allow 1000 iterations a gmin step and run the pseudo-transient
       for 500 us, which gives out and com at 1.3500 V, as Newton does where it converges.
   * - 38
     - With out shorted to com through 0.1 ohm (short bench), the output stages drew 131.7 mA
       at tt and 151.7 mA at ff_hot, against 31 mA for which the output metal was sized
       (drawn core extracted).
     - The core had no output current limit; the driver's limit in ota_rr caps drv only
       when it has settled, while A can still fall to vss.
     - An output current limit in ab_core, and the output metal sized for its 80 mA
       (doc/current_limit.rst, doc/layout.rst).
   * - 39
     - A limit built as a loop (a 1:600 copy of each output device, a 1:5 mirror against
       20 uA, a clamp on A or B with 0.2 pF splitting its poles) held 50 mA at tt, but the
       short bench's peak was 128.6 mA; clamps of twice and four times the width gave 126.7
       and 122.9 mA (scratch runs at tt, ab_core's schematic).
     - When the short closes, out and com jump by 0.4 V, Cc passes the jump to o1, and drv
       rises to 2.1 V within a nanosecond: M1 pulls A down with milliamps before the loop
       answers, for a spike of a few nanoseconds.
     - A follower clamp instead: an NMOS follower holds A no lower than the gate of a copy
       of Mp at a set current, and a PMOS follower holds B no higher than the gate of a
       copy of Mn.
   * - 40
     - The first follower clamp (W = 20 um, level shift at 5 uA with nothing else on its
       node) still let the peak reach 112.4 mA at tt and 128.3 mA at ff_hot, with 52 and
       67 mA held (scratch runs, schematic).
     - The follower's gate node followed A down through the follower's gate capacitance,
       and 20 um could not outrun M1's milliamps.
     - Follower W = 100 um and 1 pF on its gate (2, 1 and 0.5 pF gave 69.7, 70.9 and
       73.2 mA at ff_hot); the copy's current lowered from 24.5 to 20 uA. Extracted: 47.0
       to 69.6 mA over the four corners.
   * - 41
     - The redrawn core failed DRC: wide met1 spacing (m1.3ab) at gate pads, off-grid
       implant vertices, and P-diffusion more than 15 um from an n-tap (LU.3) in Mp's
       taller fingers; 8.5 um bands for 80 mA did not fit over Mn's 14 um fingers.
     - Every gate pad reached the row's last gate band, so pads over long devices were
       over 3 um in both directions; gdstk's offsets left vertices off the grid around the
       0.42 um copies; Mp's 24 um fingers put their middles 15 um from the ring.
     - Pads reach only their own band and long devices' nets come first; offset shapes are
       snapped to the grid; Mp has 58 fingers of 20.7 um; Mn has 110 fingers of 3.8 um with
       its bands past them, so that each of its 55 drain strips carries 1.45 mA.
   * - 42
     - With the limit's copies diode-connected, THD at 0.7 Vrms, ss_hot and 3.0 V was
       -47.0 dB against -83.6 dB before the limit (thd bench, drawn core extracted).
     - At the tone's peak Mp and Mn run in triode with 0.5 V across them and need more gate
       drive than a copy in saturation shows, so the followers cut the peaks.
     - Each copy's drain is cascoded to out through a follower of out, so the copy sees its
       output device's drain voltage: -83.6 dB again in the same run.
   * - 43
     - With 17.5 uA in the source-side copy the short bench's peak was 48.7 mA at ss_cold,
       but the current held over the short was only 34.3 mA (drawn core extracted).
     - The peak counted the few-nanosecond spike as the short closes; the limit itself sat
       below the 40 mA that the drive needs, and the copies' bias falls at ss_cold.
     - short_drive reads the held current. Followers of twice the width (200 and 80 um) and
       2 pF on their gates, which lower the spike, and 22 uA and 38 uA in the copies.
   * - 44
     - After Mn was redrawn in 110 fingers of 3.8 um, the quiescent current at ff_hot over 40
       mismatch samples reached a mean + 3 sigma of 601.5 uA (channel) and 611.1 uA (common)
       (make iq-spread, drawn core extracted).
     - Mn's narrow fingers against M6's 16 um fingers raised the mirror's ratio.
     - M5 204 um and M6 67.6 um, a ratio 4 % lower: mean 486 to 549 uA over 10 samples at
       ff_hot.
   * - 45
     - The first planted fault in the limit, the follower's gate on rp instead of gp, ran
       the short bench at ff_hot for over 26 minutes without ending; the run was killed.
     - With the follower's source a volt lower, A sits near the follower's own turn-on and
       the solver crawls.
     - The planted fault is now the copy's sink drawn at twice its width: 143.8 mA at
       ff_hot in 1 min 41 s.
   * - 46
     - A constant half-unit pedestal into trimb (two unit devices in series, always on)
       left the residual's bias where it was. ``signoff sim signoff/smidgenull.toml trim
       --corner tt`` on cf126d7 moved out - com at code 64 from +0.032 to +0.130 mV
       (0.24 step, upward as reasoned), but the model's trim part at tt on the same
       commit, run alone with a header written as signoff writes it, gave a mean residual
       of -0.102 mV, as without the pedestal, and 0.614 mV at worst against 0.565 mV.
     - The comparator sees the pedestal at every strobe, so it is one more channel offset:
       both searches stop on the code below the moved crossing, and the residual keeps its
       range of -1 to +0.5 step. The worst draw moved only because three more devices
       reshuffle the kit's mismatch draws (op-amp sigma 1.73 to 1.91 mV, comparator sigma
       0.84 to 1.18 mV in the sixteen draws).
     - Removed (82b3fee). Only a pedestal that the comparator sees differently from the
       loaded state can centre the residual: half a step down while swap is high, or a
       quarter step on after the searches. trim_dac has no input that tells those states
       apart.
   * - 47
     - The trim DAC's bits are out of ratio at the slow and fast corners: the nominal DAC
       has 0.27 step of DNL at the mid-scale carry at ss_cold, 0.18 at ss_hot and -0.24
       at ff_hot, against 0.03 at tt. The model's search on the draws of ``signoff sim
       signoff/smidgenull.toml model --corner ss_cold`` on 82b3fee, with the nominal DAC
       for every draw and no comparator noise, leaves 0.501 mV at worst against 0.401 mV
       at tt.
     - Each bit is one device of 2^k fingers. The kit scales its corner shift of the
       threshold by (0.045·7/w + 0.955) of the instance's total width and bins on that
       width, so bit 6 (w = 128) and bit 0 (w = 2) see different shifts: 12.73 and
       12.02 nA a unit at ss_cold, 21.46 and 22.40 nA at ff_hot.
     - Not made in this revision. Drawn as 127 single-finger units and a reference of 16
       single-finger units, the DAC keeps 12.70 to 12.72 nA a unit at ss_cold, 0.036 step
       of nominal DNL and the same step (0.4125 mV); the model's trim part run alone at
       ss_cold with that DAC gives 0.462 mV with the nominal DAC and 0.628 mV at worst.
       The offset rows at every corner and sample need the top bench again before it
       goes in.
   * - 48
     - With the limit's followers at 200 um (source side) and 80 um (sink side), ring_32
       failed at tt in CI's run of 1e6c0a8: 69.2 mV peak-to-peak of out - com at 44 MHz
       before any kick (stab bench, 32 ohm and 200 pF; drawn core extracted), 160 mV on the
       schematic. The other three corners held.
     - The followers hang on A and B, inside the inner Miller loop, with their gates held
       by 2 pF; the larger ones took the last of that loop's margin at tt. Scratch copies of
       the run folder with the followers removed, or at 100 and 40 um, read 0.041 mV.
     - Not mended. Followers of 150 and 60 um were quiet on the schematic (0.041 mV) but
       read 167.8 mV with the drawn core extracted; tying the gates of the followers of out
       to 1.65 V quieted it, a 1 Mohm and 1 pF low-pass on them or 2 pF on vcp and vcn did
       not. Main keeps the core without the limit; the limit stays on branch limit-wip and
       short_limit in signoff/pending.
   * - 49
     - The channel oscillates at about 44 MHz whenever its output carries a few milliamps
       into 32 ohm and 200 pF. Scratch copies of the tt stab run folder of a1e1a5a (ab_core
       extracted, no kick needed) with a DC source between out and com read 72 mV
       peak-to-peak of out - com with 4 mA sunk, 70 mV with 4 mA sourced, 420 and 477 mV
       with 30 mA either way, and nothing (below 1e-7 mV) with 0.5, 1 and 2 mA sunk or 1 mA
       sourced. The ring_load bench (branch loadstab; 4 and 30 mA each way, a kick at each
       level, 2 ns steps) on the schematic of a1e1a5a read 55 to 414 mV at tt. ring_32
       kicks the channel at quiescence only, and the thd bench's 0.1 us steps with gear
       integration cannot show 44 MHz, so no row saw it. The oscillation of entry 48 is the
       same one: in that run ngspice's operating point failed, the pseudo-transient left
       about 4 mA in the stab bench's 1 kH DC path (its time constant is 31 s), and the
       channel sat sinking 4 mA with Mp nearly off (A at 3.11 V of 3.3 V). With the DC
       path removed the same core with the limit read below 1e-7 mV.
     - Once one output device turns off, its partner's gate node (A or B) leaves the diode
       of its adaptive load and has only its own capacitance to the rail, so the second
       stage's transconductance above 10 MHz rises many times and the loop through Cc,
       Rz and the Zobel crosses over past the internal poles.
     - Mended by a series R and C across each limiter (entries 50 to 53). Before that, in
       scratch copies of the stab folders (ab_core extracted, 3 us, kick-free window), an
       ideal 2 kohm in series with 3 pF from A to vddo and from B to vsso read below
       1e-5 mV at all four corners with 30 mA sunk and sourced, and left ring_32 at
       quiescence as it was (0.041, 0.038, 0.047, 0.034 mV at tt, ss_cold, ff_hot,
       ss_hot); 2 pF alone on A and B did not (194 and 288 mV). Drawn from MOS (triode
       PMOS from A with its gate on vss, triode NMOS from B with its gate on vdd, 3 pF MOS
       capacitors), ring_load on the schematic read 2.5 mV at tt and 245 and 334 mV at
       ss_cold and ss_hot: at 2.7 V the triode devices leave far more than 2 kohm.

Stability at every output current
---------------------------------

Each failure below was met while the inner Miller loop was held at every output current.
Unless a row names another, figures come from the inner bench (the op-amp alone, its Miller
loop opened at the far end of Rz) and the pm bench (both outer loops at the op-amp
outputs), run with ``signoff sim`` on the schematic, no mismatch, or from scratch decks
built from their run folders with ideal damping parts, as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - no.
     - failure
     - cause
     - fix
   * - 50
     - The planned damping, 2 kohm in series with 3 pF from A to vddo and from B to vsso
       (ideal parts), left the inner loop at 5.0 deg with 45 mA sourced at ff_hot, and it
       took the channel's outer loop with 300 pF alone at ff_hot and no load current from
       55.6 to 5.8 deg. With 500 ohm and 20 pF the inner loop kept 52 deg, but the same
       outer loop fell to -57 deg.
     - The R-C loads A and B at quiescence too, where they sit on their diodes (about
       1.7 kohm). It puts a pole and a zero between about 3 and 25 MHz, where the outer
       loop crosses over with light loads (12 to 13 MHz at ff_hot), and the ring of the
       kick benches at 32 ohm cannot show that.
     - The R-C goes across each limiter instead (entry 52), where it damps A or B only
       once the limiter has cut in.
   * - 51
     - Miller capacitors from A and B to out, 4 pF with 500 ohm in series (ideal parts),
       kept 33 deg in the inner loop at 45 mA and took the outer loop with 300 pF alone at
       ff_hot negative (4 pF with 1 kohm: -31 deg for the channel, -40 deg for the common
       output).
     - As in entry 50, the capacitors load A and B at quiescence, and the output stage's
       local loop through them moves the outer loop's second pole down.
     - Not taken.
   * - 52
     - With 500 ohm and 20 pF across each limiter (A to ya, B to zb) the inner loop kept
       52 deg at every current and corner, but the channel's outer loop with 300 pF alone
       at ff_hot still fell from 55.6 to 46.2 deg (ideal parts).
     - At quiescence the limiter is closed and the R-C only bypasses it, but it still
       couples ya's capacitance onto A and takes M7's cascode out of the diode at high
       frequency, about 5 deg for each side.
     - Cc from 3.0 to 3.24 pF and Rz from about 0.97 to 1.5 kohm: 56.8 deg (ideal parts).
       The loop gain at 30 kHz falls by 0.67 dB, to 28.1 dB at ss_cold (CI run of
       e38a469, ab_core extracted).
   * - 53
     - Between 1 and 2 mA of load current the outer loop at 32 ohm fell to 47.7 deg (tt,
       2 mA sourced) and 48.5 deg (ss_cold, 1 mA sourced), with 20 pF on A and Rz of
       1.1 kohm (ideal parts), while it kept 69 deg and more at zero current and from
       4 mA up.
     - Mp's gate leaves its diode once the output carries about 0.5 mA. Just past that
       point the bypass makes A's impedance near 10 MHz lower than the diode's, and Mp's
       transconductance has not grown yet, so the second stage's gain dips near the outer
       crossover.
     - 30 pF on A's side and Rz of 1.5 kohm: 53.6 deg at the same points. 1.5 mA joined
       the pm_load currents, since the worst margin lies between the listed 1 and 4 mA.
   * - 54
     - During a 10 kHz tone at 0.7 Vrms and 3.0 V, out - com carries 1.82 mV peak-to-peak
       above 2 MHz at ss_cold, 1.70 mV at ss_hot and 1.08 mV at tt (tone_hf bench, CI run
       of e38a469, ab_core extracted), and 1.22 mV at ss_cold at 0.5 Vrms, against the 1 mV
       of tone_hf. Scratch decks with ideal damping parts on the schematic read 1.73 mV at
       ss_cold with 20 pF on each side and 2.45 mV with 40 and 30 pF. All of
       it lies within 5 us of the zero crossings of out - com: the same run reads
       0.0004 mV away from them, and a run with the step halved to 1 ns read the same
       within 0.001 mV at tt.
     - At each zero crossing the gate node that turns off falls by about 0.9 V and the
       node that turns on leaves its diode. The bypass capacitor of each side must change
       its charge through the limiter and the mirror device, which are nearly off at that
       moment, and the node catches up with a step that the loop then corrects (B and zb
       at ss_cold, 3.0 V: zb from 0.006 to 0.225 V within 250 ns).
     - Not mended. Smaller capacitors lower it but do not remove it (same scratch decks):
       1.20 mV at ss_cold, 3.0 V with 10 pF on each side, 1.08 mV with 2 kohm and 20 pF,
       1.34 mV with 5 pF on B, while the inner loop needs 20 pF or more on A. tone_hf and tone_hf_0v7 stay in
       signoff/pending with these three attempts.
   * - 55
     - With itl2 of 100 set in the pm bench alone, to cut its four operating points a run,
       the channel's margin at ss_cold with 1 mA sourced read 53.95 deg against 51.80 deg
       with the configuration's 1000 (ab_core extracted); five more ss_cold runs fell back
       to the transient operating point.
     - The shorter gmin steps end on a point where the 1 kH DC path carries 218 uA against
       1.5 uA (out - com is 76 uV across its 50 ohm), so the channel's output stage carries
       0.78 mA, not 1 mA. itl2 of 400 and 600 found the right point; the transient fallback
       cannot move the inductor's current in its 500 us either.
     - The DC path is cut (1e12 ohm) whenever a resistive load holds out and com together,
       and kept only with the jack open. Then itl2 of 100 and 1000 give the same margins
       to 0.01 deg at ss_cold (0, 1, 1.5 and 45 mA each way) and at ss_cold and ff_hot for
       all four loads at zero current, and the pm bench sets itl2 of 100 for itself: a run
       takes 27 s against 162 s at ss_cold. The stab bench's DC path is cut the same way.
       In the CI run of e38a469, 41 points at the four corners agree with the bench at
       1000 within 0.07 deg; at ss_cold with 30 and 45 mA both fall back to the transient
       operating point and differ by 0.22 deg, the earlier one with 5 mA stale in the DC
       path.
   * - 56
     - A first draft of the planted fault for the bypass, A's capacitor drawn 100 by 15 um
       and then 100 by 40 um in both the schematic and the layout table, failed LVS: ya
       was left open on the capacitor's bottom plate (``signoff extract
       signoff/ab_core.toml ab_core`` in a scratch copy).
     - The layout script joins M7's ya band to the plate by a column of via2 at the band's
       height, which a plate shorter than about 100 um no longer reaches.
     - Not mended in the script, since the drawn sizes reach it. The planted fault draws
       the A side's resistor at the narrowest standard width instead, which the script
       draws at any width (pm_inner catches it at every corner).

