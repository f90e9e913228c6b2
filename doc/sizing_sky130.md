# Sizing of cdet on SKY130

`design/cdet_sky130.toml` is written by `python -m solvesense size design/targets_sky130.toml`. The tool sizes the
amplifier, Ccouple and Cmono from the kit's weak-inversion fit and the limits of
`signoff/cdet_sky130.limits.toml`, and sets the trigger widths from the latch times. The sensor, the bleeder, the
monostable's gates and the buffer were sized against the vectors bench with the test load `rca8` (sections Test
load to Halved Cmono below) and are given in the targets file. Every device is an LVT device, since the
standard-threshold pair is too slow at 0.4 V. The first sizing, by hand with equations (1) to (4) of "Design of
Completion Detection Circuits for Self-timed Systems Operating in Subthreshold Regime", is described in the
sections Amplifier to Monostable; its amplifier was 4 x 4 um / 1.0 um PMOS and 2 x 4 um / 0.5 um NMOS in both
stages, with Cmono 8.5 um square.

## Device parameters

`python -m solvesense characterise sky130` fits equation (1) to each device type at each finger size that the
design files and the sizing candidates use. The LVT PMOS's current per um changes by up to 2.6 times between
0.84 and 4 um wide, so a fit holds at its own width only. Each fit runs ngspice at tt and 27 C over VGS = 0.05 to
0.30 V and VDS = 0.1 to 0.4 V, keeps the points at least 0.1 V below Vth, and fits n, Is per square and the DIBL
slope by least squares on log(Id), with Vt0 the model's Vth at VGS = VDS = 0.2 V. The output conductance (gds/gm)
and the capacitances are taken at that bias, with the drain strip shared as in an inner finger of the netlist.
The results are in `solvesense/kits/sky130.toml`. Some of them:

| device | W / L (um) | n | Is per square (nA) | Vt0 (V) | DIBL slope | gds/gm | worst fit error |
|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 4 / 0.5 | 1.385 | 546 | 0.518 | 0.0177 | 0.0202 | 2.4 % |
| pfet_01v8_lvt | 4 / 1.0 | 1.644 | 170 | 0.442 | 0.0388 | 0.0419 | 14 % |
| pfet_01v8_lvt | 3 / 0.5 | 1.84 | 129 | 0.387 | 0.0855 | 0.0943 | 13 % |

`tests/test_characterise.py` compares the fitted current with ngspice at six sizes and biases off the fit points,
each within 20 %. The same command draws 40 samples of the kit's mismatch model (`tt_mm`) at 1 x 0.5 and 4 x 1 um
and fits the Pelgrom coefficient: 6.26 mV um for the NMOS and 10.09 mV um for the PMOS. The kit's own mismatch
parameters give 5.46 and 10.89 mV um, within the sampling error of 40 draws.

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

Cmono is 8.5 um square, 149.6 fF by the model (see Monostable).

## Test load

`rca8` is eight 28-transistor mirror full adders (`design/rca8_sky130.toml`), with the carry gate, the sum gate and
the two output inverters sized as groups. At 0.4 V the LVT PMOS is far the stronger device (plan, Devices), so
every NMOS is 1.0 um / 0.5 um and every PMOS 0.42 um / 0.5 um. An inverter of those two devices switches at
0.262 V (ngspice DC sweep, tt). The carry inverter drives the next bit directly, so a full ripple passes 16 gates.

With the adder on an ideal 0.4 V supply its leakage is 0.57 nA with all operands low and 1.0 nA after 22 + 91.
A full rising ripple draws 59 fC with a peak of 277 nA, the falling ripple 52 fC, and 22 + 91 draws 18 fC (tt,
schematic, 5 ns step). Through the first sensor (20 um, no bleeder) the rising full ripple settled in 3.86 us and
the falling ones in 3.48 and 3.69 us.

## Sensor and bleeder

The adder's leakage sets VLOG's recovery after a computation, with the time constant C_VLOG n U_T / I_leak of the
plan's hazards. With 0.6 nA of leakage and about 280 fF on VLOG that is about 20 us, and VLOG was still recovering
when the next vector came. The dip on VLOG then follows the charge of the last few vectors rather than the activity
of the present one. In the first trials, any activity stretched the Request by about 2.5 us, whatever its length
(attempts A3 and A4 below). A constant sink `mbleed` on VLOG (nfet_01v8_lvt, 0.42 um / 2.0 um, gate on VDD,
about 12 nA) keeps the sensor's current above the leakage, so VLOG returns within about 1.7 us of the end of a
computation (vlog_recovery_ns of the pre-run ripples) and its dip tracks the adder's current. The bleeder adds to
the quiescent current and to VLOG's idle drop, so the sensor was widened from 4 to 6 fingers of 5 um / 0.35 um.
VLOG idles 52.7 mV below VDD (vlog_idle_mv), and the full carry is 4.9 us.

The bleeder is a device that the plan's block diagram does not show. It sits in the sensor stage and is drawn in
the device row of the layout like the others.

## Monostable

The pulse width follows T = 0.69 Cmono R of equation (4) only with a full swing on `mono_n1` and an inverter
threshold near VDD / 2. The NOR2 pulls `mono_n1` and Cmono down through the TRIG device (2 x 4 um / 0.5 um), and a
1 um / 0.5 um device on `mono_n3` holds the latch. The hold device is small, so that the inverter can raise
`mono_n3` within the trigger. The inverter (PMOS 0.84 um / 0.5 um, NMOS 2 um / 0.5 um) and the two buffer stages
use NMOS at 0.5 um and PMOS at 0.5 um. mres stays at 2 x 3 um / 0.5 um and Cmono is 8.5 um square (149.6 fF by
the model).

TRIG rises 150 ns after the operand edge and is 300 ns wide at tt. Without that delay the operand edges' kick on
VLOG (R19) reached `amp_out` during the trigger, and the full ripples gave their Request early (attempt B5). At ss
the trigger is 1000 ns wide and at ff 150 ns.

## Trials against the vectors bench

Each attempt below is a run of the vectors bench code (`solvesense.measure.vectors`, as `python -m solvesense
trial DESIGN --count 40` runs it) at tt with the pre-run and the first 40 vectors of `tests/cases/vectors.txt`,
on the schematic unless marked. The ripple margin is t_req - t_comp of the four pre-run ripples, least of the four.

| attempt | change from the line above | after settle (%) | correlation | saving (%) | least ripple margin (ns) | full carry (us) |
|---|---|---|---|---|---|---|
| A0 | first hand sizing, 20 um sensor, 400 ns trigger | 77.5 | 0.35 | 36.4 | 968 | 3.86 |
| A1 | balanced NOR2 (both NMOS 2 x 4 um / 0.5 um), inverter 1 / 0.5 and 0.42 / 1.0, Cmono 100 fF, 1 pF on VLOG | 27.5 | -0.33 | 78.9 | -2372 | 2.99 |
| A2 | A1 with the NOR2 hold device 1 um / 0.5 um, balanced buffer, VLOG capacitor at its 2 um minimum (9 fF) | 62.5 | 0.24 | 40.6 | 1388 | 3.85 |
| A3 | A2 with TRIG 150 ns after the operand edge | 95.0 | 0.41 | 0.7 | 1755 | 3.82 |
| A4 | A3 with 250 fF on VLOG | 100 | 0.70 | -26.1 | 1494 | 3.51 |
| B1 | A3 with the bleeder (0.42 um / 2.0 um) | 97.5 | 0.90 | 39.0 | -2124 | 5.94 |
| B2 | B1 with Cmono 130 fF | 100 | 0.95 | 32.6 | -1171 | 5.94 |
| B3 | B2 with a 30 um sensor | 100 | 0.93 | 22.9 | 136 | 4.92 |
| B4 | B3 with Cmono 140 fF | 100 | 0.94 | 20.9 | 348 | 4.92 |
| B5 | B3 with TRIG at the operand edge | 100 | 0.87 | 27.6 | -301 | 4.92 |
| B6 | B3 with 250 fF on VLOG | 100 | 0.85 | 21.8 | 75 | 4.85 |
| B7 | B3 with a 1 um / 1 um bleeder (about 30 nA) | 57.5 | 0.64 | 66.2 | -6588 | 8.91 |

In A1 `mono_n3` rose too slowly under the gate of the 8 um hold device, and every pulse ended with the trigger.
Attempts A1 to A4 show the recovery problem of the previous section. In B1 and B2 the random vectors met the rows,
but each full ripple gave its Request 0.8 to 2.1 us early, because the 64 mV idle drop of the 20 um sensor slowed
the adder to 5.9 us. B7 shows the same with more bleeder current. The decoupling capacitor of R19 was tried in A1,
A4 and B6. It lowered the correlation or the ripple margin once the bleeder was in, so it was not kept. From A2
to B7 a 9 fF MIM of the minimum size stood on VLOG in its place; the committed design has none.

B4 went to the extracted layout. `signoff sim signoff/cdet_sky130.toml vectors --corner tt` gave 11 % after
settling: every pulse ended with the trigger again. The extraction puts 1.1 fF between the TRIG and `mono_n3`
tracks and about 7 fF on `mono_n3`, and the inverter's 0.42 um / 1.0 um PMOS could no longer raise `mono_n3`
within the trigger. The layout's top channel now keeps TRIG away from `mono_n3` (0.43 fF left), and the inverter
and buffers were made stronger. These attempts ran on the extracted netlist of each layout (`signoff extract`),
over the same 40 vectors.

| attempt | change from B4 | after settle (%) | correlation | saving (%) | least ripple margin (ns) |
|---|---|---|---|---|---|
| C1 | tracks reordered only | 17.5 | -0.14 | 82.6 | -4048 |
| C2 | inverter PMOS 0.42 um / 0.5 um, buffer PMOS at 0.5 um | 100 | 0.88 | 10.7 | 452 |
| C3 | inverter 0.84 / 1.0 and 2 / 0.5, buffers doubled | 95.0 | 0.55 | 21.5 | -487 |
| C4 | inverter 0.84 / 0.5 and 2 / 0.5, buffer PMOS at 0.5 um | 100 | 0.87 | 15.9 | 15 |
| C5 | C2 with Cmono 130 fF | 100 | 0.86 | 14.1 | 25 |
| C6 | C2 with Cmono 120 fF | 100 | 0.84 | 17.6 | -389 |
| C7 | C4 with Cmono 150 fF (chosen) | 100 | 0.88 | 12.8 | 438 |
| C8 | C2 with TRIG 100 ns after the edge | 100 | 0.86 | 12.5 | 297 |

Over all 200 vectors on the extracted netlist, C2 gave 100 %, 0.79 and 10.5 %, C7 gave 100 %, 0.80 and 12.5 %
(least margin 756 ns, on 4E + 12), and C8 gave 100 %, 0.76 and 12.5 %. C7 is the committed design. In the whole
`signoff run signoff/cdet_sky130.toml` of CI at commit 504a0e2 (extracted `cdet`, schematic of `rca8`) it gave, at tt,
100 % after settling, correlation 0.799, saving 12.5 %, and at ss 53.5 %, 0.51 and 70.2 %, with a full carry of
62.5 us and every ripple early. amp_gain read 14.99 dB and ccouple 260.8 fF in the same run. After the pre-run
was made to repeat itself at 1 % of the full carry, `signoff sim signoff/cdet_sky130.toml vectors --corner tt` at
commit 13687c8 gives 100 %, 0.797 and 12.3 %, worst_comp_ns 4906, mean_delay_ns 4301, vlog_drop_mv 47.8, a least
margin of 742 ns over the draw, and every pre-run ripple's Request after its sum (least margin 500 ns).

The saving row is met by a margin of about 2.3 points. A straight-line fit of C7's 200 Requests gives
t_req = 3.22 us + 0.58 t_comp, and the idle Request (0 + 0) is 2.83 us, within the 3 us aimed at by R15. That
offset is the idle width that covers the quiet gaps of a ripple's tail, and it bounds the saving. At ss
(B3, 40 vectors) the full carry grows to 62.5 us, VLOG idles 109 mV low, and only 42.5 % of the Requests come
after the sum. The ss rows are stretch rows.

## Halved Cmono (R14)

The design-file patch `tests/faults/cmono_half_design.patch` halves Cmono from 149.6 fF to 74.8 fF. Both designs
were run on the schematics over the 200 vectors at tt (`python -m solvesense trial` on the design file and on the
patched copy). With the full Cmono every Request came after its sum (least margin 776 ns, 100 %, correlation 0.92,
saving 20.7 %). With half of it, 17 of the 200 Requests came early (91.5 %, least margin -1104 ns), and all four
pre-run ripples gave their Request 1.5 to 1.8 us early. The design follows the width law closely enough that the
three fault entries can catch the smaller capacitor. In sign-off on the extracted layout, both spec faults read
81.5 % after settling.

The table gives t_req - t_comp in ns for each vector, "first" with the full Cmono and "second" with half of it.
It was written by `python -m solvesense margins FULL/vectors.tsv HALF/vectors.tsv` from those two runs.

