# The sensor's cost on SKY130

Written by `python -m solvesense study design/targets_sky130.toml --simulated tests/cases/sensor_sweep_sky130.tsv`; edit the sweep or the targets, not this file. The simulated columns are the runs of `python -m solvesense sweep design/cdet_sky130.toml design/study_sky130/fast_bypass.toml design/study_sky130/slow_bypass.toml --fingers 6 12 24 48 96 --count 40 -o tests/cases/sensor_sweep_sky130.tsv` on the schematics of cdet and rca8: the vectors trial at tt over the first vectors of the draw with the four full ripples, and the handshake sequence at ff at the design's least launch delay. The predicted columns are the model of `solvesense size` at tt, from the kit's fit and the adder's current ([load] of the targets); the kit's fit is at tt only, so ff has no prediction. The ff penalty is the handshake's full carry over logic_ns at ff, the adder's ideal-supply carry. The report gates nothing.

## design/cdet_sky130.toml

Amplifier mp1 1 x 4/2, mn1 1 x 1.12/1, mp2 8 x 4/1, mn2 4 x 4/0.5, 20.67 dB predicted (17.67 dB after the 3 dB margin); no bypass, bleeder; Cmono 8 um.

| fingers | launch delay (ns) | dip predicted (mV) | gain asked (dB) | penalty predicted | penalty at tt | after settle (%) | correlation | saving (%) | cycle_ratio | VLOG drop at tt (mV) | ff margin (ns) | ff penalty |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 1500 | 11.9 | 16.58 | 2.339 | 2.638 | 100.0 | 0.897 | 11.04 | 3.151 | 48.6 | 105.2 | 1.466 |
| 12 | 1500 | 13.0 | 15.78 | 1.831 | 1.982 | 100.0 | 0.857 | -11.44 | 3.014 | 47.4 | 138.3 | 1.277 |
| 24 | 1500 | 11.7 | 16.68 | 1.492 | 1.607 | 100.0 | 0.852 | -31.56 | 2.919 | 42.5 | 64.4 | 1.161 |
| 48 | 1500 | 8.7 | 19.28 | 1.277 | 1.372 | 100.0 | 0.892 | -48.89 | 2.848 | 34.0 | -105.1 | 1.091 |
| 96 | 1500 | 5.5 | 23.22 | 1.150 | 1.219 | 100.0 | 0.932 | -59.48 | 2.750 | 24.4 | -280.6 | 1.050 |

## design/study_sky130/fast_bypass.toml

Amplifier mp1 2 x 4/0.5, mn1 1 x 4/0.5, mp2 6 x 4/0.5, mn2 3 x 4/0.5, 17.69 dB predicted (14.69 dB after the 3 dB margin); bypass, no bleeder; Cmono 3.5 um.

| fingers | launch delay (ns) | dip predicted (mV) | gain asked (dB) | penalty predicted | penalty at tt | after settle (%) | correlation | saving (%) | cycle_ratio | VLOG drop at tt (mV) | ff margin (ns) | ff penalty |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 300 | 43.7 | 5.24 | 1.716 | 1.796 | 100.0 | 0.891 | 22.97 | 1.545 | 62.7 | -330.5 | 1.184 |
| 12 | 300 | 30.5 | 8.36 | 1.458 | 1.568 | 100.0 | 0.904 | 18.82 | 1.434 | 52.6 | -338.1 | 1.122 |
| 24 | 300 | 19.7 | 12.15 | 1.276 | 1.385 | 100.0 | 0.927 | 15.01 | 1.338 | 42.5 | -365.9 | 1.075 |
| 48 | 300 | 11.8 | 16.62 | 1.157 | 1.249 | 100.0 | 0.953 | 12.12 | 1.259 | 32.8 | -395.3 | 1.046 |
| 96 | 300 | 6.6 | 21.66 | 1.085 | 1.152 | 100.0 | 0.962 | 11.32 | 1.183 | 23.5 | -414.1 | 1.029 |

## design/study_sky130/slow_bypass.toml

Amplifier mp1 2 x 4/1, mn1 1 x 4/0.5, mp2 8 x 4/1, mn2 4 x 4/0.5, 19.37 dB predicted (16.37 dB after the 3 dB margin); bypass, no bleeder; Cmono 7.4 um.

| fingers | launch delay (ns) | dip predicted (mV) | gain asked (dB) | penalty predicted | penalty at tt | after settle (%) | correlation | saving (%) | cycle_ratio | VLOG drop at tt (mV) | ff margin (ns) | ff penalty |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 | 300 | 43.7 | 5.24 | 1.716 | 1.831 | 100.0 | 0.132 | -51.68 | 2.938 | 64.9 | 298.4 | 1.321 |
| 12 | 300 | 30.5 | 8.36 | 1.458 | 1.585 | 100.0 | 0.327 | -57.14 | 2.651 | 54.1 | 242.9 | 1.203 |
| 24 | 300 | 19.7 | 12.15 | 1.276 | 1.393 | 100.0 | 0.616 | -63.04 | 2.433 | 43.4 | 101.0 | 1.123 |
| 48 | 300 | 11.8 | 16.62 | 1.157 | 1.252 | 100.0 | 0.829 | -66.28 | 2.243 | 33.1 | -96.0 | 1.069 |
| 96 | 300 | 6.6 | 21.66 | 1.085 | 1.154 | 100.0 | 0.915 | -62.58 | 2.036 | 23.5 | -284.4 | 1.036 |

