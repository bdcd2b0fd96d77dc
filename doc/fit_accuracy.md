<!-- written by doc/fit_accuracy.py at commit 0f85abe; do not edit -->
# Accuracy of the fit tables

Largest and mean error of the interpolated drain current against a direct ngspice operating point, in %. Each cell holds 40 biases of each device type (120 in all), drawn with seed 5 at random menu sizes, VGS in the region's range, VDS from 5 mV up to a drain at 1.35 V and a source raise from 0 to 0.5 V.

| corner | off | subthreshold | near threshold | moderate | strong |
|---|---|---|---|---|---|
| tt | 0.67 / 0.07 | 0.42 / 0.04 | 0.89 / 0.05 | 1.04 / 0.05 | 0.30 / 0.02 |
| ss | 1.06 / 0.07 | 1.05 / 0.06 | 1.14 / 0.05 | 0.92 / 0.03 | 0.61 / 0.03 |
| ff | 0.90 / 0.05 | 0.90 / 0.05 | 1.22 / 0.04 | 0.45 / 0.02 | 0.41 / 0.01 |
| sf | 2.22 / 0.20 | 2.65 / 0.11 | 0.72 / 0.05 | 0.93 / 0.05 | 0.66 / 0.02 |
| fs | 0.51 / 0.07 | 0.97 / 0.05 | 1.00 / 0.03 | 1.42 / 0.03 | 1.19 / 0.02 |
| fs_cold | 0.79 / 0.14 | 1.35 / 0.19 | 0.98 / 0.09 | 0.57 / 0.04 | 1.44 / 0.04 |

The largest error, 2.65 %, is at sf on pfet_01v8 1.68/0.50 with VGS 0.113 V, VDS 0.015 V and a source raise of 0.010 V.
