"""The converter's equations: bottom-plate sampling on the array, the charge on X, one comparator trial a bit
cycle, and REF resettling after each DAC switch."""

from dataclasses import dataclass, field, replace

import numpy as np

from .settling import step_error

BITS = 10
BOLTZMANN = 1.380649e-23
UNIT = 7.8e-15


def binary_plates(unit=UNIT):
    """Plate capacitances b0 to b9 and the termination unit b10 of an exact binary array."""
    return unit * np.array([*(2.0**bit for bit in range(BITS)), 1.0])


def _columns(owner, names, values):
    """The columns of a table as float rows of one length, two or more, finite, the first rising."""
    columns = [np.asarray(value, float) for value in values]
    if any(column.ndim != 1 or column.shape != columns[0].shape for column in columns) or columns[0].size < 2:
        raise ValueError(f"{owner}: {', '.join(names)} must be rows of equal length, two or more, got "
                         f"{[np.shape(value) for value in values]}")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError(f"{owner}: a value of {', '.join(names)} is not a number")
    if not np.all(np.diff(columns[0]) > 0):
        raise ValueError(f"{owner}: the {names[0]} must rise, got {columns[0]}")
    return columns


@dataclass(frozen=True)
class SampledError:
    """Error of the sampled input at each of a set of input levels, and the lag of the sampled input behind an input
    that moves, both input-referred: sampled = vin + error(vin) - lag(vin) * slope. Both are interpolated linearly
    between the levels and held beyond the first and the last."""

    levels: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.9]))
    error: np.ndarray = field(default_factory=lambda: np.zeros(2))  # V
    lag: np.ndarray = field(default_factory=lambda: np.zeros(2))  # s

    def __post_init__(self):
        names = ("levels", "error", "lag")
        for name, column in zip(names, _columns("sampled error", names, [self.levels, self.error, self.lag])):
            object.__setattr__(self, name, column)

    def at(self, vin, slope=0.0):
        return np.interp(vin, self.levels, self.error) - np.interp(vin, self.levels, self.lag) * slope


@dataclass(frozen=True)
class StrobeLoss:
    """Change of X - Y across one strobe of the comparator at each of a set of values of X - Y before it, from the
    input pair's gate current while it evaluates, which follows the level of X. Only the part that differs from its
    value at X = Y counts, since that part is in the drift. Interpolated linearly and held beyond the ends."""

    differences: np.ndarray = field(default_factory=lambda: np.array([-0.5, 0.5]))  # X - Y before the strobe, V
    change: np.ndarray = field(default_factory=lambda: np.zeros(2))  # V

    def __post_init__(self):
        names = ("differences", "change")
        for name, column in zip(names, _columns("strobe loss", names, [self.differences, self.change])):
            object.__setattr__(self, name, column)

    def at(self, difference):
        return np.interp(difference, self.differences, self.change) - np.interp(0.0, self.differences, self.change)


@dataclass(frozen=True)
class ThresholdRise:
    """Rise of the comparator's threshold with the share of the array's capacitance on REF, at each of a set of
    shares from 0 to 1. The comparator's kick reaches X through the plates, and the plates on REF see REF's own
    capacitance in series, so the kick on X grows with the share. Only the part that differs from its value at no
    plate on REF counts, since that part is in the offset. Interpolated linearly and held beyond the ends."""

    shares: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    rise: np.ndarray = field(default_factory=lambda: np.zeros(2))  # V at X

    def __post_init__(self):
        names = ("shares", "rise")
        columns = _columns("threshold rise", names, [self.shares, self.rise])
        if columns[0][0] < 0 or columns[0][-1] > 1:
            raise ValueError(f"threshold rise: the shares must lie from 0 to 1, got {columns[0]}")
        for name, column in zip(names, columns):
            object.__setattr__(self, name, column)

    def at(self, share):
        return np.interp(share, self.shares, self.rise) - np.interp(0.0, self.shares, self.rise)


@dataclass(frozen=True)
class Parameters:
    plate_capacitance: np.ndarray = field(default_factory=binary_plates)  # b0..b9, then b10
    parasitic_capacitance: float = 0.5e-12  # on X apart from the array
    held_capacitance: float = 3.2e-12  # on Y
    reference: float = 0.9  # REF settled, buffer error included
    comparator_offset: float = 0.0  # X - Y at which dec toggles with no plate on REF
    threshold_rise: ThresholdRise = field(default_factory=ThresholdRise)
    comparator_noise: float = 0.0  # rms at the comparator's input, a draw at each decision
    reference_noise: float = 0.0  # rms of REF, a draw at each decision
    sampling_offset: float = 0.0  # X - Y after sampling, apart from the signal
    sampled_error: SampledError = field(default_factory=SampledError)
    leakage: float = 0.0  # drift of X - Y in a conversion, V/s
    strobe_loss: StrobeLoss = field(default_factory=StrobeLoss)
    temperature: float = 300.15  # kelvin, for kT/C of X and Y
    buffer_q: float = 0.6
    buffer_w0: float = 2 * np.pi * 15e6
    load_capacitance: float = 10.5e-12  # on REF, as the droop sees it
    decision_delay: float = 120e-9  # from REF's extreme after a switch to the strobe
    memory: float = 0.0  # share of a plate's previous level left at the end of tracking
    bit_period: float = 250e-9

    def __post_init__(self):
        plates = np.asarray(self.plate_capacitance, float)
        if plates.shape != (BITS + 1,) or not np.all(np.isfinite(plates)) or np.any(plates < 0) or not plates[BITS - 1] > 0:
            raise ValueError(f"eleven plate capacitances, none negative, are needed, got {plates}")
        if not (self.reference > 0 and self.held_capacitance > 0 and self.parasitic_capacitance >= 0):
            raise ValueError("reference and capacitances must be positive")
        if not isinstance(self.sampled_error, SampledError):
            raise ValueError(f"the sampled error must be a SampledError, got {type(self.sampled_error).__name__}")
        if not isinstance(self.strobe_loss, StrobeLoss):
            raise ValueError(f"the strobe loss must be a StrobeLoss, got {type(self.strobe_loss).__name__}")
        if not isinstance(self.threshold_rise, ThresholdRise):
            raise ValueError(f"the threshold rise must be a ThresholdRise, got {type(self.threshold_rise).__name__}")
        object.__setattr__(self, "plate_capacitance", plates)

    @property
    def total_capacitance(self):
        return float(self.plate_capacitance.sum() + self.parasitic_capacitance)

    @property
    def sampling_noise(self):
        """kT/C of X and of Y, sampled at the same instant, as an rms difference."""
        return float(np.sqrt(BOLTZMANN * self.temperature * (1 / self.total_capacitance + 1 / self.held_capacitance)))


