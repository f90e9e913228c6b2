# Hand sizing of cdet on SKY130

This is the first sizing of `design/cdet_sky130.toml`, made with equations (1) to (4) of "Design of Completion
Detection Circuits for Self-timed Systems Operating in Subthreshold Regime" before the sizing tool exists. It aims
at the ac, caps and iq rows at tt: gain of at least 12 dB, Ccouple of at most 270 fF with its perimeter term, and a
quiescent current of at most 200 nA. Every device is an LVT device, since the standard-threshold pair is too slow
at 0.4 V.

## Device parameters

The weak-inversion parameters come from `python -m solvesense characterise sky130`, one ngspice operating point
of each device at VGS = VDS = 0.2 V, tt and 27 C. The results are written into `solvesense/kits/sky130.toml`.

| device | size (um) | n | Is per square (nA) | Vt0 (V) | sigma (DIBL) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 / 0.5 | 1.39 | 552 | 0.518 | 0.020 |
| pfet_01v8_lvt | 4 / 1.0 | 1.67 | 173 | 0.442 | 0.042 |

## Amplifier

The diode pair mp1/mn1 and the inverter mp2/mn2 use the same fingers (PMOS 4 x 4 um / 1.0 um, NMOS 2 x 4 um /
0.5 um), so the inverter's trip point is the pair's operating point and amp_out rests where amp_in does. Equation (1)
puts both at 0.240 V, with 3.8 nA in each branch. The small-signal elements of equation (3) follow.

| element | value | from |
|---|---|---|
| Rin | 4.9 MOhm | 1 / (gm + gds) of mp1 and mn1 |
| A | 33 | gm / gds of the inverter, gds = sigma gm |
| Rout | 169 MOhm | 1 / gds of the inverter |
| Cin | 176 fF | gate capacitance of all four devices, drains of mp1/mn1, and A times Cgd of mp2/mn2 |
| Cload | 21 fF | drains and Cgd of mp2/mn2, gate of mres |
| Ccouple | 249 fF | the MIM model, see below |

Equation (3) then gives a peak of 17.2 dB and a -3 dB band from 24 kHz to 145 kHz. The ac bench on the schematic
gives 17.8 dB and 30 kHz to 203 kHz, and on the extracted layout 15.2 dB and 22 kHz to 161 kHz (both from
`signoff sim signoff/cdet_sky130.toml ac` at commit time). `tests/test_physics.py` holds the hand figures to the
schematic's within a band that a factor of 2 leaves.

The input time constant n UT (Cin + Ccouple) / 2 I_bias is 2.2 us, well inside the 20 us of the startup row.

Other amplifier sizings were tried against the 30 mismatch samples of the ac bench (`signoff sim
signoff/cdet_sky130.toml ac`, on the extracted layout unless marked). None reached 12 dB in every sample.

| PMOS fingers | NMOS fingers | gain at tt (dB) | worst sample (dB) |
|---|---|---|---|
| 2 x 4 / 0.5 | 1 x 4 / 0.5 | 17.4 (schematic) | 8.3 (schematic) |
| 4 x 4 / 0.75 | 2 x 4 / 0.75 | 14.9 | 10.8 |
| 4 x 4 / 1.0 | 2 x 4 / 1.0 | 15.4 | 9.2 |
| 4 x 4 / 1.0 | 3 x 4 / 0.5 | 14.1 | 10.7 |
| 4 x 4 / 1.0 | 4 x 4 / 0.5 | 13.6 | 8.1 |
| 4 x 4 / 1.0 | 2 x 4 / 0.5 (chosen) | 15.2 | 10.3 |

The low samples are those where the offset drives amp_out above 0.3 V, so that mp2 leaves saturation. A stronger
NMOS, which lowers the trip point, costs more in Cin than it gains in headroom.

## Capacitors

The SKY130 MIM model adds 0.15 um to each side, so C = 2 fF/um2 x (W + 0.15)(L + 0.15). A square of 11.0 um
gives 248.6 fF, of which 6.6 fF is the perimeter term. Magic's extraction adds about 12 fF of metal4 over metal3
between the same two nets under the capacitor, which the caps bench counts, so the extracted Ccouple is 260.7 fF.
We sized the capacitor for that sum. The first layout with 11.2 um read 280.8 fF and failed the row.

Cmono is 4.85 um square, 50.0 fF by the model.

## Monostable

The pulse width follows T = 0.69 Cmono R of equation (4). mres (PMOS 2 x 3 um / 0.5 um) sits with its gate on
amp_out, so it conducts with VSG = 0.16 V. Equation (1) with the PMOS fit gives 3.3 nA and a width near 3.3 us
for a swing of VDD / 2 on mono_n2. A transient of the schematic at tt gives 1.35 us at idle and 2.2 us when VLOG
dips by 70 mV for 1 us. The fit was made at L = 1 um and overstates the threshold of the 0.5 um device, which the
per-length fit of the sizing tool must mend. The widths will be matched to the adder's computation times with rca8.

The NOR2 uses 4 um devices, so that it pulls mono_n1 and Cmono down within the trigger. With 0.84 um devices the
NOR2 did not latch within a 200 ns trigger.

## Quiescent current

The amplifier draws 7.7 nA by equation (1). The iq bench reads 9.4 nA at tt on the extracted layout. The rest is
the leakage of the monostable and the buffer.

## Mismatch

With the kit's Pelgrom coefficients (5.46 mV um for the NMOS and 10.9 mV um for the PMOS), the input offset of the
amplifier is 2.7 mV (1 sigma), and A = 33 turns it into 90 mV at amp_out. This is far more than the 2.8 % a
millivolt of the pulse width can take, and it also moves amp_out off the high-gain point. The extracted layout
gives 10.3 dB in the worst of the 30 samples of amp_gain_mismatch, so that row stands in `signoff/pending`.
