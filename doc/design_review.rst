Design review
=============

The plan was reviewed before the first circuit by reviewers who had only the requirements
and the plan. A second reading of the plan and the specification added case R2-1. The
table keeps each failing case, its severity, the fix as built and the bench that covers
it. Status says what the schematic runs of the first circuit showed. Figures are from the
whole ``signoff run signoff/selsar.toml`` of 2026-12-19 on the schematic, with estimated
wire loads, except where a row names its own run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - DR-1
     - A 6 kohm sampling switch moves by about 9% over the input range, which puts a
       second harmonic of about 470 uV rms on a 95 kHz sine and takes SNDR near 50 dB.
     - serious
     - Bootstrapped switch sized on Ron: at most 1 kohm at ss_cold and at most 200 ohm of
       swing over 0.2 V to 0.7 V.
     - track deck (HD2, HD3, Ron); model bench (sndr row), whose model takes Ron(VIN) from
       a bootstrap run at each corner
     - Met. Ron at most 618 ohm (ss_cold) with 16 ohm of swing, HD2 at most 10.9 uV rms.
       The model's SNDR of the worst of 200 dies reads 58.3, 58.5 and 57.7 dB at tt,
       ss_cold and ff_hot (model bench, CI run of 2026-12-20, model).
   * - DR-2
     - Trim steps of exactly 0.5 LSB leave the span on its 15.5 LSB floor, and segment
       heads pull it below at ss_cold.
     - serious
     - Segments of 338 ohm, 2 um wide, step 0.52 LSB, bottom resistor re-sized for code 15.5,
       every resistor 7% longer than the first cut for the current margin (FC-4).
     - ladder deck at the locked corners and every crossing
     - Met. Step 0.515 to 0.535 LSB, span 16.01 to 16.56 LSB, 0.933 uA at most over the
       locked corners and crossings (the reference precharge divider included; ladder
       deck, 2026-12-20, schematic).
   * - DR-3
     - At ff_hot the boosted gate nears 2.0 V, which puts 2 V across the switch's gate and
       bulk on a VSS bulk.
     - serious
     - Switch and the devices on the boosted node in an isolated p-well, bulk on VIN while
       tracking and on VSS in hold.
     - soa deck (own row, 1.6 V)
     - Met. 1.44 V at most (ff_hot), on the delay-switch cascode.
   * - DR-4
     - A longer switch leaks more in this kit. The worst hold state is TOP at 75 mV with VIN
       at 0.7 V.
     - serious
     - Switch at L = 0.13 um. Both worst hold states are simulated.
     - droop deck
     - Met. Off current and VIN coupling over 11 cycles give 0.001 LSB at tt and 0.116 LSB
       at ff_hot (FC-5; droop deck, 2026-12-20, extracted array).
   * - DR-5
     - A 7 uA tail with a 20 MHz pole and no budget for refsel or the latch gives 127 to
       141 uV of comparator noise.
     - serious
     - Tail of 15 uA (raised from the planned 10 uA after the first noise run), pole near
       9 MHz, refsel under 2 kohm, latch estimate counted.
     - comp_noise deck at 85 C
     - Row met, 109 uV at ff_hot in the 0.2 V mode. The 90 uV design target is missed. The 48 um pair's charge no longer reaches the tap, because refsel precharges the reference input (see failures and the tap_kick row).
   * - DR-6
     - A DAC that uses the whole half cycle at ss_cold leaves the preamplifier 0.65 LSB off
       at the falling edge.
     - minor
     - Bottom-plate switches sized for 0.25 LSB in 90 ns at ss_cold.
     - dac_settle deck (also prints the preamplifier error)
     - Met. 45.5 ns at ss_cold, preamplifier 0.03 LSB off at the falling edge.
   * - DR-7
     - One capacitor of each bit's area drops the MIM edge term and puts 0.59 LSB of DNL at
       255/256.
     - minor
     - One cap_cmim per unit, no m, in a generated netlist.
     - dc8 bench on the extracted array; array_weights row of cdac_array.toml
     - Met. The drawn array is extracted and simulated in every whole-converter bench, and
       its worst bit-weight error is 0.009 LSB (array_weights of cdac_array.toml in CI, 2026-12-20,
       extracted).
   * - DR-8
     - A trim search that wakes the tap at every step costs about 22 minutes a corner.
     - minor
     - Benches start from the operating point. The trim code is computed from one measured
       midscale error.
     - CI run time
     - Met for the trim, which wakes no tap. The whole sign-off now takes 86 minutes on 8 cores
       (CI on bf3f1c5, 2026-12-21), over the 30-minute aim, see README, Sign-off time, and
       doc/failures.rst.
   * - DR-9
     - With cap wcs at ss_cold a 6 kohm switch settles a full-range step to only 0.65 LSB.
     - minor
     - Covered by DR-1.
     - convert deck, full-range step from 0.7 V to 0.2 V
     - Met. The step from 0.7005 V to 0.2007 V gave code 0 for an ideal 1 at tt and ff_hot and the right code at ss_cold.
   * - R2-1
     - Idle is not defined. If idle keeps the switch on, the boosted gate floats and decays
       through leakage over a 10 ms idle at ff_hot, and the first conversion after START
       holds an old top-plate value.
     - serious
     - Idle is SAMPLE low with every bottom plate and REFSEL on VREF, so the boost capacitor
       is recharged for as long as the converter idles.
     - idle deck, rows idle_switch_open and idle_wake (own); convert deck; logic bench
     - Fixed in the controller. The idle deck lets START fall in cycle 1 of a conversion,
       with the switch on, gives two rising edges with START low, stops the clock for 10 ms
       while VIN moves from 0.215 V to 0.689 V, then judges two conversions. SAMPLE falls
       on the first edge that sees START low and reads 0.000 V through the idle; the
       largest code error after it is 1 LSB at tt and ss_cold and 0 at ff_hot (``signoff
       sim`` of the idle bench at each corner, 2026-12-20, schematic). The plan's idle,
       with the switch on, was not simulated. The logic bench checks SAMPLE low, every
       bottom plate and REFSEL on VREF and D cleared in every cycle with START low, and
       START falling in each of the 14 cycles of a conversion, with no failure (logic
       bench, CI run of 2026-12-20, RTL in Verilator).

