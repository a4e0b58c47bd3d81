# selsar

selsar is a 10-bit, 200 kS/s single-ended SAR ADC macro on IHP SG13G2 for an industrial
sensor hub. It converts 0.2 V to 0.7 V from a 1.2 V supply over -40 C to 85 C, and is built
from sg13_lv MOS, cap_cmim and rppd only. VIN is sampled straight onto the top plates of a
binary capacitor array whose bottom plates sit at VREF (0.45 V, the driving stage's common
mode), so the converter needs no reference buffer.

The technique is reference-toggled, MSB-free switching. The first comparison puts VIN
against VREF with nothing switched, and its result picks the comparator reference for the
rest of the conversion: VREF for the upper half, a trimmed 0.2 V ladder tap for the lower
half. Nine trial-and-keep steps then pull bottom plates from VREF to ground, so the top
plate walks down onto the chosen reference and never goes below 75 mV.

## Block diagram

```
VIN --1k-- [bootstrap] --+-- TOP ----------------------------+--> preamp --> StrongARM --> SR latch --> COMP
                         |                                   |       ^
          [cdac_array] 256 128 ... 1 Cu + Cfix                |       | REF
                         | bottom plates B[8:0]              |   [refsel]  REFSEL=1: VREF, 0: TAP
          [cdac_switch] VREF or VSS, from DAC[8:0]           |       |
VREF --50R--+------------------------------------------------+-------+
            +-- [trim_ladder] rppd ladder, 32-way tap tree on TRIM[4:0], 42 pF decoupling --> TAP
IBIAS --> [bias] --> preamp tail
CLK, START --> [sar_logic] (SystemVerilog) --> SAMPLE, DAC[8:0], REFSEL, D[9:0], DONE
```

Every logic output reaches the analog blocks through an sg13g2_stdcell buffer, and the SR
latch output reaches the logic the same way.

## Results

These are the first circuit's figures on the schematic with estimated wire loads, from
RESULTS_RUN. Nothing is drawn yet, so no figure is extracted, and the Python model does not
exist yet. Rows marked pending are listed in `signoff/pending` with their reason.

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | analog in | 0.2 V to 0.7 V, driven through 1 kohm |
| VREF | analog in | 0.45 V, driven through 50 ohm |
| IBIAS | analog in | 1 uA flowing into the pin |
| CLK | in | 2.8 MHz, 50% duty, 14 cycles a conversion; may be stopped while START is low |
| START | in | sampled on the rising CLK edge; high converts back to back, low idles and resets the logic |
| TRIM[4:0] | in | static tap trim; code 0 gives the lowest tap, each code raises it by about 0.52 LSB |
| D[9:0] | out | straight binary, 0 at 0.2 V and 1023 just below 0.7 V; held from DONE to the next DONE, cleared while START is low |
| DONE | out | high for one cycle when D has just been updated |
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V), ground |

One LSB is 0.5 V / 1024 = 488.3 uV. The trim code of the nominal die at typical is 16
(ideal 15.79 from `signoff sim signoff/selsar.toml midscale --corner tt --samples 0`), and
the convert deck uses it. A die is trimmed once at typical and 27 C and keeps its code at
every corner.

## Operation

A conversion takes 14 clock cycles. The sampling switch is on for cycles 1 to 3. On the
rising edge of cycle 4 it opens, and the comparator, which decides on each falling edge,
compares the held top plate with VREF. On cycle 5 the logic stores that MSB, sets REFSEL
and grounds bit 8's bottom plates as a trial. On each of cycles 6 to 13 it keeps or
releases the previous trial and tries the next bit. On cycle 14 it settles bit 0, loads D
and raises DONE. The StrongARM resets while CLK is high, so its decision is held in an SR
latch and read on the next rising edge.

While START is low the converter idles with the sampling switch open, every bottom plate
and REFSEL on VREF. The bootstrap capacitor is recharged during every hold, so the first
conversion after an idle of any length tracks as well as the others.

## Tools

The project needs these on the machine (the `chip` machine image has them):

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and Verilator 5 (the controller is cosimulated).
- Yosys with read_slang (the controller is synthesised to sg13g2_stdcell for the power bench).
- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt`, and GNU make.

## Getting started

On a fresh machine, from the repository's root:

```
python3 -m pip install -r requirements.txt && make sim     # one conversion run at typical, printing inputs and codes
python3 -m pip install -r requirements.txt && make test    # the tests
```

`make BENCH CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole
sign-off, which takes about half an hour on 8 cores. CI (`.ci/run`) installs what it uses,
runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `selsar_core.spice` is the top with estimated wire loads and the interface cells, `selsar_cosim.spice` adds the cosimulated controller |
| `rtl/` | `sar_logic.sv`, the controller, and `sar_cosim.v`, its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches (dc8, midscale, power) |
| `scripts/` | `gen_cdac_array.py` writes `spice/cdac_array.spice`; `gates_to_spice.py` turns Yosys gates into a subcircuit |
| `signoff/` | `selsar.toml` (benches and rows of our own), the locked `selsar.limits.toml`, and `pending` |
| `tests/` | tests of the measurement scripts |
| `doc/` | `design_review.rst` (review table) and `failures.rst` (design failures with cause and fix) |
