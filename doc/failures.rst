Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the fix
that went in. Figures come from schematic runs of the named bench.

NMOS bias mirror ran 37% high
  A 4/2 um mirror pair at 1 uA sat in weak inversion at 0.24 V, and the 0.58 V difference
  between the diode and the mirror drain showed up through DIBL (1.37 uA out). The pair is
  now 0.5/10 um in strong inversion, which leaves a 2% error (comp_headroom deck).

Reference selector too resistive at 0.45 V
  A 2u/4u transmission gate measured 6.8 kohm at ss_cold, because both devices sit near
  threshold at mid rail on a 1.08 V supply. The VREF side is now a 3/0.3 um NMOS, whose
  longer channel has the lower threshold in this kit, for 1.7 kohm.

Preamplifier gain lost to the input pair
  A 0.13 um input pair had about 140 kohm of output resistance in parallel with the rppd
  load and cost a quarter of the gain. The pair is now at L = 0.5 um.

Comparator noise above the row at 10 uA
  A 16/0.5 um pair on a 10 uA tail gave 131 uV at tt and 85 C (comp_noise deck). The PMOS
  slope factor in this kit is about 1.56 and the pair's 1/f corner sits in the MHz range.
  The pair is now 48/0.5 um on a 15 uA tail, for 109 uV at ff_hot. The larger pair raised
  the reference-input capacitance, see the tap kick below.

Bottom-plate switch to VREF
  A PMOS or transmission gate passing 0.45 V carries almost nothing at ss_cold, and a
  0.13 um NMOS needs 17 kohm um. The VREF switch is an NMOS alone at L = 0.3 um
  (5.8 kohm um), again because the threshold falls with length.

Trim segment too long
  Segments of 2 x 2.2 um (318 ohm) gave a 0.526 LSB step and a 16.29 LSB span at tt. They
  are now 2.18 um long, for 0.522 LSB and 16.16 LSB (ladder deck).

Tap decoupling short at cap bcs
  Four 80 um MIMs gave 38.4 pF typical but 34.6 pF at cap bcs, under the 36 pF needed.
  They are now 84 um square, 42.4 pF typical and 38.2 pF at bcs.

Trim code taken from bit 8's step
  The first trim search took the unit weight from bit 8's trial step in a lower-half
  conversion. The reference switch moves at the same edge and couples about 0.65 mV into
  the top plate through the preamplifier, so 512 w came out 1.3 mV high and the trim code
  about 4 codes low (dc8 at tt: code 508 for an ideal 505). The midscale error is now read
  from the residue at the last decision, which carries that kick like every other
  lower-half decision.

Bootstrap delay inverter overshoot
  The plate-reset delay inverter had long channels and no load, so fast kit-cell edges
  coupled through it and drove its output to 1.57 V and -0.29 V. The soa deck read 1.609 V
  at ff_hot. The inverter is now minimum length with a 14 fF cap_cmim on its middle node,
  and soa reads 1.44 V.

Operating point with the whole array on a floating top plate
  With the sampling switch open the top plate has no DC path, and gmin and source stepping
  failed with the 914 unit capacitors. The block decks pin the top plate with ``.ic``. The
  whole-converter decks start with START low and converge, and the convert deck starts from
  zero with ``uic``, because its supplies rise from 0 V anyway.