| vectors | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0+ first | 2477 | 2993 | 2310 | 2233 | 2300 | 1556 | 1931 | 2535 | 2042 | 1840 |
| 0+ second | 1489 | 1760 | 1376 | 1553 | 1166 | 457 | 1095 | 1652 | 1156 | 954 |
| 10+ first | 1574 | 1650 | 1473 | 1930 | 2284 | 2460 | 1820 | 1809 | 2054 | 2087 |
| 10+ second | 785 | 705 | 376 | 1251 | 1455 | 1283 | 882 | 1072 | 1161 | 1086 |
| 20+ first | 2251 | 2623 | 3166 | 2569 | 1612 | 1511 | 2595 | 2142 | 1977 | 2350 |
| 20+ second | 1623 | 1490 | 2224 | 1777 | 613 | -489 | 1562 | 1624 | 1247 | 1614 |
| 30+ first | 2608 | 2696 | 1929 | 1078 | 1290 | 1793 | 2318 | 1413 | 1668 | 1434 |
| 30+ second | 1723 | 1757 | 1239 | -78 | -370 | 1058 | 1481 | -43 | 620 | 696 |
| 40+ first | 1292 | 1661 | 2910 | 2386 | 1783 | 2282 | 1806 | 1717 | 1560 | 1864 |
| 40+ second | -561 | 610 | 2018 | 1712 | 1099 | 1599 | 1172 | 716 | 1083 | 719 |
| 50+ first | 2431 | 2554 | 1952 | 1322 | 1985 | 1769 | 1802 | 1956 | 2167 | 2029 |
| 50+ second | 1652 | 1773 | 1172 | -137 | 1206 | 880 | 697 | 1219 | 1281 | 1404 |
| 60+ first | 2568 | 2342 | 1764 | 1777 | 2370 | 2763 | 1801 | 2149 | 2068 | 2625 |
| 60+ second | 1787 | 1712 | 972 | 227 | 1589 | 2032 | 1170 | 1110 | 1180 | 1736 |
| 70+ first | 1753 | 1706 | 874 | 1645 | 1949 | 1764 | 2051 | 2081 | 2511 | 2007 |
| 70+ second | 1069 | 501 | -979 | 388 | 1161 | 310 | 1472 | 1296 | 1881 | 1425 |
| 80+ first | 1861 | 2478 | 2628 | 2403 | 2282 | 1606 | 1737 | 2048 | 2479 | 2076 |
| 80+ second | 512 | 1439 | 1852 | 1624 | 1455 | 1172 | 282 | 1260 | 1695 | 1191 |
| 90+ first | 2166 | 2233 | 1932 | 2017 | 2428 | 2693 | 1071 | 1362 | 2004 | 1655 |
| 90+ second | 1282 | 1239 | 1246 | 874 | 1444 | 1650 | -183 | -446 | 1224 | 356 |
| 100+ first | 1306 | 2330 | 2635 | 1804 | 1878 | 1704 | 2191 | 2534 | 2107 | 2606 |
| 100+ second | 253 | 1445 | 1794 | 1167 | 1293 | 705 | 1305 | 1695 | 1583 | 1570 |
| 110+ first | 2043 | 2746 | 1980 | 1882 | 1745 | 2378 | 1931 | 2625 | 2549 | 2354 |
| 110+ second | 1046 | 1967 | 1081 | 1193 | 1000 | 1597 | 576 | 1485 | 1670 | 1469 |
| 120+ first | 1889 | 2470 | 1775 | 824 | 1486 | 1518 | 1897 | 2199 | 1255 | 1726 |
| 120+ second | 836 | 1794 | 1033 | -271 | -356 | 826 | 856 | 954 | 410 | 469 |
| 130+ first | 2215 | 2139 | 1775 | 2411 | 2263 | 2033 | 2475 | 1425 | 1945 | 1969 |
| 130+ second | 1074 | 1568 | 931 | 1326 | 1324 | 1466 | 1740 | 112 | 937 | 1083 |
| 140+ first | 2157 | 2043 | 2501 | 2532 | 2135 | 2286 | 1756 | 1243 | 1885 | 2659 |
| 140+ second | 1311 | 1458 | 1661 | 1698 | 1511 | 1153 | 861 | -1104 | 1093 | 1819 |
| 150+ first | 2063 | 2101 | 2422 | 2565 | 2286 | 2530 | 2554 | 2049 | 2080 | 1979 |
| 150+ second | 1431 | 1421 | 1582 | 1725 | 1395 | 1699 | 1770 | 1415 | 1494 | 1345 |
| 160+ first | 2004 | 2180 | 2493 | 2692 | 3073 | 2263 | 1080 | 776 | 1374 | 1604 |
| 160+ second | 1012 | 1335 | 1450 | 1555 | 2096 | 1520 | 382 | -832 | -475 | 1020 |
| 170+ first | 1598 | 1761 | 1687 | 1180 | 1985 | 2346 | 1332 | 2035 | 1466 | 2518 |
| 170+ second | 1065 | 406 | 1165 | -969 | 780 | 1770 | 272 | 1194 | 357 | 1583 |
| 180+ first | 1922 | 1512 | 1058 | 1582 | 2682 | 2154 | 1755 | 2371 | 2469 | 2176 |
| 180+ second | 874 | 764 | -301 | -420 | 1788 | 1482 | 400 | 1633 | 1634 | 1426 |
| 190+ first | 2148 | 2090 | 2262 | 2361 | 2160 | 2356 | 1848 | 2441 | 2586 | 2230 |
| 190+ second | 1560 | 1000 | 1386 | 1525 | 1476 | 1423 | 1011 | 1442 | 1602 | 1347 |

Under the launch rule of the vectors bench (section Saving under the launch rule) the halved Cmono of both spec
faults gives 98.5 % after settling on the extracted layout (3 of 200 Requests early, correlation 0.747, saving
30.9 %; `signoff run` at commit beb3d9f), against 100 % with the full Cmono. Both entries are still caught, but
only just, since 2 early Requests of 200 would meet the row.

## Launch delay and the handshake rows

The handshake bench launches each pair a set delay after REQ rises. Its first run on the committed design, with a
provisional minimum launch delay of 50 ns, gave min_margin_ns = -95 at tt on the schematic: 11 of 24 launches cut
an addition off. The waveforms of the run at a 2 us delay show the cause. After a long computation VLOG comes back
to its idle level within about 2 us, but `amp_out` follows it down through Ccouple, undershoots to 0.19 V (idle
0.24 V), and returns only with the amplifier's low corner (30 kHz on the schematic, 21 kHz extracted, a time
constant of 5 to 7 us). Until then `mres` conducts harder, and the next Request comes 1 to 2 us early: the falling
full ripple after the rising one (FF + 01 to FF + 00) gave a Request 2118 ns after its edge against a sum that
settled after 4143 ns, where the vectors bench, whose edges come about 4 us after REQ rises, gives it 5215 ns.
Where the next pair comes before VLOG has recovered, its dip starts from a lower VLOG, `amp_out` rises less, and
the Request is again short. This is the memory of R17, and the minimum launch delay must outlast it.

Each run below is the handshake sequence at one launch delay at tt, on the schematic unless marked, through the
bench's own code (the pre-run, then `solvesense.measure.handshake.simulate` and `launches`); margins in ns.

| launch delay (ns) | 50 | 500 | 1000 | 2000 | 4000 | 6000 | 8000 | 10000 | 12000 | 16000 | 20000 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, schematic | -95 | -545 | | -2040 | -2583 | -527 | 355 | | 706 | 757 | |
| ff, schematic | -64 | -496 | 88 | 151 | 161 | | | | | | |
| tt, extracted `cdet` | | | | | | | -924 | -271 | 160 | 380 | 396 |
| ff, extracted `cdet` | | | 30 | 184 | 209 | | | | | | |

No trigger gave other than one pulse in any of these runs. The extracted layout needs a longer delay than the
schematic because its amplifier is slower. The design's minimum launch delay is therefore 12000 ns
(`launch_min_ns` in `[trigger]`), the least of these that passed at tt and ff on the extracted `cdet`; a 4-phase
pipeline around this block must wait that long after REQ rises. At ff VLOG recovers within 374 ns and the
amplifier is faster, and the same sequence passed from 1000 ns on.

Three attempts went at the cause, the amplifier's slow low corner, by making it faster. Each was run on the
schematic at tt; the amplifier's figures are the ac and iq decks on the schematic.

| attempt | change | amplifier | handshake margin (ns) at the launch delay | vectors, 40 at tt |
|---|---|---|---|---|
| H1 | mp1 and mp2 at L = 0.5 um with 2 fingers, mn1 and mn2 with 4 fingers | 15.1 dB, 99 to 676 kHz, amp_out 0.248 V, 30.9 nA | -244 at 200, -1036 at 1000, -1124 at 3000 | 97.5 %, 0.77, 35.4 %, all four ripples early |
| H2 | H1 with Cmono 10 x 10 um | as H1 | -241 at 200, -1029 at 1000, -221 at 3000, -8 at 5000 | not run |
| H3 | H1 with Cmono 11 x 11 um | as H1 | 452 at 3000, 600 at 5000 | 100 %, correlation 0.086, 24.7 %, least ripple margin 670 ns |

The faster amplifier forgets a computation within about 2 us, so the Request no longer depends on the one before,
but it also no longer follows the activity: `amp_out` falls back during a long ripple, the pulses cluster near
the idle width, and the correlation row (at least 0.6) fails. Two further runs with only the PMOS shortened
(mp1 and mp2 at L = 0.5 um with 2 fingers, 16.6 dB, 91 to 591 kHz, amp_out 0.261 V) gave -248 and -1024 ns at 200
and 1000 ns, and -233 and -1029 ns with Cmono 7 x 7 um. None was kept. The band that follows the adder's activity
without its memory is the sizing tool's (step 3), and the launch delay stays long until then.

## Startup

The startup bench (`signoff run` at commit 36df371, extracted `cdet` with the schematic of `rca8`) gives
valid_after_us = 27.17 at tt, against at most 20 us. Every short computation after the ramp was valid from the
first launch at 1.0 us (first_valid_us), but the full-carry confirmation failed at 1.0 us and at 14.0 us, where its
Request came 959 and 1087 ns after the edge against sums that settled after 4934 and 4675 ns, and passed at
27.17 us with a margin of 855 ns.
The launches are 13.18 us apart (resolution_us): the 12 us launch delay after each REQ rise and the short Request.

A second simulation placed the full carry as the first trigger at a fixed time after the same ramp, on the extracted
`cdet` at tt, one run a time: it failed at 2, 4, 6, 8, 10, 14 and 18 us (Requests 0.96 to 3.07 us after the edge)
and passed at 22 us with 18 ns of margin. The true valid time therefore lies between 18 and 22 us, and the bench's
27.17 us, the first launch after it, agrees. That sweep was a scratch script. Its committed form,
`tests/test_second_simulations.py`, repeats each of the bench's confirmations as a full carry at a fixed time in a deck
of its own (`doc/benches.md`, Startup bench).

The inner nets show the cause. The bench's own deck of that run, with `amp_in`, `amp_out` and `mono_n2` saved as
well and stopped at 80 us, gave:

| time (us) | 1 | 1.5 | 2 | 5 | 10 | 13 | 16 | 20 | 27 | 41 |
|---|---|---|---|---|---|---|---|---|---|---|
| VLOG (V) | 0.287 | 0.315 | 0.328 | 0.343 | 0.347 | 0.347 | 0.347 | 0.347 | 0.347 | 0.347 |
| amp_in (V) | 0.2816 | 0.2824 | 0.2773 | 0.2500 | 0.2411 | 0.2402 | 0.2405 | 0.2398 | 0.2396 | 0.2396 |
| amp_out (V) | 0.244 | 0.046 | 0.006 | 0.027 | 0.101 | 0.150 | 0.194 | 0.212 | 0.232 | 0.239 |

VLOG ends the ramp 60 mV below its idle level and creeps up through the sensor's diode within about 5 us. The
creep reaches `amp_in` through Ccouple and holds it about 40 mV above its operating point, which drives `amp_out`
to the ground rail. `amp_in` then decays with a time constant near 3 us (the hand figure of 2.2 us above), but
`amp_out` is that tail times the gain of 33, and it comes within 10 mV of its idle level only after about 27 us.
While `amp_out` sits low, `mres` pulls `mono_n2` hard and a long computation gets a short pulse: the idle Request
of the short computations grew from 952 ns at 1 us to 1148 ns at 14 us, 2760 ns at 27 us and 3230 ns at 42 us.
The settling time is thus about the input time constant times ln(A dV / e), with dV the kick at `amp_in` and e
the tolerance at `amp_out`, after VLOG's own creep, and not the 2.2 us alone (R8). The bench then rounds the time
up to the next launch, which the long launch delay of the handshake rows places 13 us later.

Four attempts, each on the schematic at tt (`python -m solvesense startup DESIGN -f FOLDER`, `handshake` and
`trial --count 40` likewise), S1 to S3 with a 3 us launch delay in place of 12 us (`launch_min_ns = 3000`). The committed sizing under the same
bench gives 16.53 us (resolution 3.97 us), and 27.56 us with its own 12 us delay.

| attempt | change | startup (us) | handshake margin (ns) at the launch delay | vectors, 40 at tt |
|---|---|---|---|---|
| S1 | H1: mp1 and mp2 at L = 0.5 um with 2 fingers, mn1 and mn2 with 4 fingers | 192.9, not confirmed after 26 confirmations | as H1 | as H1, all four ripples early |
| S2 | mp1 and mp2 at L = 0.5 um with 2 fingers | 9.69 (resolution 4.86) | -259 at 3000, 68 at 6000, 111 at 12000 | 100 %, correlation 0.485, 28.4 % |
| S3 | H3: H1 with Cmono 11 x 11 um | 10.92 (resolution 6.09) | as H3 | as H3, correlation 0.086 |
| S4 | mbleed with 2 fingers, at the 12 us launch delay | 359.0, not confirmed after 26 confirmations | -2095 at 12000 | 97.5 %, 0.961, 38.1 %, all four ripples early, full carry 6250 ns |

A faster amplifier settles sooner and lets the launch delay shrink, which is what the startup row needs, but as in
H1 to H3 it no longer follows a long ripple: S1's Request comes before every full ripple, so no confirmation can
pass, and S2 and S3 fail the correlation row (at least 0.6; 0.797 for the committed sizing over the 200 vectors).
S4 went at the other half of the cause, VLOG's creep after the ramp, with a stronger bleeder. VLOG then idles
71 mV below VDD (52.7 mV committed), the adder slows (full carry 6250 ns against 4906), and the Requests of the
long ripples come early; with 3 fingers (83 mV, 7559 ns) the handshake margin fell to -4240 ns, 82.5 % of the 40
vectors came after settling, and the startup run gave 384 us, not confirmed. The committed sizing gives 100 %,
0.945 and 20.8 % over the same 40 vectors. None was kept. The startup row stays in `signoff/pending` with 27.17 us and S2's 9.69 us on the schematic as the
best figure seen, for the sizing tool (step 3), which bounds the settling with VLOG's power-up (R8).

At ss the bench gives 1591 us, the end of the first run, not confirmed (stretch row ss_startup): the short
computations were valid from the 5th launch on, but five of the ten pairs of the draw at the full period got an
early Request (down to -12557 ns), so no launch is followed by valid ones alone and no confirmation ran.

## Handshake rows at the corners

`signoff run` at commit 36df371 ran the handshake bench on the extracted `cdet` with the schematic of `rca8`, at
launch delays of 12 and 24 us (VLOG recovers within 2.2 us at tt and ss and 0.36 us at ff, so the third delay is
the minimum and its run is taken over).

| corner | min_margin_ns | at 12 us | at 24 us | pulse_errors | trig_min_ns | trigger (ns) |
|---|---|---|---|---|---|---|
| tt | 159.7 | 159.7 | 393.5 | 0 | 94.3 | 300 |
| ff | 29.7 | 29.7 | 33.0 | 0 | 42.2 | 150 |
| ss (stretch) | -24263 | -12295 | -24263 | 0 | 268.1 | 1000 |

The design that `solvesense size` wrote since (section Sizing tool) gives 500.8 ns at tt, 20.4 ns at ff and
-24370 ns at ss, with no pulse error and latch times of 95.7, 43.3 and 264.9 ns (CI at commit d9cdfbf).

Each trigger outlasts the latch time of the loop by a factor of 3.2 (tt), 3.6 (ff) and 3.7 (ss).
`tests/test_latch.py` holds the latch time to the shortest trigger that still latches, found by bisection in a
second simulation. At ss the Requests of the long ripples come early, as in the vectors bench (53.5 % after
settling at ss).

Over the 10 mismatch samples at tt the least margin is -4081.75 ns (sample 1). Five samples are negative:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| min_margin_ns | -4082 | -3855 | 4549 | 3022 | -3982 | -1682 | 3282 | -3841 | 5701 | 665 |
| pulse_errors | 0 | 0 | 0 | 0 | 43 | 0 | 0 | 12 | 0 | 0 |
| launches unlatched | 72 of 72 | 72 of 72 | 0 | 0 | 69 | 0 | 0 | 67 | 0 | 0 |
| trig_min_ns | - | - | 101.4 | 85.7 | 175.2 | 107.8 | 82.2 | 250.2 | 97.5 | 96.7 |

In samples 1 and 2 no trigger latched the loop, so every REQ pulse is the trigger itself and each long addition is
cut off; in samples 5 and 8 most did not. Where the loop latches, the margin runs from -1682 to 5701 ns against
160 ns at tt, so the pulse width moves by microseconds with the sample. This is R2: the amplifier's offset, times
its DC gain, moves `amp_out` by about 90 mV at one sigma (see Mismatch below), `mres` then pulls `mono_n2` so hard that
`mono_n3` cannot rise within the trigger, or so weakly that the pulse is long. The row stays in `signoff/pending`
for the offset arithmetic of step 3. No sizing was tried against it here: the plan (Hazards) does that arithmetic
in the sizing step, and where Pelgrom area cannot close it, biases the gate of `mres` from a replica with `amp_out`
AC-coupled onto it, which is a change of the block that step 3 decides. The amplifier attempts above each failed
another row on the schematic at tt before mismatch.

## Sizing tool

This section gives the tool as it sized the design before the auto-zero; the section Auto-zero below gives its
present candidates, bounds and choice.

