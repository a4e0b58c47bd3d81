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
`signoff run signoff/selsar.toml` in CI on a fresh clone, 2026-12-20 (schematic, every corner; trim_window on 8 mismatch samples at tt). Nothing is drawn yet, so no figure is extracted, and the Python model does not
exist yet. Rows marked pending are listed in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code error, whole converter from power-up (function_typical, function_corners) | 4 LSB at tt, 8 at every corner | 1 | 3 | 1 | met |
| Cycles between DONE pulses (conversion_cycles) | 14 | 14 | 14 | 14 | met |
| 8 DC codes against the endpoint line, typical trim (inl_typical, inl_corners) | 1.5 LSB at tt, 2.5 at every corner | 1.00 | 0.69 | 1.71 | met, DAC not yet extracted |
| Comparator noise at 85 C, estimated from .noise (comparator_noise) | 120 uV | 97.2 | 89.6 | 109.3 | met |
| Preamplifier tail VDS (tail_headroom) | at least 100 mV | 390 | 186 | 602 | met |
| Bottom-plate settling (dac_settling) | 178.5 ns | 17.7 | 45.5 | 15.8 | met |
| Hold droop over one conversion (hold_droop) | 0.25 LSB | 0.149 | 0.140 | 0.129 | met |
| Ladder current (ladder_current) | 1 uA | 0.886 | 0.813 | 0.973 | met |
| Largest and smallest trim step (trim_step, trim_monotonic) | 0.55 and at least 0.45 LSB | 0.526, 0.524 | 0.524, 0.522 | 0.528, 0.525 | met |
| Trim span (trim_span) | at least 15.5 LSB | 16.26 | 16.22 | 16.32 | met |
| Ideal trim code of the untrimmed die (trim_window) | 2 to 29 | 15.02 to 17.36 | | | met |
| Largest terminal-pair voltage in the bootstrap (soa, own) | 1.6 V | 1.436 | 1.420 | 1.440 | met |
| Code error of the two conversions after a 10 ms idle with the clock stopped (idle_wake, own) | 4 LSB | 1 | 1 | 0 | met |
| Sampling switch control through that idle, entered from the tracking cycles (idle_switch_open, own) | 0.1 V | 0.000 | 0.000 | 0.000 | met |
| Tap shift over four lower-half conversions (tap_kick, own) | 0.25 LSB | 0.116 | 0.072 | 0.204 | met |
| HD2 of held values, 95 kHz sine (sampling_hd2_stretch, own stretch) | 89 uV | 4.1 | 10.8 | 4.5 | met |
| Power at typical with the controller as gates (power) | 40 uW | | | | pending: the gate-level run stops on a clock edge |
| Midscale DNL, SNDR, SFDR, model against transistors | see the limits file | | | | pending: the Python model is not built |
| Logic bench, reset test, OpenROAD flow | see the limits file | | | | pending: not built |

The worst code error at ss_cold (+3 LSB) is the first conversion after power-up, 38 us
after the supplies rise, when the tap has not quite reached its final value. The power row
has no figure from its bench: the whole-converter run with the controller as kit gates
stops with 'timestep too small' near a clock edge (doc/failures.rst). Two hand runs at tt put
it near 25 uW: 22.21 uW at the VDD, VREF and IBIAS pins from the power deck with the
controller cosimulated (2026-12-20, schematic), and 2.9 uW for the controller alone as kit
gates with its clock buffer (2026-12-19, schematic). Neither is a sign-off figure.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | analog in | 0.2 V to 0.7 V, driven through 1 kohm |
| VREF | analog in | 0.45 V, driven through 50 ohm |
| IBIAS | analog in | 1 uA flowing into the pin |
| CLK | in | 2.8 MHz, 50% duty, 14 cycles a conversion; may be stopped while START is low, once a rising edge has seen START low |
| START | in | sampled on the rising CLK edge; high converts back to back, low idles and resets the logic |
| TRIM[4:0] | in | static tap trim; code 0 gives the lowest tap, each code raises it by about 0.52 LSB |
| D[9:0] | out | straight binary, 0 at 0.2 V and 1023 just below 0.7 V; held from DONE to the next DONE, cleared while START is low |
| DONE | out | high for one cycle when D has just been updated |
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V), ground |

One LSB is 0.5 V / 1024 = 488.3 uV. The trim code of the nominal die at typical is 16
(ideal 15.86 from `signoff sim signoff/selsar.toml midscale --corner tt --samples 0`), and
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
and REFSEL on VREF, so no node inside the bootstrap is left floating and its capacitor is held
charged. The controller enters the idle on the first rising edge that sees START low, so
the clock must give that edge before it stops; a clock stopped with START still high would
leave the switch as it was. The idle deck (`benches/idle.sp`) stops a burst in cycle 1 of
a conversion, with the switch on, gives two rising edges with START low, stops the clock
for 10 ms while VIN moves across the range, and judges the switch's control through the
idle (row idle_switch_open) and the two conversions that follow (row idle_wake).

## Tools

The project needs these on the machine (the `chip` machine image has them):

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, Verilator 5 and g++ (the controller is cosimulated).
- Yosys with read_slang (the controller is synthesised to sg13g2_stdcell for the power bench).
- KLayout, Magic and Netgen, which `signoff` runs for the array's DRC, LVS and extraction.
- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (gdstk draws the array), and GNU make.

## Getting started

On a fresh machine, from the repository's root:

```
python3 -m pip install -r requirements.txt && make sim     # three conversions at typical, printing inputs and codes
python3 -m pip install -r requirements.txt && make test    # the tests
```

`make sim` starts from the operating point with the nominal die's trim code and takes
about 5 minutes on one core. `make BENCH CORNER=ss_cold` runs one bench at one corner,
`make layout` draws the array into `build/gds/`, `make crossings` runs the block benches at
the crossings and rewrites `doc/crossings.rst`, and `make signoff` runs the whole sign-off
of `signoff/selsar.toml`. CI (`.ci/run`) installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, prints the pending list and its
minutes.

The midscale bench prints a bracket check of its computed error when asked:
`SELSAR_MIDSCALE_CHECK=1 signoff sim signoff/selsar.toml midscale --corner tt --samples 0`
adds two conversion pairs astride the predicted 510/511 and 511/512 transitions and fails
unless they give the codes either side.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `selsar_core.spice` is the top with estimated wire loads between blocks and the interface cells, `selsar_cosim.spice` adds the cosimulated controller and `selsar_gates.spice` the synthesised one |
| `layout/` | `cdac_array.py`, the gdstk script that draws the unit array, and `cdac_array.png`, its picture |
| `rtl/` | `sar_logic.sv`, the controller, and `sar_cosim.v`, its d_cosim wrapper |
| `benches/` | ngspice decks and their include files, the scripts of the command benches (dc8, midscale, sim, power) and their shared runner `selsar_run.py`, the clocked comparator thresholds (`thresholds.py`), and the post scripts |
| `scripts/` | `gen_cdac_array.py` writes `spice/cdac_array.spice`; `gates_to_spice.py` turns Yosys gates into a subcircuit; `crossings_table.py` writes `doc/crossings.rst` |
| `signoff/` | `selsar.toml` (the locked rows with our own), the locked `selsar.limits.toml`, `crossings.toml` (block benches at the crossings), `cdac_array.toml` (the drawn array) and `pending` |
| `tests/` | tests of the measurement scripts and the layout script; `cases/` holds their inputs and `faults/` the planted faults |
| `doc/` | `design_review.rst` (review table), `failures.rst` (design failures with cause and fix) and `crossings.rst` (generated) |
