# A looser reltol moved codes of the adc bench at ff

## Seen
To shorten CI, the adc bench was run with reltol 1e-3 in place of the sign-off's 1e-4. At tt_1p20V_27C the eight
codes and the REF error matched the run at 1e-4 (31 168 306 443 581 718 856 993; 0.00206 against 0.00205 mV, the
deck of a run folder run by hand), and at ss_1p08V_0C the codes matched those of the clean-clone run of commit
e3055b5. At ff_1p32V_70C two codes moved by one (28 and 848 in place of 29 and 849, `signoff sim
signoff/rodwakesar.toml adc --corner ff_1p32V_70C` with the looser deck), and the offset by 1.0 LSB.

## Cause
Not run down. The likely cause is that the decisions at those two levels at ff lie within the tolerance that
reltol 1e-3 allows on X against Y (up to 0.6 mV on a node at 0.6 V, against an LSB of 0.88 mV).

## Fix
The adc bench stays at the sign-off's 1e-4. The power bench, whose figure is an average current, runs at 1e-3: its
total moved from 270.0 to 271.2 uW at tt (the controller's share from 4.9 to 5.9 uW) for a third less CPU time.
