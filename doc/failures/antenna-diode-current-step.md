# The kit's dantenna steps its current at a small reverse bias

## Seen
A minimum dantenna (0.48 um by 0.48 um, anode on VSSA) was added on out_p and on out_n of the comparator, beside a
minimum dpantenna from each to VDDA, as a trial against the stop of the retried step (failure note "The stop in the
comparator's regeneration: a retried step that starts from a rejected solution"). Every one of the 24 variants of
the short case then stopped with "Timestep too small" at 3.3977 to 3.3979 us, at the end of the first decision of
the first conversion, and ngspice named the internal node of the area diode of the dantenna on out_p. out_p, int_p
and int_n had come to rest at 87 to 88 mV there. The same variants without the dantenna ran past that decision.

## Cause
The dantenna is ngspice's built-in diode model in three parts (area, perimeter and corners). The area part (model
darea) has a soft breakdown (nbv = 48.9), and below a reverse bias of 3 nVt the model switches from its forward
expression to its breakdown expression, whose current at that bias is far above the saturation current. DC sweeps
of one minimum dantenna show the step:

| Corner | Reverse bias of the step | Step of the current |
|---|---|---|
| tt_1p20V_27C | 78 mV | 37 pA |
| ss_1p08V_0C | 71 mV | 15 pA |
| ff_1p32V_70C | 90 mV | 121 pA |

The series resistance of the area part (about 950 kOhm at minimum size, inversely proportional to area) turns the
step into a jump of its internal node by about 0.1 mV at ff whatever the size. That is ten times the node tolerance
there (reltol of 1e-4 on about 90 mV, plus vntol), so the Newton iteration cannot settle while a node of the circuit
rests near that bias. The perimeter and corner parts show no step, and a
dpantenna shows none larger than 2 fA over the same sweeps.

## Fix
No dantenna is placed on a node that can rest within about 0.1 V of VSSA. The comparator carries no antenna diode.
Note that the kit's antenna cell sg13g2_antennanp contains a dantenna too. The controller's netlists that the benches
simulate contain no antenna cell.

## Runs
The short case of the retry note, cut at 10 us, with VIN shifted by 0 to 460 uV in 20 uV steps and the diodes added
to the comparator in the run folder's cells.spice (schematic), run by hand. The sweeps: one dantenna from 0 to its
cathode swept from -0.2 to +0.3 V in 0.5 mV steps (`dc`), and its three parts (darea, dperim, dcorner) alone, on the
run folders' header.spice of tt_1p20V_27C, ss_1p08V_0C and ff_1p32V_70C.
