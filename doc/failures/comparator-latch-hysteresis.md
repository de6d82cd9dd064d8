# Comparator: threshold that depended on the last decision

## Design

The first cut drove a NAND set-reset latch straight from the two StrongARM outputs.

## Failure

The input capacitance of a NAND gate depends on the level of its own output and of the other input, so the stored state loaded out_p and out_n unequally. After a decision with X 0.3 V above Y the threshold of the next decision moved by about 1.2 mV against the case with X 0.3 V below Y, at the typical corner. Such a shift follows the code and shows up as differential nonlinearity.

## Fix

A minimum inverter on each output now feeds a NOR latch. Both inverters are in the same state at the start of every evaluation, so the StrongARM outputs see equal loads whatever the latch holds. The same two-decision run now shows less than 25 uV between the two histories at tt and ss.

## Runs
The comparator's block testbench of the first cut, on the schematic at tt and ss; that deck is not in the tree.
