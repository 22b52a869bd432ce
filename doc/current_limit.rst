Output current limit
====================

With out shorted to com, each output stage drives as hard as its loop can, and with no
limit the short bench read 131.7 mA at tt, 151.7 mA at ff_hot and 80.2 mA at ss_hot (peak
current from vddo, drawn core extracted, before this change). The limit keeps the current
that a short draws at 40 mA or more, above the 31 mA peak that 0.7 Vrms into 32 ohm needs,
and its peak at 80 mA or less, for which the output metal is sized (doc/layout.rst,
section "Metal for the output current").

Circuit
-------

The limit lives in ab_core and acts on the gates of the output devices directly.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - devices
     - role
   * - xbpr
     - copy of Mp (W = 0.42 um, L = 0.5 um, 1:2857) carrying 22 uA from vdd; its gate is rp
   * - xbpc, xbpo, xbpq
     - cascode on the copy's drain, driven by a follower of out one NMOS vgs down, so that
       the copy sees Mp's own drain voltage, in triode near the rail as well
   * - xbpg, xbpi, xbps
     - level shift from rp up by one NMOS vgs to gp (5 uA), and the 27 uA sink at rp
   * - xbpf
     - NMOS follower (W = 150 um) from vdd with its gate on gp: A cannot fall below rp,
       so Mp cannot carry more than 2857 times the copy's current
   * - xbpk
     - 2 pF MOS capacitor that holds gp while A moves by volts in a nanosecond
   * - xbnr to xbnk
     - the same for Mn: a 1:2000 copy (W = 0.42 um, L = 1 um) at 38 uA, its cascode and
       follower of out, a PMOS level shift, and the PMOS follower xbnf (W = 60 um) to vss,
       which holds B no higher than rn

The copies sit on vdd and vss, not on vddo and vsso, so the iq rows still read the output
devices alone. The limit draws 80 uA a stage from vdd (copies, level shifts and
followers of out). At quiescence both followers are off: A sits about 1 V above rp and B
about 1.2 V below rn (tt, operating point of the schematic before the cascodes were added,
in a scratch copy of the short bench's run folder).

Why this form
-------------

Four forms were tried before this one; each is in doc/failures.rst.

- A loop (a 1:600 copy into a diode whose 1:5 mirror was compared with 20 uA, and a clamp
  pulling A up with a capacitor splitting its poles) held 50 mA at tt, but the peak was
  128.6 mA. When the short closes, out and com jump by 0.4 V, Cc passes the jump to o1, and
  drv rises to 2.1 V within a nanosecond, so that M1 pulls A down with milliamps before the
  loop can answer. A follower answers at once.
- A follower of W = 20 um with nothing on its gate node let the peak reach 112 mA at tt:
  the gate followed A through the follower's gate capacitance, and the follower could not
  outrun M1. Scratch runs at ff_hot on the schematic gave 69.7, 70.9 and 73.2 mA for 2, 1
  and 0.5 pF on gp and gn with a follower of 100 um.
- With the copy diode-connected, its drain sat near vdd - 1.3 V whatever out did. At the
  peak of 0.7 Vrms Mp runs in triode with 0.5 V across it and needs more gate drive than
  the copy showed, so the follower cut the tone: THD -47.0 dB at ss_hot and 3.0 V against
  -83.6 dB before (thd bench, drawn core extracted). With the copy's drain cascoded to out
  the same run gives -83.6 dB.
- With 17.5 uA in the copy the limit held only 34.3 mA at ss_cold. The copy's current was
  raised to 22 uA and the followers doubled (200 and 80 um) with 2 pF on their gates, which
  lowers the spike; but followers that large made the inner loop oscillate at 44 MHz at tt
  with 32 ohm (ring_32 in CI), so they are 150 and 60 um.

Figures
-------

Short bench (``signoff sim signoff/smidgenull.toml short --corner C``, drawn core
extracted, rest schematic): a 0.7 Vrms tone at 10 kHz, then out shorted to com through
0.1 ohm from 25 to 75 us. short_peak_ma is the largest current from vddo or into vsso over
the short, the first nanoseconds included (row short_limit, at most 80 mA). short_hold_ma is
the smaller of the mean currents from vddo over 35 to 45 us and 60 to 70 us, one in each
half of the tone, which the limit holds (row short_drive, at least 40 mA).

Runs of this revision's final core, one corner each (tt and ss_hot are in the results
table of the README, from CI):

.. list-table::
   :header-rows: 1

   * - corner
     - short_peak_ma
     - short_hold_ma
   * - ss_cold, 2.7 V
     - 54.4
     - 42.5
   * - ff_hot, 3.6 V
     - 76.4
     - 60.7

The planted fault limit_copy_sink_doubled draws the copy's sink at twice its width, a slip
of one number, and must fail short_limit.
