Design review
=============

The plan was reviewed before the first circuit by reviewers who had only the requirements
and the plan. A second reading of the plan and the specification added case R2-1. The
table keeps each failing case, its severity, the fix as built and the bench that covers
it. Status says what the schematic runs of the first circuit showed. Figures are from
``signoff sim`` runs of the named bench on the schematic, with estimated wire loads.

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
     - track deck (HD2, HD3, Ron); sndr row once the model exists
     - TRACK_STATUS
   * - DR-2
     - Trim steps of exactly 0.5 LSB leave the span on its 15.5 LSB floor, and segment
       heads pull it below at ss_cold.
     - serious
     - Segments of 316 ohm, 2 um wide, step 0.52 LSB, bottom resistor re-sized for code 15.5.
     - ladder deck
     - LADDER_STATUS
   * - DR-3
     - At ff_hot the boosted gate nears 2.0 V, which puts 2 V across the switch's gate and
       bulk on a VSS bulk.
     - serious
     - Switch and the devices on the boosted node in an isolated p-well, bulk on VIN while
       tracking and on VSS in hold.
     - soa deck (own row, 1.6 V)
     - SOA_STATUS
   * - DR-4
     - A longer switch leaks more in this kit. The worst hold state is TOP at 75 mV with VIN
       at 0.7 V.
     - serious
     - Switch at L = 0.13 um. Both worst hold states are simulated.
     - droop deck
     - DROOP_STATUS
   * - DR-5
     - A 7 uA tail with a 20 MHz pole and no budget for refsel or the latch gives 127 to
       141 uV of comparator noise.
     - serious
     - Tail of 15 uA (raised from the planned 10 uA after the first noise run), pole near
       9 MHz, refsel under 2 kohm, latch estimate counted.
     - comp_noise deck at 85 C
     - NOISE_STATUS
   * - DR-6
     - A DAC that uses the whole half cycle at ss_cold leaves the preamplifier 0.65 LSB off
       at the falling edge.
     - minor
     - Bottom-plate switches sized for 0.25 LSB in 90 ns at ss_cold.
     - dac_settle deck (also prints the preamplifier error)
     - SETTLE_STATUS
   * - DR-7
     - One capacitor of each bit's area drops the MIM edge term and puts 0.59 LSB of DNL at
       255/256.
     - minor
     - One cap_cmim per unit, no m, in a generated netlist.
     - dc8 bench; extracted weights once the array is drawn
     - Built as planned. The drawn array is not done yet.
   * - DR-8
     - A trim search that wakes the tap at every step costs about 22 minutes a corner.
     - minor
     - Benches start from the operating point. The trim code is computed from one measured
       midscale error.
     - CI run time
     - DC8_STATUS
   * - DR-9
     - With cap wcs at ss_cold a 6 kohm switch settles a full-range step to only 0.65 LSB.
     - minor
     - Covered by DR-1.
     - convert deck, full-range step from 0.7 V to 0.2 V
     - CONVERT_STATUS
   * - R2-1
     - Idle is not defined. If idle keeps the switch on, the boosted gate floats and decays
       through leakage over a 10 ms idle at ff_hot, and the first conversion after START
       holds an old top-plate value.
     - serious
     - Idle is SAMPLE low with every bottom plate and REFSEL on VREF, so the boost capacitor
       is recharged for as long as the converter idles.
     - convert deck (first conversion after an idle); logic bench once built
     - IDLE_STATUS
