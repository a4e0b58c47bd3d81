selsar datasheet
================

selsar is a 10-bit, 200 kS/s single-ended SAR ADC macro for IHP SG13G2. It converts
0.2 V to 0.7 V into straight binary codes from a 1.2 V supply over -40 C to 85 C, and is
built from sg13_lv MOS, cap_cmim and rppd only. The input is sampled straight onto the top
plates of a binary MIM array whose bottom plates sit at VREF (0.45 V). VREF is the common
mode of the stage that drives VIN, so the macro needs no reference buffer of its own.

The first comparison puts the held input against VREF with nothing switched. Its result
selects the comparator's reference for the rest of the conversion: VREF for the upper half
of the range, a trimmed 0.2 V tap of an rppd ladder for the lower half. Nine trial-and-keep
steps then pull bottom plates from VREF to ground, so the top plate walks down onto the
chosen reference from above and never falls below 75 mV.

.. list-table::
   :header-rows: 1

   * - Feature
     - Value
   * - Resolution
     - 10 bits, straight binary
   * - Conversion rate
     - 200 kS/s from a 2.8 MHz clock, 14 cycles a conversion, 3 of them sampling
   * - Input range
     - 0.2 V to 0.7 V, single ended, 1 LSB = 0.5 V / 1024 = 488.3 uV
   * - Supply
     - 1.2 V (1.08 V to 1.32 V)
   * - Temperature
     - -40 C to 85 C
   * - Reference
     - VREF = 0.45 V through 50 ohm, IBIAS = 1 uA into the pin
   * - Trim
     - 5-bit tap trim, 0.52 LSB a step over 16.2 LSB
   * - Drawn array
     - 182 um by 198 um (511 binary and 398 fixed units of 3.65 um MIM with a dummy ring)

Block diagram
-------------

::

   VIN --1k-- [bootstrap] --+-- TOP -------------------------+--> preamp --> StrongARM --> SR latch --> COMP
                            |                                |       ^
            [cdac_array] 256 128 ... 1 Cu + Cfix            |       | REF
                            | bottom plates B[8:0]           |   [refsel]  REFSEL=1: VREF, 0: TAP
            [cdac_switch] VREF or VSS, from DAC[8:0]        |       |
   VREF --50R--+---------------------------------------------+-------+
               +-- [trim_ladder] rppd ladder, 32-way tap tree on TRIM[4:0], 42 pF decoupling --> TAP
   IBIAS --> [bias] --> preamp tail
   CLK, START --> [sar_logic] --> SAMPLE, DAC[8:0], REFSEL, D[9:0], DONE

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN
     - analog in
     - 0.2 V to 0.7 V. The driver is expected to have 1 kohm of output resistance or less.
       The sampling network is 19.5 pF behind the bootstrapped switch.
   * - VREF
     - analog in
     - 0.45 V through 50 ohm or less. It carries the array's switching charge and the
       trim ladder's current (1 uA at most).
   * - IBIAS
     - analog in
     - 1 uA flowing into the pin, into a diode-connected NMOS
   * - CLK
     - in
     - 2.8 MHz, 50% duty
   * - START
     - in
     - Sampled on the rising CLK edge. High converts back to back, low idles and clears the
       logic.
   * - TRIM[4:0]
     - in
     - Static tap trim. Code 0 gives the lowest tap, and each code raises it by about 0.52 LSB.
   * - D[9:0]
     - out
     - Code, 0 at 0.2 V and 1023 just below 0.7 V. Held from one DONE to the next and
       cleared while START is low.
   * - DONE
     - out
     - High for one clock cycle when D has just been updated
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Timing
------

A conversion takes 14 cycles of CLK. The controller acts on the rising edge and the
comparator decides on the falling edge, and its decision is held by an SR latch until the
controller reads it on the next rising edge.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Sampling switch
     - Action on the rising edge that starts the cycle
   * - 1 to 3
     - on
     - every bottom plate on VREF, reference on VREF
   * - 4
     - off
     - the switch opens and the top plate holds VIN; the MSB is decided against VREF
   * - 5
     - off
     - the MSB is stored and selects the reference, and bit 8 is tried
   * - 6 to 13
     - off
     - the previous trial is kept or released and the next bit is tried
   * - 14
     - off
     - bit 0 is settled, D is loaded and DONE rises

With START held high the conversions follow each other without a gap, and DONE rises every
14 cycles (conversion_cycles row, convert bench, every corner). The input is sampled during
cycles 1 to 3 of each conversion, so VIN should be settled by the rising edge of cycle 4.
D and DONE change shortly after the rising edge of cycle 14 and should be read on the next
rising edge. The controller's own clock-to-output is about 1 ns at the slow Liberty corner
(flow bench, worst setup slack of 9.04 ns against the 10 ns output budget of the DAC
outputs, routed netlist), and D and DONE then pass through one sg13g2_buf_2 each.

START is sampled on the rising edge. The first conversion begins on the edge that sees
START high, and its DONE comes 14 cycles later. START taken low in any cycle of a
conversion abandons it: on the next rising edge the sampling switch opens, every bottom
plate and the reference return to VREF, D is cleared and no DONE is given (logic bench,
every cycle tried). CLK may be stopped once a rising edge has seen START low. A clock
stopped with START high would leave the switch as it was. The idle deck stops the clock for
10 ms with START low and then converts twice within 2 LSB of the ideal transfer at every
corner (idle_wake row).

After power-up, or after a change of TRIM, the tap needs time to settle on its 42 pF
decoupling before a lower-half code is right to 0.25 LSB. The wake-up time is given in the
characteristics below (ladder bench). The upper half, which does not use the tap, converts
from the first cycle.

