# Converter model

The model converts VIN the way the die does, one comparator decision at a time, with every
non-ideal term taken from a block run at the same corner. It is vectorised over inputs, so
200 dies with a 70,000-point ramp and a 4096-point sine each take under a minute.

## Conversion

The held top plate is

    H = VIN - (1 kohm + Ron(VIN)) Ctot dVIN/dt + step(VIN) + n_kTC

where Ron(VIN) comes from `benches/model_ron.sp`, the turn-off step from the pedestals of
`benches/droop.sp` at 0.2 V and 0.7 V (interpolated in between) and n_kTC is Gaussian with
sigma sqrt(kT/Ctot). The MSB compares H with VREF with nothing grounded. Each of the nine
trials then grounds the kept plates plus bit i, which puts the top plate at

    TOP = H + Q_toggle(H) / C_mode + droop - VREF (sum of grounded C) / C_mode

and the comparator keeps the bit when TOP - REF is above its threshold in that mode plus a
Gaussian draw of its input noise. REF is VREF after an upper-half MSB, and after a
lower-half MSB it is the tap at the die's trim code plus the tap's kick. The noise sigma of
each mode is the estimate from `benches/comp_noise.sp`, because ngspice has no periodic
noise analysis.

C_mode is the array's total from `benches/model_array.sp` plus what the switch, the
comparator and the top wire add (`benches/model_top.sp`). That load is not linear, because
the preamp's Miller term is large near balance and small when its pair is steered, so we
take its charge per volt over the path the plate walks in that half (0.45 V to 0.7 V with
VREF selected, 0.2 V to 0.45 V with TAP selected). It is about 130 fF at tt, which is worth
more than an LSB at the top of each half.

Moving the preamp's reference from VREF to the tap after a lower-half MSB drags its tail
node down, and the held plate loses charge Q_toggle through the input device. The tap takes
the reference input's charge at the same time and recovers through the ladder while the
trials walk the plate down. Both come from `benches/model_toggle.sp` at three held levels,
with TOP driven along the trials of an ideal search, because the tap's recovery depends on
that walk. At tt the plate drops by 1.1 LSB to 2.2 LSB and the tap by up to a quarter LSB,
so the model would be off by two codes in the lower half without them.

Bit 8 is the first decision after the reference moves to the tap, so the preamp may not
have settled from the reservoir's step when it decides. `benches/ref_history.sp` runs the
core through a first conversion after an idle, eight lower-half conversions back to back
and one after a 6 us idle, and compares bit 8's decision with the preamp's settled response
in the same conversion. The deck prints how many conversions it ran, and the model adds the
largest of those nine errors, with its sign, to
TOP - REF at bit 8's lower-half decision of every die. It moves the 255/256 transition and
nothing else. With refsel's old 115 ns window it read -0.65 LSB at ss_cold; the window
now ends early and it reads 0.045 LSB there (hand run of the deck).

The droop adds, cycle by cycle, the off current of the sampling switch over Ctot. We take
the current of the measured hold state of the same sign (VIN above or below TOP) from
`benches/droop.sp` and taper it to zero within a few thermal voltages of no drop.

## Dies and trim

A die differs from the nominal one in its capacitors, its comparator and its trim ladder.
Each of these is drawn from mismatch runs under the kit's mismatch libraries with fixed
seeds, at the corner and again at tt and 27 C. A seed draws the same devices at every
corner (the tap at code 16 of the 16 ladders correlates at 0.99999 between tt and ss_cold),
so each die is trimmed on its own typical sample and judged on the same sample at the
corner. The measured samples are the first dies, and the rest come from a normal fit.

| Term | Mismatch runs | Measured dies | Other dies |
|---|---|---|---|
| Bits 0 to 8 and Cfix | 200 separate unit cap_cmim (seed 11), which give the unit's sigma | none | one standard-normal number for each bit and for Cfix, times the unit sigma and the square root of its unit count |
| Comparator threshold, VREF and tap mode | 8 whole comparators bisected in one deck for each mode (seed 11) | 0 to 7 | normal fit of each instance's 4 thresholds (2 modes at tt and at the corner) |
| Ladder taps, codes 0 to 31 | 16 runs of `benches/model_taps.sp` (seeds 21 to 36) | 0 to 15 | normal fit of each ladder's 64 taps (32 codes at tt and at the corner) |

