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
          [cdac_array] 256 128 ... 1 Cu + Cfix, drawn        |       | REF
                         | bottom plates B[8:0]              |   [refsel]  REFSEL=1: VREF, 0: TAP
          [cdac_switch] VREF or VSS, from DAC[8:0]           |       |
VREF --50R--+------------------------------------------------+-------+
            +-- [trim_ladder] rppd ladder, 32-way tap tree on TRIM[4:0], 42 pF decoupling --> TAP
IBIAS --> [bias] --> preamp tail
CLK, START --> [sar_logic] (SystemVerilog) --> SAMPLE, DAC[8:0], REFSEL, D[9:0], DONE
```

Every logic output reaches the analog blocks through an sg13g2_stdcell buffer, and the SR
latch output reaches the logic the same way. The D and DONE pin drivers (sg13g2_buf_2) sit
beside the core in the macro. The convert and power benches simulate the whole macro with
a kit-cell load on every pin; the benches that judge codes or analog nodes read the
controller's own outputs and leave the drivers out, which saves about 30% of each
conversion's CPU.

## Results

These figures come from `signoff run` on every configuration in CI on a fresh clone of
commit ef2064e (2026-12-22), with no run shared between corners or samples (the
Sign-off time section below). Every configuration ended SIGNOFF PASS, with every fault
caught. Each figure below is the same as in CI on 53999d8 to the digits shown except
the power, 28.51 uW against 26.78 uW, since the power bench now simulates the routed
controller with its wiring in place of the unplaced one.
Every block is simulated from its schematic, with estimated wire loads
between blocks, except the capacitor array, which is drawn and simulated from its
extracted layout (capacitance only) in every bench. Rows marked model come from the
Python model (`model/`), fed by block runs at the same corner, over 200 dies, each
trimmed at tt and 27 C and judged at the corner, and give the worst die. The logic rows
come from RTL simulation and from the stock OpenROAD flow. The datasheet
(`doc/datasheet.rst`) has the minimum, typical and maximum of each figure over the
corners and the crossings.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code error, whole converter from power-up (function_typical, function_corners) | 4 LSB at tt, 8 at every corner | 2 | 4 | 2 | met |
| Cycles between DONE pulses (conversion_cycles) | 14 | 14 | 14 | 14 | met |
| 8 DC codes against the endpoint line, typical trim (inl_typical, inl_corners) | 1.5 LSB at tt, 2.5 at every corner | 1.01 | 0.52 | 1.37 | met, extracted array |
| Comparator noise at 85 C, estimated from .noise (comparator_noise) | 120 uV | 84.7 | 79.3 | 92.4 | met |
| Preamplifier tail VDS (tail_headroom) | at least 100 mV | 333 | 160 | 512 | met |
| Bottom-plate settling (dac_settling) | 178.5 ns | 34.6 | 89.5 | 40.2 | met; 32.9 to 89.9 at the 11 crossings |
| Hold droop over one conversion, off current and VIN coupling (hold_droop) | 0.25 LSB | 0.0011 | 0.00001 | 0.116 | met |
| Ladder current (ladder_current) | 1 uA | 0.819 | 0.752 | 0.900 | met |
| Largest and smallest trim step (trim_step, trim_monotonic) | 0.55 and at least 0.45 LSB | 0.525, 0.523 | 0.524, 0.522 | 0.528, 0.525 | met |
| Trim span (trim_span) | at least 15.5 LSB | 16.25 | 16.22 | 16.31 | met |
| Ideal trim code of the untrimmed die, 8 mismatch samples (trim_window) | 2 to 29 | 14.46 to 16.83 | | | met |
| Midscale error of each die trimmed at tt, 8 mismatch samples (trimmed_midscale, own) | 0.8 LSB | 0.25 | 0.47 | 0.32 | met |
| Trim steps over 8 mismatch samples (trim_step_mismatch, trim_monotonic_mismatch, own) | 0.55 and at least 0.45 LSB | 0.537, 0.517 | | | met |
| Three conversions from the operating point, nominal trim (sim_function, own) | 4 LSB | 1 | 2 | 1 | met |
| Largest terminal-pair voltage in the bootstrap (soa, own) | 1.6 V | 1.436 | 1.420 | 1.440 | met |
| Code error of the two conversions after a 10 ms idle with the clock stopped (idle_wake, own) | 4 LSB | 2 | 2 | 1 | met |
| Sampling switch control through that idle, entered from the tracking cycles (idle_switch_open, own) | 0.1 V | 0.000 | 0.000 | 0.000 | met |
| Tap shift over four lower-half conversions (tap_kick, own) | 0.25 LSB | 0.102 | 0.074 | 0.139 | met; 0.180 and 0.158 at the two ff, 85 C, wcs crossings |
| Bit 8's lower-half decision against its settled value, after an idle, eight back to back and after a 6 us idle (ref_history, own) | 0.1 LSB | 0.003 | 0.045 | 0.001 | met; 0.0005 to 0.019 at the 11 crossings |
| HD2 of held values, 95 kHz sine (sampling_hd2_stretch, own stretch) | 89 uV | 4.3 | 11.0 | 4.6 | met |
| Largest bit-weight error of the extracted array (array_weights, cdac_array.toml) | 0.05 LSB | 0.007 | 0.006 | 0.008 | met, extracted; drc, lvs and pex pass |
| Power at typical, with the logic and VREF current (power) | 40 uW | 28.51 | | | met, routed controller |
| Midscale DNL after trim, worst of 200 dies (midscale_dnl, and its 0.5 LSB stretch) | 0.8 LSB | 0.26 | 0.71 | 0.62 | met, model; stretch missed at ss_cold and ff_hot |
| SNDR, -1 dBFS sine near 95 kHz, worst of 200 dies (sndr) | at least 55 dB | 58.3 | 57.9 | 57.6 | met, model |
| SFDR, same sine (sfdr_stretch) | at least 70 dB | 64.8 | 64.2 | 63.1 | stretch missed, model |
| Model codes against transistor codes, 8 DC inputs (model_agreement) | 1 LSB | 0 | 1 | 1 | met, model and extracted array |
| Logic bench around the model, 59,933 checks (logic_bench) | 0 failures | 0 | | | met, RTL in Verilator |
| Outputs unknown after the first edge with START low (logic_reset) | 0 | 0 | | | met, RTL in Icarus |
| Routing violations (flow_routing) | 0 | 0 | | | met, routed controller |
| Worst setup and hold slack, slow and fast Liberty, 5% derate (flow_setup, flow_hold) | at least 0 ns | 9.04, 0.164 | | | met, routed controller |

In the three model rows every die draws its own trim ladder from 16 mismatch runs and
takes bit 8's settling error from the ref_history deck (`model/README.md`). The dies'
ideal trim codes at tt spread as the midscale bench's samples do (sigma 0.65 against
0.75 codes in hand runs), so a die can sit almost half a trim step from the code it is
given. That leaves up to 0.26 LSB at tt, and the drift to the corner adds to it, which is
why the 0.5 LSB stretch row is missed at ss_cold and ff_hot.

Each die is trimmed at tt and keeps its code at the corners, where its midscale error
reads at most 0.47 LSB at ss_cold and 0.32 LSB at ff_hot (8 samples a corner). Part of the
top plate's capacitance does not follow the MIM's cap corner and moves midscale by a few
tenths of an LSB there. The array's own share of it fell from 178 fF to 65 fF once each
unit's bottom plate carried a Metal4 skirt under its gaps in place of grounded shields
(doc/failures.rst). Bottom-plate settling at ss_cold reads 89.5 ns, against 81.9 ns before
the skirts and the comparator change and 88.7 ns with the deck's node shunt, which the
deck no longer carries, still under the 90 ns design target. The worst code error at ss_cold (+4 LSB) is the first
conversion after power-up, 38 us after the supplies rise, while the tap is still waking
(its time constant gives 67 us to 0.25 LSB at ss_cold, ladder bench). The power bench runs the
converter with its controller cosimulated for the pin power, routes the controller with
the stock flow in its own folder at the same time, then runs the routed controller as
kit gates with each net's SPEF capacitance, driven by the first run's clock, START and
comparator stream, and adds the two: 22.16 uW at VDD, 1.27 uW at VREF, 0.54 uW at IBIAS
and 4.54 uW in the gates. The unplaced netlist gave 2.82 uW; the clock tree, buffers and
tie cells add about 1.2 uW and the wires about 0.6 uW. OpenSTA puts the routed controller
at 7.44 uW, because it adds the kit Liberty's unconditioned internal power of the
flip-flops' clock pin to the state-dependent one, and at 4.94 uW with those groups taken
out of a copy of the Liberty (`make power-sta` and hand runs, doc/failures.rst). The model's SFDR
stays under the 70 dB stretch row because the reference toggle after a lower-half MSB
takes a charge off the held plate that changes with the held level, which bends the lower
half (doc/failures.rst). The model agrees with the transistors' codes within one code at
every corner. A -1 dBFS sine of 96.875 kHz on transistors, 64 conversions of the nominal
die (`make spectrum`, a record and not a CI bench), reads an SNDR of 59.81, 58.62 and
58.91 dB at tt, ss_cold and ff_hot against 59.43, 59.57 and 58.92 dB from the noiseless
model on the same record (doc/datasheet.rst, "Sine on transistors").

The block benches also run at 11 crossings of the specification's ranges
(`signoff/crossings.toml`: ss hot, ff cold, ff hot at 1.08 V, sf and fs, and the
passives against the transistors). Every row there is met. The tap shift at res and cap
wcs and 85 C read 0.279 LSB before the comparator cancelled its input pair's overlap on the
reference input with a MOS overlap in place of a MIM, and now reads 0.180 LSB at 1.32 V
and 0.158 LSB at 1.08 V with refsel's shorter precharge window (doc/failures.rst). The
whole table is in `doc/crossings.rst`.

![The capacitor array: 511 binary units and 398 Cfix units of 3.65 um MIM in common centroid, a dummy ring, bottom-plate tracks and buses at the lower edge](layout/cdac_array.png)

The array picture is written by KLayout from the GDS of `layout/cdac_array.py` (the
command is kept in the PNG's comment). The array with its buses is 182 um by 198 um
(36,160 um2). Each unit's bottom plate reaches 0.8 um past its MIM and carries a Metal4
skirt under the gaps above it and to its right, so the top-plate sheet couples through
the gaps only to the units' own plates and little of its capacitance is fixed wiring.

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
(ideal 15.97 from `signoff sim signoff/selsar.toml midscale --corner tt --samples 0`, hand
run 2026-12-20, schematic with the extracted array), and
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
- ngspice 45 with XSPICE and d_cosim, Verilator 5 and g++ (the controller is cosimulated,
  and its cocotb testbench runs in Verilator).
- Icarus Verilog 13 (the controller's reset test, and the gate netlist for the power
  cross-check).
- Yosys with read_slang (the controller is synthesised to sg13g2_stdcell, and the power bench
  reads the routed netlist back).
- OpenROAD with OpenSTA, and OpenROAD-flow-scripts with its ihp-sg13g2 platform under
  `$FLOW_HOME` (the controller's place and route, its timing, and the routed netlist and
  SPEF of the power bench).
- KLayout, Magic and Netgen, which `signoff` runs for the array's DRC, LVS and extraction.
- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`.
- Python 3.11 with the packages in `requirements.txt` (numpy for the model, gdstk draws
  the array, cocotb drives the logic bench, matplotlib draws the datasheet's plots), and
  GNU make.

## Getting started

On a fresh machine, from the repository's root:

```
python3 -m pip install -r requirements.txt && make sim     # three conversions at typical, printing inputs and codes
python3 -m pip install -r requirements.txt && make test    # the tests
```

`make sim` starts from the operating point with the nominal die's trim code; the sim
bench used 6.3 CPU-minutes for its three corners in CI on ef2064e, about 2 minutes of one
core a corner. `make BENCH CORNER=ss_cold` runs one bench at one corner,
`make layout` draws the array into `build/gds/`, `make crossings` runs the block benches at
the crossings and rewrites `doc/crossings.rst`, and `make signoff` runs the whole sign-off
of `signoff/selsar.toml`. CI (`.ci/run`) installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/` at once, prints the pending list, the
CPU and wall minutes of each bench, and its own minutes, the core count and the CPU-minutes
of everything it ran. The next section gives its time.

`make logic-bench` runs the controller's cocotb testbench and its reset test, `make flow`
places and routes the controller into `build/flow/`, and `make power-sta` compares
OpenSTA's power of the routed controller with the power bench's gate run, from the
netlist and SPEF in the bench's folder. `make spectrum` converts a -1 dBFS sine on
transistors beside the model and rewrites `doc/spectrum.rst` and `doc/img/spectrum.png`
(`SPECTRUM_CORNERS=tt,ss_cold,ff_hot` for all three locked corners, about 150
CPU-minutes); it is a record for the datasheet and gates nothing. `make datasheet`
redraws `doc/img/` and rewrites `doc/characteristics.rst` from the runs that `signoff run`
of each configuration in `signoff/` leaves in `build/signoff/`, and `make timing` rewrites the
Sign-off time table below from the same runs.

The midscale bench prints a bracket check of its computed error when asked:
`SELSAR_MIDSCALE_CHECK=1 signoff sim signoff/selsar.toml midscale --corner tt --samples 0`
adds two conversion pairs astride the predicted 510/511 and 511/512 transitions and fails
unless they give the codes either side.

## Sign-off time

CI on a fresh clone of ef2064e (2026-12-22) took 48 minutes on 8 cores, and the kernel
counted 341.1 CPU-minutes for everything that `.ci/run` ran. Every configuration ended
SIGNOFF PASS. selsar.toml's spec check took 37.8 minutes and its faults check 10.2, and
crossings.toml ran beside them for 41.3 minutes. The target of 45 minutes, which CI on
53999d8 met with 42 minutes and 302.8 CPU-minutes, is missed by 3 minutes, and the aims of
30 minutes and of 240 CPU-minutes, which a CI machine of 2 cores would need to finish
within 120 minutes, are not met (doc/failures.rst, "Sign-off time without shared runs").
The power bench added most of the difference: it now routes the controller (1.3
CPU-minutes) and simulates the routed gates (884 s of CPU in place of about 490 s), and at
25.3 minutes it is the longest run of selsar.toml's spec check. The other command benches
each took about 10% more CPU than in CI on 53999d8 (midscale 70.7 against 62.4 minutes)
with no change to their decks or circuits, which these two runs do not explain. CI on a
fresh clone of 3c05bb2, whose only change to the benches shares two helpers and leaves
every run file the same, gave every figure and code of ef2064e's run again
(`scripts/side_by_side.py` on the command benches, and selsar.toml's report.json) but
took 57 minutes and 399.5 CPU-minutes. Every bench took 15% to 30% more CPU there,
the flow (1.7 against 1.3 CPU-minutes) and logic benches, which no change touched,
among them, so that machine ran slower; the 52 minutes that this change was allowed
are met by the ef2064e run and missed by the 3c05bb2 run.

Every run is made at its own corner and sample, and no bench keeps results for another.
CI starts `signoff run` on the three configurations at once, selsar.toml and
cdac_array.toml with `-j` at the core count and crossings.toml with three decks at a time
on 8 cores. The command benches run their independent ngspice runs side by side in
threads, and every such run takes one of a pool of slots, one a core, shared by all the
command benches of the checkout, so about as many simulations run as there are cores. A
simulation beyond that costs CPU: one threshold deck took 22.0 s alone, 24.2 s each with
8 at once, 27.9 s with 16 and 29.6 s with 24 (hand runs). Each command bench prints its
CPU as its last line (`cpu_seconds:`), and `.ci/run` prints its minutes, the core count
and the CPU-minutes from bash's `times`.

The table below is written by `scripts/signoff_time.py` (`make timing`) from that run. A
deck run is one single-threaded ngspice and has no CPU figure of its own, so its wall time
stands in for it, marked (wall); that over-counts on a loaded machine, which is why the
column adds up to more than the 341.1 CPU-minutes that the kernel counted.

<!-- signoff_time: begin, generated by scripts/signoff_time.py -->

| Configuration | Bench | Runs | CPU minutes | Longest run (wall minutes) |
|---|---|---|---:|---:|
| selsar | comp_headroom | 3 corners | 0.5 (wall) | 0.2 |
| selsar | comp_noise | 3 corners | 1.5 (wall) | 0.6 |
| selsar | convert | 3 corners | 46.1 (wall) | 15.7 |
| selsar | dac_settle | 3 corners | 3.6 (wall) | 1.5 |
| selsar | dc8 | 3 corners | 26.7 | 14.6 |
| selsar | droop | 3 corners | 1.5 (wall) | 0.5 |
| selsar | flow | 1 corner | 1.3 | 1.9 |
| selsar | idle | 3 corners | 17.3 (wall) | 5.9 |
| selsar | ladder | 3 corners, 8 samples | 0.9 (wall) | 0.1 |
| selsar | logic | 1 corner | 0.3 | 0.2 |
| selsar | midscale | 24 samples | 70.7 | 7.6 |
| selsar | model | 3 corners | 39.2 | 11.0 |
| selsar | power | 1 corner | 19.4 | 25.3 |
| selsar | sim | 3 corners | 6.3 | 3.5 |
| selsar | soa | 3 corners | 2.8 (wall) | 1.1 |
| selsar | tap_kick | 3 corners | 12.9 (wall) | 4.7 |
| selsar | track | 3 corners | 4.3 (wall) | 1.5 |
| selsar | fault refsel_delay_typo | 3 corners | 35.8 | 10.2 |
| selsar | fault rejected_trial_kept | 1 corner | 0.3 | 0.2 |
| selsar | fault trim_select_swap | 3 corners | 0.3 (wall) | 0.2 |
| selsar | total | wall of the spec check 37.8 and faults check 10.2 (report.json), folder span 48.0 | 291.8 (wall) | |
| crossings | comp_headroom | 11 corners | 0.6 (wall) | 0.1 |
| crossings | comp_noise | 11 corners | 3.5 (wall) | 0.5 |
| crossings | dac_settle | 11 corners | 11.5 (wall) | 1.5 |
| crossings | droop | 11 corners | 3.9 (wall) | 0.5 |
| crossings | ladder | 11 corners | 0.7 (wall) | 0.1 |
| crossings | ref_history | 11 corners | 82.0 (wall) | 8.8 |
| crossings | soa | 11 corners | 8.9 (wall) | 1.2 |
| crossings | tap_kick | 2 corners | 12.3 (wall) | 6.3 |
| crossings | total | wall of the spec check 41.3 and faults check 0.0 (report.json), folder span 41.3 | 123.4 (wall) | |
| cdac_array | array_weights | 3 corners | 0.0 (wall) | 0.0 |
| cdac_array | fault array_bit8_short_pair | 3 corners | 0.0 (wall) | 0.1 |
| cdac_array | fault array_centre_unit_on_b1 | no bench | 0.1 (wall) | 0.1 |
| cdac_array | total | wall of the spec check 0.0 and faults check 0.1 (report.json), folder span 0.3 | 0.1 (wall) | |

CPU over all configurations: 200.1 minutes measured in the command benches, and at most 215.3 minutes in runs marked (wall). Those are deck runs, each one single-threaded ngspice, and faults that rerun no bench, whose CPU is taken as their wall time. That over-counts whenever the machine ran more processes than it has cores.

<!-- signoff_time: end -->

Most of the CPU goes to three things. The ref_history deck simulates 143 clock cycles of
the whole core (about 4 minutes of one core) and runs at the 11 crossings and inside the
model bench at each locked corner, and again in the refsel_delay_typo fault, which reruns
the model bench at every corner. midscale runs 24 samples, and each sample away from tt
finds the die's trim at tt and then its error at the corner, each from a conversion and
two threshold searches of 14 trials. The whole-converter decks (convert, dc8, idle, sim,
tap_kick, power) pay 2.5 to 4 s of one core for every clock cycle that they simulate,
converting or not, most of it in the evaluation of the PSP transistors.

The review's census put the sign-off at about 426 minutes of an idle core without shared
runs. These cuts brought it to the run above, each with its evidence in doc/failures.rst
and doc/solver.rst:

- the D and DONE pin drivers left out of every deck that judges codes or analog nodes
  (about 30% of a conversion);
- threshold searches of 14 trials to 20 uV in place of 26 to 2.4 uV;
- the array_bit8_short_pair fault aimed at the drawn array's weight row in place of the
  model bench at three corners;
- xtrtol 2 in the conversion and midscale decks (20% of a conversion);
- the ladder's operating points started at gmin stepping (40% of a tap run);
- the midscale conversion ended once its code is read;
- the simulations at once held near the core count.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `selsar_core.spice` is the core with estimated wire loads between blocks and the interface cells, and the D and DONE pin drivers beside it; `selsar_cosim.spice` makes the macro with the cosimulated controller (and the converter without pin drivers), `selsar_gates.spice` the macro with the synthesised one |
| `layout/` | `cdac_array.py`, the gdstk script that draws the unit array, and `cdac_array.png`, its picture |
| `rtl/` | `sar_logic.sv`, the controller, and `sar_cosim.v`, its d_cosim wrapper |
| `tb/` | the controller's cocotb testbench and its Icarus reset test |
| `flow/` | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| `model/` | the Python model of the converter (`model/README.md` gives its equations) |
| `benches/` | ngspice decks and their include files, the scripts of the command benches (dc8, midscale, sim, power, model, logic, flow, and spectrum, which only `make spectrum` runs) and their shared runner `selsar_run.py`, the clocked comparator thresholds (`thresholds.py`), and the post scripts |
| `scripts/` | `gen_cdac_array.py` writes `spice/cdac_array.spice`; `gates_to_spice.py` turns Yosys gates into a subcircuit, with the routed layout's own cells and wire capacitance when given its DEF and SPEF; `crossings_table.py` writes `doc/crossings.rst`; `datasheet_plots.py` and `datasheet_tables.py` write the datasheet's plots and its table; `power_sta.py` is the OpenSTA power cross-check; `spectrum_record.py` writes the table and plot of `make spectrum`; `signoff_time.py` writes the CPU and wall minutes of a sign-off run bench by bench and `side_by_side.py` compares the figures of two runs; `solver_table.py` compares conversions under a solver setting with a reltol 1e-6 reference; `gen_ref_history.py` writes the controller's outputs for `benches/ref_history.sp`; `trim_spread.py` compares the model's spread of ideal trim codes with the midscale samples of a sign-off run, and `history_convert.py` runs whole conversions astride 255/256 after a conversion history (a hand run) |
| `signoff/` | `selsar.toml` (the locked rows with our own), the locked `selsar.limits.toml`, `crossings.toml` (block benches at the crossings), `cdac_array.toml` (the drawn array), `pending`, and `records/spectrum.toml`, which `make spectrum` runs and CI does not |
| `tests/` | tests of the measurement scripts, the model, the layout script and the plot scripts; `cases/` holds their inputs and `faults/` the planted faults |
| `doc/` | `datasheet.rst` with `characteristics.rst` (generated) and `img/` (generated plots), `design_review.rst` (review table), `failures.rst` (design failures with cause and fix), `crossings.rst` (generated), `solver.rst` with `solver_table.rst` (generated), the evidence for the solver settings, and `spectrum.rst` (generated by `make spectrum`) |