Review of the first circuit
---------------------------

The first circuit was reviewed after it landed, by reading its netlists, benches and
results and by running short block benches at crossings of the specification's ranges
that the locked corners never visit. The table keeps each finding with the fix as built.
Figures name their run. All runs are on the schematic with the drawn array extracted
(capacitance only), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - FC-1
     - In the 0.2 V mode the preamplifier's tail sat one VSG above 0.2 V while the rppd
       loads' output common mode rose with res wcs and 85 C. At ff, 1.32 V, 85 C, res
       wcs the pair had 65 mV of VSD, gain_low fell to 2.15 and comp_noise read 204.5 uV.
     - serious
     - The pair's well is on VDD. The body effect lifts the tail by about 100 mV in the
       0.2 V mode, and little at ss_cold, where the source sits near VDD.
     - comp_headroom and comp_noise at the locked corners; rows x_gain_ratio,
       x_comparator_noise and x_tail_headroom at every crossing (crossings.toml)
     - Met. Over the 11 crossings gain_low / gain is 0.870 to 0.997, the pair keeps 156
       to 396 mV of VSD in the 0.2 V mode, noise at 85 C is 80.6 to 93.4 uV and the tail
       keeps at least 160 mV (signoff run of crossings.toml in CI, 2026-12-20 12:37).
   * - FC-2
     - The StrongARM's share of the noise was a constant 0.3 mV rms divided by the
       preamplifier gain, which no run had produced.
     - serious
     - comp_noise takes the latch term from .noise of the StrongARM's input pair at its
       integration-phase bias, weighted over the integration time simulated at the
       corner. The first StrongARM integrated for 58 ps and gave 124 to 144 uV, so x1 and
       x2 now carry about 180 fF each.
     - comp_noise at every locked corner and crossing
     - Met. The latch term is 27 to 41 uV at the comparator input at the locked corners,
       the total 79.4 to 92.6 uV (comp_noise, signoff sim at tt, ss_cold and ff_hot,
       2026-12-20). It is an estimate from .noise, as the deck prints.
   * - FC-3
     - The trim code used the preamplifier's DC offsets and left out the StrongARM's
       offset divided by each mode's gain.
     - serious
     - benches/thresholds.py finds the whole comparator's threshold in both modes, clocked
       at 2.8 MHz, by a 12-step bisection after a decision of each sign, and the midscale
       and dc8 benches take their offsets from it. A bracket check of two conversion
       pairs astride the predicted 510/511 and 511/512 transitions tests the computed
       error to 0.25 LSB.
     - midscale (trim_window, trimmed_midscale), dc8; the bracket check by hand
       (``SELSAR_MIDSCALE_CHECK=1 signoff sim signoff/selsar.toml midscale``)
     - Met. At tt the computed error is +0.117 LSB at code 16, and at ff, 1.32 V, 85 C,
       res and cap wcs the nominal die trimmed at tt reads -0.521 LSB. At both the check
       gave 510, 511, 511 and 512 as predicted (midscale with the check, 2026-12-20, no
       mismatch).
   * - FC-4
     - At ff, res bcs, -40 C the ladder drew 0.9925 uA against the 1 uA row.
     - minor
     - Every ladder resistor is 7% longer, which keeps step, span and the tap's centre.
     - ladder at every locked corner and crossing (x_ladder_current)
     - Met. 0.933 uA at most over the crossings, 0.915 uA at ff_hot.
   * - FC-5
     - droop read the floating top plate's numerical drift (0.149 LSB at tt), not the
       switch's 2.5 pA of leakage.
     - minor
     - The deck integrates the off current of two open switches with TOP pinned over 11
       cycles, adds VIN's coupled charge, and divides by the array capacitance measured
       in the same run. The switch's turn-off step is printed apart (pedestal), because
       it belongs to the sampled value, which the transfer benches see.
     - droop at every locked corner and crossing
     - Met. 0.0011 LSB at tt and 0.116 LSB at ff_hot; gear with reltol 1e-4 and a 1 ns
       step against trap with reltol 1e-3, KLU and a 0.2 ns step agree within 0.1%.
   * - FC-6
     - Cold fast edges raise the bootstrap's worst terminal pair to about 1.52 V.
     - minor
     - No change. The case is a row at every crossing.
     - soa at every crossing (x_soa)
     - Met. 1.516 V at most (ff, 1.32 V, -40 C).
   * - FC-7
     - comp_noise and comp_headroom used an ideal 0.2 V source behind an rppd for the
       ladder and one MIM for the array.
     - minor
     - Both decks use the real trim_ladder at code 16 with refsel, and the real
       cdac_array with its bottom plates on VREF through cdac_switch and kit buffers.
     - comp_noise, comp_headroom
     - Done.
   * - PO-1
     - The power row had no figure, because the whole converter with the controller as
       kit gates stops with 'timestep too small' near a clock edge.
     - serious
     - The power bench runs the converter with the controller cosimulated, records the
       clock, START and the comparator stream at the interface cells, and then runs the
       synthesised gates on transistors alone, driven by that record through copies of
       the same kit cells. The gate run must publish the converter's codes. The two are
       added in one command bench.
     - power bench (power row); OpenSTA's power of the routed controller as a cross-check
     - Met. 26.87 uW at tt against 40 uW: 22.23 uW at VDD, 1.27 uW at VREF, 0.54 uW at
       IBIAS and 2.82 uW in the gates with their clock buffer's added load (power bench,
       CI run of 2026-12-20, schematic with the extracted array). OpenSTA puts the
       routed controller at 7.44 uW with its parasitics, 2.6 times the gate run, mostly in
       the flip-flops' internal power from the typical Liberty (``make power-sta``, hand
       run of 2026-12-20). The gap is explained under R3-4, where the gate run
       became the routed controller's. The whole-converter run with the gates inside still stops (failures.rst).