Trim
----

The lower half is referred to the tap and the upper half to VREF, so any difference
between the two, from the top plate's parasitic capacitance, the comparator's offset in
each mode and the ladder itself, shows up as a step at midscale (codes 511 and 512). TRIM
moves the tap in steps of about 0.52 LSB so that this step can be cancelled once per die.

The trim code is set once at typical supply and 27 C, for example at wafer test, and kept
at every corner:

1. Set TRIM to 16 and wait for the tap to settle.
2. Find the input of the 511/512 transition and the input of the 510/511 transition, for
   example with a slow ramp or a bisection on VIN around 0.45 V.
3. The midscale error is the width of code 511 less 1 LSB, E = (T512 - T511) - 1 LSB.
4. The code is 16 + E / 0.52 LSB, rounded to the nearest integer and held within 0 to 31.

A die with no error would need code 15.5. The nominal die takes code 16 (ideal 15.97,
midscale bench, schematic with the extracted array), and eight mismatch samples needed
codes 14.62 to 17.01 (trim_window row). A die trimmed this way kept its midscale error
within 0.58 LSB at every locked corner over eight mismatch samples (trimmed_midscale row),
and the model puts its midscale DNL within the figure in the table below over its
population.

Electrical characteristics
--------------------------

Min and max are taken over the locked corners (tt, ss_cold and ff_hot) and, where a bench
runs there too, over the eleven crossings of the specification's ranges in
``doc/crossings.rst``. Typ is the tt value. A row that is bounded on one side gives only
that side. Each row names its bench and whether it comes from the schematic (every block
from its schematic with estimated wire loads, the capacitor array from its extracted
layout) or from the Python model.

The model's figures are the worst of 200 dies at each corner. Each die has its own draw
of every bit's and Cfix's capacitance, with the unit sigma taken from 200 separate unit
MIMs simulated under the kit's mismatch models, its own comparator thresholds in both
modes and its own trim ladder, each at tt and at the corner. Eight whole comparators and
16 ladders are simulated with mismatch, and the other dies are drawn from normal fits of
them, so the population's tails are a coarse estimate. The dies' ideal trim codes at tt
have a sigma of 0.65 codes, against 0.75 over the eight transistor samples. Comparator
noise enters the model as an estimate from .noise. ``model/README.md`` gives the model's
equations.

.. include:: characteristics.rst

The controller's share of the power is simulated from its routed netlist, which the power
bench makes with the stock flow, with each net's wire capacitance from the flow's SPEF
(4.54 uW of the 28.51 uW at tt in CI on ef2064e, against 2.82 uW from the unplaced
netlist). OpenSTA's report_power of the same netlist with the same activity reads
7.44 uW, because it adds the kit Liberty's unconditioned internal power of the
flip-flops' clock pin to the state-dependent one. With those groups taken out of a copy
of the Liberty it reads 4.94 uW, 8.8% above the gate run's 4.54 uW (``make power-sta``
and hand runs of 2026-12-22, doc/failures.rst).

Sine on transistors
-------------------

``make spectrum`` converts a coherent -1 dBFS sine of 96.875 kHz (31 cycles in 64
conversions) on the whole converter, in four runs of 16 conversions from the operating
point side by side, with the nominal trim code 16. The model's nominal die, built from
block runs at the same corner with the comparator drawn without mismatch, converts the
same sine at the transistors' own sampling instants. The transient is noiseless, so the
noiseless model is the one to compare, and the model with kT/C and comparator noise
(estimated from .noise) is given beside it. The specification's SNDR row is judged on the
model's 200 dies over 4096 points (the table above).

.. include:: spectrum.rst

Curves
------

The curves are drawn by ``scripts/datasheet_plots.py`` from the same runs as the table
above (CI on ef2064e), except the sine on transistors, which ``make spectrum`` draws, and
the array picture, which comes from its GDS.

.. figure:: img/transfer.png

   Codes of the whole converter against VIN at the three locked corners (convert and dc8
   benches, schematic with the extracted array).

.. figure:: img/code_error.png

   Code error of the same runs against the ideal transfer.

.. figure:: img/model_dnl_inl.png

   DNL and INL from a code-density histogram of the model, nominal die and the worst die of
   the population at each corner (model bench).

.. figure:: img/model_spectrum.png

   The model's output spectrum for a -1 dBFS sine near 95 kHz, worst die at the corner of
   the lowest SNDR (model bench).

.. figure:: img/spectrum.png

   Spectrum of the 64-point record at tt on transistors and in the noiseless model, nominal
   die (``make spectrum``, schematic with the extracted array).

.. figure:: img/power.png

   Power at tt by part (power bench, schematic with the extracted array).

.. figure:: img/comp_noise.png

   Comparator input noise at 85 C by corner, estimated from .noise (comp_noise bench at the
   locked corners and the crossings, schematic).

.. figure:: img/cdac_array.png

   The capacitor array as drawn by ``layout/cdac_array.py``.

Integration notes
-----------------

- VIN sees the 19.5 pF array through the sampling switch while it tracks, and a step of
  charge when the switch closes. The driver's output resistance is expected to be 1 kohm
  or less, as in every bench.
- VREF carries the bottom plates' switching charge. The benches drive it through 50 ohm,
  which is the highest source resistance the converter is known to work with.
- The logic is synthesised from ``rtl/sar_logic.sv`` and placed and routed by
  ``flow/orfs_run.py``. Only the capacitor array is drawn so far, and the other analog
  blocks have no layout yet, so the macro's area and pin placement are not given.