False droop from the MIM units' series resistance
  With 914 kit MIM units on the floating top plate, the droop deck's drift of the top
  plate followed the solver (0.146 LSB at tt by default, 0.047 LSB with KLU) while the
  switch leaked 2.5 pA. The deck now adds up the charge into two open switches with TOP
  pinned (the off current over 11 cycles and VIN's coupled step) and divides it by the
  array capacitance measured in the same run. That gives 0.0011 LSB at tt and 0.116 LSB
  at ff_hot, and two solver settings agree within 0.1% (droop deck, 2026-12-20).

Reference-input charge moved the tap
  When REFSEL moved the preamplifier's reference input from VREF to the tap, the 48 um
  input device's gate charge and refsel's own were taken from the tap (about 140 kohm and
  42 pF). The midscale run at tt saw the tap rise by 0.55 mV (1.1 LSB) at bit 8's trial,
  and four back-to-back lower-half conversions moved it by 1.60 LSB at the decisions
  (tap_kick deck at tt). The trim absorbed part of it at one input history only. refsel
  now cuts VREF at once, holds the reference input for a self-timed window (about 90 ns at
  tt) on a 0.2 V reservoir of its own (an rppd divider from VREF with 4.1 pF), and only
  then connects it to the tap. The tap_kick deck reads 0.125 LSB at tt, 0.076 at ss_cold
  and 0.222 at ff_hot against the 0.25 LSB row of our own. The nominal die's ideal trim
  code moved from 15.79 to 16.84, because the old code had been absorbing the kick.

Converter gain 0.8% high
  Cfix had been raised to 405 units to centre the trim while the reference switch's kick
  was still part of the midscale error. With the kick gone, a hand run at tt of the power
  bench's inputs with the cosimulated controller read 96 for an ideal 100 and 802 for 800,
  a gain 0.8% high about midscale (dc8 had shown the same as 0 for an ideal 4). Cfix is
  back at 398 units, which brings Ctot near 921.6 Cu with the estimated top-plate load, and
  the ladder's bottom units are 1.1 um shorter than the top ones, which puts the nominal
  die's ideal trim code at 15.86 (midscale deck at tt, no mismatch).

Decision kicks onto the reference input
  With the precharge in place, the reference device's gate-drain overlap still pushed
  about 5 fC onto the reference input whenever the preamplifier output swung, 0.29 LSB at
  bit 7's decision. A 38 fF MIM from the opposite output to the reference input cancels
  it, and the load capacitor on that output was trimmed to keep the pole.

Reference selector gates overlapped
  The VREF and tap gates were both on for an instant when REFSEL rose, about 2 fC into the
  tap each conversion. The VREF gate now waits for the delayed select (break before make).
  A 1 um precharge gate also released about 0.6 fC into the tap as it opened, so it is now
  0.3 um wide.

Gate-level power run stops on a clock edge
  The power bench, with the controller as kit gates, stopped with 'timestep too small' on a
  rising clock edge (5.0 us and 9.29 us in two runs), first reported in the isolated
  p-well's diode and then in the VIN and VREF pins. The VIN and VREF pins now carry
  estimated wire loads (40 fF and 150 fF) in selsar_core, which every whole-converter bench
  shares, and the controller's clock is driven by an sg13g2_buf_8, as a tree root would.
  Neither change, nor a smaller gmin and abstol, a 10 ns step limit, itl4 = 100 or method
  trap, got the run through: the controller alone, as gates with its clock chain, stopped
  the same way on clock edges. A 1 Tohm shunt on every node (rshunt) got the controller
  alone through 16 us, and the power bench keeps it, but the whole converter with the
  present reference selector still stops at 2.857 us at tt (sign-off run of 2026-12-19).

  Hand runs of the same deck at tt on 2026-12-20, each once, changed one thing at a time
  and all stopped the same way, at the time given: reltol 1e-3 (8.21 us), a 10 aF shunt
  capacitor on every node (cshunt, 8.21 us), cshunt with reltol 1e-3 (2.857 us), 100 aF
  with reltol 1e-3 (2.50 us), chgtol 1e-16 with cshunt and reltol 1e-3 (5.71 us), the
  Sparse solver in place of KLU (2.857 us), a 1 ns print step (2.857 us), method trap with
  reltol 1e-3 (1.07 us), backward Euler (maxord 1, 1.79 us), itl4 = 100 with looser abstol
  and vntol (4.29 us), a smooth tanh clock with no breakpoints (0.67 us, in the low
  phase), the controller mapped to sg13g2_dfrbp_1 in place of sg13g2_dfrbpq_1 (3.75 us, a
  falling edge), one tie cell for each flip-flop's reset in place of one shared (8.21 us),
  and, as diagnostics only, the flip-flops' resets tied straight to VDD (8.21 us), the
  bootstrap without its isolation box (2.857 us), and the gates running beside the
  cosimulated controller with only dummy kit-cell loads on their outputs while the
  cosimulated controller drives the converter (8.21 us). The last shows that the gates
  stop the run even when they drive nothing of the converter. The node that ngspice names
  moves from run to run (VREF, VIN, TOP, SAMPLE, START, CLK), and most stops fall within
  0.3 ns of a clock edge's start, before the clock buffer has moved, so no circuit node
  has been found as the cause. The same deck with the controller cosimulated runs through
  with and without the shunt, and reads 22.21 uW at the VDD, VREF and IBIAS pins. The
  cause is not found.

  The power bench now splits the run in two, inside one command bench. The converter runs
  with the controller cosimulated and gives the pin power, and it records the clock, START
  and the comparator stream at the inputs of the core's interface cells. The synthesised
  gates then run alone on a supply of their own, driven by that record through copies of
  the same kit cells and loaded by the interface cells' inputs. The gates publish the same
  codes as the converter, or the bench fails. The hand run at tt on 2026-12-20 read
  26.87 uW in all, 2.82 uW of it in the gates and their clock buffer's extra load. The
  whole-converter run with the gates inside still stops, and its cause is still open.

Dummy ring opened by an offset seam
  The dummy ring's Metal5 was first merged into one polygon and then shrunk. Its keyhole
  seam opened into a 0.65 um gap, which Magic extracted as a floating net. The ring's
  squares are now offset together with their union, so no seam is left.

Dummy tie landed under active units
  The via that ties the dummy ring to vss was placed below the lowest Cfix unit of each
  column, which in some columns sits above units of other bits. LVS reported b5 to b8
  shorted to vss. The tie now goes below the lowest unit of any net in the column.

Bit weights pulled by the bottom-plate tracks
  The first extracted array had bit-weight errors up to 0.09 LSB (array_weights, tt). The
  top-plate sheet saw the Metal3 bottom-plate tracks through the gaps between plates, which
  made the small bits heavy through the row gaps and bit 8, on the outer track, 0.13 LSB
  heavy along the column gaps. Grounded Metal4 shields under both sets of gaps, and a
  track pitch narrowed from 0.48 um to 0.45 um so the column shield covers the whole gap,
  brought the worst error to 0.015 LSB (with 398 Cfix units; 0.009 LSB with the 393 now drawn).

Preamplifier headroom in the 0.2 V mode
  With the pair's well on the tail, the tail sat one VSG above 0.2 V, while the rppd
  loads' output common mode rose with res wcs and 85 C. At ff, 1.32 V, 85 C, res wcs the
  pair was left with 65 mV of VSD and gain_low fell to 2.2. The well is now on VDD, and
  the body effect lifts the tail by about 100 mV in the 0.2 V mode only, so gain_low
  stays within 13% of the 0.45 V mode's gain at every crossing (comp_headroom).

StrongARM noise integrated over 58 ps
  Estimated from .noise over the simulated integration window, the first StrongARM's
  input pair integrated on its own drain capacitance for 58 ps, which came to about
  0.9 mV at its input and 124 to 144 uV at the comparator input at 85 C. About 180 fF
  at x1 and x2 lengthens the integration to 0.6 to 3 ns and brings the term to 27 to
  41 uV (comp_noise).

Hysteresis from a balanced second stage
  With a slow integration and a current-starved latch tail (1 um / 0.5 um), and also
  with the first second stage, the StrongARM settled to a stable balance near mid rail
  within about 100 uV of its threshold, and the SR latch kept the previous decision.
  The clocked thresholds showed 80 uV of hysteresis at tt and 145 uV at ff, res wcs,
  85 C. A strong tail, with the cross-coupled NMOS three times the PMOS width, makes it
  regenerate, and 17 to 50 uV of memory is left.

Threshold transients stopped near balance
  A StrongARM decision within a few uV of balance occasionally stopped a threshold
  transient with 'timestep too small' on ref or vref. The threshold deck reruns such a
  trial with a 1 ns step and logs the retry, and the bench accepts only stops that are
  matched one for one by a logged retry.

Ladder current at rppd's cold end
  rppd is lowest at res bcs and -40 C, where the ladder and refsel's precharge divider
  drew 0.9925 uA against the 1 uA row. Every ladder resistor is now 7% longer, which
  keeps step, span and the tap's centre, for 0.933 uA at that corner (ladder deck at
  ff, 1.32 V, -40 C, res bcs).

