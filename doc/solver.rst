Solver settings
===============

Every simulation runs method gear at reltol 1e-4 (``[spice]`` in the configurations). Two
settings were changed to save CPU, each on the evidence below. No other deck changed its
solver.

Conversions at xtrtol 2
-----------------------

ngspice lowers trtol from 7 to 1 in every deck that holds XSPICE devices, which here means
the bridges and the cosimulated controller. ``set xtrtol=2`` raises it to 2. It is set in
the two whole-converter decks that the command benches run from the operating point:
``benches/conversions.sp`` (dc8's eight DC codes, sim's three codes, the model agreement)
and ``benches/midscale.sp`` (the midscale conversion of every trim search). The convert,
idle, tap_kick and power decks keep trtol 1, because no reference run covers their
figures.

``scripts/solver_table.py`` converted 12 inputs at the middle of codes across the range,
three a run from the operating point, at tt, ss_cold and ff_hot, under three settings:
a reference at reltol 1e-6 with trtol 1, the setting before this change (reltol 1e-4,
trtol 1, "today" in the table) and xtrtol 2. At every decision it reads the comparator's
input (top plate less the reference input) and the preamplifier's differential output at
the clock's falling edge, and it compares each setting with the reference up to a
conversion's first decision of the other sign. The values are printed to about 1 uV
(0.002 LSB). The reference needed 1000 plain Newton iterations for its operating point at
ff_hot, where the usual 100 and every stepping method failed; that limit bears on the
operating point only. The runs used the schematic with the extracted array at trim code
16, with the D and DONE pin drivers left out as in the benches (``python3
scripts/solver_table.py --corner tt=... --corner ss_cold=... --corner ff_hot=... -o
doc/solver_table.rst`` on the header and cells of ``signoff sim`` runs of the sim bench,
2026-12-22). No decision took the other sign and every code matched the reference under
both settings. At xtrtol 2 the comparator's input sat within 0.008 LSB of the reference at
every decision, as it did at trtol 1, while the preamp output's largest error grew from
0.13 to 0.21 mV at ss_cold, about 0.06 LSB referred to the input at its gain of about 7.
The sim bench's three conversions at tt took 113 s of CPU at xtrtol 2 against 140 s at
trtol 1 (the same deck run both ways side by side).

.. include:: solver_table.rst

Ladder operating points without the plain Newton start
------------------------------------------------------

The ladder deck and the model's tap runs (``benches/ladder.sp``, ``benches/model_taps.sp``)
solve an operating point for each of the 32 trim codes. The plain Newton start failed on
every one of them and ngspice went on to gmin stepping, so ``option noopiter`` now starts
there. A tap run at ss_cold under mismatch took 3.9 s in place of 6.4 s, and its 32 taps
differed by 0.6 nV at most (0.000001 LSB) when printed to ten digits (hand runs of one
model tap deck, schematic, 2026-12-21). The ladder deck at tt then printed 0.819164 uA,
steps of 0.524654 and 0.523721 LSB and a span of 16.2529 LSB, and its 8 mismatch samples
0.537 and 0.517 LSB at the extremes, the figures of the CI run of 13045ad to the three
digits that the README keeps (``signoff sim`` at tt).