def ideal(reference=0.9, **changes):
    """An exact binary converter with no offset, noise, memory or settling error."""
    return replace(Parameters(reference=reference, buffer_q=0.5, buffer_w0=1e12, temperature=0.0), **changes)


_BITS = ((np.arange(2**BITS)[:, None] >> np.arange(BITS)) & 1).astype(float)
_PLATES_ON = np.hstack([_BITS, np.zeros((2**BITS, 1))])


def _bits(code):
    return _PLATES_ON[code]


def convert(inputs, parameters, seed=1, noise=True, slopes=None):
    """Codes of the input voltages, converted one after another. slopes, where given, are the inputs' rates of
    change at the sampling instant in V/s, one an input. Random draws (kT/C of X and Y at sampling, comparator and
    REF noise at each decision) come from the seed; noise=False leaves them out."""
    inputs = np.atleast_1d(np.asarray(inputs, float))
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not a number")
    slopes = np.zeros(inputs.shape) if slopes is None else np.atleast_1d(np.asarray(slopes, float))
    if slopes.shape != inputs.shape or not np.all(np.isfinite(slopes)):
        raise ValueError(f"one finite slope an input is needed, got {slopes.shape} for {inputs.shape}")
    p = parameters
    plates = p.plate_capacitance
    total = p.total_capacitance
    rng = np.random.default_rng(seed)
    sampling_rms = p.sampling_noise if noise else 0.0
    comparator_rms = p.comparator_noise if noise else 0.0
    reference_rms = p.reference_noise if noise else 0.0

    # REF's recovery at a strobe from each earlier switch, by how many bit cycles ago it switched
    recovery = step_error(np.arange(BITS) * p.bit_period + p.decision_delay, p.buffer_q, p.buffer_w0)

    codes = np.empty(inputs.size, int)
    previous = np.zeros(BITS + 1)
    for index, (vin, slope) in enumerate(zip(inputs, slopes)):
        # sampling: X and Y open at VX with the plates at vin and its sampled error, less what tracking left of the
        # last code
        sampled = vin + p.sampled_error.at(vin, slope) + p.memory * (previous - vin)
        sampled_charge = plates @ sampled
        offset = p.sampling_offset + sampling_rms * rng.standard_normal()

        code = 0
        plate_volts, x_before, lost = sampled, 0.0, 0.0
        droops = np.zeros(BITS)
        for trial, bit in enumerate(range(BITS - 1, -1, -1)):
            trial_code = code | (1 << bit)
            on = _bits(trial_code)

            # charge that REF delivers to the plates on it, as a droop of the settled REF
            x_after = (p.reference * plates @ on - sampled_charge) / total
            delivered = plates @ (on * ((p.reference - x_after) - (plate_volts - x_before)))
            droops[trial] = delivered / p.load_capacitance

            strobe = trial * p.bit_period + p.decision_delay
            ref = p.reference - float(droops[: trial + 1] @ recovery[trial::-1])
            if reference_rms:
                ref += reference_rms * rng.standard_normal()
            x = (ref * plates @ on - sampled_charge) / total + offset + p.leakage * strobe + lost
            decided = x + comparator_rms * rng.standard_normal() if comparator_rms else x
            threshold = p.comparator_offset + p.threshold_rise.at(plates @ on / plates.sum())
            if decided <= threshold:
                code = trial_code

            # the input pair draws gate current from X at its level for the rest of the evaluation
            lost += p.strobe_loss.at(x)
            plate_volts, x_before = on * p.reference, x_after
        codes[index] = code
        previous = _bits(code) * p.reference
    return codes


def delivered_charges(vin, code, parameters):
    """Charge that REF delivers at each of the ten trials of a conversion of vin that ended in code, with REF
    settled and no memory, as convert computes it."""
    p = parameters
    plates = p.plate_capacitance
    sampled_charge = plates.sum() * vin
    plate_volts, x_before = np.full(BITS + 1, float(vin)), 0.0
    charges = np.zeros(BITS)
    for trial, bit in enumerate(range(BITS - 1, -1, -1)):
        on = _bits((code >> bit << bit) | (1 << bit))
        x_after = (p.reference * plates @ on - sampled_charge) / p.total_capacitance
        charges[trial] = plates @ (on * ((p.reference - x_after) - (plate_volts - x_before)))
        plate_volts, x_before = on * p.reference, x_after
    return charges