Wider tap-tree switches shifted the tap when hot
  Widening the tap tree's NMOS from 0.3 um to 1 um cut tap_kick by only 2% at ff, res
  wcs, 85 C, and moved the tap's DC by 0.4 mV there. The tree stays at 0.3 um.

Bottom-plate settling run stopped at ss, 1.08 V, 85 C
  The dac_settle deck stopped with 'timestep too small' in the bootstrap's isolation
  diode at bit 7's decision, at that crossing only. A 1 Tohm shunt on every node, as in
  the power and threshold decks, lets it through (81.7 ns there), and draws too little
  current to move the settling.

Tap shift at the res wcs, 85 C crossings
  The tap_kick deck read 0.279 LSB at ff, 1.32 V, 85 C, res and cap wcs and 0.255 LSB
  at 1.08 V against the 0.25 LSB row, where the tap's Thevenin resistance is highest
  (crossings run, 2026-12-20). The tap stepped down by about 80 uV when REFSEL first
  left it, before the first conversion, and each lower-half conversion lowered it by
  about 25 uV more, about 1 fC taken from the tap's 42 pF each time. Three attempts
  were run at that corner, each once: tap-tree switches widened from 0.3 um to 1 um
  (2% less shift, and the tap's DC moved by 0.4 mV), the tap gate's NMOS halved to
  0.5 um (0.319 LSB), and a half-size dummy NMOS on the tap, driven by the complement
  of the tap gate (0.288 LSB). None reached the row, and the last two showed that the
  tap gate's own channel charge was not the cause.

  Cause: the 38 fF MIM from pout to ref that cancels XM2's gate-drain overlap on the
  reference input. It was sized at tt. The overlap follows the MOS corner and the MIM
  the cap corner, so at ff with cap wcs, where the two corners move apart, the
  cancellation leaves part of the 5 fC that each swing of the preamp hands the reference
  input, and that lands on the tap. The locked corners pair ff with cap bcs and ss with
  cap wcs. Replacing the MIM by a MOS device (below) took the shift under the row at both
  failing crossings, which supports this cause; the overlap itself was not measured.

  Fix: the MIM is now a PMOS of half XM2's width and the same length with source and
  drain on pout, whose two overlaps follow XM2's. The tap_kick deck, run once a corner
  by hand with `signoff sim`, reads 0.205 LSB at ff, 1.32 V, 85 C, wcs and 0.187 LSB at
  1.08 V, and 0.130, 0.095 and 0.184 LSB at tt, ss_cold and ff_hot (schematic with the
  extracted array). The same device drawn with three fingers stopped with 'timestep too
  small' at tt at a clock edge in this deck, and ran to 0.113 LSB with a 1 Tohm node
  shunt; the single-finger device runs without one.

Midscale error without the switch's turn-off step
  The first midscale formula referred the lower half's top transition to VIN but the
  upper half's start to the top plate. The sampling switch's turn-off step (about 0.2
  LSB at tt) was therefore left out, and the bracket check at tt gave code 511 where
  512 was predicted, 0.125 LSB above the predicted 511/512 transition (midscale bench
  with the check, tt, 2026-12-20). Both transitions are now referred to the top plate
  as held at the MSB decision, and the check's inputs add the measured step back. The
  same check then gave 510, 511, 511 and 512 as predicted.

Trimmed midscale drifted with the cap corner
  Each mismatch sample trimmed at tt with its own code read 0.26 LSB at most at tt, but
  -0.26 to -0.86 LSB at ss_cold and +0.37 to +0.79 LSB at ff_hot, so two samples missed the
  0.8 LSB row at ss_cold (midscale bench in CI, 2026-12-20). The drift had the same sign
  for every sample and followed the cap corner: part of the top plate's capacitance does
  not move with the MIM, which moves by about 9.4% at the cap corners, so the span of the
  lower half moves against the ladder's tap. Ctot / Cu of the array alone (array_weights,
  extracted) read 912.37 at tt, 911.65 at ss_cold and 913.24 at ff_hot; the array carried
  178 fF on its top plate beyond what its units carry in proportion, worth about 0.45 LSB
  at the cap corners. The rest came from the comparator's input and the route to it.

  Attempt 1: the Metal5 bottom plates were widened from 0.6 um to 0.8 um past the MIM,
  which narrows the gap between neighbouring plates from 0.65 um to 0.25 um, so the
  top-plate sheet sees less of the grounded Metal4 shields under the gaps. The fixed part
  fell to 111 fF. The midscale bench, run by hand on the CI run's headers for samples 1 to
  8 with the new extracted array (396 Cfix units), read at most 0.757 LSB at ss_cold and
  0.594 LSB at ff_hot: met, with little margin. The array's new device count draws new
  mismatch, so these are other dies than the CI run's.

  Attempt 2: the grounded shields were replaced by a Metal4 skirt on each unit's own
  bottom plate, under the gap above it and the gap to its right. The sheet's coupling
  through the gaps then belongs to the units and scales with the MIM. The fixed part fell
  to 65 fF (Ctot / Cu 912.07, 911.80 and 912.38; largest weight error 0.007 LSB), and Cfix
  was re-centred at 398 units. The same hand runs read -0.26 to -0.55 LSB at ss_cold and
  -0.09 to +0.36 LSB at ff_hot, against a drift from tt of -0.16 to -0.45 LSB and +0.15 to
  +0.41 LSB. Sample 4 first stopped at ff_hot: its threshold in the 0.2 V mode lay beyond
  the threshold search's +-5 mV window (-2.5 mV at tt). The window is now +-10 mV with one
  more step, and the sample then read +0.302 LSB (-4.99 mV). Of what is left, the comparator's offset difference between its two modes
  changes by up to 0.16 LSB from tt to a corner on a die with a few mV of offset, and the
  comparator's input capacitance, about 180 fF with the top plate near the tap, is MOS
  and tracks the MIM only in part. In CI on a fresh clone (2026-12-20, with the
  comparator's MOS neutralization and the from-op node shunt, so other dies again), the
  row reads at most 0.20, 0.46 and 0.58 LSB at tt, ss_cold and ff_hot: met.

Operating point of one mismatch sample fell back to a transient one
  In the first CI run with the comparator's MOS neutralization, the midscale deck of
  sample 5 at tt found no operating point by gmin or source stepping and fell back to a
  transient op, which the runner rejects because it leaves the latches undecided. The
  same deck found its operating point with a 1 Tohm shunt on every node, as the power,
  threshold and settling decks already had, and with the MIM in place of the MOS device
  (a different mismatch draw, so not the same die). Which node held the Newton iteration
  back was not found. The decks that start from the operating point now carry the shunt;
  it draws 0.45 pA from the held top plate. Sample 5 then read 0.46 LSB at ss_cold and
  0.06 LSB at ff_hot in the next CI run.

Model two codes off in the lower half
  The first model, with the array's capacitance and the comparator's thresholds alone,
  gave codes 2 to 3 below the transistors in the lower half at tt (dc8, model gap 3) and
  put the nominal die's untrimmed midscale 2.4 LSB away from the midscale bench. Two terms
  were missing. When REFSEL moves the preamp's reference from VREF to the tap after a
  lower-half MSB, the tail node follows it down and pulls 11 fC to 23 fC off the held
  plate through the input device, and the tap takes the reference input's charge at the
  same time, up to 0.2 LSB. The switch, the comparator and the top wire also add about
  130 fF to the plate, and that load changes with the preamp's operating point. The model
  now takes the toggle's charge and tap shift at three held levels (model_toggle.sp) and
  the extra load per half (model_top.sp) from runs at the corner. The tt codes of dc8 then
  matched the transistors exactly, and the model's untrimmed midscale read +0.014 LSB
  against the transistors' -0.018 LSB (hand runs, 2026-12-20, schematic with the extracted
  array). The toggle charge falls from 23 fC at 0.2 V to 11.6 fC at 0.45 V, so it bends
  the lower half, and the model's worst SFDR stays near 63 dB, short of the 70 dB stretch
  row.


