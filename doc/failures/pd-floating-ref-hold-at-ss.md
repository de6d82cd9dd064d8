# REF too slow for the floating check at ss

## Seen
With REF held on vrefin through about 180 kOhm in power-down, the pd bench at ss_1p08V_0C counted 5 floating nodes:
REF, VX, X, Y and the bottom of the VX divider ended at 0.805 V from the run started at VSSA and at 0.901 V from
the run started at VDDA, after 14 us.

## Cause
The nodes are defined, through the hold resistor, but slowly. REF, VX, X and Y hold about 23 pF, and at the slow,
cold corner the rhigh resistor and the PMOS in series with it make a time constant of about 6 us, against 3.5 us
at ff. From VSSA, 14 us leaves REF about 0.1 V short.

## Fix
The two runs of the floating check stop at 30 us instead of 14 us. The currents are taken from separate runs that
start at the operating point, so their stop time is unchanged.

## Runs
`signoff sim signoff/rodwakesar.toml pd --corner ss_1p08V_0C` on the schematic, with 14 us and then 30 us.
