# The hold state's pull-ups slowed the sampling edge

## Seen
With the power-down hold state and the PMOS-heavy track bank in one tree, the sample bench at ff_1p32V_70C read a
sampling_bow of 0.460 LSB against the project's 0.3, and the adc bench at ff read 1.14 LSB of endpoint error with
-4.9 LSB of offset. The same benches with the track bank alone read 0.296 LSB (sample) and 0.71 LSB (adc). The
extracted buffer was not the cause: the sample bench with the buffer's schematic read 0.460 LSB as well.

## Cause
The hold state made each PMOS-gate driver (reset_gate_p, track_gate_p) a NOR with pd, with the pd device at the
output end of the pull-up stack. While tracking, that device is on and the signal device above it is off, so the
stack node sat one PMOS threshold above VSSA (0.16 V in the track bench's operating point at ss). At the sampling
edge the signal device first had to charge that node to VDDA, so reset_gate_p rose late and slowly, and the PMOS
halves of the reset switches opened later against the NMOS halves, which moved the input-dependent split of their
charge.

## Fix
The pd device sits at the supply end of all four pull-ups (both PMOS-gate and both NMOS-gate drivers), so each
stack node rests on VDDA while the macro runs and every edge starts from a charged node. A minimum NMOS with pd on
its gate holds each stack node on VSSA in power-down, where the pd device is off, so it does not float. The sample
bench then read 0.337 LSB at ff with the PMOS-gate stacks reordered, 0.334 LSB with all four (0.324 LSB with the pd
devices 0.2 um long, not taken because of their off current). The nodes one threshold above VSSA had also slowed
Newton: with all four stacks reordered the cc bench at ss_1p08V_0C and the loop bench at ss with bcs passives
converge directly, where before they needed ngspice's transient fallback.

## Attempts on the remaining 0.034 LSB
1. pd device at the supply end of the two PMOS-gate pull-ups only: 0.337 LSB at ff_1p32V_70C.
2. pd device at the supply end of all four pull-ups, with keepers on the stack nodes: 0.334 LSB (kept).
3. The same with the pd devices 0.2 um long instead of 0.3 um: 0.324 LSB. Not taken: their off current in
   power-down adds to pd_current, which is 198.2 nA at ff_1p32V_70C against 200 nA.
4. The 2 pF decap on VX that the plan's area budget holds and the circuit leaves out (cap_cmim, 36 um square):
   0.296 LSB at ff_1p32V_70C, 0.104 LSB at tt and 0.101 LSB at ss (`signoff sim signoff/rodwakesar.toml sample`
   on a clone of commit 007c182 with the decap added). The part of the reset switches' charge that splits with
   the input was the one that a 2 pF capacitor on VX had cut from 0.19 to 0.15 LSB in the first look at the bow
   (failure note on the bow at ff). Not taken: the decap loads REF through the divider's upper resistor, and the
   cc bench read the buffer's pole Q at ff as 0.695 against 0.674 (0.711 with C1 counted, against the
   specification's 0.707), with the phase margin at ff down from 70.9 to 70.3 deg. With the decap the loop bench
   at ss also lost its operating point (its transient fallback ran past 14 minutes in a clean-clone CI run, which
   was stopped); nodesets on every plate brought it back, but the same nodesets on the circuit without the decap
   sent the ss run into the fallback in turn, so they were not kept either.

5. Reset switches at half size, 8:3 as before, with their drivers unchanged, and the nmos track halves at 0.125 um
   a unit (failure notes on the reset injection split and on the bow at ff): 0.125 LSB at ff_1p32V_70C, 0.037 LSB
   at tt and 0.052 LSB at ss, with tracking_rise and tracking_fall at 0.038 and 0.039 LSB at ss. Taken.

The row is met. The decap of attempt 4 was tried again with the half-size switches and cut the bow only from 0.215
to 0.208 LSB, so it stays out, the buffer's load is unchanged and Cc keeps its value. The loop bench at ss, which
lost its operating point with the decap, solves it on the final circuit by gmin stepping, without the transient
fallback.

## Runs
`signoff sim signoff/rodwakesar.toml sample --corner ff_1p32V_70C` on the merged tree, on a copy with the sampler
of the track-bank change alone, on a copy with the buffer's schematic, and on the reordered stacks;
`signoff sim signoff/rodwakesar.toml pd --corner ff_1p32V_70C` after the change. Attempt 5: `signoff sim
signoff/rodwakesar.toml sample|track|loop --corner C --samples 0` at the three corners on the final circuit. All
schematic except the buffer, which is extracted.
