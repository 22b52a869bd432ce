Where the benches' CPU time goes
================================

Most of the fixed time of our analog benches is ngspice's operating point (OP). Every bench
with a DC supply fails ngspice's plain Newton iteration at every corner and reaches its OP by
gmin stepping, and at ss_cold often by the pseudo-transient of ``optran``. With
``itl2=1000`` each failing gmin step grinds 1000 iterations, so one OP of the pm deck takes
about 30,000 iterations. We looked for the cause and tried the cheaper options. None of them
keeps every OP where it is today, so this revision changes no bench and no option.

All runs below are on commit 4b0e622 with ab_core extracted (Magic, parasitics "c") and the
other blocks from their schematics, without mismatch, one thread a run, on 8 cores shared
with other work. Wall times from a shared machine vary by about 30 %; the iteration counts
do not.

Full runs
---------

Wall time of one run (run.sp written to run.log last written), from
``signoff sim signoff/smidgenull.toml pm stab ac noise startup trim --corner
tt,ss_cold,ff_hot,ss_hot -j 2 --out build/cpu/base1`` and, for thd, ``signoff sim
signoff/smidgenull.toml thd --corner tt --at vdd=3.3 --at arms=0.01,0.7``. That pass of six
benches took 63 CPU minutes.

.. list-table::
   :header-rows: 1

   * - bench, load
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - ss_hot (s)
   * - pm, 32 ohm
     - 141
     - 171
     - 95
     - 112
   * - pm, open
     - 128
     - 285 (transient OP)
     - 96
     - 136
   * - pm, 300 ohm
     - 151
     - 192
     - 77
     - 96
   * - pm, 300 pF open
     - 111
     - 213 (transient OP)
     - 66
     - 101
   * - stab, open
     - 51
     - 68
     - 37
     - 44
   * - stab, 32 ohm
     - 54
     - 55
     - 43
     - 47
   * - ac
     - 78
     - 175 (transient OP)
     - 37
     - 49
   * - noise
     - 55
     - 152 (transient OP)
     - 22
     - 44
   * - trim, three OPs
     - 153
     - 207 (one transient OP)
     - 119
     - 133
   * - startup, both ramps
     - 0.4
     - 0.4
     - 0.5
     - 0.3
   * - thd, 3.3 V, 0.01 and 0.7 Vrms
     - 94 and 114
     - not run
     - not run
     - not run

Operating points alone
----------------------

Each bench was copied with its analyses replaced by one ``op`` that prints every node
(``build/cpu/op/benches``), and run through a scratch copy of the configuration with
``signoff sim build/cpu/op/itlN.toml BENCH ... --corner tt,ss_cold,ff_hot,ss_hot -j 1
--samples 0``. The table gives the OP's analysis time and iterations at tt.

.. list-table::
   :header-rows: 1

   * - deck
     - how the OP ends
     - itl2=1000 (s, iterations)
     - itl2=100 (s, iterations)
     - OP share of the full run
   * - pm, 32 ohm
     - dynamic gmin fails, true gmin completes
     - 26.7, 30,033
     - 3.9, 3,694
     - four OPs, about 110 of 141 s
   * - pm, open
     - dynamic gmin
     - 32.4, 30,623
     - 8.8, 3,623
     - four OPs, nearly all
   * - ac
     - dynamic gmin
     - 46.7, 33,725
     - 7.5, 4,025
     - 47 of 78 s
   * - noise
     - dynamic gmin
     - 53.5, 33,725
     - 11.0, 4,025
     - about all of 55 s
   * - iq, top, startup
     - plain iteration, supplies at 0 V
     - 0.2, 32 to 86
     - the same
     - none

iq, top and startup ramp their supplies from 0 V, so their OP is trivial and ``itl2`` does
not touch them. The transient of stab, thd and short starts from a full OP.

Why plain iteration fails
-------------------------

- bias_gm alone, with a DC supply and diode loads, fails plain iteration at tt even with
  ``itl1=2000``: Newton cycles, it does not just converge slowly. With nodesets on its nb
  and pb it converges in 12 iterations to the same point within 1e-7 V.
- In the pm deck (schematic core, tt) nodesets on all 160 nodes from the OP give plain
  convergence in 5 iterations. Leaving out the nodesets of any one of xbias, xbuf.xstage1,
  xamp.xstage2 or xbuf.xstage2 brings gmin stepping back, and those four groups alone are
  not enough. Plain iteration therefore needs a guess near the answer for the bias loop and
  for both op-amps' inner nodes, with values that move with the corner.
