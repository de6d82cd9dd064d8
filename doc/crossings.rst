Crossings of the ranges and the sweep around the carries
========================================================

The sign-off corners take the slow transistors cold at the low supply and the fast transistors hot at the high
supply, each with its own passives. The specification's ranges allow other crossings, and each block's shortest
bench runs once at five of them with ``make crossings`` (``signoff run sweeps/crossings.toml``). The same rows as in
the sign-off judge the figures. Every figure here is from the schematic of the sampler, DAC and comparator with the
reference buffer extracted from its layout, unless a line says otherwise.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1p08V_70C
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_1p32V_0C
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_1p08V_0C_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_1p32V_70C_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Results
-------

Run of ``make crossings`` on a clone of commit 4c1a546 (the final circuit, with the loop bench's 1 MOhm ties), 26
December 2026, and ``signoff sim sweeps/crossings.toml cc`` on a clone of commit acad696 for pole_q (the cc script
with its final nodeset; see below). Every row is met at all five crossings.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Row (bench)
     - ss_1p08V_70C
     - ff_1p08V_70C
     - ff_1p32V_0C
     - ss_1p08V_0C_bcs
     - ff_1p32V_70C_wcs
     - Limit
   * - bias_startup, ns (startup)
     - 239.1
     - 197.1
     - 112.0
     - 183.1
     - 161.1
     - at most 500
   * - phase_margin, degrees (loop)
     - 73.83
     - 73.85
     - 72.35
     - 73.96
     - 71.73
     - at least 60
   * - loop_operating_point, mV (loop)
     - 0.164
     - 0.419
     - 0.217
     - 0.005
     - 0.702
     - at most 10
   * - pole_q (cc)
     - 0.664
     - 0.692
     - 0.620
     - 0.631
     - 0.651
     - 0.5 to 0.707
   * - tracking_rise, LSB (track)
     - 0.0316
     - 0.0021
     - 0.0020
     - 0.0026
     - 0.0290
     - at most 0.1
   * - tracking_fall, LSB (track)
     - 0.0299
     - 0.0018
     - 0.0016
     - 0.0024
     - 0.0259
     - at most 0.1
   * - comparator_decision, ns, worse sign (comparator)
     - 18.06
     - 9.13
     - 7.17
     - 14.54
     - 9.19
     - at most 20
   * - comparator_sign (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The tightest figures are pole_q at ff with the low supply (0.692 against 0.707; 0.682 on the sampler reworked for
the fast corner, from ``signoff sim signoff/rodwakesar.toml cc --corner ff_1p32V_70C --at vdd=1.08``, failure note
on the cc bench at ss) and the comparator's decision at ss, hot (18.1 ns against 20 ns). Why pole_q peaks at that
crossing was not run down. The cases mended here are kept as rows of ``sweeps/crossings.toml`` (pole_q and
loop_operating_point at ss_1p08V_0C_bcs among them), not of the sign-off configuration, whose three corners they
would otherwise extend to every bench.

Failures met at the crossings
-----------------------------

The first run of the crossings, with the wake-up sequence that cut M6 at its source, missed bias_startup at every
crossing (571 to 599 ns against 500 ns), because M6's channel formed at ref_en and drew its charge from nbias. The
switch moved to M6's drain (failure note on M6's switch), and the runs above meet the row at every crossing.

At ss transistors with bcs passives the loop and cc benches found no operating point by gmin or source stepping. A
nodeset on the held state carried them through on the sampler of the first landing. With the power-down hold
state the loop bench there again needed ngspice's transient fallback, and the reordered pull-up stacks of the
sampler mended it (failure note on the crossing). In the run of the final circuit above, the cc script's
operating point at ss_1p08V_0C_bcs again found no direct solution with X and Y tied to VX through 10 MOhm, and its
transient fallback had not ended after 25 minutes, when it was stopped. Its operating-point deck with 1 MOhm ties,
run by hand from the run folder, converged by dynamic gmin stepping, as the loop bench had at ss (failure note on
the hold resistance). With 1 MOhm the cc script then lost its operating point at the sign-off corner ss_1p08V_0C,
and it now also sets the bottom plates in its nodeset. The pole_q line above is the run of that final script
(commit acad696); the script with 1 MOhm ties alone gave the same figures at all five crossings.

Sweep around the carries
------------------------

``make carries`` (``signoff run sweeps/carries.toml``) converts a staircase of inputs in quarter-LSB steps over
2.5 LSB around codes 32, 64, 128, 256, 512 and 768, at tt_1p20V_27C and ss_1p08V_0C, as the adc bench does. A
transition is the midpoint of the two inputs between which the code changes, so it is known to 0.125 LSB, and the
DNL of a code is given where both its transitions lie in the sweep, to 0.25 LSB. Inputs are in LSB of the ideal
converter, code k spanning k to k + 1, so a transition into code k read at k + 0.875 means the converter reaches k
0.875 LSB late.

Two runs made the figures below, both on the final circuit with the buffer extracted:

- **A**: ``make carries`` on a clone of commit 409c30a, 26 December 2026. Its staircases were centred on the
  ideal carries. At ss around 256 and 512 and at both corners around 768, offset and gain error had moved the
  carry's transition outside the 2.5 LSB of the staircase (by up to 6 LSB at 768 at ss), so the sweep saw no
  transition into the carry code there.
- **B**: ``signoff sim sweeps/carries.toml carry256 --corner ss_1p08V_0C``, the same for carry512, and ``signoff sim
  sweeps/carries.toml carry768``, on a clone of commit 918b2fe, whose bench first converts the carry code's ideal
  centre once and centres the staircase on the input where the converter reaches the carry.

.. list-table:: Transitions and DNL around the major carries
   :header-rows: 1

   * - Carry
     - Corner
     - Transitions seen (code: input where it begins, LSB)
     - DNL (code: LSB)
     - Run
   * - 32
     - tt
     - 30: 30.875, 31: 31.875, 32: 32.875
     - 30: 0.00, 31: 0.00
     - A
   * - 32
     - ss
     - 31: 31.375, 32: 32.375
     - 31: 0.00
     - A
   * - 64
     - tt
     - 62: 62.875, 63: 63.875, 64: 64.875
     - 62: 0.00, 63: 0.00
     - A
   * - 64
     - ss
     - 63: 63.125, 64: 64.125, 65: 65.125
     - 63: 0.00, 64: 0.00
     - A
   * - 128
     - tt
     - 127: 127.625, 128: 128.625
     - 127: 0.00
     - A
   * - 128
     - ss
     - 128: 127.625, 129: 128.625
     - 128: 0.00
     - A
   * - 256
     - tt
     - 255: 255.375, 256: 256.375
     - 255: 0.00
     - A
   * - 256
     - ss
     - 255: 253.375, 256: 254.625
     - 255: +0.25
     - B
   * - 512
     - tt
     - 512: 511.625, 513: 512.625
     - 512: 0.00
     - A
   * - 512
     - ss
     - 511: 507.125, 512: 508.375, 513: 509.125
     - 511: +0.25, 512: -0.25
     - B
   * - 768
     - tt
     - 767: 765.625, 768: 766.375
     - 767: -0.25
     - B
   * - 768
     - ss
     - 767: 760.875, 768: 761.875, 769: 762.875
     - 767: 0.00, 768: 0.00
     - B

No code is missing or doubled at any of the six carries, and every DNL that the sweep resolves lies within one
step of the staircase (0.25 LSB) of zero, inside the project's 0.5 LSB. The drift of the carry transitions from
+0.9 LSB at 32 to -1.6 LSB at 768 at tt, and from +0.4 to -6.1 LSB at ss, is the converter's offset and gain error
(the adc bench prints -1.10 LSB and +0.31 % at tt, -0.27 LSB and +0.83 % at ss), not a step at a carry.

A second set of levels
----------------------

``make levels`` (``signoff run sweeps/levels.toml``) converts eight DC levels drawn from codes 20 to 1003 with seed 1
(the adc bench's ``--level-seed 1``: codes 54, 161, 482, 520, 759, 828, 951 and 953) at the three sign-off corners,
with the same rows as the adc bench. It checks that the converter converts levels other than the bench's eight, and
that the transient does not stop on them (failure note on the retried step that starts from a rejected solution).

Run of ``signoff run sweeps/levels.toml -j 2`` on the adc bench and circuit of commit b5dd239 (buffer extracted,
sampler, DAC and comparator schematic), 26 December 2026, 767 s for the three corners. No run stopped.

.. list-table:: The second set of levels
   :header-rows: 1

   * - Figure (adc bench)
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ff_1p32V_70C
     - Limit
   * - codes at 54, 161, 482, 520, 759, 828, 951, 953
     - 55, 162, 484, 522, 762, 831, 954, 956
     - 55, 163, 486, 525, 766, 835, 960, 962
     - 54, 161, 481, 519, 757, 826, 949, 951
     -
   * - error_lsb, endpoint-fitted
     - 0.65
     - 0.75
     - 0.43
     - at most 1.5
   * - offset_lsb (not bound)
     - -0.18
     - -0.55
     - +0.12
     - none
   * - gain_error_pct (not bound)
     - +0.33
     - +1.00
     - -0.22
     - none
   * - model_diff_lsb, the model's codes against the transistors'
     - 1
     - 1
     - 1
     - at most 1

Fifty mismatch samples
----------------------

``make mismatch`` (``signoff run sweeps/mismatch.toml``) runs the adc bench in 50 mismatch samples at tt_1p20V_27C,
each with its own draw of the kit's mismatch on every transistor and capacitor, and gives the worst case, mean and
sigma of the endpoint-fitted error, the offset and the gain error.

Run of ``signoff run sweeps/mismatch.toml -j 5`` on commit b5dd239 (buffer extracted, sampler, DAC and comparator
schematic; the adc bench and the circuit stayed as they were until commit ca7f8f1), 26 December 2026, 58 minutes
with other runs on the machine. It ended ``SIGNOFF FAIL``, because 10 of the 50 samples gave no figure. The figures
below are of the 40 that finished, read from their run folders.

.. list-table:: Fifty mismatch samples at tt_1p20V_27C, the 40 that finished
   :header-rows: 1

   * - Figure (adc bench)
     - Worst case
     - Mean
     - Sigma
     - Limit
   * - error_lsb, endpoint-fitted
     - 1.14 (samples 31 and 41)
     - 0.53
     - 0.32
     - at most 1.5
   * - offset_lsb (not bound)
     - -2.97 to +2.37
     - -0.05
     - 1.19
     - none
   * - gain_error_pct (not bound)
     - -1.15 to +1.56
     - +0.24
     - 0.60
     - none
   * - model_diff_lsb, the model's codes against the transistors'
     - 1 (32 samples; 0 in 8)
     -
     -
     - at most 1

The ten samples without a figure:

- Samples 2, 5, 18, 26, 27, 35, 44 and 47 stopped in the conversion with "Timestep too small" (cause unrecorded), at
  17.133, 4.384, 13.385, 13.635, 13.382, 8.888, 12.635 and 28.381 us, in the comparator's regeneration: the stop of
  the failure note on the retried step that starts from a rejected solution. Samples 2 and 5 are the two of the
  sign-off's five samples that stop in the same way.
- Sample 15 converted (codes 33, 171, 308, 445, 583, 720, 858 and 995, which give 0.57 LSB), and its offset deck,
  which strobes the comparator alone for the model's threshold, stopped 8 ns after its second strobe at 62.2 ns
  ("trouble with node dec"), in the same regeneration.
- Sample 14 converted (codes 30, 167, 304, 441, 579, 716, 854 and 991, which give 0.86 LSB), and its offset deck
  found every strobe high: the strobed threshold lay 1.2 mV below the static balance, beyond the 1.05 mV that its
  eight steps reached. The deck now strobes 2.25 mV either side (commit ca7f8f1), and sample 14's offset deck, run
  again by hand from its run folder with the new steps, turns once, between -2.02 and -1.72 mV.

With samples 14 and 15 counted, 42 samples meet dc_error_mismatch's 1.5 LSB and 8 stop. The population was not run
again on the offset deck's new steps.