At the crossings, x_tap_kick read 0.279 LSB at ff, 1.32 V, 85 C, res and cap wcs and
0.255 LSB at 1.08 V against 0.25 LSB in the CI run of 2026-12-20 12:37. The MIM that
cancelled the preamp's overlap on the reference input is now a MOS device that follows it,
and hand runs of tap_kick read 0.205 and 0.187 LSB there (failures.rst). Bottom-plate
settling stopped in ngspice at ss, 1.08 V, 85 C until its deck got the node shunt of the
power deck, and now reads 81.7 ns there. The whole table is in crossings.rst, written by
`make crossings` from the last CI run.

Review of the model, logic, power and datasheet
-----------------------------------------------

The model, the logic bench, the flow, the power bench and the datasheet were reviewed
after they landed, by a reviewer who read them against the specification, rebuilt the
model's dies from the saved block figures and probed the reference toggle in a scratch
deck. R3-3 was not reproduced and R3-4 is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - R3-1
     - After a lower-half MSB, refsel held the preamplifier's reference input on its
       0.2 V reservoir for about 115 ns at ss_cold before connecting the tap, leaving
       64 ns before bit 8's decision. The reservoir's level depends on how many
       lower-half conversions came before, so bit 8's decision did too. The
       ref_history deck (eight lower-half conversions back to back from an idle, then
       two after 6 us idles, REFSEL, the array and the clock driven as the controller
       does) read -0.23, -0.44, -0.55, -0.60 up to -0.65 LSB on the first five to eight
       conversions and -0.42 and -0.37 LSB after the idles at ss_cold (hand run,
       schematic with the extracted array, before the fix). Whole conversions at ss_cold
       of 0.325073 V gave code 256 as the first after an idle and 255 after four
       lower-half conversions at 0.30 V (``scripts/history_convert.py``, hand run).
     - serious
     - The precharge window is now about 49 ns at ss_cold (37 ns at tt, 30 ns at ff_hot),
       so the preamp settles from the reservoir's step for more than 120 ns before bit 8
       decides. The shorter window lets more of the preamp's common-mode recovery reach
       the tap, so the reservoir now rests 9 mV above the tap and the reference input
       hands the tap the charge that the later swings take. The model takes the largest
       error of the deck, with its sign, into bit 8's lower-half decision of every die.
     - ref_history row (the deck run inside the model bench at each locked corner),
       x_ref_history at every crossing, tap_kick and x_tap_kick
     - Met at the locked corners and at every crossing. Bit 8's error reads 0.003, 0.045
       and 0.001 LSB at tt, ss_cold and ff_hot (model bench) and 0.0005 to 0.019 LSB at
       the 11 crossings, fs_hot included at 0.0044 LSB (CI on 53999d8, schematic with the
       extracted array). The fs_hot run had stopped with 'timestep too small' with the
       deck's node shunt (doc/failures.rst, "Crossing runs stopped after refsel's
       change"); with the D and DONE drivers out of the deck's core it goes through with
       the shunt kept. The deck now runs one conversion after the 6 us idle in place of
       two. tap_kick reads 0.102, 0.074 and 0.139 LSB at the
       locked corners and 0.180 and 0.158 LSB at the two ff, 85 C, wcs crossings (hand
       runs), below the old design's 0.130, 0.095, 0.184, 0.205 and 0.187.
       Whole conversions at ss_cold of 0.325073 V now give 256 both as the first after
       an idle and after four lower-half conversions, and 0.324756 V gives 255
       (``scripts/history_convert.py``, hand run).
   * - R3-2
     - The model's 200 dies drew only unit capacitors and four comparators, so every die
       got trim code 16, while the transistor samples need 14.62 to 17.01.
     - serious
     - Each die draws its trim ladder from 16 ladder runs under the kit's mismatch
       libraries (seeds 21 to 36), each at typical and at the corner with the same seed,
       and eight comparators are simulated in place of four. Dies beyond the measured
       ones come from normal fits of them. The toggle charge and the pedestal were
       measured under mismatch with seven seeds at tt and spread by 0.008 and 0.01 LSB at
       midscale, against 0.3 LSB for the ladder, so they stay nominal (model/README.md).
     - model bench at every corner; ``scripts/trim_spread.py`` after every CI sign-off
     - Done; the stretch row is missed. With the changed refsel the worst of 200 dies reads
       0.265, 0.714 and 0.621 LSB of midscale DNL at tt, ss_cold and ff_hot (model bench,
       ``signoff sim`` at each corner), so midscale_dnl holds and its 0.5 LSB stretch row
       is missed at ss_cold and ff_hot (signoff/pending). The dies' ideal trim codes at tt have a mean of 15.97 and a
       sigma of 0.65 codes against 15.78 and 0.75 over the midscale bench's 8 samples of
       the CI run of bf3f1c5, which was before the refsel change (``scripts/trim_spread.py``
       on those two logs: PASS, limits 0.5 code and a factor of 1.5). In CI on ab4d3e6 the
       check read a mean of 15.97 against 15.68 and sigmas of 0.65 against 0.73, a
       difference of +0.29 code and a ratio of 1.13: PASS, and the same in CI on 13045ad.
   * - R3-3
     - A whole-converter run with a coherent sine on VIN stopped with 'timestep too
       small' at the bootstrap's isolation diode; no bench moves VIN during a hold, and
       the datasheet's SNDR comes from the model alone.
     - serious
     - ``make spectrum`` runs the same kind of record (a -1 dBFS sine, 31 cycles in 64
       conversions, four runs of 16 from the operating point, side by side) on
       transistors, with ngspice's sine source, and puts the model's nominal die on the
       same sampling instants beside it. The stop was not repeated, so no change to the
       circuit or the deck answers it (doc/failures.rst, "A stop with a moving input,
       not repeated").
     - ``make spectrum`` at tt, ss_cold and ff_hot (a record, not a CI bench); the hand
       runs listed in doc/failures.rst
     - Not reproduced, cause not found. Six runs through the state that the review
       describes (VIN at 0.375 V and falling at 22.5 us, at the rising edge of cycle 6 of
       an upper-half conversion) went through, on the circuit that the review ran and on
       today's, and so did the whole record at the three locked corners. The datasheet
       gives the transistors' SNDR beside the model's: 59.81, 58.62 and
       58.91 dB at tt, ss_cold and ff_hot against 59.43, 59.57 and 58.92 dB from the
       noiseless model (``make spectrum`` on 170685c, schematic with the extracted array).
   * - R3-4
     - The power bench's gate run uses the unplaced netlist (2.82 uW), while OpenSTA puts
       the routed controller at 7.44 uW.
     - minor
     - The power bench runs the stock flow in its own folder beside the converter run and
       simulates the routed netlist, with the cells that only the layout places and each
       net's SPEF capacitance to ground. ``make power-sta`` reads that netlist and SPEF
       from the bench's folder.
     - power bench (row power); ``make power-sta``
     - Fixed. The power row reads 28.51 uW, 4.54 uW of it in the routed controller's 229
       cells with 0.613 pF of wire, where the unplaced netlist gave 2.82 uW (CI on
       ef2064e, schematic with the extracted array). OpenSTA still reads 64% above the
       gate run, because it adds
       the kit Liberty's unconditioned internal_power group of the flip-flops' clock pin
       to the state-dependent one (doc/failures.rst, "Controller power from the unplaced
       netlist").
   * - R3-5
     - The only circuit fault (trim_select_swap) moved the ladder's step, not a model
       figure.
     - minor
     - tests/faults/refsel_delay_typo.patch types refsel's delay resistor ten times too
       long, so the precharge window runs past bit 8's decision.
     - the fault in selsar.toml, which reruns midscale_dnl (model bench) at every corner
     - Caught. A hand run of the ref_history deck with the typo read 44 LSB on bit 8's
       decision at tt, and the fault failed midscale_dnl in CI on ab4d3e6, 13045ad and
       53999d8. The layout fault array_bit8_short_pair now sits in cdac_array.toml and
       fails the array's weight row, and every fault of both configurations was caught in
       CI on 53999d8.

Review of the reference repairs and the sign-off time
-----------------------------------------------------

The repairs of R3-1, R3-2 and R3-5 and the sign-off time changes were reviewed after they
landed, by a reviewer who read the changed netlists, decks, model and scripts, ran the
tap_kick deck with other inputs and histories and profiled one whole-converter
conversion. R4-3 is fixed; the others are open and are listed with the runs that will
cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - R4-1
     - tap_kick with its input at 0.449 V read 0.468, 0.419 and 0.502 LSB at tt,
       ss_cold and ff_hot against the 0.25 LSB row: near the top of the lower half the
       reference input trades about 8 fC a conversion with the tap.
     - serious
     - Open.
     - tap_kick at 0.449 V, 0.33 V and 0.205 V at every locked corner and at the two ff,
       85 C, wcs crossings (to be built)
     - Open.
   * - R4-2
     - Bit 8's lower-half decision still follows the history through the tap: three
       conversions at 0.449 V and then 0.3249 V give 256 where four at 0.3249 V give 255,
       and ref_history judges against the tap at the same instant, so it cannot see it.
     - serious
     - Open.
     - ref_history against the tap's idle level with a history just below VREF (to be
       built)
     - Open.
   * - R4-3
     - The command benches kept a store of runs keyed by their inputs and handed a run
       made for one corner or sample to another, which the plan forbids; CI's 80 minutes
       rested on it.
     - serious
     - The store is gone and every run is made at its own corner and sample. The CPU
       was found in the runs themselves (doc/failures.rst, "Sign-off time without shared
       runs").
     - CI on a fresh clone, which prints its CPU minutes
     - Fixed. CI on a fresh clone of 53999d8 took 42 minutes on 8 cores and 302.8
       CPU-minutes with no run shared, against 80 minutes with the store; the aim of 240
       CPU-minutes is missed (README, Sign-off time).
   * - R4-4
     - tap_kick starts with REFSEL rising on the first edge, which steps the tap by
       0.08 to 0.18 LSB before any conversion.
     - minor
     - Open.
     - tap_kick (to be changed)
     - Open.
   * - R4-5
     - The model's dies take one conversion's tap shift from rest, not the steady
       back-to-back shift.
     - minor
     - Open.
     - model bench at every corner (to be changed)
     - Open.
   * - R4-6
     - ref_history drives the clock pin with 0.1 ns edges straight from a source.
     - minor
     - Open. A hand run at ss_cold with 1 ns edges through 100 ohm read 0.04477 LSB
       against 0.04475 LSB and took about the same CPU.
     - ref_history at every corner and crossing
     - Open.
   * - R4-7
     - The refsel_delay_typo patch keeps the comment "51 kohm" on the 1000 um line.
     - nit
     - Open.
     - the fault
     - Open.
