# Phase-noise measurement cases

The files below were written by hand for tests/test_noise_measure.py. The
tests hold them to the answers in the following table.

| File                      | Content                                      | Expected                                   |
|---------------------------|----------------------------------------------|--------------------------------------------|
| pn_leeson.json            | Leeson inputs at 1 MHz offset                | k T F R_p / V_p^2 / Q^2 (f0/f)^2 = 6.2129e-13, -122.067 dBc/Hz |
| pn_noise_density.txt      | one .noise point, output 2 uV/rtHz over 10 nA/rtHz input (200 Ohm) | xncp thermal 1.6e-17 A^2/Hz, flicker 9e-18 A^2/Hz; rser_p thermal 4e-18 A^2/Hz |
| pn_noise_truncated.txt    | the same file cut inside its values          | MeasureError                               |

The Leeson figure is 1.380649e-23 x 300 x 2 x 300 / 1.44 / 64 x 4800^2.
