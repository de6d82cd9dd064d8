# Two SNDR measurements, one counting the Nyquist bin twice

## Seen
The model bench computed its spectral figures in the model package, and the sine bench in a function of its own
with its own tests. The two agreed on SNDR except at the Nyquist bin: the model's version took the squared FFT
magnitude of every bin without the one-sided factor, so the Nyquist bin, which has no mirror, weighed twice as much
as any other bin against the fundamental.

## Cause
Two measurements of the same figure, written apart.

## Fix
The sine bench's spectrum, with its tests of the Nyquist bin, both orders of two spurs and the folding of harmonics,
moved into the model package (`model.power_spectrum`, `model.harmonic_bins`, `model.spectral_figures`), and both
benches and the spectrum plot use it. On the codes of the CI run of commit fc88fd9 the model's SNDR moved from
60.472 to 60.477 dB at tt and from 60.157 to 60.159 dB at ff; the sine bench's figures on its recorded codes did not
move (60.345 dB for run S, 59.445 dB for run S48), computed by hand from the run folders.
