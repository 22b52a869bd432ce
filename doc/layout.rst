Output core layout
==================

We drew the adaptive-load output core ab_core as one short gdstk script that places every
shape on the sky130 layers itself. The device sizes sit in a table at the top of the script
and follow the schematic of the core (W, L and fingers for each device), so a new size is a
table edit and the arrays, bands and rings follow it. All sixteen devices are thick-oxide
g5v0d10v5 transistors under one HVI layer. ``make layout`` writes the GDS to the build folder
and ``make layout-picture`` redraws the picture below from it.

.. image:: ab_core_layout.png

Floorplan
---------

The core is four rows of transistors with a routing channel on their right.

- At the bottom, Mn with M6 in a substrate guard ring. Their gate line faces up.
- Above it, Mp with M5, gate line facing down, so that the two drain bands face each other
  and one met3 plate joins them as out.
- Then the PMOS row of the gain stage and bias (M3 and M4 as a pair, xq1, xq2, xb1 and M7)
  in one vdd well with its own n-tap ring.
- At the top, the NMOS row (M1 and M2 as a pair, xqn, xq3, xb2 and M8) in a substrate ring.

Every source, drain and gate reaches a horizontal met2 band over its row, and each band runs
right to a vertical met3 trunk of its net in the channel. The eleven trunks are 0.8 um wide
at a 1.6 um pitch. Only out, vddo and vsso stay on wide met3 bands over the output devices
and do not enter the channel. The ports are labelled on met3 in the top cell, vdd, vss, in
and ibias on their trunks and out, vddo and vsso on their bands.

Matching
--------

A unit is two fingers around one drain, and neighbouring units share their sources. Every
run of fingers has a dummy gate at each end whose poly is tied through li1 to the sources on
both sides, so the extraction sees a shorted device that LVS drops.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - devices
     - order of units, left to right
   * - Mp, M5
     - Mp 8, M5 2, Mp 14, M5 2, Mp 8. M5 sits in two vdd wells inside holes of Mp's vddo
       well, symmetric about the array's middle.
   * - Mn, M6
     - Mn 4, M6 1, Mn 7, M6 1, Mn 4, all in the substrate. The runs are separate
       diffusions because the sources differ (vsso and vss).
   * - M1, M2
     - A B A B B A B A on one diffusion (A is M1), common centroid.
   * - M3, M4
     - B A B A B B A B A B on one diffusion (A is M3), common centroid with the 2 to 3 ratio
       and the same 4 um finger.

M5's fingers are 21 um against Mp's 20 um, as the schematic gives them (168 um in 8 fingers
and 1200 um in 60). Both have L = 0.5 um and share the gate-side edge of the diffusion and
one gate band.

Wells, taps and guard rings
---------------------------

The substrate is tapped from vss only. Mn's source runs on vsso, which touches no tap, so
the extraction keeps vss and vsso apart. Mp's well is its own, on vddo, with an n-tap ring
inside it that the vddo band taps along its far side, and a p-tap ring on vss outside it.
Each of M5's two wells has an n-tap on either side of its fingers on vdd and lies 2.05 um
from Mp's well. Mn and M6 sit in one p-tap ring on vss. The PMOS row has a vdd n-tap ring
inside its well and the NMOS row a vss p-tap ring. Magic's full rules, which keep every
diffusion within 15 um of a tap, pass.

Metal for the output current
----------------------------

The kit's nominal technology LEF of the sky130_fd_sc_hd library gives the average limits at
Tj = 90 C, which we take for 85 C. This core has no output current limit, so a short can
draw more than the 31 mA sized here (doc/current_limit.rst); the redraw for 80 mA is on
branch limit-wip. We size out, vddo and vsso for the 31 mA peak as if it
were a steady current, which is stricter than the half-wave average that each supply
carries.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - net and place
     - metal
     - width (um)
     - limit (mA)
   * - out over Mp
     - met3 on met2
     - 7.0
     - 47.6
   * - out over Mn
     - met3 on met2
     - 5.0
     - 34.0
   * - out between them
     - met3
     - 35.8
     - 243
   * - vddo over Mp
     - met3 on met2
     - 9.5
     - 64.6
   * - vsso over Mn
     - met3 on met2
     - 6.3
     - 42.8
   * - one drain strip of Mp
     - met1
     - 0.45
     - 1.26

The limits count met3 alone at 6.8 mA/um and met1 at 2.8 mA/um. One drain strip of Mp
carries at most 1.03 mA at the peak (31 mA over 30 strips). The out band over Mp has 630
vias to its strips at 0.29 mA each, and the narrowest band, out over Mn, has 225.

Results
-------

The figures come from the drawn layout and its extraction (capacitance only), in the CI
run of this revision (``signoff run signoff/ab_core.toml``, through ``.ci/run`` on a clean
clone).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - result
     - run
   * - KLayout DRC, one thread
     - no violation
     - ``signoff run signoff/ab_core.toml``
   * - Magic DRC, full rules
     - no violation
     - same run
   * - LVS, Magic and netgen
     - 23 devices on each side, circuits match uniquely
     - same run
   * - area
     - 7418 um2 (101.7 um by 72.9 um)
     - same run, figure ab_core.area_um2
   * - THD at ss_cold, 0.7 Vrms, 3.0 V
     - -74.0 dB
     - same run, row thd_extracted
   * - THD at ss_hot, 0.7 Vrms, 3.0 V
     - -73.2 dB
     - same run, row thd_extracted

Both THD runs place the extracted core (77 capacitors) in the whole channel, with every
other block a schematic that the thd deck reads from circuits/; the core's configuration
lists ab_core alone, and the other blocks are judged in the channel's configuration. Both
meet the -60 dB row thd_extracted with 13 dB to spare. The largest extracted capacitances
are 224 fF from out to vddo and 189 fF from vddo to vss. On the draw before M5 and M6 were
widened, a schematic run at ss_cold gave THD within 0.01 dB of the extracted one; that
comparison was not repeated on this draw. The channel's own configuration also simulates
this extracted core in every row whose bench holds the op-amp (README, results).
