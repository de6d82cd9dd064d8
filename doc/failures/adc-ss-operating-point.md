# No operating point for the adc bench at ss, 1.08 V, 0 C

## Seen
After the sampler's power-down rework, `signoff sim signoff/rodwakesar.toml adc --corner ss_1p08V_0C` stopped before
its first time step: gmin and source stepping failed, every node voltage read nan, and ngspice gave up after about
seven minutes with "Transient op failed, timestep too small". The same bench solved its operating point at tt and ff.

## Cause
The operating point is solved before the controller in Icarus is first evaluated, so every output of the d_cosim
boundary reads 0. With trk low and PD high, a state that the controller never makes (in power-down it holds trk
high), the reset and track switches are all off and X and Y are held only by the off currents of those switches and
the gate current of the comparator's inputs. At 0 C on the slow corner those currents are so small that the matrix
is singular to double precision. Reduced decks showed it: the sampler, the DAC and the comparator together failed in
the same way, while each block alone, and the bias, buffer and sampler without the DAC, solved at once.

## Fix
The adc and wake benches start X and Y at their power-down rest value, REF, by `.ic v(x)={vref} v(y)={vref}`,
which ngspice holds while it solves the operating point and then releases. With it the operating point at ss is
solved in seconds. The circuit is unchanged: in use, X and Y are never released with trk low before a sample.

## Runs
`signoff sim signoff/rodwakesar.toml adc --corner ss_1p08V_0C --samples 0` on the schematic, before and after the
fix, and reduced decks of the blocks at ss for the cause, which are not in the tree. After the fix the adc bench at
ss gives 0.57 LSB in the whole run of 25 December 2026 (schematic).
