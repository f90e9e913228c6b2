# Table I of the paper against the cdet amplifier on SKY130

Written by `python -m solvesense table1 design/cdet_sky130.toml --paper tests/fixtures/table1_paper.tsv -f build/sky130/table1 -o build/sky130/table1.md`; edit the paper's table or the design, not this file. The report gates nothing.

Table I of "Design of Completion Detection Circuits for Self-timed Systems Operating in Subthreshold Regime" (Section III) gives the peak gain and the bandwidth of its AC-coupled amplifier for several coupling and load capacitances. We put the same Ccouple and Cload on our amplifier. Ccouple is the design's MIM made square on the kit's grid at the side of nearest capacitance, and Cload is added on amp_out. The model columns are the two-node response of `solvesense size` with Cload added to the wiring of amp_out, and they keep the 12.1 fF of wiring beside the MIM. The ngspice columns are an .op and an .ac of the cdet schematic at tt from VLOG to amp_out with TRIG high (the auto-zero open), with Cload as an ideal capacitor from amp_out to VSS. The schematic carries none of the design's wiring estimates. Bandwidth is the distance between the two -3 dB points.

The paper's amplifier, process and load differ from ours. In the model our amp_out already carries 37.7 fF of its own, and the design's Ccouple is about 261 fF (248.6 fF of MIM and 12.1 fF of wiring beside it). Absolute values are not expected to agree, so we compare the trend with Cload.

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
| 20 | 5 | 16.00 | 568.0 | 3.10 | 187.5 | 0.82 | 252.1 |
| 20 | 10 | 3.07 | 528.0 | 2.62 | 177.2 | 0.22 | 233.3 |
| 20 | 15 | 0.32 | 511.0 | 2.16 | 169.0 | -0.34 | 219.1 |
| 70 | 5 | 19.10 | 228.0 | 10.70 | 153.8 | 10.90 | 203.8 |
| 70 | 10 | 12.70 | 196.0 | 10.25 | 144.9 | 10.35 | 187.6 |
| 70 | 15 | 10.30 | 183.0 | 9.81 | 137.8 | 9.84 | 175.3 |
| 120 | 5 | 20.80 | 163.0 | 14.30 | 132.8 | 14.84 | 175.7 |
| 120 | 10 | 16.20 | 133.0 | 13.87 | 124.8 | 14.34 | 161.0 |
| 120 | 15 | 14.10 | 120.0 | 13.46 | 118.3 | 13.86 | 149.8 |
| 170 | 5 | 21.90 | 136.0 | 16.59 | 118.4 | 17.18 | 157.3 |
| 170 | 10 | 18.30 | 106.0 | 16.19 | 111.0 | 16.72 | 143.5 |
| 170 | 15 | 16.30 | 93.7 | 15.80 | 104.9 | 16.28 | 133.0 |
| 220 | 5 | 22.60 | 120.0 | 18.23 | 107.9 | 18.79 | 144.3 |
| 220 | 10 | 19.60 | 91.0 | 17.84 | 100.9 | 18.36 | 131.2 |
| 220 | 15 | 17.90 | 78.9 | 17.48 | 95.2 | 17.94 | 121.2 |
| 270 | 5 | absent | 111.0 | 19.47 | 100.0 | 19.98 | 134.6 |
| 270 | 10 | 20.60 | 81.6 | 19.11 | 93.3 | 19.57 | 122.0 |
| 270 | 15 | 19.00 | 69.6 | 18.76 | 87.9 | 19.18 | 112.4 |

## Trend with Cload

The gain drop is the peak gain at Cload 5 fF less the gain at each larger load, and the bandwidth ratio is the bandwidth at that load over the one at 5 fF. A figure falls where it drops strictly from each load to the next one that the source gives.

| Ccouple (fF) | source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF | gain falls | BW falls |
|---|---|---|---|---|---|---|---|
| 20 | paper | 12.93 | 15.68 | 0.930 | 0.900 | yes | yes |
| 20 | model | 0.48 | 0.94 | 0.945 | 0.901 | yes | yes |
| 20 | ngspice | 0.60 | 1.16 | 0.926 | 0.869 | yes | yes |
| 70 | paper | 6.40 | 8.80 | 0.860 | 0.803 | yes | yes |
| 70 | model | 0.45 | 0.89 | 0.942 | 0.896 | yes | yes |
| 70 | ngspice | 0.55 | 1.06 | 0.921 | 0.860 | yes | yes |
| 120 | paper | 4.60 | 6.70 | 0.816 | 0.736 | yes | yes |
| 120 | model | 0.43 | 0.84 | 0.940 | 0.891 | yes | yes |
| 120 | ngspice | 0.50 | 0.98 | 0.916 | 0.852 | yes | yes |
| 170 | paper | 3.60 | 5.60 | 0.779 | 0.689 | yes | yes |
| 170 | model | 0.41 | 0.79 | 0.937 | 0.886 | yes | yes |
| 170 | ngspice | 0.47 | 0.91 | 0.912 | 0.846 | yes | yes |
| 220 | paper | 3.00 | 4.70 | 0.758 | 0.657 | yes | yes |
| 220 | model | 0.38 | 0.75 | 0.935 | 0.882 | yes | yes |
| 220 | ngspice | 0.43 | 0.85 | 0.909 | 0.840 | yes | yes |
| 270 | paper | absent | absent | 0.735 | 0.627 | yes | yes |
| 270 | model | 0.37 | 0.72 | 0.933 | 0.879 | yes | yes |
| 270 | ngspice | 0.41 | 0.79 | 0.906 | 0.835 | yes | yes |

## Means over Ccouple

Each mean is taken over the Ccouple values at which every source gives the figure, so that the sources are compared over the same points.

| source | gain drop 5 to 10 fF (dB) | gain drop 5 to 15 fF (dB) | BW ratio 10 / 5 fF | BW ratio 15 / 5 fF |
|---|---|---|---|---|
| paper | 6.11 | 8.30 | 0.813 | 0.735 |
| model | 0.43 | 0.84 | 0.939 | 0.889 |
| ngspice | 0.51 | 0.99 | 0.915 | 0.850 |

The mean gain drops to 10 and 15 fF leave out Ccouple 270 fF.

## Monotonic fall

- paper: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- model: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
- ngspice: gain falls at every Ccouple, and bandwidth falls at every Ccouple.
