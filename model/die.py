"""One converter die: sampling, the capacitor array, the comparator and the trimmed tap."""
import numpy as np

from . import figures as checked

BITS = 9
LSB = 0.5 / 1024
PERIOD = 1 / 2.8e6
SOURCE_OHM = 1000.0
BOLTZMANN = 1.380649e-23
UNIT_F = 20.6e-15


class Die:
    """A die whose comparator sees top - ref on the held plate, with its own noise stream.

    Decisions follow the conversion sequence: the MSB against VREF with nothing grounded,
    then nine trial-and-keep steps against the reference that the MSB chose.
    """

    def __init__(self, *, vref, bits, ctot, taps, trim, offset_high=0.0, offset_low=0.0,
                 noise_high=0.0, noise_low=0.0, ron=None, step=None, leak_rise=0.0, leak_fall=0.0,
                 top_high=0.0, top_low=0.0, toggle=None, tap_shift=None, history=None,
                 temperature_c=27.0, thermal=False, seed=0):
        self.vref = float(vref)
        self.bits = np.asarray(bits, dtype=float)
        self.ctot = float(ctot)
        self.taps = np.asarray(taps, dtype=float)
        if len(self.bits) != BITS or len(self.taps) != 32:
            raise checked.FigureError("a die needs nine bit capacitances and 32 taps")
        if not (isinstance(trim, (int, np.integer)) and 0 <= trim <= 31):
            raise checked.FigureError(f"trim code {trim!r} out of range")
        self.trim = int(trim)
        self.offset = {1: float(offset_high), 0: float(offset_low)}
        self.noise = {1: float(noise_high), 0: float(noise_low)}
        self.ron = ron
        self.step = step
        self.top_extra = {1: float(top_high), 0: float(top_low)}
        self.toggle = toggle
        self.tap_shift = tap_shift
        self.history = {int(bit): float(error) for bit, error in (history or {}).items()}
        self.leak_rise = float(leak_rise)
        self.leak_fall = float(leak_fall)
        self.temperature_c = float(temperature_c)
        self.thermal = thermal
        self.rng = np.random.default_rng(seed)

    @property
    def tap(self):
        return self.taps[self.trim]

    # sampling
    def held(self, vin, slope=0.0):
        """Held top plate before kT/C: the track lag and the switch's turn-off step."""
        vin = np.asarray(vin, dtype=float)
        held = vin.copy()
        if self.ron is not None:
            resistance = SOURCE_OHM + np.interp(vin, *self.ron)
            held = held - resistance * self.plate(1) * np.asarray(slope, dtype=float)
        if self.step is not None:
            held = held + np.interp(vin, *self.step)
        return held

    def sample(self, vin, slope=0.0, noise=True):
        held = self.held(vin, slope)
        if noise and self.thermal:
            sigma = np.sqrt(BOLTZMANN * (self.temperature_c + 273.15) / self.plate(1))
            held = held + sigma * self.rng.standard_normal(held.shape)
        return held

    # array and comparator
    def grounded_capacitance(self, grounded):
        grounded = np.asarray(grounded, dtype=np.int64)
        total = np.zeros(grounded.shape)
        for bit in range(BITS):
            total = total + self.bits[bit] * ((grounded >> bit) & 1)
        return total

    def plate(self, refsel):
        """Top-plate capacitance of the mode: the array and the switch, comparator and wire."""
        return self.ctot + np.where(refsel == 1, self.top_extra[1], self.top_extra[0])

    def start(self, held, refsel):
        """Held plate and reference once the MSB has set refsel. Moving the reference to the
        tap pulls charge off the held plate through the preamp and kicks the tap."""
        reference = np.where(refsel == 1, self.vref, self.tap)
        if self.toggle is not None:
            held = held + np.where(refsel == 1, 0.0, np.interp(held, *self.toggle) / self.plate(refsel))
        if self.tap_shift is not None:
            reference = reference + np.where(refsel == 1, 0.0, np.interp(held, *self.tap_shift))
        return held, reference

    def top(self, held, grounded_capacitance, refsel=1):
        return held - self.vref * grounded_capacitance / self.plate(np.asarray(refsel))

    def compare(self, top, refsel, noise=True, reference=None):
        refsel = np.asarray(refsel, dtype=np.int64)
        if reference is None:
            reference = np.where(refsel == 1, self.vref, self.tap)
        offset = np.where(refsel == 1, self.offset[1], self.offset[0])
        difference = top - reference - offset
        if noise:
            sigma = np.where(refsel == 1, self.noise[1], self.noise[0])
            if np.any(sigma > 0):
                difference = difference - sigma * self.rng.standard_normal(np.shape(difference))
        return difference > 0

    def settling(self, bit, refsel):
        """Input-referred error that the reference toggle leaves on a lower-half decision."""
        return np.where(np.asarray(refsel) == 0, self.history.get(bit, 0.0), 0.0)

    def leak(self, vin, top):
        """Off current into the held plate: each hold state's measured current, tapered to zero
        within a few thermal voltages of no drop across the switch."""
        thermal_v = BOLTZMANN * (self.temperature_c + 273.15) / 1.602176634e-19
        drop = np.asarray(vin) - top
        taper = np.tanh(drop / (2 * thermal_v))
        return np.where(drop > 0, self.leak_rise, self.leak_fall) * taper

    def decide(self, vin, refsel, grounded):
        """One decision on the plate held at vin; kT/C and droop are left out."""
        refsel = np.asarray(refsel, dtype=np.int64)
        held, reference = self.start(self.held(vin), refsel)
        top = self.top(held, self.grounded_capacitance(grounded), refsel)
        result = self.compare(top, refsel, reference=reference)
        return int(result) if np.ndim(result) == 0 else result.astype(int)

    # whole conversion
    def convert(self, vin, slope=0.0, hold_vin=None, noise=True, msb=None):
        """Codes for an array of inputs; slope is dVIN/dt at the sampling instant and
        hold_vin (shape vin + (10,)) VIN at each decision, for the leakage. msb, when given,
        forces the first decision, so a half can be searched past its own end."""
        vin = np.asarray(vin, dtype=float)
        scalar = vin.ndim == 0
        vin = np.atleast_1d(vin)
        slope = np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
        if hold_vin is None:
            hold_vin = np.repeat(vin[..., None], BITS + 1, axis=-1)
        held = self.sample(vin, slope, noise)
        leaking = self.leak_rise > 0 or self.leak_fall > 0

        # MSB after half a cycle of hold
        droop = np.zeros(vin.shape)
        if leaking:
            droop = self.leak(hold_vin[..., 0], held) * 0.5 * PERIOD / self.plate(1)
        if msb is None:
            msb = self.compare(held + droop, np.ones(vin.shape, dtype=np.int64), noise)
        else:
            msb = np.broadcast_to(np.asarray(msb, dtype=bool), vin.shape)
        refsel = msb.astype(np.int64)
        code = refsel * 512
        held, reference = self.start(held, refsel)

        # trial and keep, bit 8 down to bit 0, one cycle each
        kept = np.zeros(vin.shape)
        for number, bit in enumerate(range(BITS - 1, -1, -1)):
            trial = kept + self.bits[bit]
            if leaking:
                level = self.top(held + droop, trial, refsel)
                droop = droop + self.leak(hold_vin[..., number + 1], level) * PERIOD / self.plate(refsel)
            level = self.top(held + droop, trial, refsel) + self.settling(bit, refsel)
            keep = self.compare(level, refsel, noise, reference)
            kept = np.where(keep, trial, kept)
            code = code + (keep.astype(np.int64) << bit)
        return int(code[0]) if scalar else code

    # static transfer
    def transitions(self, codes, low=0.1, high=0.8, iterations=44, msb=None):
        """Noise-free input at which the code first reaches each of codes, by bisection."""
        codes = np.asarray(codes, dtype=np.int64)
        below = np.full(codes.shape, low)
        above = np.full(codes.shape, high)
        if np.any(self.convert(below, noise=False, msb=msb) >= codes) or \
                np.any(self.convert(above, noise=False, msb=msb) < codes):
            raise ValueError("a transition lies outside the search range")
        for _ in range(iterations):
            middle = (below + above) / 2
            reached = self.convert(middle, noise=False, msb=msb) >= codes
            above = np.where(reached, middle, above)
            below = np.where(reached, below, middle)
        return (below + above) / 2


def ideal_die():
    """Design values: 511 binary units of Cu, Ctot = 921.6 Cu, VREF 0.45 V, tap 0.2 V."""
    bits = UNIT_F * 2.0 ** np.arange(BITS)
    taps = 0.2 + (np.arange(32) - 16) * 0.52 * LSB
    return Die(vref=0.45, bits=bits, ctot=921.6 * UNIT_F, taps=taps, trim=16)
