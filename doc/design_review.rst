Design review
=============

mirscap is the first integrator of the audio delta-sigma modulator in a
digital MEMS microphone readout, drawn on sky130 with our own layout
primitives. The gain that a PGA would give is embedded in the integrator by
triple sampling, following the thesis "A Low-Power Digital Capacitive MEMS
Microphone Based on a Triple-Sampling Delta-Sigma ADC with Embedded Gain"
(sections 4.2.3 to 4.2.5). The design review of the plan lists ten findings
against the mirscap architecture, each with a failing case from ordinary
operation, from limits and mode changes, or from the budgets. Every fix below
is already part of the mirscap architecture. We keep this table to track the
test or run in this repository that covers each finding.

The repository holds the MiM capacitor array and p-tap guard ring generators,
the layout check for closed rings and complete dummy rings, and the ``mim``
bench, which measures each active unit of the integrator's MiM array on the
extracted netlist at tt, ss_cold and ff_hot. Only DR9 is covered so far. Every
other entry in the last column reads "not yet written", followed by the
coverage that the design review of the plan asks for.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A 40 µm × 1 µm ``pfet_01v8`` at 16 µA needs \|Vgs\| = 1.10 V at tt
       and 1.21 V to 1.24 V at ss_cold and sf_cold. With VCMI at 0.6 V the
       tail has no headroom left at any 1.62 V corner and carries only
       0.3 µA, so the OTA is off.
     - VCMI is lowered to about 0.2 V and set from a DC sweep at sf_cold and
       ss_cold. The input pair sits in its own n-well tied to its common
       source, and the top-plate switches are NMOS. The hand model takes Vgs
       from the kit models at each corner. See the mirscap architecture,
       section OTA.
     - not yet written; planned: DC operating point of the OTA at all 11
       corners, with every device saturated and the tail current within
       10 % of design
   * - DR2
     - high
     - At ss, −40 °C and 1.62 V a 10/20 µm transmission gate measures
       80 kΩ at 0.9 V against 450 Ω at 1.3 V. The cross-sampling switch then
       moves only 79 % of INP − INN onto C_S, so the gain at M = 1.5 is
       3.38 instead of 4.
     - Input and cross sampling use bootstrapped constant-Vgs NMOS switches
       in a deep n-well. Trim is done on the top-plate side at VCMI. Every
       switch is sized by a bench that settles its real load to 0.1 % within
       its phase at ss_cold, sf_cold and fs_cold. See the mirscap
       architecture, sections Switches and Capacitors and trim.
     - not yet written; planned: switch bench at the cold corners and
       ``tran`` at all 11 corners
   * - DR3
     - high
     - At 60 s per bench, 6 benches at 11 corners plus 30 offset samples take
       48 minutes on 2 cores, before DRC, LVS, faults and the stretch benches
       are counted. A transistor-level SNR to ±1 dB needs about 2^13 periods
       at 0.8 s each.
     - There is one transient deck and one AC deck per corner. The budget is
       built from the measured time per period and counts every run. Noise
       and SNR records are sized to fit and their spread is stated, and no
       corner or row is dropped. See the mirscap architecture, section
       Sign-off and CI.
     - not yet written; planned: CI timing table recorded from a whole
       sign-off run on 2 cores
   * - DR4
     - medium
     - A folded cascode slews at its output-branch currents, not at its tail
       current. With 10 µA branches a 0.2 V step on 1.56 pF takes 31 ns.
       Because gm/Id at 85 °C is 12.4 rather than 15, settling takes 136 ns
       at tt_hot and 149 ns at ss_hot against the 140 ns limit.
     - Every output branch carries at least 20 µA in each slew direction.
       The gm is sized at 85 °C with the capacitance high, and the hand model
       covers both slew directions. See the mirscap architecture, section
       OTA.
     - not yet written; planned: ``tran`` settling at all 11 corners, and a
       hand-model test against one ngspice run
   * - DR5
     - medium
     - A reset that shorts each C_I leaves the OTA inputs at 0.9 V with the
       pair off. After release the summing nodes return to VCMI by charge
       sharing alone and need 8 periods to come within 10 mV, so a bench
       that measures in the first 2 periods sees a starved OTA. Packets taken
       from different integrator states also shift the gain ratio by +1.2 %
       at the 60 dB limit.
     - RST ties the summing nodes to VCMI and the outputs to VCM through
       separate switches while the clocks run. The gain bench starts both
       packets from the same state and subtracts the zero-input drift. It
       stops with an error if the summing-node common mode is more than
       10 mV from its settled value. See the mirscap architecture, sections
       Integrator and Capacitors and trim.
     - not yet written; planned: a bench test that fails on a deliberately
       short reset, and ``tran``
   * - DR6
     - medium
     - With every top plate reset to VCMI in P1, the OTA offset reaches the
       integrator input multiplied by 10/(4(2M + 1)), which is 2.5 at
       code 0. A 5.5 mV OTA offset at 3 sigma then becomes 13.8 mV.
     - Unselected units are held at VCMI, so the factor becomes
       (4 + k)/(4 + 2k) and is at most 1. The offset bench runs the
       integrator at code 0 and at code 6, and the OTA target is 3.5 mV at
       3 sigma. See the mirscap architecture, sections Capacitors and trim
       and OTA.
     - not yet written; planned: ``offset`` with 30 samples in CI and 300 in
       ``make mc``
   * - DR7
     - medium
     - ``p3_stuck_on`` scales both packets alike, so the gain ratio cannot
       see it. ``input_pair_half_width`` lowers the DC gain by less than
       2 dB and slows settling by 14 % to 19 %. ``cmfb_inverted`` leaves the
       loop bench unchanged, because VCMC is driven from outside.
     - ``p3_stuck_on`` and ``cmfb_inverted`` name ``spec:settling``, whose
       final value is taken at the end of the following P1.
       ``input_pair_half_width`` also names ``spec:settling`` and stays a
       listed miss if the design as drawn still meets 140 ns. See the
       mirscap architecture, section Faults.
     - not yet written; planned: the ``[[fault]]`` entries for these three
       faults
   * - DR8
     - medium
     - With the switches held in P2 the summing node sees only capacitors and
       off switches, so ``.op`` places it at VDD/2 through junction gmin,
       where the input pair is off. ``dc_gain`` and ``phase_margin`` would
       then be read from an unbiased OTA.
     - The loop bench ties each summing node through a DC-only element to its
       settled P2 voltage and closes the output common mode through an ideal
       sense into VCMC. It prints both operating points. See the mirscap
       architecture, section OTA.
     - not yet written; planned: ``loop``, and a test that the printed
       operating point matches the transient within 10 mV
   * - DR9
     - medium
     - A ring check that merges tap and metal 1 together passes a p-tap ring
       whose tap is cut under whole metal 1, and such a ring is DRC-clean.
     - Each layer of a ring is merged and checked on its own. A second
       fault, ``tap_gap``, cuts the tap only. See the mirscap architecture,
       sections Primitives and Faults.
     - ``tests/test_layout_check.py`` (a ring whose tap alone is cut under
       whole li and metal 1 fails, and the same ring passes when the layers
       are merged together), and the ``tap_gap`` fault of
       ``signoff/primitives.toml``, run by ``signoff run``
   * - DR10
     - low
     - The 1/f noise of the NMOS folding sinks dominates at 17 µV to 32 µV
       at the OTA input. The plain folded cascode therefore gives 20 µV to
       30 µV at the integrator input against the 10 µV stretch row.
     - The noise study budgets every device and weighs long sinks at low
       gm/Id against chopping the OTA. The binding rows do not depend on it.
       See the mirscap architecture, section OTA.
     - not yet written; planned: ``noise`` for the stretch row, and its
       comparison with ``.noise`` on a static case

Parts found sound
-----------------

The design review of the plan also checked the following parts of the plan and
found them sound. The charge equation and its gain of 2M + 1 hold, as do the
exact STF magnitudes at M = 1 (2.999799 at OSR 64 and 2.999987 at OSR 256) and
the SNR ratios 9, 10.24, 11.11, 14.58 and 15.84. The clock table and the
largest output step of 0.4 V were also found sound. The same holds for the MiM
unit of 149.6 fF with a mismatch sigma of 0.054 % and for the 1.5 fF coupling
budget. The supply current, the area of about 12,500 µm² for the capacitor
arrays and a DC gain above 60 dB at the hot corners complete the list.