`solvesense size` tried every amplifier of the short list in `design/targets_sky130.toml` (diode pair mp1/mn1 of
2, 4 or 6 PMOS and 1, 2 or 3 NMOS fingers of 4 um, PMOS at L = 0.5 or 1 um, NMOS at 0.5 um, and the inverter
mp2/mn2 at 1, 1.5 or 2 times the pair's fingers), 42 candidates in all. For each it computes the small-signal
elements from the fits, adds the wiring estimate of the last extraction (20.1 fF on amp_in, 9.4 fF on amp_out,
1.64 fF between them and 12.1 fF beside the MIM, from the layout at commit d3898f4), and solves the two nodes
amp_in and amp_out for the response from VLOG. Equation (3) multiplies the Miller capacitance by the DC gain onto
amp_in, which holds only well below the output pole; with 8.5 fF between the nodes that moved the upper corner of
the first sizing from 143 to 110 kHz against 158 kHz on the extracted layout, so the two-node form is used.
`tests/test_size.py` holds the predicted peak gain to the hand formula of equation (3), A Cc Rin / (tau1 + tau2),
within 1.5 dB, and shows that the two-node response is equation (3) when the Miller capacitance is zero.

Each candidate is held to these bounds; the figures are the tool's report for the committed design.

| row | bound | value | limit |
|---|---|---|---|
| amp_gain | predicted peak gain, with 3 dB kept for the model | 15.58 dB | at least 15 dB |
| band | low corner, which must hold amp_out up over a full ripple of 4906 ns | 22.5 kHz | at most 32.4 kHz |
| band | high corner, which must follow within half the idle Request | 191 kHz | at least 112 kHz |
| ccouple | 11 x 11 um MIM with its perimeter term and the wiring beside it | 260.7 fF | at most 270 fF |
| quiescent | both amplifier branches and the bleeder | 30.9 nA | at most 200 nA |
| startup | VLOG's creep (4 us) and the input time constant times ln(A dV / 10 mV) | 17.3 us | at most 20 us |
| amp_gain_mismatch | room of amp_out in the gain window less 3 sigma of its offset | -122 mV | at least 0 |

An infeasible row stops the tool with the row's name, a non-zero exit and no file written. The offset row is
met by no candidate, so it ranks them instead: the tool takes the most room, then the higher gain, then the lower
current. Nine candidates meet every other bound, and the chosen amplifier is mp1 4 x 4 / 1, mn1 3 x 4 / 0.5,
mp2 8 x 4 / 1 and mn2 6 x 4 / 0.5 um. The startup bound is the settling after VLOG's creep, which the waveforms
of the startup section showed to be the input time constant times the logarithm of the gain times the kick at
amp_in over the tolerance at amp_out. It gives 17.3 us, against 27.1 us from the bench, whose launches are 13 us
apart. The extraction of the first sizing settled between 18 and 22 us.

Cmono follows equation (4) with mres taken as a resistor VDD / I at amp_out's idle level, scaled by a width
factor of 0.936. That factor is the measured idle Request of the first sizing (vector 0 of the vectors bench,
2851 ns on its extracted layout, signoff run at commit 36df371) over the 3047 ns that the law gives it. With
mres at 16.0 nA the chosen amplifier needs 176 fF, so Cmono is 9.2 um square. The sized design's idle Request is
3031 ns, 6.8 % over the 2837 ns that the tool predicts. The trigger widths are three times the latch time of
the handshake bench at each corner, rounded up to the series 1, 1.5, 2, 3, 5: 300, 1000 and 150 ns at tt, ss and
ff.

Two amplifiers were run in full before this one was kept, each through the whole `signoff run` in a copy of the
project:

| design | Cmono (um) | vectors at tt | handshake tt, ff (ns) | gain, worst sample (dB) | model ratios |
|---|---|---|---|---|---|
| first sizing | 8.5 | 100 %, 0.797, 12.3 % | 160, 30 | 14.99, 8.33 | not printed |
| tool's choice with Cmono to the nearest 0.5 um | 9.0 | 100 %, 0.847, 12.7 % | 263, -12 | 14.03, 9.73 | 1.25, 0.60 (equation (3)) |
| the same with Cmono 9.5 um (ff and vectors only) | 9.5 | 100 %, 0.865, 8.5 % | -, 67 | - | - |
| committed: tool's choice with the width factor and 0.1 um steps (CI at commit d9cdfbf) | 9.2 | 100 %, 0.855, 11.0 % | 501, 20 | 14.03, 9.73 | 1.19, 0.98 |
| first sizing's diode pair with the inverter doubled | 8.5 | 100 %, 0.817, 10.7 % | -, 77 | 14.99, 9.07 | 1.21, 0.96 |

Between 9.0 and 9.5 um of Cmono the ff margin and the saving trade about 80 ns against 4 %, so the 0.1 um step
and the width factor were needed to meet both. The committed design keeps every row that the first sizing met.

## Model rows

The ac bench prints the model's prediction from the design file over the simulated figures. On the extracted
layout at tt the tool predicts 15.58 dB and 22.5 to 191.0 kHz, and the bench gives 14.03 dB and 22.6 to
193.7 kHz, so gain_model_ratio is 1.19 and bw_model_ratio 0.98, both within 0.67 to 1.5 (CI at commit d9cdfbf;
the same figures came from the run in a copy before it).

## Offset budget

The input-referred offset is the difference between the diode pair's operating point and the inverter's trip
point. A threshold step in one device moves a balanced pair's point by that device's share, (1/n) over the
pair's sum of 1/n, so the tool adds the four devices' Pelgrom sigmas with those weights. For the committed
amplifier that is 2.21 mV at the input and, times the DC gain, 73.3 mV at amp_out. The predicted gain stays at
12 dB or more while amp_out idles between 0.070 and 0.328 V (a gain ratio computed from equation (1) with its
drain term, which falls as either device leaves saturation), so the idle level of 0.231 V leaves 97 mV of room on
the high side, 122 mV short of three sigma.

Two comparisons hold the arithmetic. Over 30 instances of the schematic, each with its own draw of the kit's
mismatch model, amp_out spreads by 59.2 mV (`test_offset_at_amp_out_against_30_mismatch_samples`), and over the
30 samples of the extracted ac bench by 47.6 mV. The prediction is 1.2 and 1.5 times these, so it errs on the
safe side. The extracted samples whose amp_out idles above about 0.31 V or below 0.06 V are those under 12 dB,
as the window predicts.

Attempts against amp_gain_mismatch, each the extracted ac bench over its 30 samples (`signoff sim
signoff/cdet_sky130.toml ac --samples 30` on the variant's own layout, built in a copy of the project):

| attempt | change from the first sizing | gain at tt (dB) | worst sample (dB) | under 12 dB | sigma of amp_out (mV) |
|---|---|---|---|---|---|
| - | first sizing | 14.99 | 8.33 | 7 | 79.2 |
| O1 | inverter 1.5 times (mp2 6, mn2 3 fingers) | 15.04 | 11.15 | 1 | 58.3 |
| O2 | O1 with the mn2 fingers 4.15 um wide, amp_out 23 mV lower | 15.41 | 11.97 | 1 | 61.6 |
| O3 | inverter 2 times | 14.99 | 9.07 | 4 | 70.3 |
| O4 | inverter 3 times | 14.32 | 9.91 | 3 | 66.6 |
| O5 | mp1 and mp2 at L = 0.75 um | 14.35 | 9.96 | 6 | 66.9 |
| O6 | O3 with mp1 and mp2 at L = 0.75 um | 14.36 | 9.14 | 5 | 47.6 |
| O7 | mn2 fingers 4.2 um wide, amp_out 31 mV lower, no other change | 15.46 | 6.67 | 4 | 81.7 |
| O8 | a diode-connected pair at amp_out, 1/16 of the inverter | 7.97 | 6.11 | 30 | 16.0 |
| O9 | the tool's choice (committed) | 14.03 | 9.73 | 4 | 47.6 |

Area and the inverter ratio lower the spread by at most a third, and moving amp_out toward the middle of the
window (O2, O7) helps only once the spread is small. The diode-connected load of O8 sets the DC gain by a ratio
and cuts the spread to 16 mV, but the midband gain falls to 8 dB with it. Three sigma inside the window needs
about 40 mV of spread at amp_out, about 0.6 times the least product of DC gain and input offset that a candidate of the
short list reaches. The plan's replica-biased gate of `mres` would make the pulse width independent of amp_out's
DC level, but not the amplifier's own gain, which this row measures. amp_gain_mismatch therefore stays in
`signoff/pending` with 9.73 dB, the committed design's figure. O2 reached 11.97 dB on these 30 samples but leaves
the same 3-sigma shortfall, and it was not run against the other rows.

## Quiescent current

The amplifier draws 7.7 nA by equation (1) and the sensor's bleeder about 12.6 nA (30 nA/um for nfet_01v8_lvt at
L = 2 um in the plan's Devices table). The iq bench reads
19.26 nA at tt on the extracted layout, and 14.9 to 22.8 nA over its 30 mismatch samples (`signoff sim
signoff/cdet_sky130.toml iq`). The rest is the leakage of the monostable and the buffer.

## Mismatch

With the kit's Pelgrom coefficients (5.46 mV um for the NMOS and 10.9 mV um for the PMOS), the input offset of the
first sizing's amplifier is 2.7 mV (1 sigma), and A = 33 turns it into 90 mV at amp_out. This is far more than
the 2.8 % a millivolt of the pulse width can take, and it also moves amp_out off the high-gain point. Its
sign-off run gave 8.33 dB in the worst sample of amp_gain_mismatch (sample 30, 7 of 30 under 12 dB). The sized
design gives 9.73 dB (sample 13, 4 of 30 under 12 dB); the section Offset budget holds the arithmetic and the
attempts. Over the 10 samples of the handshake bench the sized design latched every trigger and gave no pulse
error, but six samples are negative, down to -4167.75 ns in sample 8, since the offset still moves the pulse
width by microseconds (R2).

## Saving under the launch rule

The vectors bench now holds every edge of the draw at least the design's least launch delay (12 us) after the REQ
rise before it (R21, `doc/benches.md`). Its period at tt grew from 9820 ns to 17800 ns. A Request of the draw then
ended 460 ns later than the ripples' longest, and the draw ran again at 18710 ns. On the committed design (extracted
`cdet`, schematic of `rca8`, `signoff run` on the tree of commit ab41be2) the three rows read:

| period (ns) | after settle (%) | correlation | saving (%) | mean t_req (ns) | least margin (ns) | fit of t_req |
|---|---|---|---|---|---|---|
| 9820, edges 4.0 to 6.1 us after a REQ rise (CI at commit c8f6250) | 100 | 0.855 | 10.97 | 4370 | 864 | 3.36 us + 0.54 t_comp |
| 18710, every edge at least 12.4 us after a REQ rise | 100 | 0.947 | 3.18 | 4752 | 1458 | 3.77 us + 0.53 t_comp |

The saving row is missed. The inner nets give the cause. The schematic trial of the first 40 vectors saved
`amp_out` at both periods (`python -m solvesense trial DESIGN --count 40`, the first with `launch_min_ns = 0` in a
copy of the design file). At 9820 ns `amp_out` stood at 0.2167 V on average at the operand edges, and 0.1936 V
after a long addition, against its idle 0.232 V, because the undershoot after a computation decays with the input
time constant of several microseconds (R17). `mres` then conducted harder and every Request was shorter (mean
3764 ns). Under the launch rule `amp_out` is within 5.4 mV of idle at every edge, and the mean Request is 3938 ns.
The saving of 10.97 % thus came from edges that broke the design's own launch delay, the hazard of R21.

Six attempts went at the row on the extracted `cdet`, each built in a copy of the project and run with
`signoff sim signoff/cdet_sky130.toml vectors --corner tt` and `handshake` at tt and ff (no samples):

| attempt | change | saving (%) | correlation | handshake tt (ns) | handshake ff (ns) |
|---|---|---|---|---|---|
| L1 | Cmono 8.9 um | 5.74 | 0.942 | 121.4 | -26.9 |
| L2 | `launch_min_ns` 10000 | 3.97 | 0.942 | 202.4 | 20.1 |
| L3 | amplifier mn1 2 and mn2 4 fingers (16.6 dB predicted), Cmono 8.9 um | -2.48 | 0.943 | 1063.7 | 157.1 |
| L4 | L3 with Cmono 8.3 um | 3.20 | 0.933 | 192.1 | 37.5 |
| L5 | L3 with Cmono 8.5 um, the sizing tool's Cmono for that amplifier | 1.29 | 0.937 | 504.5 | 77.4 |
| L6 | mn1 1 and mn2 2 fingers (17.8 dB predicted), Cmono 8.3 um | -11.69 | 0.923 | 1524.9 | 303.3 |

Every attempt kept 100 % after settling and no pulse error. The binding row is the handshake at ff, whose
least margin is the rising full ripple launched by one operand bit (FF + 01 after FF + 00 and after AA + 55):
there the Request ends 21 ns after the sum. More gain lengthens that Request at ff and the long ones at tt alike,
and a smaller Cmono shortens both. Over L1 to L5 and the committed design the saving falls by about 0.05 points
for each ns of margin at ff, so 10 % would need about -106 ns at ff in both families. The row is out of reach for
this amplifier and monostable under the launch rule. It stays in `signoff/pending` with 3.18 %, the committed
design's figure. L1's 5.74 % is the best reached, and it fails the handshake at ff; L2's 3.97 % is the best that
keeps every other row. The auto-zero and the centred amplifier of the next step (the plan's Hazards) remove the
memory that the launch delay waits for.

## Auto-zero

A PMOS switch `mzero` (0.42 / 0.35 um, the probe's size of the third review) now closes the inverter on itself
from `amp_out` to `amp_in` while `buf_n` is low, that is from a REQ rise to the next trigger. Every computation
therefore starts from the inverter's own trip point, and the switch opens once the trigger has latched the
monostable. In the layout `mzero` sits beside the inverter, with the output buffer next to it, so `buf_n`'s gate
track runs next to the device row and a VSS track lies between it and the amplifier's tracks. The first placement
(the buffer at the far end of the row) left 0.169 fF between `buf_n` and `amp_out`. With the buffer beside the
switch and every jumper kept 0.4 um from the device pins' lines, the extraction holds 0.051 fF to `amp_in` and
0.037 fF to `amp_out` (`signoff extract`, caps bench at tt). Both are in the wiring estimate of the targets file,
and the tool prints the kick that they give at the opening (1.5 mV at `amp_out`). The simulated kick on the
extracted layout is about 9 mV, mostly `mono_n1`'s fall through its 1.17 fF to `amp_out` while the switch is still
closed.

### Sizing

`solvesense size` now takes the inverter mp2/mn2 from the short list and makes the diode pair its replica with the
widths divided by 1, 2, 4 or 8 (`pair_divider`), so both share one trip point and a smaller pair settles slower.
Candidates whose pair size has no kit fit are counted and left out (22 of 78). The bounds changed in two places.

- amp_gain_mismatch. The closed switch holds `amp_out` at the trip point, whose spread is the inverter's own offset
  (1.45 mV sigma by Pelgrom). Once open, `amp_in` creeps towards the pair's point with the input time constant,
  so over the idle width `amp_out` moves by the open-loop offset at `amp_out` times 1 - exp(-T / tau_in). The room
  of the trip point in the gain window less 3 sigma of both is the bound; the tool ranks by it, then the gain,
  then the current.
- startup. REQ is high after the ramp, so the closed loop, not the input time constant, settles VLOG's creep:
  (Ccouple + Cin + Cload) Rout / A, 1.73 us for the chosen amplifier.

The tool also prints the idle width's spread: mres's own threshold (5.83 mV sigma at 2 x 3 / 0.5 um), the trip
point and half the drift, through the 1 / (n UT) slope of mres, give 50 % sigma; with the adder's own 7.6 % (its
full carry ran 4714 to 5867 ns over ten samples at review) the handshake under mismatch asks 3 sigma, 4165 ns, of
margin on the full carry. The aimed line is t_req = 2658 ns + 1.307 t_comp. The trigger delay of each corner is
the typical 150 ns scaled by the logic's own full carry from an ideal supply: 150, 540 and 60 ns at tt, ss and ff.

The chosen amplifier is mp2 8 x 4 / 1 and mn2 4 x 4 / 0.5 um with the pair divided by 4 (mp1 2 x 4 / 1, mn1
1 x 4 / 0.5 um): 19.37 dB predicted, 14.5 to 126.3 kHz, tau_in 6.3 us, trip point 0.238 V against a window of
0.056 to 0.343 V, 12 mV short of 3 sigma. The trip point is 38 mV above the window's middle. The candidates that sit
nearer the middle have a stronger NMOS and more pair current, so a shorter tau_in and more drift, and less room
after it. Cmono is 8.2 um from an idle Request target of 2650 ns (the value that kept the ff handshake and the
saving together in trial A10 below).

### Trials on the schematic

Each trial ran `python -m solvesense handshake` at ff and `trial --count 40` at tt on the schematics, one run a
core, with the launch delay at 3 us; the handshake at tt and startup where given. Trigger delays: 150 ns at tt,
60 ns at ff unless named.

| trial | change from the design before this step | ff handshake (ns) | 40 vectors at tt | other |
|---|---|---|---|---|
| A1 | `mzero` only, ff delay 150 ns | -503.6 | 100 %, 0.932, 19.1 % | tt handshake 571.2 ns, startup 4.78 us |
| A2 | A1 with the ff delay at 0, 25 and 50 ns | -180.2, -134.1, -104.8 | - | the kick is sensed at 0 ns |
| A3 | A1, Cmono 9.8 um | -39.9 | 100 %, 0.905, 16.6 % | |
| A4 | mn1 2, mn2 4 fingers, Cmono 8.9 um | 33.3 | 100 %, 0.899, 15.0 % | tt 1018.6 ns, startup 4.78 us |
| A5 | A4 with Cmono 8.7 um | 3.3 | 100 %, 0.904, 15.9 % | |
| A6 | mn1 1, mn2 2 fingers, Cmono 8.3 and 7.9 um | 184.9, 115.0 | 7.1 %, 9.8 % | |
| A7 | A4 with the pair divided by 8 (mp1 1 x 4 / 1, mn1 1 x 2 / 0.5), Cmono 8.9 um | 276.9 | 100 %, 0.863, 2.9 % | tt 1901.8 ns |
| A8 | A7 with Cmono 7.5, 7.0 and 6.5 um | 62.7, -64.0, -186.8 | 11.0 %, 14.2 %, 17.6 % (0.921 to 0.945) | |
| A9 | the tool's choice (pair divided by 4), Cmono 8.2 um | 100.4 | 100 %, 0.897, 11.0 %, t_req = 3415 ns + 0.522 t_comp | |

A2 shows why the ff delay cannot go to zero: the switch then opens during the operand edges' kick, and the
amplifier takes VLOG's fall from the kick's top for a shorter computation. The ff margin and the saving trade as
before, at about 0.03 points of saving for each ns at ff across A4 and A5 and across the Cmono values of A8.

### The committed design on the extracted layout

From `signoff run` on the committed tree, extracted `cdet`, schematic `rca8`:

| row | figure | before |
|---|---|---|
| startup | 5.04 us, resolution 4.03 us | 27.14 us |
| amp_gain (.ac, TRIG high) | 17.57 dB, 14.9 to 129.6 kHz | 14.03 dB |
| model ratios | gain 1.23, bandwidth 0.975 | 1.19, 0.98 |
| handshake_margin at a 3 us launch delay | 1643.3 ns at tt, 39.8 ns at ff, no pulse errors | 500.8 and 20.9 ns at 12 us |
| vectors at tt | 100 %, 0.931, -7.22 % | 100 %, 0.947, 3.18 % |
| t_req line | 4153 ns + 0.598 t_comp | 3.77 us + 0.53 t_comp |
| quiescent | 21.2 nA, 17.5 to 24.9 nA over 30 samples | 19.3 nA |
| ccouple | 260.8 fF | 260.8 fF |
| idle amp_out, switch closed (iq bench) | 0.2396 V, 1.04 mV sigma over 30 samples | - |
| amp_gain_mismatch | 16.04 dB worst (sample 3), none of 30 under 12 dB, from the transient | 9.73 dB, 4 of 30 (.ac) |
| handshake_margin_mismatch | -128.5 ns worst (sample 9), 3 of 10 negative | -4167.75 ns, 6 of 10 |

The peer figures at tt: sensor_penalty 2.64, ideal_saving_pct 62.0, saving_ratio -0.117 (0.051 before) and
cycle_ratio 4.44 (8.99 before). The shorter launch delay brings the cycle ratio down; the longer Requests of the
higher-gain amplifier take the saving ratio below zero.

The handshake bench prints the switch's opening against VLOG's events (R25). At tt the switch opens 241 ns after
the operand edge and the latest kick ends at 212 ns, so the switch stays closed through the kick. At ff it opens at 100 ns; the latest
kick ends at 70 ns, but the earliest dip, on a vector without a kick, starts 5 ns after its edge, before the trigger
has even latched (42 ns). The ff margin is met all the same, and A2 shows that an earlier opening loses more.

The least launch delay was measured again on the extracted `cdet` (`signoff sim ... handshake --corner tt,ff` in a
copy with `launch_min_ns` changed): at 1.5 us the margins are 1175.3 ns at tt and 39.8 ns at ff, so 1.5 us also
holds at the nominal point. Over the ten mismatch samples the worst margin falls from -128.5 ns at 3 us to -1067.5
ns at 1.5 us, so the design file keeps 3 us.

### Gain under mismatch

amp_gain_mismatch is now read from the ac bench's transient, which opens the switch and drives VLOG with a 1 mV sine
at the band's centre (`doc/benches.md`). At tt without mismatch it reads 17.28 dB against 17.57 dB from the .ac at
its peak on the extracted layout, and `tests/test_measure_ac.py::test_sensing_gain_against_the_ac_sweep` holds it
within 1 dB of the .ac at the same frequency on the schematic (19.64 against 19.95 dB when written). The fitted
period starts a quarter period after the opening, because the opening kick (about 9 mV on the extracted layout)
decays over a few microseconds, and a fit from 0.5 us read 11.99 dB at tt and 7.41 dB at worst over the samples in
the first full run. The run also ended too soon for two samples whose band centre lay low; it now lasts 1.6 periods.

Over the 30 samples (`signoff sim signoff/cdet_sky130.toml ac --corner tt --samples 30`) the transient gives 16.04 dB
at worst (sample 3), so the row is met; the closed `amp_out` spreads by 1.6 mV sigma. The .ac at the open point of
the same samples gives 9.40 dB at worst, and `amp_out` moves by up to 96 mV over the fitted period as `amp_in`
creeps towards the pair's point, so the gain holds while the amplifier drifts within the window. The tool's room
bound (12 mV short of 3 sigma) errs on the safe side here.

### Handshake under mismatch

Three designs ran the handshake bench over the ten mismatch samples at tt (`signoff sim ... handshake --samples 10`,
the first two on the schematic of `cdet` in a copy of the project):

| attempt | design | worst margin (ns) | negative samples | sigma (ns) | tool's width spread | saving kept |
|---|---|---|---|---|---|---|
| M1 | A4 (pair divided by 2, tau_in 3.3 us) | -2836.0 (sample 3) | 4 of 10 | 2240 | drift 48 mV, width about 60 % | 15.0 % (40 vectors, schematic) |
| M2 | A8 at Cmono 7.5 um (pair divided by 8, tau_in 12.9 us) | -1548.6 (sample 3) | 2 of 10 | 1330 | drift 29 mV, width about 40 % | 11.0 % (40 vectors, schematic) |
| M3 | committed (pair divided by 4, tau_in 6.3 us), extracted `cdet` | -128.5 (sample 9) | 3 of 10 | - | drift 37 mV, width 50 % | -7.22 % (200 vectors, extracted) |

The adder's own spread over the same samples was 4688 to 5717 ns (M1) and 4896 to 6075 ns (M2). The spread of the
margin follows the tool's drift figure, and the nominal margin (1643 ns in M3) is well short of the 4165 ns that 3
sigma asks. The row stays in `signoff/pending`; the lever is a slower pair, as for the gain.

### Vectors under mismatch and the halved Cmono

The vectors bench ran once over ten mismatch samples at tt as a study (`signoff sim signoff/cdet_sky130.toml vectors
--corner tt --samples 10`, extracted `cdet`, schematic `rca8`). Every sample kept 100 % after settling, and the
correlation ran from 0.741 to 0.952, but the saving ran from -66.6 % to 9.73 %, so none of the ten met all three
rows (ten of ten met the first two). The samples' full carries ran from 4640 to 6246 ns and their t_req intercepts
from 3545 to 6687 ns. The study gates nothing.

The three halved-Cmono faults ran in `signoff run --only faults`. The LVS entry is caught. Both spec entries give
99.0 % after settling (2 of 200 early), t_req = 2792 ns + 0.550 t_comp and a saving of 21.98 %, at the row's limit,
so request_after_settle/schematic passes with the fault and the entries are not caught. They stand in
`signoff/pending` as misses. Before the auto-zero they read 98.5 %.

## Sensor cost

The sensor's drop slows the adder that it senses (R28). This step measures the paper's trade-off between the
amplifier's gain and the sensor's delay (Section III of the paper) and moves the design along it.

### The model in the tool

`solvesense size` now sizes the sensor too. During a full ripple the adder draws its ideal-supply mean current,
less as VLOG sinks: its charge falls with the supply and its carry grows e-fold with each `carry_efold_mv` of drop.
The drop settles where the sensor's fit carries that current and the bleeder's. The sensor's time constant on VLOG
is tens of ns against a carry of microseconds, so the tool treats the drop as settled. With the bypass the whole
drop is the dip; without it the idle drop (the adder's rest current and the bleeder through the sensor) comes off.
The predicted sensor_penalty is exp(drop / carry_efold_mv). The gain that a dip asks is the one that lifts
`amp_out` by `hold_mv` (80 mV, which holds mres at about a seventh of its idle current). The tool takes the
least-penalty sensor of the list whose asked gain the chosen amplifier reaches after its 3 dB margin.

The load figures come from `python -m solvesense ripple design/rca8_sky130.toml` (rca8 alone on an ideal supply,
FF + 00 to FF + 01, tt):

| supply (V) | full carry (ns) | mean current over the ripple (nA) | rest current (nA) |
|---|---|---|---|
| 0.40 | 1751 | 22.60 | 0.793 |
| 0.38 | 2156 | 17.26 | 0.686 |
| 0.36 | 2799 | 12.52 | 0.617 |

The least-squares fit of ln(carry) over the three supplies gives an e-fold every 85.3 mV of drop. The same deck at ff
gave 732 ns, 72.7 nA and 19.5 nA (a scratch run of the same deck, not repeated by the tool).

With the committed amplifier (19.37 dB predicted, 16.37 dB after the margin) and the bleeder, the tool predicts:

| fingers | idle drop (mV) | dip (mV) | sensor_penalty | gain asked (dB) | room (dB) |
|---|---|---|---|---|---|
| 6 (before) | 57.0 | 11.8 | 2.245 | 16.63 | -0.26 |
| 12 (chosen) | 36.0 | 12.8 | 1.776 | 15.90 | +0.47 |
| 24 | 20.7 | 11.5 | 1.460 | 16.88 | -0.51 |
| 48 | 11.1 | 8.4 | 1.259 | 19.54 | -3.17 |
| 96 | 5.8 | 5.3 | 1.140 | 23.54 | -7.17 |

With the bleeder the dip peaks near 12 fingers: a narrower sensor idles so low that the ripple adds little. A wider
one drops less at both the idle and the ripple current. The sweep of `doc/sensor_cost_sky130.md` sets these beside
the simulated figures for three amplifier and VLOG choices. The model reads the penalty about 10 % low against
the simulations with the bypass (1.144 against 1.249 at 48 fingers, 1.254 against 1.385 at 24), and 15 % low with the
bleeder (2.245 against 2.64 at 6 fingers). The fit is extrapolated below its lowest gate bias (50 mV) there, and the
adder's current comes in peaks. The kit's fit is at tt only, so ff has no prediction.

### Trials on the schematic

Each trial ran `python -m solvesense handshake` at tt and ff and, where given, `trial --count 40` at tt on the
schematics, one run a core, at the launch delay named. "Idle" is the Request of the 00 + 00 vector of the handshake
sequence at tt and at ff. "Fast amplifier": mp1 2 x 4 / 0.5, mn1 1 x 4 / 0.5, mp2 6 x 4 / 0.5, mn2 3 x 4 / 0.5 um,
the review's probe (17.7 dB predicted, 52 to 405 kHz); "committed amplifier": mp2 8 x 4 / 1, mn2 4 x 4 / 0.5 with
the pair divided by 4 (19.4 dB, 14.5 to 126 kHz). "Bypass": mbypass 1 / 0.35 um x 2, gate on `buf_n`, and no
bleeder.

| trial | design | launch (ns) | tt / ff margin (ns) | idle tt / ff (ns) | 40 vectors at tt: settle, corr., saving, penalty, cycle |
|---|---|---|---|---|---|
| T1 | fast, 48 fingers, bypass, Cmono 3.5 um | 300 | 145.4 / -395.3 | 1262 / 358 | 100 %, 0.953, 12.1 %, 1.249, 1.259 |
| T2 | T1 with 24 fingers | 300 | 400.3 / -365.9 | 1262 / 366 | 100 %, 0.927, 15.0 %, 1.385, 1.338 |
| V2, V4 | T1 with 12 fingers; T2 with Cmono 4.5 um | 300 | 383.8 / -338.1; 839.5 / -210.7 | 1260 / 370; 1869 / 494 | - |
| V1, V3, W1 to W6 | the inverter's trip point moved from 0.273 to 0.197 V at tt (wider mn2 or mp2 at L = 1), Cmono retuned | 300 | -623 to 664 / -360 to -503 | 830 to 1295 / 297 to 370 | - |
| F1 to F4, G1 to G4 | a slower pair (divided by 6 to 16) under a fast inverter | 300 | 378 to 1346 / -80 to -387 | 1210 to 2074 / 355 to 562 | - |
| M3, M4, K52 to K110 | T1 with mres at L = 0.35 um, Cmono 3.5 to 11 um | 300 | -624 to 601 / -442 to -521 | 640 to 985 / 278 to 358 | K60: 100 %, 0.929, 29.9 %, 1.198, 1.001 |
| T1C, M1, M2 | T1 with Cmono 5 um, mres 3 / 1 um x 4, mres 3 / 2 um x 8 | 300 | 970 / -165; 1481 / 145; 2049 / 214 | 2187 / 552; 3199 / 880; 3842 / 985 | M1: 100 %, 0.234, -47.1 %, 1.248, 1.997 |
| M1b | M1 with Cmono 3.3 um | 300 | 1356.5 / 58.1 | 2831 / 790 | 100 %, 0.643, -38.5 %, 1.248, 1.890 |
| D3 | M1b with 24 fingers | 300 | 1318.4 / 89.4 | 2888 / 814 | 100 %, 0.328, -28.5 %, 1.384, 1.940 |
| V6 to V8 | committed amplifier, bypass, 24, 6 and 12 fingers, Cmono 8.2 um | 1000 | 2345 / 253; 1924 / 339; 2190 / 315 | 2621 / 476; 2782 / 746; 2708 / 525 | - |
| S1 to S4 | V6 with Cmono 6 and 5 um; 48 fingers with 6 and 5 um | 300 | -319 to 1020 / -182 to -411 | 1231 to 1587 / 356 to 399 | - |
| V6b | V6 with Cmono 7.4 um | 300 | 1491.1 / 101.0 | 2209 / 454 | 100 %, 0.616, -63.0 %, 1.393, 2.433 |
| D1, D2 | V7 and V8 with Cmono 7.4 um | 300 | 878 / 298; 1222 / 243 | 2280 / 542; 2242 / 480 | 0.132 and 0.327 correlation, -51.7 and -57.1 %, 1.831 and 1.585, 2.94 and 2.65 |
| E0 | the design before this step (6 fingers, bleeder, Cmono 8.2 um) | 3000 | 1357.1 / 100.4 | 2437 / 427 | 100 %, 0.897, 11.0 %, 2.638, 3.956 |
| E1 | E0 with 12 fingers (the tool's choice) | 3000 | 1821.3 / 140.0 | 2425 / 428 | 100 %, 0.856, -11.6 %, 1.982, 3.823 |
| E1a, E1b | E1 with Cmono 7.6 and 7.0 um | 3000 | 1626.2 / 21.9; 1403.9 / -100.1 | 2189 / 419; 1924 / 404 | 0.893 and 0.917, -7.0 and -1.9 %, 1.982, 3.73 and 3.63 |
| E2 | E0 with 24 fingers | 3000 | 2060.6 / 64.4 | 2440 / 427 | 100 %, 0.849, -32.0 %, 1.607, 3.731 |
| E2a, E2b | E2 with Cmono 7.6 and 7.0 um | 3000 | 1886.2 / -42.8; 1622.7 / -154.4 | 2184 / 418; 1935 / 408 | 0.888 and 0.911, -25.6 and -19.1 %, 1.607, 3.63 and 3.52 |

K52 to K60 read well on the 40 vectors (saving 30 to 37 %, cycle ratio 0.90 to 1.00), but only because their
Requests come early. The bypass then closes during the ripple and the adder finishes on the full supply. Their
handshakes fail at both corners.

### What holds ff

The waveforms of T1 at ff (the handshake's FF + 01 after 00 + FF, the failing pair) give the cause. Three effects
add up.

- The bypass opens when the trigger has latched, 79 ns after the operand edge at ff. VLOG then steps down by about
  19 mV and then sits only 1 to 8 mV low for the rest of the 707 ns ripple. At tt it sits 17 to 22 mV low.
- The sensor works in deep weak inversion, so its small-signal resistance falls at ff by exp(dVt / n UT). The
  adder's current rises only from 22.6 to 72.7 nA.
- The inverter's trip point rises from 0.273 V at tt to 0.302 V at ff. amp_out then has about 45 mV of room before
  mp2 runs out of drain voltage, against 80 mV at tt, and the coupling's high pass is faster at ff.

amp_out peaks 45 mV up and decays within about 250 ns. mres is cut only about three times, so the Request ends 439 ns
after the edge against a 707 ns ripple. Every faster amplifier extends the idle Request by 0 to 350 ns at ff. Only
the committed amplifier, whose pair holds amp_out for microseconds, extends it by 600 to 700 ns. Its slow output
pole also makes the tt Request end 1.7 to 2.5 us after the ripple, and that costs the saving and the cycle ratio.
Where the amplifier cannot hold ff, the idle Request must cover the ff carry alone. The monostable's idle width
spans 3.5 to 5.7 times from tt to ff, against 2.4 to 3.0 for the adder (ideal supply and through the sensor), so
the tt idle then outlasts the tt carry. M1b shows the result: 1.25 and 1.89, but a correlation of 0.64 with
-38.5 % of saving. Its neighbours M1 (Cmono 3.5 um) and D3 (24 fingers) fall to 0.23 and 0.33, so that design
sits on a cliff of the correlation row. With the bypass and no bleeder, VLOG also recovers after a computation only
through the sensor at the adder's rest current (vlog_recovery 1.66 to 1.82 us at tt in T1 and T2). The amplifier
holds amp_out for that tail, which pulls the correlation of the slow-amplifier designs down to 0.13 to 0.62 (R31's
tail, on SKY130).

### Attempts toward penalty and cycle ratio of at most 1.5

| attempt | trials | sensor_penalty | cycle_ratio | what fails |
|---|---|---|---|---|
| P1 | wide sensor, bypass, fast amplifier (T1, T2, V1 to V5, W1 to W6, F1 to F4, G1 to G4, and the sweep's fast_bypass at 6 to 96 fingers) | 1.15 to 1.80 | 1.18 to 1.55 | handshake at ff, -80 to -503 ns |
| P2 | P1 with the idle stretched to cover ff (mres longer or Cmono larger: M1, M1b, M2, D3, T1C) | 1.25 to 1.38 | 1.89 to 2.00 | the correlation sits at 0.23 to 0.64 and the saving at -28 to -47 %; the cycle ratio misses |
| P3 | the committed amplifier with the bypass and a wider sensor (V6 to V8, S1 to S4, V6b, D1, D2, and the sweep's slow_bypass) | 1.15 to 1.83 | 2.04 to 2.94 | where ff holds, the correlation falls to 0.13 to 0.62 (VLOG's tail); the saving is -52 to -66 %; 48 fingers and more, or a smaller Cmono, lose ff |

None keeps every row met before at tt and ff with both figures at 1.5 or less, so neither target is met. The design
moves along the trade-off without the bypass: the tool's choice of 12 fingers with the bleeder (E1) keeps every met
row on the schematic with more ff margin (140.0 against 100.4 ns). It takes the penalty from 2.64 to 1.98 and the
cycle ratio from 3.96 to 3.82, most of which is the 3 us launch delay. The saving over the 40 vectors falls from
11.0 % to -11.6 %, because the tt Request grows by 460 ns. E1a and E1b show that a smaller Cmono buys it back only
with the ff margin. The bypass is built in the topology, the netlist and the layout (DRC and LVS clean with 48
fingers, 3752.6 um2, `signoff run --only drawn` in a copy), but no signed-off design uses it yet. The lever left is
the ff hold itself: an amplifier whose output pole is fast and whose coupling holds for the ff carry, or a
monostable whose idle width tracks the adder across corners (refinement, issue 15).

### The committed design on the extracted layout

`signoff run` of the 12-finger design (E1, the tool's output) at its 1.5 us launch delay, extracted `cdet`,
schematic `rca8`:

| row or figure | 12 fingers, 1.5 us | 6 fingers, 3 us (Auto-zero above) |
|---|---|---|
| vectors at tt | 100 %, 0.911, -35.44 % | 100 %, 0.931, -7.22 % |
| full carry through the sensor, mean Request | 3690 ns, 4997 ns | about 4916 ns, 5267 ns |
| t_req line | 4031 ns + 0.664 t_comp | 4153 ns + 0.598 t_comp |
| sensor_penalty, cycle_ratio, saving_ratio | 1.98, 3.49, -0.585 | 2.64, 4.44, -0.117 |
| handshake_margin | 2306.5 ns at tt, 79.1 ns at ff | 1643.3 and 39.8 ns |
| handshake_margin_mismatch | -346.2 ns (sample 3), 1 of 10 negative | -128.5 ns, 3 of 10 |
| startup | 3.53 us, resolution 2.52 us | 5.04 us |
| amp_gain, amp_gain_mismatch | 17.58 dB, 16.10 dB worst of 30 | 17.57, 16.04 dB |
| quiescent | 21.2 nA, 26.5 nA at worst over the samples | 21.2 nA |
| area | 3254.8 um2 | - |

The logic runs 25 % faster through the sensor, and the pipeline cycles 21 % faster, most of it from the shorter
launch delay. The saving falls further below its row, because the worst case shrinks while the idle width, which
the ff handshake sets, does not. In a copy at 3 us with Cmono at 7.9 um (`signoff sim ... vectors` and
`handshake --corner ff`, extracted) the saving read -32.04 % and the ff margin 5.2 ns, so the tool's 8.2 um stays.
The halved Cmono of the fault patch gave 100 % after settling with this design at 3 us (`signoff sim ... vectors`
in a copy with the patch, extracted), so the spec faults stay missed.

The least launch delay was measured again on the extracted `cdet` (`signoff sim ... handshake --corner tt`, `ff`,
and `--samples 10`, in a copy with `launch_min_ns` changed):

| launch delay | tt margin (ns) | ff margin (ns) | worst of ten mismatch samples (ns) | cycle_ratio |
|---|---|---|---|---|
| 3 us | 2459.3 | 77.9 | -169.2 (sample 3, 1 of 10 negative) | 4.31 |
| 1.5 us | 2306.5 | 79.1 | -346.2 (sample 3, 1 of 10 negative) | 3.49 |
| 1 us | 2142.8 | 78.9 | -986.5 | - |

The design file now gives 1.5 us. At that delay the cycle ratio is 19 % lower, and the missed mismatch row
keeps one negative sample of ten, 177 ns deeper. At 1 us the nominal rows still hold, but the mismatch worst
falls to -986.5 ns.

## Refinement

`solvesense refine` searches around the analytic design with schematic trials. Its levers are the `[refine]`
table of the targets file, and the analytic design is always trial 0.

| lever | range | what it sets |
|---|---|---|
| amplifier | 0 to 13 | the sizing's own candidates that meet every bound, best first (trip points 0.054 to 0.251 V); 0 to 4 since the targets hold the extracted load (Extracted load) |
| sensor_nf | 6, 12, 24, 48 | sensor fingers of 5 / 0.35 um |
| recovery | bleeder, bypass | `mbleed`, or `mbypass` (2 x 1 / 0.35 um) without the bleeder (R29) |
| mres_nf | 1 to 6 | fingers of `mres` at the given size (3 / 0.5 um in these runs, 4 / 0.6 um since Request under mismatch) |
| mzero_l | 0.35, 0.5, 1 um | the switch's length at 0.42 um |
| idle_request_ns | 1000 to 4000 by 50 | Cmono through equation (4) and the width factor, for the trial's amplifier and `mres` |
| delay_tt_ns, delay_ff_ns | 50 to 300, 20 to 150 by 10 | trigger delay at tt and ff; ss follows tt by the logic's carry |
| width_tt_ns, width_ff_ns | 200 to 500, 100 to 300 by 50 | trigger width at tt and ff |
| launch_min_ns | 1000 to 3000 by 250 | the least launch delay |

A trial runs six ngspice benches on the schematics, one thread each: the ac deck (.op and .ac with TRIG high), the
iq deck, the handshake at tt and at ff at the trial's least launch delay, 40 vectors of the draw with the four full
ripples at tt, and startup at tt. The budget counts these runs, so 200 simulations are 33 trials. Each row's
margin is taken over its limit (a row with a limit of zero, the handshake margin, over that corner's full carry),
and a trial scores its least margin. One pulse counts only where it is missed. The two mismatch rows come from the
tool's arithmetic, not from samples. amp_gain_mismatch is the room of the trip point after 3 sigma over half the
gain window, and handshake_margin_mismatch is the tt margin less the 3-sigma spread over the full carry. The
winner is the trial of greatest least margin among those that meet every row that trial 0 meets.

### Runs

Both optimisers ran on the same budget and seed, side by side on the 8-core machine, four runs at once each
(`python -m solvesense refine design/targets_sky130.toml --optimiser tpe|de --budget 200 --seed 1 --workers 4`).
The first pair ran at commit aec1fa2, and the second at a291136. Run 1 set the schematic's .ac beside the model
with the layout's wiring in it, so model_bandwidth read 0.72 for the analytic design (0.975 on the extracted
layout) and counted against good trials. Run 1 also had no winner rule, so its best trial lost met rows. TPE's
first run was stopped after 26 trials when this was found. Run 2 uses the model without the wiring, and the winner
rule above.

| run | optimiser | best least margin after 50 / 100 / 200 simulations | winner's after 200 | winner | core-minutes |
|---|---|---|---|---|---|
| 1 | TPE | -0.837 / -0.837 / -0.339 (26 trials) | - | stopped | 142 (the trials' run time) |
| 1 | DE | -1.303 / -1.303 / -1.303 | - | trial 4, without the rule | 166.5 |
| 2 | TPE | -0.837 / -0.837 / -0.339 | -2.144 | trial 0, the analytic design | 166.9 |
| 2 | DE | -1.303 / -1.303 / -1.303 | -1.741 | trial 30 | 160.2 |

The winners' columns of run 2 come from `refine.milestones` over each run's trial record. Both runs drew the same trials (TPE's first 26 and DE's 33), because the fix moved no trial's least margin, only the model rows beneath it and the choice of the winner. The analytic design scores -2.144, limited by the saving (-11.4 % over the 40 vectors). Each optimiser's best
least margin came from trials that trade the handshake for the saving. TPE's best (trial 24, -0.339) saved
20.1 % with 0.877 correlation, but failed ff by 152 ns. DE's best (trial 4, -1.303) failed tt by 971 ns and ff
by 267 ns. Across both runs, every trial that saved more than 10 % lost the handshake at ff, by 152 to 669 ns, as
the sensor study found (What holds ff).

DE's winner, trial 30, keeps every row that the analytic design meets on the schematic:

| figure (schematic, tt) | analytic (trial 0) | trial 30 |
|---|---|---|
| design | amplifier 0, 12 fingers, bleeder, `mres` x 2, Cmono 8.2 um, 1.5 us | amplifier 10 (mp2 4 x 4 / 0.5, mn2 2 x 4 / 0.5, pair / 4), 6 fingers, bypass, `mres` x 5, `mzero` L 0.5 um, Cmono 7.4 um, delays 190 / 130 ns, widths 250 / 200 ns, 1.75 us |
| 40 vectors | 100 %, 0.857, -11.4 % | 100 %, 0.691, -7.4 % |
| 200 vectors | 100 %, 0.858, -12.04 % | 100 %, 0.699, -8.32 % |
| handshake at tt and ff | 1748 and 138 ns | 1355 and 24 ns |
| startup, gain, iq | 3.29 us, 19.95 dB, 21.2 nA | 3.57 us, 19.10 dB, 12.3 nA |
| margin the tool's spread asks | 4165 ns | 1547 ns |
| sensor_penalty, cycle_ratio, saving_ratio | 1.98, 3.01, -0.187 | 1.72, 2.79, -0.114 |
| t_req line | 3379 ns + 0.512 t_comp | 3002 ns + 0.396 t_comp |

The 200 vectors are `python -m solvesense trial ... --count 200` on the schematics. The whole `signoff run` of
trial 30 (in a copy of the project with the design-file fault patch moved to its 7.4 um) gave, on the extracted
`cdet`:

| row | trial 30 | committed design |
|---|---|---|
| vectors at tt | 100 %, 0.653, -46.40 % | 100 %, 0.911, -35.44 % |
| handshake_margin | 2023.2 ns at tt, 61.8 ns at ff | 2306.5 and 79.1 ns |
| handshake_margin_mismatch | 937.6 ns worst, 10 of 10 met | -346.2 ns, 1 of 10 negative |
| amp_gain_mismatch | 10.74 dB (sample 7), 1 of 30 under 12 dB | 16.10 dB |
| startup, amp_gain, quiescent | 7.66 us, 17.50 dB, 12.3 nA | 3.53 us, 17.58 dB, 21.2 nA |
| model ratios | 1.19, 0.948 | 1.23, 0.976 |
| sensor_penalty, cycle_ratio, saving_ratio | 1.58, 3.26, -0.709 | 1.98, 3.49, -0.585 |
| area | 2795.8 um2 | 3254.8 um2 |

DRC, LVS and extraction passed. Of the faults, the LVS entry was caught, and the two spec entries ran no draw,
as with the committed design. The run ended SIGNOFF FAIL, because amp_gain_mismatch failed and the pending row
of handshake_margin_mismatch/schematic no longer did.

Trial 30 meets the handshake under mismatch, which no design before it did, but it loses amp_gain_mismatch and
its saving falls 11 points further below the row. Its least margin on the extracted layout is therefore lower than
the analytic design's, and the analytic design stays. Three findings come out of the runs.

- The saving moves by 28 to 38 points from the schematic to the extracted layout (-12.0 to -35.4 % for the analytic
  design, -8.3 to -46.4 % for trial 30, both over the 200 vectors). The schematic trials rank designs by a figure
  that extraction reorders, so the refinement's saving is only a guide.
- The tool's room arithmetic ranked trial 30's amplifier above the analytic one (+0.125 against -0.038), while
  the samples put it below (10.74 against 16.10 dB at worst). The refinement should weigh a handful of fixed
  mismatch samples of the ac bench's transient instead.
- The tool's spread arithmetic asked trial 30 for 1547 ns of margin and found 1355 ns, and its ten samples all
  passed, with the least at 937.6 ns. A slower switch and a short idle Request (1000 ns) narrowed the spread, as
  the arithmetic predicted.

## Extracted load

The benches simulated the schematic of `rca8` until step 5 of the plan, so its wiring was in none of the figures
above. `solvesense layout design/rca8_sky130.toml -f build/sky130` now draws the adder (README, Layout), and every
timing bench runs the extracted `cdet` with the extracted `rca8`.

### Layout attempts

In weak inversion the adder's own capacitances are small (2.0 to 2.5 fF/um2 of gate in the kit's fit), so the
wiring of the carry decides its speed. Four arrangements were drawn, each clean in DRC and LVS. The wiring is the
`pex` figure of `signoff run --only drc,lvs,pex`, c3 and con are the carry into bit 3 and bit 3's inverted carry in
Magic's netlist, and the carry is `solvesense ripple --netlist` on that netlist at 0.4 V (FF + 00 to FF + 01, ideal
supply).

| attempt | arrangement | wiring (fF) | c3 (fF) | con (fF) | carry at 0.4 V (ns) | area (um2) |
|---|---|---|---|---|---|---|
| L1 | one row of 28 devices, adders side by side | 905.0 | 19.55 | 17.68 | not run | 8211.5 |
| L2 | nMOS and pMOS rows, adders side by side | 696.3 | 18.77 | 13.81 | 5059 | 6732.9 |
| L3 | L2 stacked, the carry's devices together in the middle of the rows | 691.3 | 11.22 | 10.01 | 4243 | 6589.6 |
| L4 | L3 with the guard rings shared between neighbours (committed) | 559.8 | 10.10 | 8.86 | 3973 | 3508.3 |
| schematic | | | | | 1751 | |

In L1 and L2 the carry in ran across the whole adder and the carry out left on the far side. Stacking the adders
puts the next carry in about one adder's height away, and the carry column climbs there. Shared guard rings halve
the pitch of the rows. Neighbours share a ring only where both rows repeat their device, since rings of
different heights put their contacts too close (licon.2). A resized adder, with the carry gate's nMOS at two
fingers and the output inverters' pMOS at 0.84 um, came out clean in DRC and LVS with the rows spaced there
(`signoff run --only drc,lvs,pex` in a copy, not kept as a test). Of L4's carry capacitance, 3.6 fF is to VSS and 1.9 fF to VDD, and about 3 fF is coupling to
the adder's own con and sn nets and to the bit below, so a further gain needs shorter gate lines through the middle
channel rather than another placement. With the capacitors of c1 to c7 and of the eight con nets taken out of L4's
netlist, the carry fell to 1940 ns, and with every capacitor taken out it is the schematic's 1751 ns
(`tests/test_ripple.py::test_extracted_adder_without_its_wiring_ripples_as_the_schematic`). The carry path alone
therefore makes the adder 2.3 times as slow.

### Load figures

The ideal-supply rows are `solvesense ripple` on the schematic and with `--netlist build/extracted/rca8.spice`;
the rows through the sensor are the vectors bench at tt in the signoff runs in the CI of 45b7f51 (schematic load)
and of 408e9af (extracted load, the L4 layout), both on the extracted `cdet`.

| figure | schematic `rca8` | extracted `rca8` |
|---|---|---|
| full carry from an ideal 0.40, 0.38, 0.36 V (ns) | 1751, 2156, 2799 | 3973, 4946, 6495 |
| ripple current at 0.40, 0.38, 0.36 V (nA) | 22.6, 17.26, 12.52 | 23.67, 18.04, 13.05 |
| rest current at 0.40 V (nA) | 0.7926 | 0.7927 |
| drop that e-folds the carry (mV) | 85.28 | 81.37 |
| the four ripples through the sensor: rise A B, fall A B, rise B A, fall B A (ns) | 3649.3, 3535.1, 3689.6, 3684.2 | 8463.6, 8274.2, 8444.9, 8359.1 |
| their Requests (ns) | 6784.2, 6106.3, 6846.3, 6265.3 | 9168.3, 7290.5, 9257.0, 7373.4 |
| longest of the four from an ideal supply (ns) | 1861.7 | 4211.0 |
| VLOG drop in the ripples and at idle (mV) | 45.8, 36.45 | 48.45, 36.45 |
| VLOG recovery (ns) | 1575.3 | 2955.9 |

The charge of a ripple grows with its wiring, but so does its time, so the ripple current hardly moves and the
sensor's dip stays the same. The rest current is leakage and does not move at all. VLOG's own capacitance grows by
the 211 fF that Magic extracts on the adder's VDD, so it recovers in twice the time. The `[load]` table of
`design/targets_sky130.toml` now holds the extracted figures. `solvesense size` gives the committed design from
them unchanged, but the band's low corner must now stay under 18.8 kHz instead of 32.4 kHz, so 5 of its 56
amplifier candidates meet every bound instead of 14, and the refinement's amplifier lever spans 0 to 4.

### Rows on the extracted load

| row or figure | schematic `rca8` (CI of 45b7f51) | extracted `rca8` (CI of 408e9af) |
|---|---|---|
| request_after_settle | 100 % | 100 % |
| width_correlation | 0.911 | 0.965 |
| mean_delay_saving | -35.44 % | 23.11 % |
| startup | 3.53 us | 11.52 us (resolution 4.53 us) |
| handshake_margin at tt and ff | 2306.5 and 79.1 ns | -3077.4 and -1103.3 ns |
| handshake_margin_mismatch | -346.2 ns, 1 of 10 negative | -3085.2 ns, 10 of 10 negative |
| one_pulse | 0 | 0 |
| sensor_penalty, cycle_ratio, saving_ratio | 1.98, 3.49, -0.585 | 2.01, 1.90, 0.381 |
| vectors period and step at tt | 8350 and 36.9 ns | 16,930 and 84.6 ns |
| spec faults (halved Cmono) | run no draw | 90.5 % after settling, caught |

The saving row is met for the first time. The idle Request (2982 ns at tt) stays what Cmono makes it, while the
worst computation grew from 3690 to 8464 ns, so the mean Request now lies well under the worst computation. The
sensor costs the logic about as much as before (penalty 2.01), but the pipeline around the block cycles at 1.90
times a pipeline without a sensor instead of 3.49, because the 1.5 us launch delay is now small against the
carry, and the saving comes to 38 % of an ideal detector's. For the same reason the halved Cmono
now gives early Requests, so both spec faults are caught.

The handshake rows are missed. The worst pairs at tt are falling ripples started by one bit of B (01 + FE after
01 + FF: t_comp 7860 ns, Request 4884 ns), and at ff the rising ripple FF + 01 after FF + 00 (2126 against
1023 ns). A probe ran the handshake's first seven pairs at tt and a 3 us launch delay on the extracted
netlists of that run, with `amp_out`, `mono_n1` and `mono_n2` saved (`measure.handshake.simulate` from a script
outside the project, which reproduced the run's t_comp and Request of those pairs). In it, the rising ripple that
follows 00 + 00 starts with nine operand changes, whose current pulls VLOG down by 33 mV and lifts `amp_out` by 95 mV. `mres` is then nearly off, and although `amp_out` sinks back by
about 55 mV over the 8 us of the ripple, `mono_n2` charges slowly enough that the Request outlasts the carry. The
falling ripple that follows is started by B0 alone. Each bit then draws its current in turn, VLOG sits only 12 to
15 mV under its idle level with a 5 mV ripple a bit, and `amp_out` rises by about 60 mV, short of the 80 mV
(`hold_mv`) that holds `mres` off. `mres` stays partly on, and the Request (6449 ns, against 2982 ns at idle)
ends about 1.8 us before the carry. With the schematic load these pairs were covered by the idle width, which was
longer than the whole computation at tt and ff. The handshake sequence holds such pairs on purpose, while the draw's 200 vectors
hold none as long, so request_after_settle stays at 100 %.

### Attempts on the handshake

Cmono alone trades the handshake for the saving (E1 to E4). Each attempt is `signoff sim
signoff/cdet_sky130.toml handshake --corner tt|ff --samples 0` and `vectors --corner tt --samples 0` in a copy of the project with the layouts of
408e9af and Cmono or the trigger delays changed in the design file, so both netlists are extracted.

| attempt | Cmono (um) | handshake at tt (ns) | at ff (ns) | after settle | correlation | saving | cycle_ratio |
|---|---|---|---|---|---|---|---|
| committed | 8.2 | -3077.4 | -1103.3 | 100 % | 0.965 | 23.11 % | 1.90 |
| E1 | 9.2 | -1579.4 | -836.0 | 100 % | 0.957 | 17.83 % | 2.01 |
| E2 | 10.0 | 307.0 | -648.2 | 100 % | 0.937 | 14.14 % | 2.08 |
| E3 | 11.5 | 2118.2 | -327.5 | 100 % | 0.864 | 7.76 % | 2.21 |
| E4 | 13.0 | 2813.0 | -52.8 | 100 % | 0.710 | 2.42 % | 2.32 |
| E5 | 8.2, trigger delay 650 ns at tt and 90 ns at ff | -3073.7 | -1048.0 | 97.0 % | 0.837 | 36.25 % | 1.64 |

On the extracted load the operand edges' kick on VLOG ends after the switch opens (722.2 ns against 242.3 ns at
tt, 116.3 ns against 101.1 ns at ff). E5 opened the switch later, after the kick at ff, and moved neither
handshake by more than 55 ns while request_after_settle fell under its limit, so the opening is not the cause,
and the delays stay.

tt is held from about 9.9 um, and the saving is lost from about 11.0 um, but ff is still 53 ns short at 13 um,
where the saving has all but gone. The ff handshake is the same conflict that the sensor study found on the
schematic load (What holds ff), now at tt as well, and its answer lies in the sensor and the amplifier, whose dip
must hold `mres` through a computation that one bit starts. That is the work of step 6 (the leakage-cancelling
sensor and the trials with the layout's wiring), so the committed Cmono stays, as the design with the best saving,
and both handshake rows stand in `signoff/pending` with these figures.

## Faithful trials

A trial now runs what `signoff` runs (R32, R37): the schematic of `cdet` with the wiring of its own layout, the
extracted `rca8`, and each corner's model header line for line as `signoff` writes it. The wiring comes from
`signoff extract` of the layout that `solvesense layout` draws for the trial's design, in the trial's run folder
(about 2.5 s). The committed view, `design/cdet_sky130.wiring.toml`, holds the 46 capacitors (173.86 fF) of the
committed layout. The ff header takes the low resistor and capacitor corner, so the MIM has 1.78 fF/um2 there.

### Fidelity

The committed design's trials against the `signoff run` in the clean-clone CI of efb1ba6 (the same layout):

| figure | trial | signoff |
|---|---|---|
| wiring view against the run's extraction | 46 capacitors, 173.86 fF | 46, 173.86 fF, no pair differs |
| corner headers at tt and ff | as signoff wrote them | |
| mean Request of the first 40 vectors at tt | 6451.6 ns | 6451.6 ns |
| handshake margin at ff | -1103.3 ns | -1103.3 ns |

The handshake at tt, which the check does not hold, gave -3055.0 ns against signoff's -3077.4 ns
(`solvesense handshake design/cdet_sky130.toml --corner tt --wiring design/cdet_sky130.wiring.toml`). Its first
launch is the same in both. From the second on, launches come before the adder has settled (negative margins), so
each starts from a partly computed adder at an instant that the REQ rise before it sets. There the Requests drift
apart by up to 94 ns and the t_comp of a pair by up to 88 ns. The two netlists differ only in the transistors' own
diffusion areas and the MIMs' form (schematic against extracted), which moved no Request of the fixed-period
vectors bench by 0.1 ns. This is a listed weakness of the check, not a tolerance of it.

`make test` runs this comparison after every `signoff run` (`solvesense fidelity`). Two resized designs of the
refinement below were built in copies of the project (DRC, LVS and extraction clean) and run through `signoff sim`
on their extracted layouts. Each gave its trial's handshake margins to the printed digit: trial 22 3289.1 ns at
tt and 290.9 ns at ff, trial 28 230.9 ns and -544.4 ns. Over the 200 vectors they saved -3.48 % and 8.74 %,
against -3.82 % and 9.59 % over the trials' 40.

### The sizing model with the layout's wiring

The targets now name the view, and the model takes the amplifier's nets from it:

| capacitance (fF) | hand estimate before | view |
|---|---|---|
| amp_in to the still nets | 20.1 | 25.38 |
| amp_out to the still nets | 9.4 | 15.60 |
| amp_in to amp_out | 1.64 | 3.15 |
| amp_in to VLOG beside the MIM | 12.1 | 12.50 |

For the committed amplifier the predicted gain falls from 19.37 to 18.30 dB (17.58 dB on the extracted layout) and
the band's upper corner from 126.3 to 116.1 kHz (129.4 kHz measured). The upper corner now falls 3 % below the band
bound of 120.1 kHz, half the idle width, so the committed amplifier is no longer a candidate. The four candidates
that meet every bound give 15.4 to 16.4 dB, which lifts no sensor's dip to hold_mv after the 3 dB margin. So
`solvesense size design/targets_sky130.toml` stops with "no sensor width's dip is lifted to hold_mv", which
`tests/test_size.py` holds as a listed miss. The model's gain is 0.72 dB high and its upper corner 10 % low against
the extracted layout, both as from an output conductance about 8 % too low. The committed design is kept, and
written again by `size --design`, which changes only its `[wiring]` table. The model rows (ac bench) then compare
a model that carries the layout's wiring: in the CI of d21157f model_gain moved from 1.228 to 1.086 and
model_bandwidth from 0.976 to 0.901, both within 0.667 to 1.5, and every other figure of the run stayed as in the
CI of efb1ba6.

### The Request model

`solvesense size ... --design design/cdet_sky130.toml --run build/signoff/cdet_sky130` prints the model beside
the run. The currents at ff come from a new fit at signoff's ff header (`solvesense characterise` now fits tt and
ff; the PMOS fits at ff err by up to 22 % at their worst point, against up to 13 % at tt). The measured idle
Request is the mean Request of the handshake launches that compute nothing. Against the CI run of efb1ba6:

| figure | model | signoff | off |
|---|---|---|---|
| idle Request at tt | 3274 ns | 3022 ns | +8.3 % |
| idle Request at ff | 846 ns | 737 ns | +14.8 % |
| VLOG recovery at tt (back within 10 % of the dip) | 3203 ns | 2956 ns | +8.3 % |
| VLOG recovery at ff | 876 ns | 405 ns | +116 % |
| upper corner of the amplifier's band | 116.1 kHz | 129.4 kHz | -10.3 % |
| t_req line at tt, intercept | 4552 ns | 4870 ns | -6.5 % |
| t_req line at tt, slope | 0.904 | 0.492 | +84 % |

At tt the idle Request is 150 ns of trigger delay, 21 ns for `mono_n1` to fall, 2557 ns of ramp (12.0 nA of `mres`
on 164 fF from 0.038 to 0.267 V), 336 ns for `mono_n3` to fall, 135 ns for `mono_n1` to rise, and 74 ns of buffer.
The output pole of `amp_out` is 39.1 kHz (4.07 us). The first form of the model let `mono_n3` fall to VDD / 2 at
the crawl of its input. It gave 3552 and 928 ns (+17.5 % and +26.0 %). Once `mono_n3` reaches the NOR's switching
point (0.32 V at tt), `mono_n1` rises and lifts `mono_n2` through Cmono, so the crawl ends there. The first VLOG
recovery was the small-signal 2.3 tau with the whole Ccouple on VLOG. It gave 3961 and 1058 ns (+34 % and +161 %).
During the Request the auto-zero is open, so Ccouple counts in series with `amp_in`, and the recovery follows the
sensor's exponential law from the model's 13.0 mV dip.

The idle Request is within the 20 % aim at both corners. The off terms:
- VLOG's recovery at ff is 2.2 times the run's. Its standing current (46.0 nA of bleeder and 18.6 nA of adder)
  and the sensor's n come from the ff fits of the largest error. The dip is the tt one, because the targets hold no
  ripple current at ff.
- The t_req slope is 0.90 against 0.49. The model throttles `mres` to 0.106 of its idle current in every
  computation, because the full ripple's dip times the gain lifts `amp_out` by 107 mV. The probe of the worst tt
  pair (Extracted load) saw about 60 mV, and most computations of the draw draw less current than the full ripple.
- The band's upper corner is 10 % low, from the output conductance above.

### Refinement on the faithful trials

`python -m solvesense refine design/targets_sky130.toml --optimiser tpe --budget 200 --seed 1 --workers 6
--count 40 --design design/cdet_sky130.toml` ran in a copy of the working tree before commit, 59.2 core-minutes
of ngspice, with the levers of R36 added: the bleeder's fingers (1 to 3), the pair divider (1, 2, 4, 8, in place
of the candidate's own), the release chain's fingers (`minv`, the NOR's pull-up and the buffer, 1 to 3 times) and
the hold device `mnor_nb` (1 to 3 fingers). The amplifier lever now indexes the committed amplifier (0) and then
the sizing's other candidates, those within every bound first. 11 of the 33 trials could not be built and ran no
bench: 7 pair dividers leave no whole finger, and 4 pairs have no kit fit. The 22 that ran:

| trial | least margin | limiting row | saving (%) | tt margin (ns) | ff margin (ns) | sensor_penalty | cycle_ratio | saving_ratio | levers changed from trial 0 |
|---|---|---|---|---|---|---|---|---|---|
| 0 | -0.855 | handshake_margin_mismatch | 23.77 | -3055.0 | -1103.3 | 2.010 | 1.888 | 0.388 | none |
| 1 | -9.904 | startup | 82.58 | -3543.9 | -1648.7 | 2.016 | 0.767 | 1.323 | amp 2, sensor 24, idle 1250, d_tt 90, w_ff 200, launch 1750, bleed 3, div 1, release 3 |
| 2 | -1.034 | mean_delay_saving | -0.34 | 2314.4 | -401.1 | 1.618 | 2.334 | -0.005 | amp 3, rec bypass, mres 1, idle 3400, d_tt 300, w_tt 400, w_ff 300, launch 3000, div 1, hold 3 |
| 3 | -43.000 | one_pulse_tt | 26.61 | -6117.1 | -1190.7 | 1.634 | 1.911 | 0.418 | rec bypass, mres 4, mzero_l 1.0, idle 1950, d_tt 220, d_ff 130, w_tt 200, w_ff 250, launch 3000, bleed 3, div 2, release 3 |
| 4 | -7.371 | startup | 66.78 | -2045.7 | -1445.1 | 1.492 | 0.733 | 1.075 | amp 2, sensor 48, idle 1050, d_tt 220, d_ff 40, w_tt 250, w_ff 200, launch 1000, bleed 2, div 1, release 2, hold 3 |
| 5 | -inf | amp_gain_mismatch | 22.15 | -120.1 | -1035.9 | 1.631 | 1.982 | 0.347 | rec bypass, mres 3, idle 2600, d_tt 220, d_ff 90, w_tt 500, w_ff 200, launch 3000, div 1, release 3, hold 2 |
| 6 | -3.886 | mean_delay_saving | -28.86 | 1184.6 | -1017.9 | 1.494 | 2.636 | -0.465 | sensor 48, mres 5, mzero_l 1.0, idle 3650, d_tt 210, d_ff 120, launch 3000, bleed 2, div 8, release 2, hold 2 |
| 7 | -2.028 | mean_delay_saving | -10.28 | 201.2 | -495.9 | 1.493 | 2.002 | -0.166 | sensor 48, mres 4, mzero_l 0.5, idle 1700, d_tt 280, d_ff 100, w_tt 200, w_ff 250, bleed 2, div 8, release 2, hold 3 |
| 9 | -19.769 | startup | 69.52 | -4596.7 | -1626.7 | 4.123 | 1.791 | 1.058 | sensor 6, mzero_l 1.0, idle 2600, d_tt 190, d_ff 130, w_tt 200, launch 2250, bleed 3, hold 3 |
| 11 | -2.146 | mean_delay_saving | -11.46 | 2181.3 | -1009.3 | 1.277 | 1.780 | -0.186 | sensor 48, rec bypass, idle 3250, d_tt 100, d_ff 100, w_tt 500, w_ff 300, bleed 2, release 3 |
| 17 | -1.421 | mean_delay_saving | -4.21 | 2139.9 | -740.6 | 1.640 | 2.065 | -0.067 | amp 2, rec bypass, mres 1, idle 2050, d_tt 210, d_ff 70, w_tt 250, w_ff 200 |
| 18 | -1.400 | amp_gain_mismatch | 1.84 | 2159.0 | -579.2 | 1.618 | 2.062 | 0.029 | amp 3, rec bypass, mzero_l 0.5, idle 3250, d_tt 290, d_ff 40, w_tt 450, w_ff 300, launch 2000, div 1, hold 2 |
| 21 | -1.536 | handshake_margin_mismatch | 8.93 | -875.2 | -546.1 | 1.631 | 1.782 | 0.145 | amp 1, sensor 24, mres 1, idle 3650, d_tt 160, d_ff 70, w_ff 300, launch 1250, div 1, hold 3 |
| 22 | -1.382 | mean_delay_saving | -3.82 | 3289.1 | 290.9 | 2.010 | 2.383 | -0.062 | mres 1, idle 2750, d_tt 240, d_ff 50, w_tt 350, w_ff 100, launch 1250, div 8 |
| 23 | -1.467 | mean_delay_saving | -4.67 | 2247.6 | -604.8 | 1.432 | 2.211 | -0.076 | amp 1, sensor 24, rec bypass, mres 1, idle 3650, d_tt 110, d_ff 30, w_tt 350, w_ff 250, launch 3000, bleed 2, div 1 |
| 24 | -12.791 | startup | 31.00 | -2867.5 | -971.2 | 2.006 | 2.037 | 0.506 | amp 1, mres 1, idle 3000, d_tt 300, d_ff 50, w_tt 450, w_ff 300, launch 2750, div 1, hold 2 |
| 26 | -1.668 | handshake_margin_mismatch | 10.55 | -531.8 | -617.5 | 1.631 | 1.756 | 0.172 | amp 3, sensor 24, idle 3900, d_tt 230, d_ff 40, w_tt 450, w_ff 250, launch 1250, div 1, hold 2 |
| 27 | -0.943 | handshake_margin_mismatch | 17.84 | -799.6 | -585.0 | 2.009 | 2.244 | 0.291 | amp 1, mres 1, idle 3350, d_tt 280, w_ff 300, launch 2500, div 2, hold 3 |
| 28 | -0.580 | handshake_margin_mismatch | 9.59 | 230.9 | -544.4 | 2.011 | 2.294 | 0.157 | amp 2, mres 3, idle 3150, d_tt 180, w_tt 400, w_ff 100, launch 2000, hold 2 |
| 29 | -0.975 | handshake_margin_mismatch | 15.50 | -833.2 | -713.6 | 2.011 | 1.996 | 0.253 | idle 3750, d_tt 170, d_ff 50, w_tt 400, launch 1250 |
| 30 | -10.834 | startup | 30.47 | -2706.3 | -1151.1 | 2.006 | 1.692 | 0.498 | amp 1, mres 1, idle 2150, d_tt 180, w_tt 400, w_ff 100, launch 1250, div 2, hold 2 |
| 32 | -1.228 | handshake_margin_mismatch | 20.85 | -1127.8 | -664.7 | 2.008 | 2.183 | 0.341 | mres 1, idle 3750, d_tt 260, d_ff 50, w_tt 250, w_ff 300, launch 2500, div 2, hold 2 |


The mismatch rows come from the tool's arithmetic. With the view's wiring that arithmetic gives the committed
design -0.601 mV of room on amp_gain_mismatch, so that row counts as missed in trial 0, while the signed-off
samples meet it (16.10 dB). The best least margin came from trial 28 (-0.580), which holds tt by 230.9 ns but
misses ff by 544.4 ns and saves 9.59 %. Trial 22 is the only one that holds both handshakes (3289.1 and 290.9 ns),
with the slow Request of `mres` at one finger and a pair divided by 8, but it saves -3.82 %. No trial meets every
row that trial 0 meets, so the winner is trial 0, the committed design, and nothing is committed. Every trial that
saved more than 10 % missed ff, by 585 to 1649 ns, as before.

The halved Cmono (the area halved on the 5 nm grid; `solvesense trial ... --count 40` on each trial's design with
its own layout's wiring):

| trial | Cmono (um) | halved (um) | after settle, 40 vectors | saving |
|---|---|---|---|---|
| 0 | 8.2 | 5.755 | 90 % (caught) | 44.97 % |
| 22 | 9.1 | 6.39 | 100 % (not caught) | 14.70 % |
| 28 | 12.6 | 8.865 | 100 % (not caught) | 30.11 % |

Against trial 0, trial 28 would raise sensor_penalty from 2.010 to 2.011 and cycle_ratio from 1.888 to 2.294, and
lower saving_ratio from 0.388 to 0.157. Trial 22 would lower saving_ratio to -0.062.

## Request under mismatch

Every chip is a mismatch sample, so the 200-vector row request_after_settle must hold on samples too. The
configuration `signoff/cdet_sky130.toml` (not the locked limits) adds the row request_after_settle_mismatch: the
vectors bench at tt over `signoff`'s ten mismatch samples, each sample at 99 % or more. On the design before this
change (mres 2 x 3 / 0.5 um, the pair divided by 4) the row failed in three samples (`signoff run --only spec` in a
copy of that tree, the row added):

| sample | after settling | early | least margin (ns) | mean Request (ns) |
|---|---|---|---|---|
| nominal | 100 % | 0 | +179 | 6508 |
| 3 | 96.0 % | 8 | -2526 | 5485 |
| 6 | 96.0 % | 8 | -3010 | 5483 |
| 8 | 98.5 % | 3 | -961 | 6192 |
| 4 | 99.5 % | 1 | -514 | 6797 |

### Cause

The early vectors are long carries of 6 to 9.4 us, which one or two operand bits start and which draw a sparse
current. We saved `amp_out`, `mono_n2` and REQ over the four full ripples, on the faithful trial with the kit's
mismatch switched on (`MC_MM_SWITCH=1` and `.option seed=N` in the trial's header; these seeds draw other samples
than `signoff`'s). During a full ripple VLOG sits about 15 mV under its idle level, and `amp_out` lifts to about
0.34 V and then sinks towards its idle level as the amplifier's low corner forgets the dip. `mres` is never off,
so `mono_n2` ramps slowly through the whole computation, and the Request comes where that ramp crosses the
inverter's threshold. The ramp's slope is the idle current of `mres` times the throttle, so a change of the idle
current by some per cent moves the Request of a long carry by that share of the whole computation, not of the idle
width. Seed 9 cut the idle Request from 2994 to 1727 ns and ended the rising full ripple 5769 ns before its sum.

To find the devices that set the idle current, we left the mismatch on in one group at a time, and gave every
other device a `mult` of 1e12, which enters the kit's model only in the mismatch term. The spread of the idle
Request (a trigger with no operand change) over 16 seeds, as the sigma of its logarithm:

| devices with mismatch | sigma of ln(idle Request) |
|---|---|
| all | 0.223 (30 seeds) |
| `mres` | 0.143 |
| diode pair mp1, mn1 | 0.118 |
| inverter mp2, mn2 | 0.070 |
| NOR2, `minv` and buffer | 0.049 |
| sensor and bleeder, or the adder | 0 (they move the carry instead) |

The pair acts through the drift: once the switch opens, `amp_in` creeps towards the pair's own point with the
input time constant, and `amp_out` moved by 11.3 mV sigma in the first 2 us. `mres` acts through its own threshold
(5.8 mV sigma at 3 um2).

### Attempts

Each attempt ran the 200 vectors on the faithful trial at tt (one ngspice thread a run) without mismatch and at
the seeds 1 to 8, and the chosen ones ran through `signoff sim signoff/cdet_sky130.toml vectors --corner tt
--samples 10` in a copy of the project with their own layouts. The trial of the design before the change gives
signoff's nominal run exactly (mean Request 6508.2 against 6507.6 ns, saving 23.10 against 23.11 %).

| attempt | change | nominal: after settling, correlation, saving | trial seeds under 99 % (worst) | signoff samples: worst, samples under 99 % |
|---|---|---|---|---|
| - | design before the change | 100 %, 0.965, 23.10 % | 4 of 8 (89.5 %, seed 1) | 96.0 % (3 and 6), 3 |
| Q1 | the pair divided by 8 (mp1 1 x 4 / 1, mn1 1 x 2 / 0.5 um), a longer memory | 100 %, 0.965, 17.63 % | 1 of 8 (93.0 %) | not run |
| Q2 | Q1 with Cmono 8.6 um | 100 %, 0.961, 15.39 % | 1 of 8 (94.5 %) | not run |
| Q3 | Q1 with `mres` 5 x 4 / 0.6 um at the same idle current, 4 times the area | 100 %, 0.943, 15.96 % (signoff) | 1 of 8 (95.0 %) | 99.0 % (8), 0 |
| Q4 | Q3 with Cmono 8.5 um | 100 %, 0.945, 13.67 % | 1 of 8 (97.5 %) | 99.0 % (8), 0 |
| Q5 | Q3 with Cmono 8.8 um | 100 %, 0.946, 11.59 % | 1 of 8 (98.0 %) | 99.5 % (8), 0 |
| Q6 (committed) | Q3 with mn1 2.1 um wide | 100 %, 0.942, 14.10 % (signoff) | 1 of 8 (96.5 %) | 99.0 % (8), 0 |

On the ripple probe (16 seeds) the larger `mres` cut the idle spread to 0.151, and with the pair divided by 8 to
0.132. At 9 times the area (9 x 4 / 0.75 um) the spread fell to 0.105, but its 56 fF of gate on `amp_out` slowed
the lift, and the falling ripples came 4.5 us early without mismatch. A larger pair at longer lengths (mp1 4 x 4 /
2, mn1 4 / 2 um) cut the spread to 0.122 and lost the nominal hold to its gate on `amp_in`.

A pair divided by 8 with a 2 um NMOS finger is no exact replica of the inverter: its point sits 1.2 mV above the
trip point at tt (0.7 and 1.8 mV at ff and ss, ngspice .op of both alone), which the gain turns into a drift of
`amp_out` towards `mres`'s stronger side. mn1 at 2.1 um puts the pair within 0.1 mV of the trip point at tt, 0.3 mV
at ff and 0.7 mV at ss, and the sizing model, which takes the idle `amp_out` at the pair's point, then agrees with
the trip point again (0.233 V predicted). The committed design is Q6.

### The design of this change

`signoff run signoff/cdet_sky130.toml` on the tree of this change gave SIGNOFF OPEN with 14 of 16 spec items met
and the three faults caught:

| row | before (the same run as the first table) | now |
|---|---|---|
| request_after_settle_mismatch | 96.0 % (sample 3), 3 of 10 under 99 % | 99.0 % (sample 8, 2 early), 9 samples at 100 % |
| request_after_settle, width_correlation, mean_delay_saving | 100 %, 0.965, 23.11 % | 100 %, 0.942, 14.10 % |
| amp_gain, model_gain, model_bandwidth | 17.58 dB, 1.086, 0.901 | 18.71 dB, 1.080, 0.914 |
| quiescent, startup | 21.21 nA, 11.52 us | 20.26 nA, 7.04 us |
| amp_gain_mismatch (least), quiescent_mismatch (most) | 16.10 dB, 26.45 nA | 15.97 dB, 24.67 nA |
| handshake_margin at tt and ff | -3077.4 and -1103.3 ns | -3072.2 and -1385.2 ns |
| handshake_margin_mismatch | -3085.2 ns (sample 8) | -3091.6 ns (sample 4) |
| one_pulse at tt and ff, area | 0 and 0, 3254.8 um2 | 0 and 0, 3311.6 um2 |

The ss stretch rows meet and miss as before (saving, gain, quiescent and one pulse met; after settling 52.0 %
against 49.5 %). The peers at tt: sensor_penalty 2.011 (2.010), cycle_ratio 2.084 (1.902), saving_ratio 0.233
(0.381); the Request line is 5193 ns + 0.625 t_comp (4870 ns + 0.492 t_comp). The longer memory and the larger
`mres` lengthen every Request, so the pipeline around the block cycles 10 % slower, and the saving reaches 23 % of
an ideal detector's against 38 % before. hold_ratio is not measured, since the hold bench is not
built. The ff handshake loses 282 ns. The saving over the ten samples runs from -15.7 to 30.4 % and the
correlation from 0.762 to 0.951; both are rows since (Vectors rows on every chip).

The row holds on `signoff`'s samples, at the limit in sample 8, but not on every draw: trial seed 1 gives 96.5 %
after settling. At that seed both `mres` and the pair draw a short width (on the design before the change, an idle
Request of 2400 ns with the mismatch in `mres` alone and 2304 ns in the pair alone, against 2994 ns). The remaining
spread is the pair's drift and `mres`'s threshold together, and a width that no longer depends on the DC level of
`amp_out` (the replica-biased gate of `mres`, "Completion detector architecture", Hazards) is the next lever.

The sizing tool now prints 34.8 % sigma for the idle width (50.3 % before) and 35.15 mV of room on
amp_gain_mismatch. Its Request model gives the idle Request 3040 ns at tt against 2615 ns (+16.3 %) and 785 ns at
ff against 649 ns (+21.0 %, over the 20 % aim), because the fit of the new `mres` (4 / 0.6 um) errs by up to 17.6 %
at tt and 22.7 % at ff. The width factor was measured again on this design (2653.5 ns for vector 0 against 2291 ns
by equation (4)), so the tool keeps Cmono at 8.2 um for the 2650 ns target. The refinement keeps the given pair
where its lever stays at the given divider, since a plain division gives mn1 2 um, so its first trial is again the
committed design; its other trials at a divider of 8 still take the 2 um finger and its offset.

## Vectors rows on every chip

The specification binds the three vectors rows at TT and 0.4 V, and every chip is a mismatch sample; a 4-phase
pipeline may also launch the next operands as soon as the design's least launch delay after REQ. The configuration
`signoff/cdet_sky130.toml` (not the locked limits) therefore holds the share after settling, the correlation and
the saving over `signoff`'s ten samples at the fixed period of the vectors bench, and the same three rows at the
nominal point and over the ten samples in the pipeline bench, which launches each of the 200 vectors the least
launch delay after REQ rises (`doc/benches.md`, Pipeline bench). On the design before this change (the pair divided
by 8, the switch `mzero` at 0.42 / 0.35 um, a launch delay of 1.5 us) they gave:

| launch | after settling (worst sample) | correlation (worst) | saving (worst) | run |
|---|---|---|---|---|
| fixed period | 99.0 % (8), met | 0.762, met | -15.7 %, missed | `signoff run` of that tree (Request under mismatch) |
| pipeline, nominal | 100 % | 0.936 | 18.37 % | `signoff sim ... pipeline --corner tt` on its layout |
| pipeline | 98.5 % (3), missed | 0.824 (3), met | -8.44 % (2), missed, 2 samples | `signoff sim ... pipeline --samples 10` on its layout |

### Trials

The trials run the vectors bench and the pipeline bench on the faithful trial (the schematic of `cdet` with its own
layout's wiring view, the extracted `rca8`), with the kit's local mismatch on (`MC_MM_SWITCH=1`) and `.option
seed=N` as the deck's second line: ngspice draws the mismatch as it reads the models, so the seed must come before
them, and a seed after the netlists drew the same sample for every N. A seed draws the adder's devices too, and a
netlist with other devices draws other values for the same seed (seed 1 gives a full carry of 8705 ns on the design
before and 9324 ns on A2), so each attempt is judged over its twelve seeds (1 to 12), not seed by seed. Without
mismatch, the trial of the design before gave signoff's figures (100 %, 0.941 and 14.10 % against 100 %, 0.942
and 14.10 %), and the trial of the committed design gave 100 %, 0.923 and 11.96 % against signoff's 100 %, 0.923 and
11.97 %. Each run is one ngspice thread, eight at a time.

| design | fixed period, worst of 12 seeds | pipeline, worst of 12 seeds | seeds that miss a row |
|---|---|---|---|
| before | 96.5 % (1), 0.809 (1), -1.47 % (7) | 80.0 % (1), 0.553 (1), 3.17 % (7) | 4: 1, 7, 9, 11 |

### Cause

Pipeline. On seed 1 the 200 vectors fell from 96.5 % after settling at the fixed period to 80.0 % launched 1.5 us
after REQ, and runs of consecutive Requests shrank to 0.5 to 0.7 of their fixed-period length (vectors 38 to 42).
The auto-zero does bring the closed amplifier back: at the opening of the switch `amp_out` stayed within -4.0 to
+1.2 mV of its level at the first launch. VLOG does not come back: at the operand edges it sat up to 17.3 mV under
its level at the first launch, since VLOG needs 2.9 us to recover at tt. Once the switch opens, VLOG's further
recovery lifts `amp_in` as a falling activity would, `amp_out` sinks, `mres` conducts harder, and the Request ends
sooner, so the next pair comes sooner still. Without mismatch the Requests are long enough for VLOG to recover
(VLOG within 2.5 mV at every edge).

Spread. The idle width (a trigger after 20 us closed, the adder stood in for by 1 nA and 369 fF on VLOG, 24 seeds)
spreads as follows, with the mismatch left in one group at a time (every other device given `mult` 1e12, which
the kit's model takes only in its mismatch term):

| devices with mismatch | sigma of ln(idle width), before | committed |
|---|---|---|
| all | 0.136 | 0.085 |
| `mres` (5 x 4 / 0.6 um) | 0.070 | - |
| diode pair | 0.063 | 0.026 (A1's pair) |
| inverter mp2, mn2 | 0.051 | - |
| NOR2 | 0.043 | 0.035 (A2's sizes) |
| loop inverter `minv` | 0.036 | 0.027 (A2's sizes) |
| switch `mzero` | 0.033 | 0.012 |
| output buffer | 0.020 | - |
| sensor and bleeder | 0.001 | - |

Window. The rows leave the Request's timescale a narrow window, and the sparse carries set it. Vector 147
(82 + FA, t_comp 5880 ns, a dip of 17 mV) lifts `amp_out` about 90 mV, but only after the amplifier's output pole:
`mono_n2` first climbs at the idle rate and then creeps at about a tenth of it until it reaches the loop inverter's
threshold. Its Request fell 1.8 times as fast as Cmono's area: 7679, 6294, 5606 and 4844 ns at 8.0, 7.6, 7.4 and
7.2 um on A3 without mismatch, where the saving rose from 11.96 to 16.64, 19.24 and 22.07 %. With the saving 2 to 4
points over its limit at the nominal point and vector 147 some 10 % over its sum, the window is about 10 % either
side, against a timescale that spreads by 8.5 % sigma at best, and the adder's own spread on top.

### Attempts

Each attempt ran both benches at the twelve seeds and without mismatch, on its own layout's wiring view. The rows are
judged together: a seed misses where any of the three rows misses in either launch.

| attempt | change | nominal: fixed; pipeline | fixed, worst of 12 seeds | pipeline, worst of 12 seeds | seeds that miss a row |
|---|---|---|---|---|---|
| A1 | the pair at twice the inverter's lengths (mp1 4 / 2, mn1 1.12 / 1 um, within 0.2 mV of the trip point at tt, 1.2 mV at ff and ss), half its current and a longer memory, Cmono 7.6 um | 100 %, 0.922, 12.28 %; 99.5 %, 0.903, 18.77 % | 98.5 % (1), 0.813 (1), 3.78 % (11) | 80.0 % (1), 0.555 (1), 9.79 % (7) | 6: 1, 5, 6, 7, 9, 11 |
| A2 | A1 with `mzero` 3 x 1.26 / 0.5 um, the NOR2's pull-ups 0.84 / 0.35 um, `minv` 1.68 / 0.5 and 4 / 0.5 um, Cmono 8 um | 100 %, 0.923, 11.96 %; 100 %, 0.912, 18.11 % | 98.5 % (9), 0.793 (9), 4.51 % (11) | 85.5 % (9), 0.602 (9), 9.96 % (7) | 5: 1, 7, 8, 9, 11 |
| A3 (committed) | A2 with a launch delay of 3 us, which covers VLOG's recovery | 100 %, 0.923, 11.96 %; 100 %, 0.923, 14.00 % | 98.5 % (9), 0.793 (9), 4.51 % (11) | 96.0 % (9), 0.759 (9), 6.18 % (7) | 3: 7, 9, 11 |

Probes that ran without mismatch or on a few seeds only, and were not carried further:

- `mzero` at 0.84 / 0.7 um took its share of the spread to 0.004, but it conducts 9 times less than at 0.42 / 0.35
  um (0.48 against 4.4 nA at 10 mV and a gate 0.24 V under its source): in the pipeline the closed `amp_out` sat up
  to about 30 mV low at the next trigger and only 24.0 % of the vectors settled before their Request. Two fingers of
  0.84 / 0.35 um gave 0.124; three of 1.26 / 0.5 um (A2) give 0.012 and 5 nA.
- `mres` at 10 x 4 / 0.6 um with Cmono 12 um: the idle width spread by 0.158, since its gate slows `amp_out`, and
  vector 147 fell to 343 ns over its sum without mismatch (pipeline 99.0 %).
- The bleeder doubled, for a faster VLOG: the full carry grew to 10108 ns and 97.0 % settled before their Request
  without mismatch.
- A launch delay of 3 us on the design before: pipeline 93.5, 97.5 % after settling on seeds 1 and 9 and 0.01 %
  saving on seed 7.
- Cmono 7.2 to 7.6 um on A3 (the window above), and 7.8 um over the twelve seeds: the same three seeds miss, with
  the saving's worst at 6.96 and 8.67 % (fixed period and pipeline) and the share after settling's at 95.5 and
  93.0 %, against 4.51, 6.18, 98.5 and 96.0 % at 8 um (nominal saving 14.21 against 11.96 %).

### The committed design

`signoff run signoff/cdet_sky130.toml` on the tree of this change gave SIGNOFF OPEN, with the faults caught:

| row | before (Request under mismatch, and the pipeline bench on its layout) | now |
|---|---|---|
| request_after_settle, width_correlation, mean_delay_saving | 100 %, 0.942, 14.10 % | 100 %, 0.923, 11.97 % |
| the same in the pipeline | 100 %, 0.936, 18.37 % (1.5 us) | 100 %, 0.923, 13.98 % (3 us) |
| the three rows over ten samples, fixed period | 99.0 % (8), 0.762, -15.7 % | 99.0 % (2), 0.818 (2), 0.84 % (9) |
| the three rows over ten samples, pipeline | 98.5 % (3), 0.824 (3), -8.44 % (2) | 98.5 % (2), 0.791 (2), 2.61 % (9) |
| amp_gain, model_gain, model_bandwidth | 18.71 dB, 1.080, 0.914 | 19.87 dB, 1.095, 0.926 |
| quiescent, startup | 20.26 nA, 7.04 us | 19.81 nA, 10.25 us |
| amp_gain_mismatch (least), quiescent_mismatch (most) | 15.97 dB, 24.67 nA | 15.57 dB, 29.55 nA |
| handshake_margin at tt and ff | -3072.2 and -1385.2 ns | -4373.5 and -1443.7 ns |
| handshake_margin_mismatch | -3091.6 ns (sample 4) | -6077.2 ns (sample 2), 9 of 10 negative |
| one_pulse at tt and ff, area | 0 and 0, 3311.6 um2 | 0 and 0, 3427.9 um2 |

The saving over the samples and the pipeline's share after settling and saving still miss, on one sample each, and stay
in `signoff/pending` with the best figures reached. The closed `amp_out` idles at 0.2396 V (iq bench) and the ac bench's
band runs from 4.49 to 62.3 kHz (an .ac of the same form on the faithful trial of the design before gave 8.3 to 78.6
kHz), so the memory is about twice as long. The peers at tt: sensor_penalty 2.014 (2.011), cycle_ratio 2.485 (2.084),
saving_ratio 0.197 (0.233); hold_ratio is not measured, since the hold bench is not built. The Request line is 5035 ns +
0.728 t_comp (5193 ns + 0.625 t_comp). The change costs the pipeline around the block 19 % of its speed, through the 3
us launch delay, and the saving reaches 20 % of an ideal detector's against 23 %; the nominal saving keeps 1.97 points
over its limit against 4.10. It worsens the handshake at tt by 1301 ns, on the falling ripple 01 + FE after 01 + FF
launched 6 us after REQ, and at ff by 58 ns. The ss stretch row of the gain is no longer measured: at ss the gain peaks
at 3.2 kHz (21.7 dB) and is still 19.5 dB at the ac bench's 1 kHz start, so the lower -3 dB point and the transient's
frequency are not found and ngspice stops (the ss run's log); the other ss rows meet and miss as before (after settling
50.5 %).

The sizing tool prints 14.0 % sigma for the idle width (34.8 % before) and 82.3 mV of room on amp_gain_mismatch.
The width factor was measured again (vector 0 gave 2369.8 ns against 2288 ns by equation (4)), and the targets'
idle Request is 2350 ns, which gives Cmono 8 um. With the new wiring view one amplifier candidate of the sizing
meets every hard bound, at a trip point of 0.054 V with -179 mV of room under mismatch, so the committed design is
still kept with `--design`.

What is left is the window, not the spread alone: the inverter's trip point (0.051) and `mres` (0.070 before; at
twice its area its gate slowed the lift more than its spread fell) bound the timescale at about 8 % sigma, and
the sparse carries keep the window near 10 % either side. Widening it means holding `mres` off through a sparse
carry, the hold of the leakage-cancelling sensor and the clocked comparator of Phase 2.
