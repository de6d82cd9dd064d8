# Comparator: tail level left over from the previous evaluation

## Design

In the first cut the tail floated during reset and was pulled to vssa in power-down.

## Failure

A floating tail charges through the input pair toward the higher input and keeps rising slowly for as long as the reset lasts. Its level at the sampling instant therefore depended on the previous X and on the time since the last evaluation, and the gate charge of the pair changed with it. In the block testbench, x - y moved by about 115 uV between the sampling instant and the reset after the first decision, so the second decision ran at +22 uV instead of -90 uV. In the ADC the same effect would shift the threshold after a long idle against back-to-back conversions. Pulling the tail to vssa in power-down also let the pair conduct from the precharged integration nodes whenever an input was above a threshold.

## Fix

A minimum PMOS parks the tail at vdda whenever the evaluation clock is low, which covers reset and power-down. The pair then starts every evaluation from the same state, with its source and drains at vdda, and it carries no current in power-down whatever the inputs do. The cost is a larger common-mode kick, which the capacitor on inn cancels.

## Runs
The comparator's block testbench of the first cut, on the schematic at tt; that deck is not in the tree.
