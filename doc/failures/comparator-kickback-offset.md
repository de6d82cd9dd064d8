# Comparator: kickback seen as an offset

## Design

The first working cut had a 24 um by 1 um input pair and no capacitor of its own on inn. At the start of evaluation the pair's gate charge changes by about 20 fC on each input, as the tail falls, the channels form and the integration nodes drop.

## Failure

The charge is the same on both inputs, but inp sits on 8 pF and inn on 3 pF, so the step differs by q (1/C_Y - 1/C_X). The block testbench saw 2 to 4 mV of differential kick before the latch resolved, and the decisions at +90 uV and -90 uV came out the same way at every corner. A smaller pair cannot fix it, because a charge under 0.4 fC leaves too little gate area for the noise and offset targets.

Two compensation devices (NMOS with source and drain on the evaluation clock and the gate on each input) were tried next. Sized to null the offset at the typical corner (2.4 um by 1 um), they left -0.4 mV at ss and +0.8 mV at ff, because they swing with the clock rather than with the tail.

## Fix

A 5 pF cap_cmim from inn to vssa inside the comparator brings inn to the 8 pF of inp, so the kick moves both inputs alike and tracks over every corner because both sides use the same capacitor. The input offset found by a bisection on the overdrive is within 2 uV at tt, ss and ff, and the differential step as the latch outputs start to part is 15 to 70 uV in the block testbench. Note that in the ADC the wire load of X exceeds that of Y by about 120 fF, which leaves roughly 40 uV.

The series resistance in the path of the bottom plate of X adds i R to X while the kick current flows. The testbench first drove that plate through 1 kOhm and read about 1 mV of false offset, so the plate is now driven through about 20 Ohm.

## Runs
The comparator's block testbench of the first cut, on the schematic at tt, ss and ff; that deck is not in the tree.
The comparator bench keeps the decisions at +/-90 uV: comparator_sign is 0 at every corner in the whole run of 25
December 2026 (schematic).