A normal fit of 64 taps from 16 ladders has a singular covariance, so a drawn ladder is
the mean plus a standard-normal weight on each centred sample. That reproduces the samples'
covariance and keeps every drawn ladder in the span of the measured ones.

The ladder is the largest midscale term. Its tap at code 16 has a sigma of 0.315 LSB at
every corner, which is 0.60 of a trim step, while the comparators' two modes differ by
5 to 15 uV. At tt the 200 dies' ideal trim codes have a mean of 16.05 and a sigma of
0.65 (14.30 to 17.48), against 15.78 and 0.75 (14.62 to 17.01) for the 8 transistor
samples of the midscale bench. `scripts/trim_spread.py` compares the two on a sign-off
run (`make trim-spread`) and fails when the means differ by more than 0.5 code or the
sigmas by more than a factor of 1.5 either way.

The reference toggle, the tap's kick and the switch's turn-off step are the nominal die's.
We measured their spread once at tt with seeds 21 to 27, running `model_toggle.sp` and
`droop.sp` through `blocks.toggle` and `blocks.hold` with the mismatch header:

| Term | Nominal | Sigma of 7 seeds |
|---|---|---|
| Toggle charge on the plate, held at 0.45 V | -1.215 LSB | 0.008 LSB |
| Tap kick at the last decision, walked from 0.45 V | -0.213 LSB | 0.021 LSB |
| Toggle charge on the plate, held at 0.2 V | -2.398 LSB | 0.23 LSB |
| Turn-off step at 0.2 V and 0.7 V | -0.192 and -0.306 LSB | 0.011 and 0.008 LSB |

The end of the lower half sees the toggle at 0.45 V, where the two terms together spread
by 0.023 LSB (0.04 code) against the ladder's 0.315 LSB, so they change no trim code. The
turn-off step moves both sides of midscale alike and drops out of the midscale error. The
toggle's larger spread at 0.2 V bends only the bottom of the lower half (see the limits
below).

A die's trim code is found at tt and 27 C as on silicon: the midscale error at code 16
(start of the upper half less the end of the lower half, less one LSB) over the die's own
tap step, added to 16, rounded and held in 0 to 31. The die keeps that code at the corner.

## Figures

| Figure | Definition |
|---|---|
| midscale_dnl_lsb | largest noise-free DNL magnitude of the codes either side of 255/256, 511/512 and 767/768, in the die's own average step |
| half_dnl_lsb | the same at 511/512 alone |
| dnl_max_lsb, inl_max_lsb | code-density histogram of a ramp that overdrives both ends by 40 LSB, 64 points a code, codes 1 to 1022 |
| sndr_db, sfdr_db | 4096 points, 1945 cycles (94.97 kHz at 200 kS/s), -1 dBFS, where full scale is the 0.5 V span |
| trim_code_mean, trim_code_sigma | mean and sample standard deviation of the dies' ideal trim codes at tt |

Every figure but the last two is the worst of the population, and the bench prints which
die it was.

## Limits of the model

- Comparator thresholds are bisected on the first decision after the operating point, with no
  decision before it. The memory of a prior decision moved a threshold by about 17 uV either
  way in a `benches/thresholds.py` run at tt, and it is left out.
- Eight comparators and 16 ladders are simulated at each corner, which kept the bench at
  about 6 CPU minutes at tt and 11 at ss_cold, and the ref_history deck adds about 9 minutes
  of one core beside them. The other dies come from normal fits of these samples, which are
  a coarse estimate of the tails.
- Bit 8's settling error is the nominal die's, taken at the worst of the deck's ten
  conversions for every lower-half conversion, whatever came before it.
- The toggle's charge, the tap's kick, the turn-off step, the off currents and the
  top-plate load are the nominal die's. The toggle's charge at a 0.2 V held level spreads
  by 0.23 LSB (sigma), which moves the lowest codes of the lower half and is left out.
- The tap's kick depends on how the plate walks down after the toggle. An ideal search is
  walked in the deck, and at tt that left the tap within 20 uV of where a transistor
  conversion at 0.447 V left it.
