# Table I of the paper against the cdet amplifier on SKY130

Written by `python -m solvesense table1 design/cdet_sky130.toml --paper tests/fixtures/table1_paper.tsv -f build/sky130/table1 -o build/sky130/table1.md`; edit the paper's table or the design, not this file. The report gates nothing.

Table I of "Design of Completion Detection Circuits for Self-timed Systems Operating in Subthreshold Regime" (Section III) gives the peak gain and the bandwidth of its AC-coupled amplifier for several coupling and load capacitances. We put the same Ccouple and Cload on our amplifier. Ccouple is the design's MIM made square on the kit's grid at the side of nearest capacitance, and Cload is added on amp_out. The model columns are the two-node response of `solvesense size` with Cload added to the wiring of amp_out, and they keep the 12.5024 fF of wiring beside the MIM. The ngspice columns are an .op and an .ac of the cdet schematic at tt from VLOG to amp_out with TRIG high (the auto-zero open), with Cload as an ideal capacitor from amp_out to VSS. The schematic carries none of the design's wiring estimates. Bandwidth is the distance between the two -3 dB points.

The paper's amplifier, process and load differ from ours. In the model our amp_out already carries 66.6 fF of its own, and the design's Ccouple is about 261 fF (248.6 fF of MIM and 12.5024 fF of wiring beside it). Absolute values are not expected to agree, so we compare the trend with Cload.

The paper gives no figure for Ccouple 270 fF at Cload 5 fF. That point is skipped in every comparison that needs it and is shown as absent.

## Ccouple

| Ccouple (fF) | MIM side (um) | MIM (fF) |
|---|---|---|
| 20 | 3.01 | 19.97 |
| 70 | 5.765 | 69.97 |
| 120 | 7.595 | 119.97 |
| 170 | 9.07 | 170.02 |
| 220 | 10.34 | 220.08 |
| 270 | 11.47 | 270.05 |

## Gain and bandwidth

| Ccouple (fF) | Cload (fF) | paper gain (dB) | paper BW (kHz) | model gain (dB) | model BW (kHz) | ngspice gain (dB) | ngspice BW (kHz) |
|---|---|---|---|---|---|---|---|
| 20 | 5 | 16.00 | 568.0 | 3.45 | 113.0 | 2.01 | 150.0 |
| 20 | 10 | 3.07 | 528.0 | 3.20 | 108.6 | 1.66 | 142.1 |
| 20 | 15 | 0.32 | 511.0 | 2.96 | 104.8 | 1.33 | 135.6 |
| 70 | 5 | 19.10 | 228.0 | 10.97 | 92.0 | 12.00 | 119.7 |
| 70 | 10 | 12.70 | 196.0 | 10.73 | 88.3 | 11.69 | 113.0 |
| 70 | 15 | 10.30 | 183.0 | 10.51 | 85.1 | 11.39 | 107.4 |
| 120 | 5 | 20.80 | 163.0 | 14.54 | 79.1 | 15.87 | 102.7 |
| 120 | 10 | 16.20 | 133.0 | 14.32 | 75.8 | 15.59 | 96.7 |
| 120 | 15 | 14.10 | 120.0 | 14.11 | 72.9 | 15.31 | 91.6 |
| 170 | 5 | 21.90 | 136.0 | 16.81 | 70.4 | 18.15 | 91.8 |
| 170 | 10 | 18.30 | 106.0 | 16.61 | 67.3 | 17.89 | 86.2 |
| 170 | 15 | 16.30 | 93.7 | 16.40 | 64.7 | 17.64 | 81.5 |
| 220 | 5 | 22.60 | 120.0 | 18.44 | 64.0 | 19.71 | 84.2 |
| 220 | 10 | 19.60 | 91.0 | 18.24 | 61.2 | 19.47 | 78.9 |
| 220 | 15 | 17.90 | 78.9 | 18.05 | 58.7 | 19.23 | 74.4 |
| 270 | 5 | absent | 111.0 | 19.67 | 59.3 | 20.85 | 78.6 |
| 270 | 10 | 20.60 | 81.6 | 19.48 | 56.6 | 20.63 | 73.5 |
| 270 | 15 | 19.00 | 69.6 | 19.30 | 54.2 | 20.41 | 69.2 |

## Trend with Cload

The gain drop is the peak gain at Cload 5 fF less the gain at each larger load, and the bandwidth ratio is the bandwidth at that load over the one at 5 fF. A figure falls where it drops strictly from each load to the next one that the source gives.

| Ccouple (fF) | source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF | gain falls | BW falls |
|---|---|---|---|---|---|---|---|
| 20 | paper | 12.93 | 15.68 | 0.930 | 0.900 | yes | yes |
| 20 | model | 0.25 | 0.49 | 0.961 | 0.928 | yes | yes |
| 20 | ngspice | 0.34 | 0.67 | 0.947 | 0.904 | yes | yes |
| 70 | paper | 6.40 | 8.80 | 0.860 | 0.803 | yes | yes |
| 70 | model | 0.23 | 0.46 | 0.960 | 0.924 | yes | yes |
| 70 | ngspice | 0.31 | 0.61 | 0.944 | 0.897 | yes | yes |
| 120 | paper | 4.60 | 6.70 | 0.816 | 0.736 | yes | yes |
| 120 | model | 0.22 | 0.43 | 0.958 | 0.922 | yes | yes |
| 120 | ngspice | 0.28 | 0.56 | 0.941 | 0.892 | yes | yes |
| 170 | paper | 3.60 | 5.60 | 0.779 | 0.689 | yes | yes |
| 170 | model | 0.21 | 0.41 | 0.957 | 0.919 | yes | yes |
| 170 | ngspice | 0.26 | 0.51 | 0.939 | 0.888 | yes | yes |
| 220 | paper | 3.00 | 4.70 | 0.758 | 0.657 | yes | yes |
| 220 | model | 0.20 | 0.39 | 0.956 | 0.917 | yes | yes |
| 220 | ngspice | 0.24 | 0.47 | 0.937 | 0.884 | yes | yes |
| 270 | paper | absent | absent | 0.735 | 0.627 | yes | yes |
| 270 | model | 0.19 | 0.37 | 0.955 | 0.915 | yes | yes |
| 270 | ngspice | 0.22 | 0.44 | 0.935 | 0.881 | yes | yes |

## Means over Ccouple

Each mean is taken over the Ccouple values at which every source gives the figure, so that the sources are compared over the same points.

| source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF |
|---|---|---|---|---|
| paper | 6.11 | 8.30 | 0.813 | 0.735 |
| model | 0.22 | 0.44 | 0.958 | 0.921 |
| ngspice | 0.29 | 0.57 | 0.941 | 0.891 |

The mean gain drops to 10 and 15 fF leave out Ccouple 270 fF.

## Monotonic fall

- paper: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- model: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- ngspice: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
