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

NOISE
