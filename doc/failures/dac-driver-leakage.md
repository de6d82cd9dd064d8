# Bottom plates off by 0.18 mV at ff, 70 C

## Seen
With the MSB drivers at 4 um (PMOS) and 1 um (NMOS), the track bench at ff, 1.32 V, 70 C found every plate driven to
REF 181 uV short of it through the whole conversion, a DAC error of 0.10 LSB that never settled.

## Cause
The open track switch of each plate leaks into the input node, which sits at the sampled level while the plate is at
REF or VSSA. At 70 C the 205 um NMOS of the b9 switch passes about 250 nA with its gate at VSSA, and the driver's
on-resistance (about 0.7 kOhm) turns that into a static offset. Every bit shows the same offset, because switch and
driver scale together.

## Fix
The drivers are three times wider (12 um and 3 um for b9, scaled down to the minimum). The plate offset at ff is
now 63 uV and the DAC error 0.035 LSB. The plate time constant at ss fell from about 5 ns to 2 ns, which draws the
same charge from REF in a sharper pulse.

## Runs
The track bench at ff_1p32V_70C on the schematic during the first cut, as the bench then stood (`signoff sim
signoff/rodwakesar.toml track --corner ff_1p32V_70C`).
