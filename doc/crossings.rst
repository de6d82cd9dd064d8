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

The second run of ``make crossings``, on the tree in which the power-down hold state and the PMOS-heavy track bank
were first merged (before the sampler's pull-up stacks were reordered and before the buffer's tail keeper), met every
row at all five crossings but one: loop_operating_point at ss_1p08V_0C_bcs read 643.85 mV, because the loop bench's
operating point there needed ngspice's transient fallback (values from 1.61 to 643.85 mV over the five crossings).
Its summary is all that was kept of that run: the rows held are bias_startup, phase_margin, pole_q, tracking_rise,
tracking_fall, comparator_decision and comparator_sign.

After the sampler's pull-up stacks were reordered, ``signoff sim sweeps/crossings.toml loop --corner
ss_1p08V_0C_bcs`` read a phase margin of 73.96 degrees and a held-state offset of 0.049 mV, converging directly. A
run of every crossing on the final circuit was started twice and stopped both times to free the machine for the
sign-off, so the final circuit has not been run at the other crossings. That is listed in ``signoff/pending``.

Failures met at the crossings
-----------------------------

The first run of the crossings, with the wake-up sequence that cut M6 at its source, missed bias_startup at every
crossing (571 to 599 ns against 500 ns), because M6's channel formed at ref_en and drew its charge from nbias. The
switch moved to M6's drain (failure note on M6's switch), and the rerun below meets the row at every crossing.

At ss transistors with bcs passives the loop and cc benches found no operating point by gmin or source stepping. A
nodeset on the held state carried them through on the sampler of the first landing, but with the power-down hold
state in the sampler the loop bench there again needs ngspice's transient fallback and its held state lies far
from where a conversion leaves it. That crossing is listed in ``signoff/pending`` (failure note on the crossing).

Sweep around the carries
------------------------

``make carries`` (``signoff run sweeps/carries.toml``) converts a staircase of inputs in quarter-LSB steps over
2.5 LSB around codes 32, 64, 128, 256, 512 and 768, at tt_1p20V_27C and ss_1p08V_0C, as the adc bench does. A
transition is the midpoint of the two inputs between which the code changes, so it is known to 0.125 LSB, and the
DNL of a code is given where both its transitions lie in the sweep. Inputs are in LSB, code k spanning k to k + 1.

``make carries`` was started once on the final circuit and stopped after a few minutes to free the machine for the
sign-off, so no transition or DNL at the carries is recorded yet. That is listed in ``signoff/pending``.
