from .converter import BITS, Parameters, binary_plates, convert, delivered_charges, ideal
from .settling import fit_step, step_error
from .spectrum import coherent_sine, dnl, harmonic_bins, inl, power_spectrum, spectral_figures

__all__ = ["BITS", "Parameters", "binary_plates", "coherent_sine", "convert", "delivered_charges", "dnl", "fit_step", "harmonic_bins", "ideal", "inl", "power_spectrum",
           "spectral_figures", "step_error"]
