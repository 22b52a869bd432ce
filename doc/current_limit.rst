Output current limit
====================

With out shorted to com, each output stage drives as hard as its loop can, and with no
limit the short bench read 131.7 mA at tt, 151.7 mA at ff_hot and 80.2 mA at ss_hot (peak
current from vddo, drawn core extracted, before this change). The limit keeps that current
between 40 mA, which leaves the 31 mA that 0.7 Vrms into 32 ohm needs, and 80 mA, for which
the output metal is sized (doc/layout.rst, section "Metal for the output current").

Circuit
-------

The limit lives in ab_core and acts on the gates of the output devices directly.

- Source side. xbpr is a copy of Mp (W = 0.42 um, L = 0.5 um, 1:2857) carrying 20 uA, so
  its gate rp sits where Mp's gate would carry about 57 mA. xbpg shifts rp up by one NMOS
  vgs to gp, and the NMOS follower xbpf (W = 100 um) from vdd holds A no lower than rp.
  Mp's gate then cannot turn it on further than its copy.
- Sink side. The same with a copy of Mn (W = 0.42 um, L = 1 um, 1:2000) at 30 uA, a PMOS
  level shift, and the PMOS follower xbnf (W = 40 um) to vss, which holds B no higher
  than rn. Only M4's 120 uA pulls B up, so this follower is smaller.
- xbpk and xbnk, 1 pF MOS capacitors, hold gp and gn while A or B moves by volts in a
  nanosecond.

The copies and the level shifts draw 25 uA and 40 uA from vdd, 65 uA a stage and 130 uA in
all. The copies sit on vdd and vss, not on vddo and vsso, so the iq rows still read the
output devices alone. At quiescence A sits 1.0 V above rp and B 1.2 V below rn (tt,
operating point of the schematic in a scratch copy of the short bench's run folder), so both
followers are off; the THD rows at 0.7 Vrms, which carry Mp and Mn to 31 mA at 2.7 V, show
whether either one touches the tone.

Why a follower and not a loop
-----------------------------

The first limit was a loop: a 1:600 copy of each output device into a diode whose 1:5
mirror was compared with 20 uA, and a clamp transistor that pulled A up (or B down) with a
0.2 pF capacitor splitting its poles. It held 50 mA at tt, but the short bench read
128.6 mA. When the short closes, out and com jump by 0.4 V, Cc passes the jump to o1, and
drv rises to 2.1 V within a nanosecond, so that M1 pulls A down with milliamps before the
loop can answer. A follower answers at once. Without the 1 pF on gp, gp followed A through
the follower's gate capacitance and the peak was 112 mA at tt; a follower of W = 20 um could
not outrun M1. Scratch runs at ff_hot on the schematic gave 69.7, 70.9 and 73.2 mA for
2, 1 and 0.5 pF on gp and gn. Each step is in doc/failures.rst.

Figures
-------

Short bench (``signoff sim signoff/smidgenull.toml short --corner C``, drawn core
extracted, rest schematic): a 0.7 Vrms tone at 10 kHz, then out shorted to com through
0.1 ohm from 25 to 75 us. short_peak_ma is the largest current from vddo or into vsso over
the short, the first nanoseconds included.

.. list-table::
   :header-rows: 1

   * - corner
     - short_peak_ma
     - rows
   * - tt, 3.3 V
     - 57.7
     - short_limit (at most 80) and short_drive (at least 40) met
   * - ss_cold, 2.7 V
     - 47.1
     - met
   * - ff_hot, 3.6 V
     - 69.7
     - met
   * - ss_hot, 2.7 V
     - 54.5
     - met

The peak includes a spike of a few nanoseconds as the short closes, about 12 to 16 mA over
the current that the limit then holds (schematic runs: 57.8 peak against 51.3 held at tt,
70.9 against 54 at ff_hot). The planted fault limit_follower_on_rp ties xbpf's gate to rp,
a slip that loses the level shift, and must fail short_limit.