- With nodesets on five bias_gm nodes the point found was 0.11 mV away on nb from the point
  that gmin stepping and a run at reltol 1e-7 agree on, since Newton stops within reltol in
  a loop whose gain is near one. Nodesets can thus move figures. We did not pursue them.

Why the extracted core is three times slower
--------------------------------------------

It is not convergence. The pm OP at tt took 30,033 iterations with the extracted core and
34,804 with the schematic, but 1.10 ms against 0.30 ms an iteration (33.1 s against 10.5 s).
The extracted ab_core holds 168 MOS devices an instance, 144 single fingers and 24 dummies
with all four terminals on one rail, against 16 devices in the schematic. It has no
floating node and no net beyond the schematic's a, b, ya, zb, nb_n, vb1 and vb2. The
dummies carry no current, and the fingers are what LVS matches, so the layout script cannot
lose them. signoff offers no setting that merges fingers in the simulated netlist;
``cell.extracted`` could name a netlist with each finger group merged into one device with
``m``, which would change what we simulate from Magic's own netlist. We did not try it.

The itl2 option
---------------

``itl2=100`` cuts the OP's iterations five to ten times wherever gmin stepping ends it,
and there the node voltages agree with ``itl2=1000`` within 5e-8 V (pm at tt) and
0 to 4e-9 V elsewhere. It still moves three kinds of run, so we kept ``itl2=1000``.

- stab at ss_cold with 32 ohm: true gmin stepping completes with ``itl2=1000`` and fails
  with 100, 200 and 400, so the run falls back to the transient OP.
- pm at ss_cold with the load open, and with 300 pF alone: both settings end in the
  transient OP, but their points are 1.0 and 0.4 mV apart on the key nodes (6.7 and 2.1 mV
  inside ab_core), since the pseudo-transient starts from wherever gmin stepping gave up.
- ac and noise at ff_hot and ss_cold: the idle comparator's latch (xdut.xcmp.stateb) ends
  in the opposite state, which moves out and com by 14 uV at ff_hot and 1.4 mV at ss_cold.

Each of these is an OP that the algorithm's path decides, which is worth mending on its own:
the latch should start from a defined state, and ss_cold should not need the transient OP.

Length of the thd record
------------------------

The thd bench runs 600 us and tools/thd.py reads its last four periods. Its OP costs more
than its record: at tt, 3.3 V and 0.7 Vrms the OP took about 80 s (33,820 iterations, dynamic
gmin stepping) and a 1000 us record 104 s. Copies of the two tt run folders with the
transient's end moved, everything else as the bench has it, gave these figures.

.. list-table::
   :header-rows: 1

   * - case
     - record (us)
     - THD (dB)
     - H2 (dB)
     - H3 (dB)
     - transient (s)
   * - tt, 3.3 V, 0.01 Vrms
     - 500
     - -96.154
     - -96.29
     - -111.37
     - 33
   * - tt, 3.3 V, 0.01 Vrms
     - 600 (bench)
     - -96.186
     - -96.33
     - -111.15
     - not timed
   * - tt, 3.3 V, 0.01 Vrms
     - 1000
     - -96.186
     - -96.33
     - -111.15
     - 62
   * - tt, 3.3 V, 0.7 Vrms
     - 500
     - -85.439
     - -118.13
     - -88.90
     - 57
   * - tt, 3.3 V, 0.7 Vrms
     - 600 (bench)
     - -85.441
     - -117.74
     - -88.88
     - not timed
   * - tt, 3.3 V, 0.7 Vrms
     - 1000
     - -85.441
     - -117.74
     - -88.88
     - 104

The 600 us record already reads the same as one of 1000 us to 0.001 dB, and 500 us reads
within 0.03 dB at 0.01 Vrms and 0.002 dB at 0.7 Vrms. A 500 us record would save about 6 to
11 s of a run of 115 to 145 s.
ss_hot was not run, so the record stays at 600 us.

Open work
---------

- Make the OP of the DC benches converge without gmin stepping, or with far fewer
  iterations, at its causes: the bias_gm start-up loop, the idle comparator's latch, and
  the ss_cold points that need the transient OP. That is where pm, ac, noise, trim, stab and
  thd spend most of their time.
- Not measured here: full runs of iq, top and short, thd away from tt, and the command
  benches.
