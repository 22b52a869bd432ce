Output current limit
====================

Status: not in the core on main. The limit below was built and drawn on the branch
limit-wip (last commit 07611e8), met short_limit and short_drive at the four corners, and
made ring_32 fail: with 32 ohm and 200 pF at tt the channel oscillates at 44 MHz, 69 mV
peak-to-peak of out - com before any kick, in CI's run of 1e6c0a8 (followers of 200 and
80 um), and 168 mV with followers of 150 and 60 um (``signoff sim ... stab --corner tt``
on the drawn core of 07611e8). ring_32 is met on main, so main keeps the core without the
limit, and short_limit is listed in signoff/pending.

With out shorted to com, each output stage drives as hard as its loop can, and with no
limit the short bench read 131.7 mA at tt, 151.7 mA at ff_hot and 80.2 mA at ss_hot (peak
current from vddo, drawn core extracted). The limit is to keep the current that a short
draws at 40 mA or more, above the 31 mA peak that 0.7 Vrms into 32 ohm needs, and its peak
at 80 mA or less, for which the output metal would be sized (80 / (6.8 + 2.8) = 8.3 um of
met3 on met2 at 85 C by the kit's technology LEF of the sky130_fd_sc_hd library).

What is known of the oscillation, from scratch copies of the tt run folder with the drawn
core of 07611e8 extracted: with the gates of the two followers of out (xbpo, xbno) tied to
a fixed 1.65 V the channel is quiet (0.041 mV); with those gates behind a 1 Mohm and 1 pF
low-pass, or with 2 pF on vcp and vcn, it still oscillates (166 and 172 mV). On the
schematic, followers of 150 and 60 um were quiet and of 200 and 80 um oscillated.

The cause, found later (doc/failures.rst, entry 49): in the oscillating runs ngspice's
operating point had failed, and the pseudo-transient left about 4 mA in the stab bench's
1 kH DC path, so the channel sat sinking 4 mA. With that path removed the same core read
below 1e-7 mV. The channel of main oscillates the same way with 4 mA or more in the load,
with or without the limit, so the limit waits for the gate damping that entry 49 describes.

Circuit
-------

On the branch the limit lives in ab_core and acts on the gates of the output devices
directly. The sizes are those of 07611e8.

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
half of the tone, which the limit holds (row short_drive, at least 40 mA). From CI's run of
1e6c0a8, followers of 200 and 80 um (the run was stopped during its planted faults):

.. list-table::
   :header-rows: 1

   * - corner
     - short_peak_ma
     - short_hold_ma
   * - tt, 3.3 V
     - 61.8
     - 47.6
   * - ss_cold, 2.7 V
     - 54.6
     - 42.5
   * - ff_hot, 3.6 V
     - 76.7
     - 60.8
   * - ss_hot, 2.7 V
     - 67.3
     - 53.1

With followers of 150 and 60 um (07611e8), ff_hot read 79.4 mA peak and ss_cold held
43.4 mA. The window is narrow: the copies' bias falls at ss_cold while the spike adds
15 to 19 mA at ff_hot. On the branch the planted fault limit_copy_sink_doubled (the copy's
sink drawn twice as wide) read 143.8 mA at ff_hot on the schematic.

What the branch also holds: Mp in 58 fingers of 20.7 um and Mn in 110 fingers of 3.8 um
with 8.5 um output bands for 80 mA, and M5 and M6 4 % wider to re-centre the quiescent
current (make iq-spread on d554cb4, doc/benches.rst).
