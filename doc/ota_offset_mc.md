# OTA input-referred offset, long Monte Carlo

Written by benches/offset_report.py from build/signoff/integrator.sim.ota_offset; `make mc` writes it again. The bench is
benches/ota_offset.sp: the OTA in a DC servo that sets its differential input for zero differential
output, with the summing nodes at VCMI and an ideal common-mode sense holding the outputs at VCM. The
offset is V(INP) - V(INN) of that input, one value a sample.

Command: `make mc: signoff sim signoff/integrator.toml ota_offset --samples 300`

| corner | netlist | samples | mean (mV) | sigma (mV) | 3 sigma (mV) | mean - 3 sigma | mean + 3 sigma | least | greatest |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 300 | 0.0481 | 1.1528 | 3.4585 | -3.4103 | 3.5066 | -3.1417 | 2.6442 |

Seeds: `.option seed=` 1-300, one a sample, as signoff wrote them in each run's deck
(spec/ota_offset/tt_sample_K/run.sp). signoff sim draws seed K for sample K unless it is given --seed.

Sigma is the sample standard deviation (n - 1), as signoff takes it. The row ota_offset judges
mean - 3 sigma and mean + 3 sigma against its bound; the larger magnitude here is 3.5066 mV.

Hand model (mirscap.model.ota at tt, pair, sinks and pfet sources): sigma 1.1599 mV, 3 sigma 3.4797 mV;
the simulated sigma is 0.994 of it.