Whole-converter decks at reltol 1e-3
  One conversion from the operating point at tt took 66 s of CPU at reltol 1e-3 against
  115 s at 1e-4 (4,438 against 9,195 time points), and the held plate's readings moved by
  about 1 uV. Whole decks did not hold their codes, though. The convert deck at tt gave
  1022 for 0.700488 V and 2 for 0.200732 V, against 1023 and 1 at 1e-4, and dc8 gave 700
  for 0.542041 V against 699, which moved its endpoint error from 1.013 to 1.371 LSB. Those
  inputs sit near the converter's own transitions, and the comparator's decision near
  balance follows the solver's path: the clocked thresholds of the nominal die at tt moved
  by up to 100 uV with method trap, and at reltol 1e-3 the bisection met decisions that
  were not monotonic in the input. Every code has to stay as it was, so the whole-converter
  and threshold decks keep method gear at reltol 1e-4. ngspice's bypass option saved
  nothing on a conversion. (signoff sim runs and single decks at tt, 2026-12-21, schematic
  with the extracted array.)

Sign-off past its time
  CI took 107 minutes on 8 cores (2026-12-20), against a 120-minute limit, the
  specification's aim of 30 and a target of 45. The configurations ran one after another,
  and each command bench ran its simulations one at a time. Three attempts were made, with
  no row, corner, crossing, sample or fault dropped. None reached 45 minutes.

  Attempt 1: the three configurations run at once, each with ``-j`` at the core count,
  and dc8, midscale and model run their independent ngspice runs side by side in threads.
  The largest step of comp_noise's latch transient went from 5 ps to 20 ps and soa's
  from 0.2 ns to 5 ns. CI on a fresh clone of 7d1d04e took 75 minutes with every
  configuration at SIGNOFF PASS, so 32 minutes were saved. comp_noise moved by 0.04% at
  most at the locked corners and by 0.01 uV at most in the crossings' two-decimal table. soa's peak moved by -0.77% at
  ff_hot, and runs of that corner put it at 1.4292 V with 0.3 ns steps, 1.4392 V with
  0.5 ns and 1.4404 V with 0.2 ns. The peak follows where the steps fall, so a longer step
  can under-read it, and soa went back to its 0.2 ns steps.

  Attempt 2: looser solver settings on the whole-converter decks, measured on single
  decks and ``signoff sim`` runs at tt. reltol 1e-3 saved 43% of a conversion but moved
  codes in convert and dc8 (the entry above). method trap saved 23% of a conversion and
  moved the clocked thresholds by up to 100 uV. A 10 ns step cap on track moved its HD3
  by 5%, one on droop moved its droop by 1%, and a 5 ns cap on dac_settle moved the
  settling time by 2.5%. None of these stands, so nothing was saved.

  Attempt 3: each mode's threshold search, in midscale, dc8 and the model's comparators,
  runs in a deck of its own beside the other. Its trials came out the same to the last
  digit as in one deck. signoff starts a configuration's runs in the order of its rows,
  so the project's own rows now put idle, tap_kick and sim ahead of the midscale samples,
  and crossings.toml starts with tap_kick and dac_settle. CI on a fresh clone of bf3f1c5
  took 86 minutes, 11 more than attempt 1, although it ran the same simulations (every
  figure is the same, and soa's restored steps cost a few minutes). The machine carried
  about 20 to 40 runnable processes for most of the run, and the command benches' measured
  CPU rose from 378 to 451 minutes (midscale from 210 to 262). Running more simulations
  than there are cores costs CPU here, most likely in the shared cache, and the next step
  is a limit on the simulations running at once across all three configurations.

  What stands in the way is CPU. The command benches alone used 378 CPU minutes in
  attempt 1, which is 47 minutes of 8 cores before any deck run, and midscale's 24 sample
  runs took 210 of them. Each sample run away from tt finds the die's trim at tt and then
  its error at the corner, each with a conversion and a clocked threshold search of 52
  transients. The only large cut found, a looser solver, changes codes near the
  converter's transitions, so the target stays missed. The sign-off takes 86 minutes on
  8 cores as built (CI on bf3f1c5, 2026-12-21).

Bit 8's lower-half decision followed the conversion history
  refsel held the reference input on its reservoir for about 115 ns at ss_cold, which left
  the preamp 64 ns to settle from the reservoir's step onto the tap before bit 8 decided.
  The reservoir is a divider of VREF with a 6 us time constant, and each lower-half
  conversion lifts it by about 5 mV, so the step and the decision depended on how many
  lower-half conversions came before. The ref_history deck read -0.23 LSB on the first
  conversion after an idle and -0.65 LSB on the eighth back to back at ss_cold, and whole
  conversions of 0.325073 V at ss_cold gave 256 first and 255 after four lower-half
  conversions (hand runs, schematic with the extracted array). The window is now about
  49 ns at ss_cold (a 100 um delay resistor in place of 250 um), and the deck read
  0.019 LSB at most there with the reservoir unchanged.

  The shorter window let the preamp's common-mode recovery draw on the tap, and tap_kick
  rose from 0.205 to 0.349 LSB at ff, 1.32 V, 85 C, res and cap wcs. Windows of 70 and
  92 ns at ss_cold traded one row against the other (0.064 LSB on bit 8 with 0.293 LSB of
  tap shift, 0.204 LSB with 0.241 LSB). A half-size dummy on the tap gate did not help
  (0.359 LSB), and a 3.9 pF capacitor on the tail's bias brought it to 0.231 LSB but
  stopped one tap_kick run at tt with 'timestep too small' at VIN, so neither stays. The
  reservoir now rests 9 mV above the tap, so the reference input meets the tap from above
  and hands it about the charge that the preamp's later swings take. tap_kick then reads
  0.102, 0.074 and 0.139 LSB at tt, ss_cold and ff_hot and 0.180 and 0.158 LSB at the two
  ff, 85 C, wcs crossings (hand runs of the tap_kick deck), all below the old design's,
  and bit 8's error at ss_cold reads 0.045 LSB at most (ref_history, hand run).

Crossing runs stopped after refsel's change
  The first CI run with the changed refsel (ab4d3e6) stopped two crossing runs with
  'timestep too small': ref_history at fs_hot at 40.56 us, at VREF on the edge where the
  controller idles after the eighth conversion and every bottom plate returns to VREF
  with the switch open, and dac_settle at fs_cold at 2.70 us in the bootstrap's isolated
  p-well diode, although both decks carry the 1 Tohm node shunt. dac_settle had passed
  at fs_cold before the change (45.9 ns, CI on bf3f1c5), and a run of it alone
  repeated the stop at the same instant, so it follows the solver's path through the
  changed circuit, as the stop with a moving input does.

  Hand runs of the fs_cold dac_settle deck (each about 40 s) narrowed it down. The stop
  came at the same instant, 1.3 ns after the comparator's clock fell, with the p-well
  diode's series resistance, its high-injection knee or its breakdown taken out of a copy
  of the kit's isolbox, and with the diode itself taken out the report named node VREF
  instead: the diode is where ngspice gave up, not the cause. Raising ngspice's iteration
  limit for a time point (itl4) to 50 or 200 changed nothing, so along that path there was
  no converged solution at any step down to 1e-21 s. The run went through with the isolbox
  left out, with the well's junction capacitance left out, and with the deck's own 1 Tohm
  node shunt left out (46.8 ns); a 10 Gohm shunt stopped it at 3.77 us instead. The shunt
  had been added to dac_settle when the same kind of stop came at ss, 1.08 V, 85 C, and it
  had been copied into ref_history. Without the shunt, dac_settle ran at the three locked
  corners and all 11 crossings (signoff sim at each, 2026-12-21, 32.9 to 89.9 ns), and the
  cut-down ref_history deck below ran at all 11 crossings, fs_hot included (0.0006 to
  0.019 LSB), and inside the model bench at the three locked corners. dac_settle now runs
  without the shunt. The first CI run of ref_history without it (ddc7014) stopped it in
  the model bench at tt under the array_bit8_short_pair fault, at 6.99 us, on bit 8's
  decision of the second conversion, again reported at the p-well diode, so the fault gave
  no value and was not caught. ref_history keeps the shunt, and its fs_hot crossing, which
  stops with it, is back on the pending list. All three stops came 1 to 2 ns after the
  comparator's clock fell, while its latch regenerates, in decks that drive the core's
  clock pin with 0.1 ns edges from an ideal source; the cause inside ngspice, why a path
  meets a point with no converged solution, is not found, and review finding R3-3 keeps
  it open. model_toggle.sp and power_gates.sp keep their shunts. Hand runs of the two
  ref_history cases that stopped, with the clock pin driven as the whole-converter benches
  drive it (1 ns edges through 100 ohm) in place of 0.1 ns edges from the source, went
  through with and without the shunt: fs_hot read 0.0044 LSB, and tt under the
  array_bit8_short_pair fault 0.0020 LSB (2026-12-21). That clock has not yet been run at
  the other corners and crossings or under the other fault, so the deck keeps its clock.

Sign-off time with the history deck
  CI on ab4d3e6 took 113 minutes on 8 cores against 86 minutes for bf3f1c5. The ref_history
  deck costs about 10 minutes of one core alone and up to 29 wall minutes on the loaded
  machine, and it runs at the 11 crossings, inside the model bench at each locked corner
  and again in both faults that rerun the model, whose three corners ran one after another
  for 28 minutes at the end of the run. The next cut is the deck itself (its ten
  conversions and two idles at full clock) and the faults' model reruns.

  Two cuts followed. The deck ends on the edge after
  the last conversion's bit 0 decision and runs one conversion after a 6 us idle in place
  of two: in CI on ab4d3e6 the second's error never exceeded the first's by more than
  0.0003 LSB at any corner or crossing, and it was the largest error of its run only at
  ss_cold_bcs, by 0.0001 LSB.
  That is 143 clock cycles in place of 175. Then the command benches share runs: a deck
  whose inputs (its text without comments, and the content of every file it reads) match
  a run already made for another corner or sample of the same bench in the same sign-off
  run takes that run's log and files (``benches/selsar_run.py``). Each midscale sample
  and the model bench at ss_cold and ff_hot repeat, at typical, runs of tt, and a hand
  run of the model bench at the three corners shared 58 of its 152 runs, used 57.5 CPU
  minutes against 76.7 in CI on ab4d3e6 and printed the same figures to the last digit.
  Measured here as well: eight copies of one deck at once each took 43% more CPU than
  one alone (144 s against 101 s), and 24 at once took no more than eight, so the sign-off
  time follows the CPU of the runs and not how many run at once. CI on a fresh clone of
  13045ad, with both cuts, took 80 minutes on 8 cores: 61 minutes of selsar.toml's spec
  check and 19 of its faults check, against 85 and 28 on ab4d3e6. midscale used 111 CPU
  minutes against 211, the model bench 48 against 77, and the two faults that rerun it 99
  against 148.

Sign-off time without shared runs
  The run sharing of the entry above broke the rule that every run is made where it is
  judged (review finding R4-3), so it was taken out, and with it the 80 minutes: midscale
  alone needed about 211 CPU minutes again, the model bench 77 and its two faults 148.
  The CPU was then cut in the runs themselves, with no row, corner, crossing, sample or
  fault dropped:

  - The D and DONE pin drivers (11 sg13g2_buf_2) and the benches' 11 load cells are 88
    of the whole converter's 353 transistors. They now sit beside the core in the macro
    (``selsar_pins``), and every deck that judges codes or analog nodes reads the
    controller's outputs without them (dc8, midscale, sim, idle, tap_kick, and the cores
    of ref_history and dac_settle). convert and power keep the whole macro with a load on
    every pin. ref_history at ss_cold read 0.044751 LSB against 0.0447548 LSB with the
    drivers (hand runs of the deck), and tap_kick, sim, idle, convert, dac_settle and
    power at tt printed the figures of CI on 13045ad to the digits that the README keeps
    (0.102 LSB, 1, 2 and 2 LSB, 34.6 ns, 26.78 uW; ``signoff sim`` runs, 2026-12-21).
  - Each mode's threshold search bisects the first prior sign over +-10 mV in 10 steps
    and the second over +-160 uV about the first in 4, 14 trials in place of 26, both to
    20 uV. The review found the two signs within 80 uV of each other. The nominal die at
    tt read a midscale error of -0.080 LSB against -0.069 LSB, with the upper threshold
    6 uV lower, inside the new resolution (hand runs of the old and the new midscale
    bench side by side).
  - array_bit8_short_pair moved to cdac_array.toml and is aimed at the array's weight
    row, which catches it in seconds; before, it reran the model bench at three corners.
    refsel_delay_typo still fails midscale_dnl, a model row.
  - The conversion and midscale decks run at xtrtol 2 (doc/solver.rst): 113 s in place
    of 140 s for three conversions, with every code and decision as a reltol 1e-6
    reference gives them. The midscale deck ends half a cycle after DONE, 15.5 cycles in
    place of 17.
  - The ladder's operating points start at gmin stepping (doc/solver.rst): 3.9 s in
    place of 6.4 s for each of the model bench's 17 to 34 tap runs a corner.
  - Every ngspice run of the command benches takes one of a pool of slots, one a core,
    shared by all of them (``benches/selsar_run.py``), and crossings.toml runs three decks
    at a time on 8 cores. One threshold deck took 22.0 s of CPU alone, 24.2 s each with 8
    at once, 27.9 s with 16 and 29.6 s with 24 (hand runs on an idle machine), so a full
    machine costs about 10% and every simulation beyond the cores costs more.

  CI on a fresh clone of 063a8fa took 42 minutes on 8 cores and 310.7 CPU-minutes as the
  kernel counted them, against 80 minutes with the shared runs, and failed only because
  crossings.toml's pending row for x_ref_history at fs_hot had nothing left under it: the
  deck, whose core no longer carries the pin drivers, went through and read 0.0044 LSB.
  With the row removed, CI on a fresh clone of 53999d8 took 42 minutes and 302.8
  CPU-minutes, with every configuration at SIGNOFF PASS: selsar.toml's spec check took
  32.2 minutes and its faults check 9.7, and crossings.toml, beside it, 36.6. The
  45-minute target is met. The aim of 240 CPU-minutes, which a CI machine of 2 cores
  would need to finish within its 120 minutes, is not: the largest items are the
  ref_history deck (11 crossing runs and 6 runs inside the model bench and its fault,
  about 4 minutes of one core each), midscale (62 CPU-minutes), the model bench and the
  fault that reruns it (35 and 34) and convert (about 30). Not tried yet: xtrtol 2 in the
  convert, idle, tap_kick and power decks, for which no reference run was made, and a
  stopped clock in ref_history's idle, which is the only idle with the clock running at
  every locked corner.

