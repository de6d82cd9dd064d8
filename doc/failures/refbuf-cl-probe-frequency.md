# Load capacitance read too high at a low probe frequency

## Seen
The first cc runs measured CL on ref at 1 MHz and found 14.9 pF while tracking, more than the 13.6 pF of the MSB
trial, although the DAC drivers float while tracking.

## Cause
While tracking, X and Y sit on VX, so the 4.5 kOhm upper leg of the VX divider connects the DAC, C_Y and the VX decap
to ref. At 1 MHz that leg hides little of them, and they read as load capacitance. Near the loop's bandwidth it hides
most of them, and there they act as a resistive load.

## Fix
The cc script measures CL, C1 and Cc at 10 MHz, near the loop's unity-gain frequency (5 to 9 MHz) and the closed-loop
pole frequency. CL then reads about 11.3 pF while tracking and 12.9 pF in the MSB trial at tt.

## Runs
The cc bench at tt on the schematic during the first cut (`signoff sim signoff/rodwakesar.toml cc --corner
tt_1p20V_27C`).
