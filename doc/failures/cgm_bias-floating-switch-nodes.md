# Bias nodes set by leakage in power-down

## Seen
The pd bench at ss_1p08V_0C found three nodes of the constant-gm bias whose power-down voltage depended on where
they started: sp (the sources of the PMOS pair) ended at 0.53 V from a low start and 1.08 V from a high one, and both
ends of the resistor (nr, nrb) at 0.04 V and 0.40 V. At ff_1p32V_70C the same nodes agreed, because leakage there
is a thousand times larger and settles them within the run.

## Cause
Each of these nodes lies between an open power-down switch and devices that are off, so nothing but leakage
defines it. At the cold, slow corner leakage takes far longer than the 20 us of the bench to pull the two starts
together, and in use such a node would drift with history.

## Fix
In power-down minimum PMOS devices hold sp and nrb (and nr through the resistor) at VDDA. There neither the open
PMOS switch nor the PMOS pair has a voltage across it, and only the short NMOS switch under the resistor sees the
supply. Pulling them to VSSA instead put the whole supply across the long NMOS of the core and across the pair, and
raised the power-down current at ff_1p32V_70C from 359 to 383 nA.

## Runs
The pd bench at ss_1p08V_0C and ff_1p32V_70C on the schematic (`signoff sim signoff/rodwakesar.toml pd --corner C`).
