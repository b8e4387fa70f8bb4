# OTA input-referred offset, long Monte Carlo

Written by benches/offset_report.py from build/signoff/integrator.sim.ota_offset; `make mc` writes it again. The bench is
benches/ota_offset.sp: the OTA in a DC servo that sets its differential input for zero differential
output, with the summing nodes at VCMI and an ideal common-mode sense holding the outputs at VCM. The
offset is V(INP) - V(INN) of that input, one value a sample.

Command: `make mc: signoff sim signoff/integrator.toml ota_offset --samples 300`

| corner | netlist | samples | seeds | mean (mV) | sigma (mV) | 3 sigma (mV) | mean - 3 sigma | mean + 3 sigma | worse end | least | greatest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 30 | 1-30 | 0.0885 | 0.7673 | 2.3018 | -2.2133 | 2.3903 | +2.3903 | -1.3581 | 1.8118 |
| tt | schematic | 300 | 1-300 | 0.0123 | 0.7896 | 2.3687 | -2.3564 | 2.3810 | +2.3810 | -1.9636 | 2.2297 |

Seeds: `.option seed=` 1-300, one a sample, as signoff wrote them in each run's deck
(spec/ota_offset/tt_sample_K/run.sp). signoff sim draws seed K for sample K unless it is given --seed.
The line of 30 samples is samples 1 to 30 of this run, seeds 1 to 30, which are the seeds
that a run of 30 samples draws.

Sigma is the sample standard deviation (n - 1), as signoff takes it. The row ota_offset bounds both
ends, mean - 3 sigma and mean + 3 sigma, and its figure is the end of larger magnitude (worse end).

Hand model (mirscap.model.ota at tt, pair, sinks and pfet sources): sigma 0.8272 mV, 3 sigma 2.4817 mV;
the simulated sigma of 300 samples is 0.954 of it.
