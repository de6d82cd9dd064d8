# pd bench stopped at its first time step

## Seen
With every inner analog node started near VDDA, the pd bench stopped at once with "Timestep too small; initial
timepoint: trouble with node vref". The run started near VSSA passed.

## Cause
Released together, several hundred nodes move at once, and the buffer's power-down switch pulls vref hard from REF.
The transient's first step, a fraction of the 20 ns print step, was too long for the Newton iteration to converge,
and ngspice gave up instead of taking a much shorter one. Starting at 1.0 V, or without REF and VX among the started
nodes, failed the same way, and no single group of nodes failed alone.

## Fix
The transient now asks for a 1 ps step with a 20 ns maximum step, so the first step is short enough, and the run then
lengthens its steps as the nodes settle.

## Runs
The pd bench through `signoff sim signoff/rodwakesar.toml pd`, on the schematic, while the bench was being written.
