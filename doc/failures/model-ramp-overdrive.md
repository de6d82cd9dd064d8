# The model's DNL at ff came from a ramp that missed the top code

## Seen
The model bench's first ramp for DNL and INL ran from 2 LSB below zero to 2 LSB above full scale. In the CI run of
commit ff669ff it printed dnl_max_lsb = 1.0 and inl_max_lsb = 4.06 at ff_1p32V_70C, against 0.08 and 0.08 at tt.

## Cause
The model at ff carries a sampled offset of about 3 mV, so its codes sit about 3.4 LSB low and the ramp never
reached code 1023. The histogram's last inner codes were cut short, and the normalisation by the mean count spread
the loss over every code. The DNL function took the ramp as given.

## Fix
The ramp runs 16 LSB past each end (`RAMP_REACH`), and `model.dnl` refuses a ramp whose end codes hold less than an
inner code's share, so an offset that keeps the ramp from one end now fails the bench instead of printing a wrong
figure (tests with the record shifted by 3 LSB either way). At ff the bench then read 0.128 and 0.109 LSB
(`signoff sim signoff/rodwakesar.toml model` on commit 8c0be1f with the change, and the CI run of 669a2fd).
