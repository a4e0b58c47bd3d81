.. Written by scripts/datasheet_tables.py from the runs below. Do not edit it by hand:
   run `make datasheet` to renew it.

Runs: ``signoff run`` of signoff/selsar.toml, signoff/crossings.toml and signoff/cdac_array.toml in CI on a fresh clone of ef2064e, 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run and source
   * - Code error of the whole converter from power-up
     - 
     - 2
     - 4
     - LSB
     - convert, schematic with extracted array, locked corners
   * - Endpoint error of 8 DC codes, trimmed at tt
     - 
     - 1.01
     - 1.37
     - LSB
     - dc8, schematic with extracted array, locked corners
   * - Midscale DNL after trim, worst die
     - 
     - 0.265
     - 0.714
     - LSB
     - model bench, model, locked corners
   * - SNDR, -1 dBFS sine near 95 kHz, worst die
     - 57.6
     - 58.3
     - 
     - dB
     - model bench, model, locked corners
   * - SFDR, -1 dBFS sine near 95 kHz, worst die
     - 63.1
     - 64.8
     - 
     - dB
     - model bench, model, locked corners
   * - Model against transistors, 8 DC codes
     - 
     - 0
     - 1
     - LSB
     - dc8, model and schematic with extracted array, locked corners
   * - Power at VDD, VREF and IBIAS with the logic
     - 
     - 28.5
     - 28.5
     - uW
     - power, schematic with extracted array, tt
   * - Comparator input noise at 85 C, estimated from .noise
     - 
     - 84.7
     - 93.0
     - uV rms
     - comp_noise, schematic, locked corners and crossings
   * - Trim ladder current from VREF
     - 
     - 0.819
     - 0.918
     - uA
     - ladder, schematic, locked corners and crossings
   * - Largest trim step
     - 
     - 0.525
     - 0.535
     - LSB
     - ladder, schematic, locked corners and crossings
   * - Smallest trim step
     - 0.515
     - 0.524
     - 
     - LSB
     - ladder, schematic, locked corners and crossings
   * - Trim span, code 0 to 31
     - 16.0
     - 16.3
     - 
     - LSB
     - ladder, schematic, locked corners and crossings
   * - Ideal trim code of the untrimmed die, 8 mismatch samples at tt
     - 14.5
     - 
     - 16.8
     - code
     - midscale, schematic with extracted array, tt
   * - Midscale error of a die trimmed at tt, 8 mismatch samples a corner
     - 
     - 0.246
     - 0.467
     - LSB
     - midscale, schematic with extracted array, locked corners
   * - Bottom-plate settling to 0.25 LSB
     - 
     - 34.6
     - 89.9
     - ns
     - dac_settle, schematic with extracted array, locked corners and crossings
   * - Held top plate droop over one conversion
     - 
     - 0.0011
     - 0.116
     - LSB
     - droop, schematic with extracted array, locked corners and crossings
   * - Tap shift over four lower-half conversions
     - 
     - 0.102
     - 0.18
     - LSB
     - tap_kick, schematic with extracted array, locked corners and crossings
   * - Preamplifier tail VDS, inputs at 0.45 V
     - 160
     - 333
     - 
     - mV
     - comp_headroom, schematic, locked corners and crossings
   * - Largest terminal-pair voltage of the bootstrap's devices
     - 
     - 1.44
     - 1.52
     - V
     - soa, schematic, locked corners and crossings
   * - Clock cycles between DONE pulses
     - 14
     - 14
     - 14
     - cycles
     - convert, schematic with extracted array, locked corners
   * - Code error of three conversions from the operating point
     - 
     - 1
     - 2
     - LSB
     - sim, schematic with extracted array, locked corners
   * - Code error of two conversions after a 10 ms idle
     - 
     - 2
     - 2
     - LSB
     - idle, schematic with extracted array, locked corners
   * - Sampling switch control through the idle
     - 
     - 0
     - 0
     - V
     - idle, schematic with extracted array, locked corners
   * - Largest trim step, 8 mismatch samples
     - 
     - 0.537
     - 0.537
     - LSB
     - ladder, schematic, tt
   * - Smallest trim step, 8 mismatch samples
     - 0.517
     - 0.517
     - 
     - LSB
     - ladder, schematic, tt
   * - Second harmonic of held values, 95 kHz sine
     - 
     - 4.30
     - 11.0
     - uV rms
     - track, schematic with extracted array, locked corners
   * - Largest bit-weight error of the drawn array
     - 
     - 0.0069
     - 0.0076
     - LSB
     - array_weights, extracted array, locked corners
   * - Logic bench failures
     - 
     - 0
     - 0
     - failures
     - logic, RTL in Verilator, tt
   * - Outputs unknown after the first edge with START low
     - 
     - 0
     - 0
     - outputs
     - logic, RTL in Icarus, tt
   * - Routing violations of the controller
     - 
     - 0
     - 0
     - violations
     - flow, routed controller, tt
   * - Worst setup slack, slow and fast Liberty, 5% derate
     - 9.04
     - 9.04
     - 
     - ns
     - flow, routed controller, tt
   * - Worst hold slack, slow and fast Liberty, 5% derate
     - 0.164
     - 0.164
     - 
     - ns
     - flow, routed controller, tt
   * - Tap wake-up to 0.25 LSB after power-up or a TRIM change
     - 
     - 52.0
     - 67.0
     - us
     - ladder, schematic, locked corners