Controller power from the unplaced netlist
  The power bench's gate run took the controller from Yosys's unplaced netlist, which has
  no clock tree, no hold or I/O buffers and no wiring. It read 2.82 uW, while OpenSTA put
  the routed controller at 7.44 uW (review finding R3-4). The bench now runs the stock
  flow in its own folder beside the converter run and simulates the routed netlist: the
  flow's 229 cells, and 0.613 pF of wire on 231 nets from its SPEF, each net's total to
  ground. Its 1953 fill cells hold no devices and are left out. Replayed with the same
  stimulus, the unplaced netlist gave 2.81 uW, the routed cells without their wires 3.99 uW
  and with them 4.48 uW (gate runs beside a hand run of the power bench, 2026-12-22). The
  clock tree, the buffers, the tie cells and the resizing add 1.18 uW, and the wires
  0.56 uW. In CI on ef2064e the power row read 28.51 uW, 4.54 uW of it in the gates, and
  the gate run took 884 s of CPU in place of about 490 s.

  OpenSTA, fed with the activity of the same run, still reads 7.44 uW, 64% above the
  bench's 4.54 uW. The kit's Liberty gives the flip-flops' clock pin (and a few other
  inputs) internal_power groups with when conditions and one more group without a
  condition, and OpenSTA adds the unconditioned group to the matching state's, so each
  clock edge is counted once through its state and again through the default. Its power
  debug trace of one flip-flop's clock pin showed 60.7 nW from the matching state and
  89.3 nW more from the unconditioned group, while a SPICE run of one sg13g2_dfrbpq_1
  with Q held took 19.1 to 19.3 fJ a cycle, near the Liberty's state value of about
  21 fJ. With the unconditioned groups taken out of a copy of the Liberty wherever
  conditioned groups cover the same pin, OpenSTA read 4.94 uW, 8.8% above the bench (hand
  runs, 2026-12-22). ``make power-sta`` uses the kit's Liberty as it is and keeps reporting
  the gap.

A stop with a moving input, not repeated
  The review's whole-converter run with a -1 dBFS sine (finding R3-3) stopped at 22.5 us
  with 'timestep too small', reported at the bootstrap's isolated p-well diode, at the
  rising edge of cycle 6 of an upper-half conversion, with VIN falling through 0.375 V.
  A sine of 135 degrees' phase puts VIN at 0.3749 V and falling at 22.5 us in a run of
  five conversions from the operating point, which is that instant. It went through on
  the circuit that the review ran (33c4938; no circuit file changed before 872ca62) with
  gear, reltol 1e-4, trtol 1 and the D and DONE drivers, and again there with the sine
  as a PWL of 1 ns points, with a 1 ns time step in place of 5 ns, and with no largest
  step. On today's circuit it went through at trtol 1 and at xtrtol 2 (hand runs,
  2026-12-22). The whole 64-point record in four runs went through at tt at xtrtol 2, at
  trtol 1, and at trtol 1 with the pin drivers and their loads, with the same 64 codes
  all three times, and at ss_cold and ff_hot (``make spectrum`` and hand runs). No run
  here repeated the stop, so its cause is not found. The earlier stops of this kind
  (above, "Crossing runs stopped after refsel's change") also followed the solver's path
  and went away with small changes to the deck.
