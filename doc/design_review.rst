Design review
=============

mirscap is the first integrator of the audio delta-sigma modulator in a
digital MEMS microphone readout, drawn on sky130 with our own layout
primitives. The gain that a PGA would give is embedded in the integrator by
triple sampling, following the thesis "A Low-Power Digital Capacitive MEMS
Microphone Based on a Triple-Sampling Delta-Sigma ADC with Embedded Gain"
(sections 4.2.3 to 4.2.5). The design review of the plan lists thirty-one
findings against the mirscap architecture, each with a failing case. DR1 to
DR10 came from three reviewers who had the requirements and the plan. DR11 to
DR14 came from a second reading of the plan and the specification, with no
simulation. DR15 to DR18 came from one reviewer who read the changed plan and
made ngspice runs on the kit's combined models. DR19 to DR21 came from a
reference simulation of the integrator built on the plan, with an ideal OTA
(280 µS, 75 dB, ±20 µA) and the kit's MiM units and switches. DR22 to DR25
came from one reviewer who read the plan again after the fixes of DR19 to
DR21 and reran that simulation at ss and −40 °C. DR26 and DR27 came from the
same reference integrator with a folded cascode at transistor level and a
switched-capacitor CMFB. DR28 to DR31 came from one reviewer of the plan's
noise sizing and of the two-sided offset rows, with short ngspice runs of the
OTA at three sink sizes and a trial run of signoff on a row with ``at`` and a
statistic.

The plan has been fixed as listed. DR11 later replaced part of the fix of
DR2, and DR22 replaced the RSTD of two periods that DR20 had set with one
period that starts just after the read at the end of P1. DR24 counted the CI
periods again with that RSTD. We keep this table to track the test or run in
this repository that covers each finding.

The repository holds the generators of the MiM capacitor array, the p-tap
guard ring, the deep n-well ring, the interdigitated differential pair, the
ratioed current mirror and the transmission gate. It also holds the layout
check for closed rings, complete dummy rings, the finger order of pairs and
mirrors and the dummies of the transmission gate, and four benches on
extracted cells:

- ``mim`` measures each active unit of the integrator's MiM array.
- ``pair`` measures the offset of the OTA's input pair in 30 Monte Carlo
  samples.
- ``mirror`` measures the current ratio of the OTA's two mirrors.
- ``tgate`` measures the hold step and the on-resistance of the DAC
  reference switch.

