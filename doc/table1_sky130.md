# Table I of the paper against the cdet amplifier on SKY130

Written by `python -m solvesense table1 design/cdet_sky130.toml --paper tests/fixtures/table1_paper.tsv -f build/sky130/table1 -o build/sky130/table1.md`; edit the paper's table or the design, not this file. The report gates nothing.

Table I of "Design of Completion Detection Circuits for Self-timed Systems Operating in Subthreshold Regime" (Section III) gives the peak gain and the bandwidth of its AC-coupled amplifier for several coupling and load capacitances. We put the same Ccouple and Cload on our amplifier. Ccouple is the design's MIM made square on the kit's grid at the side of nearest capacitance, and Cload is added on amp_out. The model columns are the two-node response of `solvesense size` with Cload added to the wiring of amp_out, and they keep the 12.5024 fF of wiring beside the MIM. The ngspice columns are an .op and an .ac of the cdet schematic at tt from VLOG to amp_out with TRIG high (the auto-zero open), with Cload as an ideal capacitor from amp_out to VSS. The schematic carries none of the design's wiring estimates. Bandwidth is the distance between the two -3 dB points.

The paper's amplifier, process and load differ from ours. In the model our amp_out already carries 67.3 fF of its own, and the design's Ccouple is about 261 fF (248.6 fF of MIM and 12.5024 fF of wiring beside it). Absolute values are not expected to agree, so we compare the trend with Cload.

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
| 20 | 5 | 16.00 | 568.0 | 5.33 | 85.2 | 3.98 | 109.0 |
| 20 | 10 | 3.07 | 528.0 | 5.19 | 80.9 | 3.79 | 101.8 |
| 20 | 15 | 0.32 | 511.0 | 5.05 | 77.2 | 3.60 | 95.8 |
| 70 | 5 | 19.10 | 228.0 | 12.71 | 71.4 | 13.76 | 90.8 |
| 70 | 10 | 12.70 | 196.0 | 12.58 | 67.7 | 13.59 | 84.6 |
| 70 | 15 | 10.30 | 183.0 | 12.45 | 64.5 | 13.42 | 79.4 |
| 120 | 5 | 20.80 | 163.0 | 16.16 | 62.7 | 17.46 | 80.3 |
| 120 | 10 | 16.20 | 133.0 | 16.04 | 59.4 | 17.30 | 74.6 |
| 120 | 15 | 14.10 | 120.0 | 15.93 | 56.6 | 17.15 | 69.9 |
| 170 | 5 | 21.90 | 136.0 | 18.34 | 56.7 | 19.60 | 73.4 |
| 170 | 10 | 18.30 | 106.0 | 18.22 | 53.7 | 19.46 | 68.1 |
| 170 | 15 | 16.30 | 93.7 | 18.11 | 51.1 | 19.32 | 63.7 |
| 220 | 5 | 22.60 | 120.0 | 19.87 | 52.4 | 21.03 | 68.6 |
| 220 | 10 | 19.60 | 91.0 | 19.76 | 49.6 | 20.91 | 63.6 |
| 220 | 15 | 17.90 | 78.9 | 19.66 | 47.1 | 20.78 | 59.4 |
| 270 | 5 | absent | 111.0 | 21.02 | 49.1 | 22.08 | 65.0 |
| 270 | 10 | 20.60 | 81.6 | 20.92 | 46.4 | 21.96 | 60.2 |
| 270 | 15 | 19.00 | 69.6 | 20.83 | 44.1 | 21.84 | 56.1 |

## Trend with Cload

The gain drop is the peak gain at Cload 5 fF less the gain at each larger load, and the bandwidth ratio is the bandwidth at that load over the one at 5 fF. A figure falls where it drops strictly from each load to the next one that the source gives.

| Ccouple (fF) | source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF | gain falls | BW falls |
|---|---|---|---|---|---|---|---|
| 20 | paper | 12.93 | 15.68 | 0.930 | 0.900 | yes | yes |
| 20 | model | 0.14 | 0.28 | 0.950 | 0.906 | yes | yes |
| 20 | ngspice | 0.20 | 0.39 | 0.934 | 0.878 | yes | yes |
| 70 | paper | 6.40 | 8.80 | 0.860 | 0.803 | yes | yes |
| 70 | model | 0.13 | 0.26 | 0.949 | 0.904 | yes | yes |
| 70 | ngspice | 0.17 | 0.34 | 0.931 | 0.874 | yes | yes |
| 120 | paper | 4.60 | 6.70 | 0.816 | 0.736 | yes | yes |
| 120 | model | 0.12 | 0.24 | 0.948 | 0.902 | yes | yes |
| 120 | ngspice | 0.15 | 0.31 | 0.930 | 0.870 | yes | yes |
| 170 | paper | 3.60 | 5.60 | 0.779 | 0.689 | yes | yes |
| 170 | model | 0.11 | 0.22 | 0.947 | 0.901 | yes | yes |
| 170 | ngspice | 0.14 | 0.28 | 0.928 | 0.868 | yes | yes |
| 220 | paper | 3.00 | 4.70 | 0.758 | 0.657 | yes | yes |
| 220 | model | 0.10 | 0.21 | 0.946 | 0.899 | yes | yes |
| 220 | ngspice | 0.13 | 0.25 | 0.927 | 0.865 | yes | yes |
| 270 | paper | absent | absent | 0.735 | 0.627 | yes | yes |
| 270 | model | 0.10 | 0.20 | 0.946 | 0.898 | yes | yes |
| 270 | ngspice | 0.12 | 0.23 | 0.926 | 0.863 | yes | yes |

## Means over Ccouple

Each mean is taken over the Ccouple values at which every source gives the figure, so that the sources are compared over the same points.

| source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF |
|---|---|---|---|---|
| paper | 6.11 | 8.30 | 0.813 | 0.735 |
| model | 0.12 | 0.24 | 0.948 | 0.902 |
| ngspice | 0.16 | 0.31 | 0.929 | 0.870 |

The mean gain drops to 10 and 15 fF leave out Ccouple 270 fF.

## Monotonic fall

- paper: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- model: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- ngspice: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
