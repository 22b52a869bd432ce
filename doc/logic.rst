Calibration logic benches
=========================

cal_ctrl is checked in Icarus by two benches in benches/logic/, which the rtl bench of the
channel's configuration runs together (``bash benches/logic/run.sh``, also ``make logic``).
Both use the RTL's default parameters as the channel does: SETTLE_CYCLES 6, WAIT_CYCLES 16
and a 50 kHz clock.

Self-checking bench
-------------------

The bench holds a behavioural channel and a behavioural comparator, not the transistors.
The channel's out - com is the offset before trim plus one step for each code above 64.
The comparator decides on the rising strobe, 1 us later drives cmp and holds it, and adds
its own offset to whichever input pair the swap selects, as the StrongARM does.

For each case the bench computes the expected code from the specification's rule on its own,
without the RTL. Each search tries bits 6 to 0 upwards from code 0. Search A keeps a trial
bit while out plus the comparator's offset stays at or below com, and search B, with the
inputs swapped, keeps it while out stays below that offset. The expected code is the rounded
mean (A + B + 1) / 2 and the expected offset report is that code less 64.

A case fails when done has not risen within 200 cycles, or when the loaded trim, the
reported offset, the count of 14 strobes, or cmp_en and swap after done differ from what is
expected. Across all cases, a strobe that comes less than five and a half periods after the
code last moved also counts as a failure.

.. list-table::
   :header-rows: 1

   * - cases
     - offsets before trim
     - step
     - comparator offset
   * - 125
     - -27 to +27 mV in 2.25 mV steps, 0.17 mV off the code grid
     - 0.45 mV
     - -2.25, -0.75, 0, +0.75, +2.25 mV
   * - 63
     - fractions 0.02, 0.50 and 0.98 of a code, codes -3 to +3
     - 0.41, 0.45, 0.47 mV
     - +0.3, +1.1, -0.3 mV
   * - 20
     - at both ends of the range (codes 0 and 127 exactly) and past them (±40 mV)
     - 0.45 mV
     - the five values above

The steps span the trim bench's 0.41 to 0.47 mV over the corners, and ±2.25 mV is the
largest comparator offset that the cmp bench gave in its mismatch samples (ff_hot). Past
either end the logic loads code 0 or 127 and reports -64 or +63. It never wraps.

Reset test
----------

The reset test starts with rst_n and cmp unknown, as at power-up, and then asserts reset.
It asserts reset again twice, once while the strobe of search A is high and once between
strobes of search B. After each reset it checks that every output is known and holds its
reset value (code 64, strobe, swap, enable and done low, offset 0). It also checks every
output at every clock edge from the first reset on, and lets the last run finish. An output
bit that is unknown counts in reset_unknowns. A wrong reset value counts in the rtl bench's
failures.

Results
-------

From ``signoff sim signoff/smidgenull.toml rtl`` on this revision (Icarus 13, logic only):

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - row
   * - cases
     - 208
     - logic_cases, at least 128
   * - failures
     - 0
     - logic_bench, at most 0
   * - reset_unknowns
     - 0 over 411 checks
     - logic_reset, at most 0

Both benches take under a second. The planted fault cal_ctrl_mean_truncated drops the +1
of the rounded mean. The self-checking bench then failed 49 of its 208 cases
(``signoff run signoff/smidgenull.toml --only faults``). A strobe moved to the rising edge
(a copy of the RTL, not a planted fault) failed 112 cases. A copy with no reset on the
strobe register gave 8 unknown output bits in the reset test.