The OTA hand model (``mirscap/model/ota.py``, see the OTA hand model note)
runs the cases of DR1, DR4, DR6, DR10 and DR12 through its device tables in
``tests/test_ota_model.py``. The OTA and CMFB schematics (see the OTA and
CMFB note) add the ``loop``, ``cmfb``, ``step``, ``startup``, ``ota_offset``
and ``ota_noise`` benches and the OTA's operating-point test, which cover DR1,
DR4, DR6, DR8, DR10, DR12, DR13 and DR27 on the schematic at the level of the
OTA. The OTA and the CMFB are now drawn, and ``signoff run`` runs those
benches on the extracted cells (see the OTA and CMFB note, section Layout),
while the operating-point test still reads the schematic. None of these
covers a finding in full, so each of those entries also names the integrator
bench or the extraction that is still to come. DR9 is
covered in full, and so are DR29 and DR30 by the sizing study (see the OTA
sizing note) and DR31 by the ``startup`` bench and the CMFB's start-up
branch, whose fixes are about the OTA and CMFB alone. Every
other entry in the last column reads "not yet written", followed by the
coverage that the design review asks for.
For DR11 to DR31 the entry also names the row of ``signoff/pending`` that
stands for the missing coverage.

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
     - in part: ``test_dr1_vcmi_of_0v6_leaves_the_tail_no_headroom`` in
       ``tests/test_ota_model.py`` (at VCMI = 0.6 V the hand model finds no
       operating point at ss_cold, sf_cold and fs_cold and 28 mV of tail
       margin at sf_hot; with the chosen wide pair the tail keeps 61 mV at
       ss_hot and 128 mV at fs_hot, both listed misses) and the model's
       saturation check of every device at all 11 corners; on the
       schematic: ``tests/test_ota_op.py`` (``python -m mirscap.model.ota_op``)
       at all 11 corners with the summing nodes at VCMI − 0.1 V and
       VCMI + 0.1 V, every device at least 139 mV above Vdsat and the tail
       within −6.1 % to +7.2 % of its 28.64 µA design value; not yet
       written: the same on the extracted OTA
   * - DR2
     - high
     - At ss, −40 °C and 1.62 V a 10/20 µm transmission gate measures
       80 kΩ at 0.9 V against 450 Ω at 1.3 V. The cross-sampling switch then
       moves only 79 % of INP − INN onto C_S, so the gain at M = 1.5 is
       3.38 instead of 4.
     - Input and cross sampling use bootstrapped constant-Vgs NMOS switches
       in a deep n-well. Trim is done on the top-plate side at VCMI. Every
       switch is sized by a bench that settles its real load to 0.1 % within
       its phase at ss_cold, sf_cold and fs_cold. DR11 later moved these
       switches into the p-substrate with their body at VSS. See the mirscap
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
     - in part: ``test_dr4_10ua_sources_settle_slower`` (112.6 ns at
       tt_hot and 124.0 ns at ss_hot with 10 µA branches), the model's slew
       time in both directions at all 11 corners, and
       ``test_cascoded_branch_gain_against_ngspice``, the hand-model test
       against an ngspice run; the ``cmfb`` bench's slew of a 0.4 V
       differential step at all 11 corners on the schematic, both directions
       (doc/ota.md); not yet written: ``tran`` settling at all 11
       corners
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
     - in part: the hand model's offset at codes 0 and 6 from the kit's
       mismatch constants, 3 sigma (3.48 mV at code 0 and 2.17 mV at code 6
       at tt); the OTA's own offset in the ``ota_offset`` bench, 30 samples
       in CI and 300 in ``make mc`` (sigma 1.153 mV against the model's
       1.160 mV, doc/ota_offset_mc.md); not yet written: ``offset`` on the
       integrator at codes 0 and 6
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
     - in part: ``loop`` holds each summing node at VCMI through a 1e12 H
       inductor and the output common mode through an ideal sense into VCMC
       behind another, and prints the operating point that it used; the
       probe agrees with a cut loop in ``tests/test_loop_probe.py``; not yet
       written: the settled P2 level of the integrator's transient as the
       summing node's DC level, and the test that the printed operating
       point matches the transient within 10 mV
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
     - in part: the hand model's in-band noise from the tables' thermal and
       flicker densities (17.8 µV of flicker at the OTA input at tt, 92 % of
       it from the sinks); the ``ota_noise`` bench's ``.noise`` of the
       schematic OTA at all 11 corners (16.5 µV to 18.5 µV at the OTA input,
       91 % from the sinks at tt, within 1 % of the model); not yet written:
       ``noise`` for the stretch row, and its comparison with ``.noise`` on a
       static case
   * - DR11
     - high
     - At code 0 with INP = 1.3 V and INN = 0.5 V, the P-side C_S bus sits at
       INN in P2D. Its P1D switch is off, and with a p-well tied to its
       source that p-well is at INP. The junction is then forward biased by
       0.8 V, INP drives INN and the parasitic NPN to the deep n-well turns
       on. A well tied to the capacitor side fails on the other half-wave.
       No row sees this, because settling runs at M = 1.5 (0.2 V between the
       inputs) and SNR runs at M = 1.
     - The bootstrapped switches are placed in the p-substrate with their
       body at VSS, and no deep n-well is used. With bottom-plate sampling
       the body effect only costs tracking time (under 1 ns). See the
       mirscap architecture, section Switches.
     - not yet written; planned: the switch bench at code 0 with
       INP − INN = +0.8 V and −0.8 V, printing the input current in every
       phase and the gain for each sign (pending row
       ``review:dr11_body_diode``)
   * - DR12
     - high
     - C_DAC holds the input in P1 and a reference in P2. An input common
       mode of 0.7 V therefore settles the summing node at
       VCMI + 0.2 V = 0.4 V at code 0. At sf_cold the 40/1 µm pair then
       needs its source at 1.64 V, above the 1.62 V supply, and the OTA
       stops. The only common-mode row checks the output.
     - The port table sets the input common mode to 0.9 V ± 0.1 V, so the
       summing node stays within VCMI ± 0.1 V at code 0. A wide, short pair
       of 100/0.5 µm needs \|Vgs\| = 1.14 V at 19 µA at sf_cold, and with
       VCMI at about 0.15 V the tail keeps 0.23 V. This \|Vgs\| comes from
       diode-connected ``pfet_01v8`` runs at 19 µA on the kit's combined
       models. See the mirscap architecture, sections Ports and OTA
       (Headroom).
     - in part: the hand model's input common-mode range at every corner,
       which must hold VCMI ± 0.1 V, and
       ``test_dr12_long_pair_keeps_less_tail_margin`` (80.8 mV against
       180.6 mV at sf_cold); ``tests/test_ota_op.py`` with the schematic's
       summing nodes at VCMI ± 0.1 V at all 11 corners; not yet written:
       ``tran`` for gain, settling
       and the common-mode step at VIN_cm = 0.8 V and 1.0 V (pending row
       ``review:dr12_input_cm``)
   * - DR13
     - medium
     - The port table promised 0.9 V ± 0.35 V at the outputs, but the OTA
       reaches 0.45 V to 1.2 V at sf_cold. Every row steps the outputs by
       only 0.2 V from VCM, so a block that passes sign-off could still clip
       in a modulator scaled to its port table.
     - The output range is 0.9 V ± 0.25 V on each side, in the port table
       and in the datasheet. See the mirscap architecture, section Ports.
     - in part: the ``step`` bench settles the largest step at code 6 from
       both ends of the range, and the operating-point test holds every
       device of the OTA 50 mV above Vdsat with the outputs at both ends
       (see the OTA and CMFB note); not yet written: the integrator stepped
       from both ends of the range (0.65 V and 1.15 V on one side), with gain
       and settling checked there (pending row ``review:dr13_output_range``)
   * - DR14
     - medium
     - A noise record of 1200 periods is 0.39 ms long. Its lowest usable bin
       is near 2.6 kHz, and 70 % of the in-band flicker power lies below
       that bin, so the record holds only about 30 % of it. With 7.5 µV of
       kT/C, 5.5 µV of OTA thermal noise and 8 µV of flicker noise, a true
       12.3 µV reads about 9.7 µV and passes the 10 µV row.
     - The noise figure takes its flicker part from ``.noise``, in the way
       DR17 sets out, and its white part from the record. Both parts are
       printed. See the mirscap architecture, section OTA (Noise).
     - not yet written; planned: ``noise``, with the test of DR17 on a
       synthetic record (pending row ``review:dr14_noise_low_bins``)
   * - DR15
     - high
     - RST ties the summing nodes to VCMI, but they no longer settle there
       once the input common mode is away from 0.9 V. After release each
       period scales the remaining error by only 0.81 to 0.83 at code 0,
       and 11 to 13 periods pass before the 10 mV stop is met. With a reset
       before every packet, the gain runs at VIN_cm = 0.8 V and 1.0 V take
       about 300 periods at each corner, which is 22 of the 60 CI minutes on
       2 cores. A shorter wait trips the stop of the bench.
     - RST is asserted once at t = 0 and followed by one wait. Between
       packets RSTD shorts the outputs together and the summing nodes
       together, which keeps the common-mode charge. The CI table counts the
       runs of DR12 and DR13. See the mirscap architecture, sections
       Integrator, Capacitors and trim, and Sign-off and CI.
     - not yet written; planned: ``tran``, with a test that the summing-node
       common mode after RSTD is within 10 mV of its settled value (pending
       row ``review:dr15_rstd``)
   * - DR16
     - high
     - At code 0 and VIN_cm = 1.0 V, with INP = 1.4 V against VREFN and OUTP
       at 1.15 V, the summing node dips to about −0.28 V at the start of P2.
       An off ``nfet_01v8`` with its gate at 0 V then conducts 10.5 nA/µm
       (ff) to 15.1 nA/µm (sf) at 85 °C, against 11 pA/µm through its
       junction. A check for forward bias therefore watches the wrong
       current. About 13 µm of off switches pass some 4 fC over the dip,
       which is 0.8 % of C_DAC × 0.8 V on one side. The gain ratio cancels
       it at code 0.
     - A leakage bench integrates the charge through every off device on
       the summing nodes and top-plate buses. It runs at code 0, full scale,
       VIN_cm = 1.0 V, both output extremes, ff_hot and sf_hot, and holds
       the charge to 0.1 % of C_DAC × 0.8 V. Stacked or longer off switches
       are the first remedy. See the mirscap architecture, section OTA
       (Headroom).
     - not yet written; planned: ``leakage`` (pending row
       ``review:dr16_leakage``)
   * - DR17
     - high
     - The low-frequency part added for DR14, referred through
       a1(2M + 1)/\|1 − z⁻¹\|, is 170 times too small at 1 kHz and code 6
       (0.0037 v_n against 0.625 v_n), so the false pass of DR14 returns.
       The in-band bins of a 0.39 ms record carry about 14 degrees of
       freedom, and a design truly at 12.3 µV reads below 10 µV in 12 % of
       runs. The ``.noise`` part also lacks kT/C and folded thermal noise,
       and the band from 1.28 kHz to 2.56 kHz is counted twice.
     - The flicker part is the input-referred ``.noise`` density of the OTA
       times ((4 + k)/(4 + 2k))². The white part comes from the
       first-differenced record over the whole Nyquist band (about 600 bins,
       ±6 %), scaled to the audio band. The in-band bins, integrated to bin
       edges, serve only as a chi-square check. See the mirscap
       architecture, section OTA (Noise).
     - not yet written; planned: ``noise``, with a test on a synthetic
       record of known white and flicker parts (pending row
       ``review:dr17_noise_parts``)
   * - DR18
     - medium
     - A ``trnoise`` source is white only up to 1/(2·NT). The bootstrapped
       switch has a τ of 0.3 ns to 0.45 ns at the cold corners. With
       NT = 1 ns the record captures 48 % to 61 % of kT/C, and with
       NT = 2 ns it captures 28 % to 39 %. Audio-band ``.noise`` on a static
       circuit cannot show this.
     - The set-up is validated on a sampled case, whose held variance must
       equal kT/C within 5 %. NT is at most τ/2, and the run time enters the
       CI table. See the mirscap architecture, sections OTA (Noise) and
       Sign-off and CI.
     - not yet written; planned: the sampled-case test of the noise set-up
       (pending row ``review:dr18_noise_setup``)
   * - DR19
     - high
     - In the reference simulation at ss, −40 °C and 1.62 V, the gain packets
       set VREFP = VREFN = 0.9 V for the input packet, and VREFP = 0.95 V
       with VREFN = 0.85 V for the DAC packet. The DAC reference transmission
       gates then work at mid-rail, where a 4/8 µm gate measures 247 kΩ. The
       DAC bottom plates do not settle in P2D, and the measured gain errs by
       −15 % at code 0 and +19 % at code 6, while 40/80 µm gates give
       −0.06 % to −0.09 %. A small packet misleads as well. At tt and code 0
       a packet of 0.1 V reads +0.39 % where a full-scale packet reads
       +0.08 %.
     - Each coefficient is the difference of two packets of opposite sign,
       with the references at their working levels of 1.3 V and 0.5 V. The
       input coefficient comes from +V against −V at the same D sequence, and
       the DAC coefficient from D high against D low at zero input, where V
       is the full-scale input of the code. The differences cancel the drift,
       the offset and the charge injection that does not depend on the
       signal. See the mirscap architecture, section Capacitors and trim.
     - not yet written; planned: the gain part of ``tran``, with packets of
       opposite sign at the working references (pending row
       ``review:dr19_gain_method``)
   * - DR20
     - high
     - During RSTD the summing nodes are shorted together, so the OTA has no
       differential input and only the output short can discharge C_I. That
       transmission gate works at 0.9 V, where a 2/4 µm gate measures
       454 kΩ at ss and −40 °C in the same simulation. One P2 of RSTD leaves
       39 % of a 0.4 V differential output, so the packets do not start from
       the same state. The P3 short, at 247 kΩ, does nothing in its 8 ns.
     - RSTD is held for two whole periods, and its output short is sized at
       ss_cold, sf_cold and fs_cold to leave under 0.5 mV of a 0.5 V output.
       The ``tran`` bench stops with an error if the output at the end of any
       RSTD is above 0.5 mV. Settling is judged with P3 as drawn, however
       weak. DR22 later replaced the two periods with one period from just
       after the read at the end of P1, sized in the clocked integrator. See
       the mirscap architecture, section Integrator.
     - not yet written; planned: the RSTD check of ``tran``, which stops
       above 0.5 mV at the end of any RSTD (pending row
       ``review:dr20_rstd_residue``)
   * - DR21
     - medium
     - At every corner of the same simulation, the channel charge of the
       bootstrapped switch moves the floating C_DAC bottom plate by −0.19 V
       to −0.28 V when P1D opens. The top-plate bus follows to −0.08 V to
       −0.17 V for about 1.5 ns in every period with no input applied, and
       to −0.34 V in the dip case of DR16. The sampled charge is unaffected,
       but the plan said that this charge went to the input, and no bench
       looked at the bus.
     - The plan now states the kick. The leakage bench integrates the charge
       through off devices on the top-plate buses over whole periods, kick
       included, and holds it to the bound of DR16. See the mirscap
       architecture, sections Switches and OTA (Headroom).
     - not yet written; planned: ``leakage`` over whole periods, with the
       kick on the top-plate buses (pending row
       ``review:dr21_bottom_plate_kick``)
   * - DR22
     - high
     - With the clocks running, each P2 inside RSTD still puts ±0.24 pC of
       DAC charge on the summing nodes, and the OTA integrates the difference
       before the 1 µm summing-node short equalises them. In the reference
       integrator at ss and −40 °C, an output short sized without clocks
       (12/24 µm, 0.31 mV left) leaves 0.8 mV to 1.35 mV after two clocked
       periods. The residue check of DR20 then stops every packet, although
       the packets that follow are within 0.1 mV. An RSTD that starts at a
       period boundary leaves 5 mV and swallows the settling read.
     - RSTD lasts one period, from just after the read at the end of P1, and
       replaces the two periods of DR20. Both shorts are sized in the clocked
       integrator with the DAC running. In the reference simulation a
       24/48 µm to 32/64 µm output short with an 8 µm summing-node short left
       0.05 mV to 0.34 mV of a 0.4 V output after one period. See the
       mirscap architecture, section Integrator.
     - not yet written; planned: the RSTD check of ``tran`` in the clocked
       integrator with the DAC running, with RSTD of one period from just
       after the read (pending row ``review:dr22_rstd_clocked``)
   * - DR23
     - medium
     - Every gain packet starts after RSTD at zero differential output, so no
       packet reaches 0.65 V or 1.15 V on a side, and the ends of DR13 are
       never measured. A D-low packet started at OUTP = 1.15 V ends at
       1.25 V, outside the range and above the 1.2 V that the OTA reaches at
       sf_cold.
     - At codes 0 and 6, preset periods after RSTD walk one side to an end.
       Each coefficient comes from packets that move the output inward, and
       mirror-image starts are paired so that the offset still cancels. See
       the mirscap architecture, section Capacitors and trim.
     - not yet written; planned: the output-end packets of ``tran`` at
       codes 0 and 6, from 0.65 V and 1.15 V inward (pending row
       ``review:dr23_gain_at_ends``)
   * - DR24
     - medium
     - At 3 s a period the CI count gives ``tran`` 1870 periods, 968 of them
       in RSTD, ``offset`` 300, ``leakage`` 20 and the faults about 330. That
       makes 63 minutes on 2 cores before DRC, LVS, extraction and the AC
       benches are counted.
     - The periods are counted again with the one-period RSTD of DR22, which
       removes 484 of them. The input common-mode ends run only where they
       bite, VIN_cm = 0.8 V at tt, ss_cold and sf_cold and VIN_cm = 1.0 V at
       tt, ff_hot and sf_hot. That makes
       about 1,800 periods in all, or 45 minutes on 2 cores. The time per
       period on the extracted netlist is measured and recorded. See the
       mirscap architecture, section Sign-off and CI.
     - not yet written; planned: the timing of the integrator's CI run,
       counted in periods and timed on the extracted netlist (pending row
       ``review:dr24_ci_count``)
   * - DR25
     - medium
     - The 10 periods that the leakage bench waits leave the summing node
       24 mV to 44 mV above its settled level at code 0 and VIN_cm = 1.0 V,
       because it settles by a factor of 0.816 a period from 0.1 V away. The
       dip is then shallower, and the off current at 85 °C reads 1.7 to 3.1
       times low (at ff, 10 nA per µm at −0.28 V against 3.5 nA per µm at
       −0.24 V).
     - The leakage bench waits up to 13 periods after RST and stops on the
       same 10 mV rule as ``tran``, for about 21 periods a corner. DR26 later
       raised the longest wait of every bench to 25 periods. See the mirscap
       architecture, section Sign-off and CI.
     - not yet written; planned: ``leakage`` with its settling wait and the
       10 mV rule (pending row ``review:dr25_leakage_wait``)
   * - DR26
     - medium
     - In the reference integrator at −40 °C, with the folded cascode at
       transistor level and a switched-capacitor CMFB, the 1/2 µm output
       gates of RST to VCM sit at 0.9 V. They are nearly off at the cold corners
       and lose to the bias error of the CMFB, so the output common mode
       leaves RST 125 mV low at ss_cold and 137 mV high at sf_cold. The
       summing node follows through C_I and needs 13 periods at
       VIN_cm = 0.9 V, where the plan expected none, and 14 at sf_cold with
       VIN_cm = 0.8 V, one more than the 13 of the plan.
     - The output switches of RST and the start-up switch of the CMFB are
       sized at the cold corners. Every bench waits after RST until the
       summing node is within 10 mV of its settled level, for at most
       25 periods, and stops with an error past that. See the mirscap
       architecture, sections Integrator and Sign-off and CI.
     - not yet written; planned: the settling wait after RST in ``tran`` and
       ``leakage`` (pending row ``review:dr26_rst_cold``)
   * - DR27
     - medium
     - The switched-capacitor CMFB has no loop gain on its bias level VBIAS,
       so the output common mode is off by exactly the error of VBIAS. In the
       same simulation a 4 µm replica of the sink was 1.9 mV to 7.3 mV off,
       and one of 4.2 µm held ±2.7 mV. Without dummies on the switch that
       releases VCMC, the common mode at the end of P2 sat 7 mV above that of
       P1 at tt, outside the ±5 mV stretch row, which is read at the end of
       P2.
     - VBIAS comes from a scaled replica of a folding sink at the sink's
       current density, sized by the ``cmfb`` bench at every corner. The
       switch on the VCMC side carries half-size dummies. See the mirscap
       architecture, section OTA.
     - in part: the ``cmfb`` bench on the extracted OTA and CMFB at all 11
       corners (−4.03 mV to +1.84 mV at the end of P2 ten periods after a
       100 mV step, with both outputs at VCM; with the outputs away from
       VCM the refresh passes ±5 mV at ss_cold and fs_cold, see the OTA and
       CMFB note, section Open items); not yet written: the
       ``spec:cmfb_settling`` row on the integrator (pending row
       ``review:dr27_cmfb_bias``)
   * - DR28
     - high
     - The offset bench runs the integrator at code 0 and at code 6 and
       prints offset_mv for each, but signoff refuses a row with a statistic
       when one run prints its figure twice ("a statistic needs one value a
       sample"), so the locked offset row cannot run. Started from RST, each
       sample also waits up to 16 periods (11 at tt), about 17 periods a
       sample and code.
     - The locked offset rows carry ``at = {code = [0, 6]}``, so signoff
       judges each code on its own, and the bench prints offset_mv once a
       run at the code that it is given. Each sample starts from the settled
       levels by ``.ic``, and one sample is checked against the full RST
       wait. See the mirscap architecture, sections OTA (Offset) and
       Sign-off and CI.
     - not yet written; planned: the ``offset`` bench on the integrator with
       one value a run at each code of the row's ``at`` (pending row
       ``review:dr28_offset_codes``). The locked rows with ``at`` and both
       ends are in ``signoff/integrator.limits.toml``, and ``signoff run``
       reads them.
   * - DR29
     - medium
     - The folding node is set by the VBNC stack and falls 210 mV from the
       cold to the hot corners, while the Vdsat of a long sink rises with
       temperature. A 30/6 µm sink keeps 29 mV over Vdsat at sf_hot and
       40 mV at ff_hot (DC gain 62.6 dB at sf_hot), and a 20/10 µm sink is in
       triode at the three hot corners, where its noise reads low. The cold
       low output end caps the W/L of the sink near 4.
     - The VBNC stack is sized with the sink. Saturation with 50 mV of
       margin at all 11 corners is a constraint of every noise trial, and a
       trial whose sink leaves saturation is infeasible whatever its noise.
       See the mirscap architecture, section OTA (Noise).
     - covered: every trial of the sizing study (``mirscap/sizing``, see the
       OTA sizing note) holds every device 50 mV above Vdsat at all 11
       corners, with the summing nodes at VCMI ± 0.1 V and the outputs at
       both ends of their range, and sizes the VBNC stack (``diode_vbnc``,
       ``level_vbnc``) with the sink. The operating-point test
       (``tests/test_ota_op.py``, ``make ota-op``) holds the chosen sizes,
       with sinks of 170/10 µm, there (``python -m mirscap.model.ota_op`` of
       2026-12-21): the sinks keep at least 137 mV (sf_hot) and every device
       at least 76 mV (the pfet cascodes at fs_hot).
   * - DR30
     - medium
     - The CMFB has no loop gain on VBIAS, so the fractional current error of
       the replica shows on the output common mode as (ΔI/I)/(gm/Id). At
       30/6 µm the gm/Id of the sink falls from 16.5 to 22.9 V⁻¹ to 7.4 to
       10.9 V⁻¹, and VCMC − VBIAS spreads over 14.1 mV across the corners
       against 3.6 mV today. A width trim shifts every corner alike and
       cannot close that spread.
     - The common-mode error of the ``cmfb`` bench at the ends of P1 and P2
       is a constraint of every noise trial at every corner, with the width
       and the form of the replica among its variables (for example a
       replica cascoded to the level of the folding node). See the mirscap
       architecture, section OTA (Noise).
     - covered: the common-mode error of the ``cmfb`` bench at the ends of
       P1 and P2 bounds every trial of the sizing study at every corner, with
       the replica's trim among the variables and the trim and the CMFB
       capacitors centred on the best trials (``mirscap/sizing/centre.py``).
       The cascoded form of the replica was chosen by the ``cmfb`` bench at
       three sink sizes (see the OTA and CMFB note, section Cascoded
       replica), not by the study. At the chosen sizes the study's run holds
       the error within 4.46 mV at every corner. With both outputs at VCM,
       the ``cmfb`` bench gives −4.65 mV to +1.57 mV at the end of P2 on the
       schematic (``make schematic-run`` of 2026-12-21) and −4.03 mV to
       +1.84 mV on the extracted cells (``signoff run
       signoff/integrator.toml`` of 2026-12-21).
   * - DR31
     - medium
     - Long sinks raise VCMC at ss_cold from 0.672 V to 0.782 V (30/6 µm),
       where the 0.84/0.15 µm RST nfet measures about 200 kΩ. With 1.9 pF to
       2.4 pF of sink gate on VCMC, the time constant of RST grows from 35 ns
       to 0.42 µs against two periods (0.65 µs). Every bench starts from an
       operating point with RST closed or VCMC driven ideally, so none can
       see it.
     - A start-up case at ss_cold and sf_cold with VCMC started away from
       VBIAS (``.ic`` without uic), and the VCMC switch of RST sized for the
       gate capacitance of the sinks at the cold corners. See the mirscap
       architecture, section OTA (Noise).
     - covered: the ``startup`` bench (``benches/startup.sp``,
       ``tests/test_startup_bench.py``) starts VCMC 0.3 V below and above
       VBIAS at ss_cold and sf_cold and counts the periods after RST, and the
       stretch row ``ota_startup`` holds the count to 25. The single switch
       from VBIAS took 22 to 26 periods with the 170/10 µm sinks, because the
       replica's 1.36 µA cannot charge their gates. The CMFB now sets VCMC in
       RST from a start-up branch: a diode at the replica's current density
       and 16 times its size, fed from a copy of the replica's current, joined
       to VCMC by an 8/0.15 µm switch and off outside RST
       (``tests/test_cmfb_start.py`` checks its drawing, its level and its
       current against a hand calculation). ``signoff run
       signoff/integrator.toml`` of 2026-12-21 gives 8 periods at both
       corners. The project's goal of 2 periods is missed, with three
       recorded attempts and their best point of 6 periods in the OTA and
       CMFB note, section The 2-period goal, and stays on
       ``signoff/pending``

