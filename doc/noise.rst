Output noise
============

The channel's output noise, 20 Hz to 20 kHz between OUT and COM, comes from two places. The
filter resistors make thermal noise, and the channel op-amp's first stage makes flicker and
thermal noise that reaches OUT through the filter's noise gain (2 at DC, 4.5 at 20 kHz, 6.2
at 30 kHz). The common output and vmid cancel in OUT - COM. The worst case is ss_hot (ss,
2.7 V, 85 C, res and cap high), where the resistors are largest and hottest.

We read the kit's model first. res_high_po is an ngspice ``r`` model with a sheet
resistance and temperature coefficients but no flicker coefficients, and ``.noise`` lists
its flicker term as zero for every resistor. So the resistors make thermal noise only, and
only their value and temperature set it.

What we changed
---------------

- The filter's impedance is 2.25 times lower. Every resistor is divided by 2.25 and every
  capacitor multiplied by it, so the response and the noise gain do not move. The MIM goes
  from 600 pF to 1350 pF, and the resistor noise from 15.7 uV to 10.4 uV at ss_hot. We
  tried moving value between C1, C2 and C3 at the same total with an ideal op-amp, and
  the best split was within 0.3 % of the present one, so area is the only lever here.
- The mirror sinks xsa and xsb were the largest first-stage term. They are now four
  times the area (8 by 4 um), and their degeneration is 60 kohm instead of 40 kohm. A
  larger sink adds gate capacitance at o1x, the mirror node, and that costs phase margin
  (nine times the area cost 11 deg). A 10 pF bypass capacitor across each degeneration
  resistor keeps the degeneration below 250 kHz and removes it near the crossover, where
  the sink's own gm then sets the mirror pole. The four bypass capacitors of the two
  op-amps add 39 pF of MIM.
- The 20 kohm of added degeneration lifts o1x by up to 0.16 V, so the PMOS cascode
  gate diode xcpd is wider (1.6 um instead of 1 um) and raises trima and trimb. The fold
  sources keep 0.43 V at ss_cold against a vdsat of 0.33 V, and the cascodes xca and xcb
  leave triode at ss_hot (0.38 V against 0.16 V). At ff_hot xcb is at the edge of
  saturation (0.18 V against a vdsat of 0.18 V, from 0.05 V before), since o1's level
  is set by the driver.

No current is added. The supply current in the noise deck's operating point at tt is
1.588 mA before and after. The input pairs, the trim DAC and the bias block are unchanged.

Noise by cause at ss_hot
------------------------

Both columns come from the schematic, from
``signoff sim signoff/smidgenull.toml noise --corner ss_hot``, before on the revision that
copied the ss_hot corner and after on this one. We reran each run deck with a summary
point in ``.noise`` and added the integrated contributions of each device in quadrature.

.. list-table::
   :header-rows: 1

   * - cause
     - before (uV)
     - after (uV)
   * - filter resistors (R3 alone)
     - 15.66 (12.39)
     - 10.40 (8.22)
   * - mirror sinks, flicker
     - 10.78
     - 3.43
   * - mirror sinks and their resistors, thermal
     - 3.12
     - 2.70
   * - NMOS pair, flicker and thermal
     - 7.82 and 7.42
     - 7.81 and 7.39
   * - PMOS pair, flicker and thermal
     - 4.30 and 4.08
     - 4.31 and 4.08
   * - fold sources, flicker and thermal
     - 3.18 and 3.19
     - 3.02 and 3.15
   * - whole first stage
     - 17.26
     - 13.75
   * - trim DAC
     - 3.18
     - 3.17
   * - bias block
     - 0.06
     - 0.07
   * - total
     - 23.52
     - 17.53

The first stage is now above the 12 uV of the plan and the resistors at 10.4 uV are on
it, so the total meets the 18 uV design target with 0.5 uV to spare. The input pairs are
the largest first-stage term left. A larger pair costs phase margin in this
compensation: twice the NMOS pair's width cost 6 deg at tt, and three times the PMOS
pair's width cost 3 deg. So we left them for the compensation rework.

Results at the four corners
---------------------------

All figures are from the schematic. Noise is from
``signoff sim signoff/smidgenull.toml noise --corner C``, the loop from the pm bench and the
response from the ac bench, at the corners named.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - noise before (uV)
     - 17.94
     - 19.42
     - 17.55
     - 23.52
   * - noise after (uV)
     - 13.24
     - 14.54
     - 12.82
     - 17.53

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - pm_channel_deg
     - 62.3
     - 61.1
     - 67.5
     - 67.0
   * - pm_common_deg
     - 57.7
     - 56.0
     - 61.2
     - 60.4
   * - ugf channel, common (MHz)
     - 4.77, 7.16
     - 4.78, 7.03
     - 2.96, 4.88
     - 2.98, 4.82
   * - loop30k channel (dB)
     - 29.07
     - 29.06
     - 24.93
     - 24.90
   * - droop at 20 kHz (dB)
     - 0.089
     - 0.091
     - 0.622
     - 0.602
   * - atten_384k_db
     - -62.6
     - -62.5
     - -69.6
     - -69.5

The trim bench gives a range of -26.3 mV to 26.1 mV with a 0.413 mV step at ss_cold, and
-29.9 mV to 29.5 mV with a 0.468 mV step at ff_hot, as before. In twelve mismatch draws of
the noise deck's operating point at tt, the channel's offset at OUT has a sigma of 1.09 mV
after and 2.41 mV before (input-referred, half of that), since the larger sinks match
better. This is a small sample from a plain ngspice run, not the top bench. We did not
run the top bench, so idd and the calibrated offset there are not measured here.
