# Noise model test cases

## 1 Written files

The files below were written as text for tests/test_noise_model.py. The .noise files follow the layout that ngspice's wrdata gives a noise plot (a vector-name line, then one row a frequency), and the profile follows the phase-noise estimate's result.

| File                     | Content                                                        | Expected                          |
|--------------------------|----------------------------------------------------------------|-----------------------------------|
| noise_devices.txt        | total 13 pA/sqrt(Hz): tap pair 3, R_p 4, bias 12, a bench resistor 0, with the parts of each device beside it | groups 3, 4, 12 and 0 pA/sqrt(Hz) |
| noise_devices_short.txt  | the same devices under a total of 20 pA/sqrt(Hz)               | MeasureError, the groups do not add up |
| noise_devices_nan.txt    | the tap pair's total and drain noise given as NaN, its flicker part 2.236, and a total of sqrt(165) pA/sqrt(Hz) without it | with a 2 pA/sqrt(Hz) stand-in, groups 3, 4 and 12; without one, MeasureError |
| noise_garbled.txt        | a density that is not a number                                 | MeasureError                      |
| noise_columns.txt        | a row one value short                                          | MeasureError                      |
| noise_vco_profile.json   | a made-up VCO profile: -110 dBc/Hz at 1 MHz falling 20 dB a decade, a 1/f^3 corner at 100 kHz, a -158 dBc/Hz buffer floor | floor and oscillator split back to the total |

The test of a missing file reads noise_missing.txt, which is never written.