The reviewer of DR15 to DR18 also measured the 100/0.5 µm pair in that
reading. The reading gives \|Vgs\| = 1.146 V at sf_cold, Cgg of 0.21 pF to
0.24 pF, gm of 282 µS at 85 °C and an offset sigma of 1.16 mV in a 40-sample
Monte Carlo. These figures belong to the review and were not measured in this
repository.

The reference simulation of DR19 to DR21 also found the dip of −0.28 V of
DR16 only with the output driven to 1.35 V, outside the port range. Steps
that end inside the range dip to −0.16 V to −0.27 V. The same simulation
found that the unselected sampling units load the inputs at every code. The
reruns of DR22 to DR25 found the new gain method sound at ss_cold for codes 0
and 6 and at VIN_cm = 1.0 V. These results belong to the review and were
not measured in this repository.

The reviewer of DR28 to DR31 found the two-sided offset rows safe for what
passed at the time, with the lower end of the pair at −4.00 mV to −4.03 mV,
and the ``pair_offset`` row of this repository gives −4.019 mV at tt as its
worse end (``signoff run signoff/primitives.toml`` of 2026-12-21). The same
reviewer found a sink starved while slewing harmless (2.1 % less current at
sf_hot), and the share of the sinks in the offset smaller with long sinks
(gm_sink/gm_pair from 2.2 to about 1.0). Those two results belong to the
review and were not measured in this repository.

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
