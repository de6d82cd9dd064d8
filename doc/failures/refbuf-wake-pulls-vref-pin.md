# Wake-up and power-down entry pull the VREF pin

## Seen
At wake-up REF fell to 0.703 V and the VREF pin to 0.735 V, 165 mV below its source, between PD falling and
ref_en. The dip began about 90 ns after PD fell, which is when the bias comes up, and lasted until ref_en. Entering
power-down in the middle of a conversion dipped the pin again, to 0.847 V. Both come from the wake bench at
tt_1p20V_27C on the schematic, with the pin saved.

## Cause
M6's gate sits on nbias, so M6 drew its bias current out of REF as soon as the bias started, while M5's gate was
released with the bias too and the PD switch, a low-ohmic PMOS from REF to vrefin, shorted the amplifier's inputs.
REF and the pin followed M6 down until ref_en opened the switch. At power-down entry the VX divider opens, and VX, X
and Y (about 12 pF) charge to REF, which then sat on vrefin through the same low-ohmic switch.

## Fix
M5's gate is held on VDDA and M6 is cut by a switch at its drain until ref_en, so the output stage cannot move REF
before the loop closes. At ref_en the PD switch opens and M5, M6 and the divider are released together. The switch
from vrefin to REF now goes through an rhigh resistor of about 180 kOhm, so REF's own charge movements at entry
reach the pin slowly. With only this change the wake bench at tt met every row (ref_settle_us 0.40), REF dipped
to 0.67 V after ref_en and recovered within 0.15 us, and the pin stayed within 4.6 mV at entry.

With the sampler's hold state as well, the bench now saves the pin and prints its largest excursion from its resting
value, from PD falling to READY and over 2 us after PD rises in the third conversion. At tt the pin moves 0.67 mV
at wake-up and 4.8 mV at entry, against the plan's target of 10 mV. To make the resting value real, the bench
starts trk, the plates, X and Y at their power-down levels: started from an operating point with trk low, REF was
kicked by up to 100 mV and took microseconds to recover through the 180 kOhm hold.

## Runs
`signoff sim signoff/rodwakesar.toml wake --corner tt_1p20V_27C` on the schematic, before and after the change to
the reference buffer, and after the hold state.
