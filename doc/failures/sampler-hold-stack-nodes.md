# Stack nodes of the sampler's gate drivers floated in power-down

## Seen
With the sampler's hold state, the pd bench at tt_1p20V_27C counted 4 floating nodes: the middle nodes of the four
PMOS stacks that pull up the switch gates (reset_pull, reset_head, track_pull, track_head) ended 0.07 to 0.12 V
apart between the runs started at VSSA and at VDDA. At ff_1p32V_70C, where leakage is faster, the same nodes met
the tolerance.

## Cause
The PMOS gated by pd sat at the VDDA end of each stack and the signal PMOS at the output. In power-down the output
is low and the signal PMOS has its gate low too, so it cannot pull the middle node below about one threshold, and
the node was left between two devices that are off. Its level was set only by leakage, which at tt does not settle
within the run.

## Fix
The two devices of each stack swapped places: the signal PMOS, which is on in power-down, now ties the middle node
to VDDA, and the PMOS gated by pd sits at the output with the whole supply across it, as before. The sizes and the
leakage budget are unchanged.

## Runs
`signoff sim signoff/rodwakesar.toml pd --corner tt_1p20V_27C` on the schematic, before and after the swap.
