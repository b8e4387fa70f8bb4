# OTA noise budget

The locked noise row holds the integrator's in-band input-referred noise, 20 Hz to 20 kHz at M = 1.5, to 10 µV rms. Three terms share it, and they add as powers. The architecture gives the first two at the integrator input.

| term | at the integrator input | where it comes from |
|---|---|---|
| kT/C of both phases | about 7.5 µV | the sampling and cross-sampling capacitors, sampled in P1 and P2 |
| sampled OTA thermal noise | about 5.5 µV | the OTA's broadband thermal noise, folded into the band by sampling |
| OTA flicker noise | what is left, √(10² − 7.5² − 5.5²) = 3.7 µV | the OTA's 1/f noise, which lies in the band and is not sampled |

The OTA's in-band noise reaches the integrator input through (4 + k)/(4 + 2k), which is 0.625 at code 6 (M = 1.5), so 3.7 µV there is 5.9 µV at the OTA input. The ota_noise bench integrates the OTA's own `.noise` from 20 Hz to 20 kHz at the OTA input, and that figure is mostly flicker noise. For the hand model's sizes at tt, `python -m mirscap.model.ota` gives 17.8 µV of flicker and 3.8 µV of thermal noise in the band, which add to 18.2 µV.

## The OTA-level row

The project's ota_noise row and its goal bound the bench's figure to 8 µV at every corner. That is our target for this sizing step, not the budget's 5.9 µV, which sizing alone is not expected to reach. At 8 µV the integrator's total comes to about √(7.5² + 5.5² + (0.625 × 8)²) = 10.6 µV, 0.6 µV over the locked row. The noise study of release 0.3 measures the integrator's own figure by transient noise and weighs chopping the OTA at the clock rate for the rest.

The row bounded the bench at 16 µV before. That is the locked 10 µV referred back through 0.625, which spends the whole row on the OTA's flicker noise and leaves nothing for kT/C and the sampled thermal noise, so it is replaced by 8 µV.

## Where the noise is

The flicker noise of a device, referred to the OTA input, is its own gate-referred density times (gm/gm_pair)², and the density falls with the gate area. The nfet folding sinks carry the pair's current plus a pfet source's, so at the hand model's 85/2 µm their gm was about 2.2 times the pair's, and they put 91.5 % of the in-band noise in at tt. A longer sink at the same current runs at a lower gm/Id, which cuts its gm, and its larger area cuts its density. The sizing study (doc/ota_sizing.md) chose 170/10 µm sinks, 34 fingers of 5 µm, with the rest of the hand model's sizes. The CMFB capacitors went to 8 µm a side with it, because the sinks' gates load VCMC.

| figure | hand model's sizes, 85/2 µm sinks | chosen sizes, 170/10 µm sinks |
|---|---|---|
| noise at the OTA input, 20 Hz to 20 kHz, worst corner | 18.47 µV (fs_hot) | 7.85 µV (fs_hot) |
| least over the corners | 16.46 µV (ff_cold) | 6.48 µV (ff_cold) |
| density at 1 kHz, tt | 218.4 nV/√Hz | 83.3 nV/√Hz |
| share of the sinks, pair, pfet sources at tt | 91.5 %, 5.6 %, 2.8 % | 50.1 %, 33.2 %, 16.6 % |
| gm of a sink over the pair's, tt | about 2.2 | 1.70 |

Both columns come from the ota_noise bench in `signoff run signoff/integrator.toml` of 2026-12-21, the first at the sizes committed before the study. The 8 µV goal holds at every corner. At the integrator input the OTA's part is then at most 0.625 × 7.85 = 4.9 µV, which with the other two terms gives about 10.5 µV against the locked 10 µV.

The sinks' share is checked against a hand calculation at tt (tests/test_ota_noise_bench.py). Each sink's drain noise at 1 kHz, taken alone at its bench bias, over its own gm² gives its gate density, and 2 (gm_sink/gm_pair)² times that over the bench's input density at 1 kHz gives 46.3 % against the bench's in-band 50.1 %, within the test's 10 %. The hand figure is taken at 1 kHz and the bench's over the band.

The pair and the pfet sources now carry half of the noise, so the next steps are their areas, and chopping the OTA at the clock rate, which the noise study of release 0.3 weighs.
