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


@dataclass(frozen=True)
class Parameters:
    plate_capacitance: np.ndarray = field(default_factory=binary_plates)  # b0..b9, then b10
    parasitic_capacitance: float = 0.5e-12  # on X apart from the array
    held_capacitance: float = 3.2e-12  # on Y
    reference: float = 0.9  # REF settled, buffer error included
    comparator_offset: float = 0.0  # X - Y at which dec toggles
    comparator_noise: float = 0.0  # rms at the comparator's input, a draw at each decision
    reference_noise: float = 0.0  # rms of REF, a draw at each decision
    sampling_offset: float = 0.0  # X - Y after sampling, apart from the signal
    leakage: float = 0.0  # drift of X - Y in a conversion, V/s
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


def convert(inputs, parameters, seed=1, noise=True):
    """Codes of the input voltages, converted one after another. Random draws (kT/C of X and Y at sampling,
    comparator and REF noise at each decision) come from the seed; noise=False leaves them out."""
    inputs = np.atleast_1d(np.asarray(inputs, float))
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not a number")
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
    for index, vin in enumerate(inputs):
        # sampling: X and Y open at VX with the plates at vin, less what tracking left of the last code
        sampled = vin + p.memory * (previous - vin)
        sampled_charge = plates @ sampled
        offset = p.sampling_offset + sampling_rms * rng.standard_normal()

        code = 0
        plate_volts, x_before = sampled, 0.0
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
            x = (ref * plates @ on - sampled_charge) / total + offset + p.leakage * strobe
            if comparator_rms:
                x += comparator_rms * rng.standard_normal()
            if x <= p.comparator_offset:
                code = trial_code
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
