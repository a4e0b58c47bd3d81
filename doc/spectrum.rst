.. Written by scripts/spectrum_record.py from make spectrum SPECTRUM_CORNERS=tt,ss_cold,ff_hot on 170685c (2026-12-22), schematic with the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 14

   * - Corner
     - Transistors SNDR (dB)
     - Transistors SFDR (dB)
     - Model SNDR (dB)
     - Model SFDR (dB)
     - Model with noise SNDR (dB)
     - Codes off the model
   * - tt
     - 59.81
     - 68.82
     - 59.43
     - 67.11
     - 59.30
     - 20, at most 1 LSB
   * - ss_cold
     - 58.62
     - 63.99
     - 59.57
     - 65.73
     - 59.27
     - 43, at most 2 LSB
   * - ff_hot
     - 58.91
     - 64.66
     - 58.92
     - 63.66
     - 57.70
     - 19, at most 1 LSB

Each record is 64 conversions of a 96.875 kHz sine (31 cycles). The transistors' SNDR less the noiseless model's reads +0.38 dB at tt, -0.95 dB at ss_cold, -0.02 dB at ff_hot. A difference beyond 1.5 dB would be a finding, and none is. The runs took 49, 52, 49 CPU-minutes.
