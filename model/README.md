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

The droop adds, cycle by cycle, the off current of the sampling switch over Ctot. We take
the current of the measured hold state of the same sign (VIN above or below TOP) from
`benches/droop.sp` and taper it to zero within a few thermal voltages of no drop.

## Dies and trim

Each die draws one standard-normal number for each bit and one for Cfix, and scales it by
the unit capacitor's sigma times the square root of its unit count. The unit sigma comes
from 200 separate unit cap_cmim under the kit's mismatch libraries. Comparator thresholds
come from several whole comparators bisected in one deck at the corner and again at tt
with the same seed, so each instance has a paired draw at both. The measured instances
are the first dies, and the rest are drawn from a normal fit of their four thresholds.

A die's trim code is found at tt and 27 C as on silicon: the midscale error at code 16
(start of the upper half less the end of the lower half, less one LSB) over the tap step,
added to 16, rounded and held in 0 to 31. The die keeps that code at the corner.

## Figures

| Figure | Definition |
|---|---|
| midscale_dnl_lsb | largest noise-free DNL magnitude of the codes either side of 255/256, 511/512 and 767/768, in the die's own average step |
| half_dnl_lsb | the same at 511/512 alone |
| dnl_max_lsb, inl_max_lsb | code-density histogram of a ramp that overdrives both ends by 40 LSB, 64 points a code, codes 1 to 1022 |
| sndr_db, sfdr_db | 4096 points, 1945 cycles (94.97 kHz at 200 kS/s), -1 dBFS, where full scale is the 0.5 V span |

Every figure is the worst of the population, and the bench prints which die it was.

## Limits of the model

- Comparator thresholds are bisected on the first decision after the operating point, with no
  decision before it. The memory of a prior decision moved a threshold by about 17 uV either
  way in a `benches/thresholds.py` run at tt, and it is left out.
- Four comparators are simulated at each corner to keep the bench near 12 minutes of one
  core. The other 196 dies come from a normal fit of their paired thresholds, which is a
  coarse estimate of the tails.
- The toggle's charge, the tap's kick and the top-plate load are those of the nominal die.
  Their mismatch is not drawn.
- The tap's kick depends on how the plate walks down after the toggle. An ideal search is
  walked in the deck, and at tt that left the tap within 20 uV of where a transistor
  conversion at 0.447 V left it.
