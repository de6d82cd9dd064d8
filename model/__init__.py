from .converter import BITS, Parameters, SampledError, StrobeLoss, ThresholdRise, binary_plates, convert, delivered_charges, ideal
from .settling import fit_step, step_error
from .spectrum import coherent_sine, coherent_slope, dnl, harmonic_bins, inl, power_spectrum, spectral_figures

__all__ = ["BITS", "Parameters", "SampledError", "StrobeLoss", "ThresholdRise", "binary_plates", "coherent_sine", "coherent_slope", "convert", "delivered_charges", "dnl", "fit_step", "harmonic_bins", "ideal", "inl", "power_spectrum",
           "spectral_figures", "step_error"]
