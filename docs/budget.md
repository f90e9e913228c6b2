# CI budget on SKY130

CI must end within 60 minutes on 2 cores with both kits, so one kit may take at most 60 core-minutes. The table
holds what one `signoff run signoff/cdet_sky130.toml` measured on this sizing (run of 2026-12-22 on the working tree
that became commit aa12321, its iq bench then still loaded with `rca8`), read from the run folders under `build/signoff/cdet_sky130/`. Seconds are wall seconds of one ngspice or
tool process, each on one thread. The machine had 8 cores and ran other simulations at the same time, so the
figures are upper bounds rather than exact.

| item | runs | simulated a run | time steps a run | seconds a run | core-minutes |
|---|---|---|---|---|---|
| build: netlists and layout (`make all`) | 1 | - | - | about 10 | 0.2 |
| unit tests (`pytest`, some of them ngspice transients) | 1 | - | - | about 75 | 1.3 |
| DRC (KLayout and Magic) | 1 | - | - | 14 | 0.2 |
| LVS and extraction | 1 each | - | - | 1 each | 0.1 |
| ac (tt, ss, ff and 30 samples) | 33 | 1 kHz to 1 GHz | 601 | 0.9 | 0.5 |
| caps | 1 | - | - | 1.4 | 0.1 |
| iq (tt, ss, ff and 30 samples) | 33 | 20 us | - | 9.4 | 5.2 |
| vectors at tt: pre-run at 100 ns, then at 49 ns | 2 | 220 us | 2,550 and 4,788 | 10 and 15 | 0.4 |
| vectors at tt: 200 vectors | 1 | 1,964 us | 45,641 | 149 | 2.5 |
| vectors at ss: pre-run (20, 40 and 80 us periods) | 3 | up to 880 us | 2,619 in the last | 35 in all | 0.6 |
| vectors at ss: 200 vectors | 1 | 25,139 us | 45,577 | 218 | 3.6 |
| handshake at tt: pre-run, then launch delays 12 and 24 us | 3 | 220, 403 and 698 us | 4,788, 9,055 and 15,103 rows | 66 in all | 1.1 |
| handshake at ff: pre-run, then 12 and 24 us | 3 | 220, 315 and 603 us | 19,218, 28,703 and 54,334 rows | 151 in all | 2.5 |
| handshake at ss: pre-run, then 12 and 24 us | 3 | 880, 736 and 1,027 us | 2,619, 2,329 and 2,808 rows | 41 in all | 0.7 |
| handshake at tt, 10 mismatch samples | 30 | about as at tt | as at tt | 27 to 76 a sample, 611 in all | 10.2 |
| startup at tt: pre-run, first run and 3 confirmations | 5 | 220, 337, 14, 27 and 45 us | 7,802 rows in the first run | 33 in all | 0.6 |
| startup at ss: pre-run and first run | 2 | 880 and 1,591 us | 3,819 rows in the first run | 31 in all | 0.5 |
| fault cmono_half_layout_lvs (layout build, LVS) | 1 | - | - | 5 | 0.1 |
| fault cmono_half_layout_spec (layout build, extraction, vectors at tt) | 1 | as vectors at tt | as vectors at tt | 179 | 3.0 |
| fault cmono_half_design (netlist and layout builds, vectors at tt) | 1 | as vectors at tt | as vectors at tt | 168 | 2.8 |
| sum of the table | | | | | about 36 |

The vectors bench at tt took 176 s of one core, pre-runs and draw together, within the 4 minutes of the plan
(`signoff sim signoff/cdet_sky130.toml vectors --corner tt` at commit 13687c8, alone on the machine; its two rows
of the table come from that run, the others from the whole run). Its cost is set by its step. The maximum step is 1 % of the corner's full carry (49 ns at tt, 625 ns at ss) and the
period is twice the full carry, so a draw is about 200 steps a vector at every corner, 45,000 in all. Twelve nodes
are saved (nine load outputs, REQ, VLOG and TRIG). KLU as the linear solver took a quarter off the run time of a
pre-run and moved no crossing by more than 0.1 ns, so every deck of the bench uses it.

The whole `.ci/run` on a clean clone, with an empty HOME, took 423 s at commit 504a0e2 on the 8-core machine,
with spec at 185 s and faults at 153 s.

The iq bench is the next largest item (5.2 core-minutes over its 33 runs), at its fixed 10 ns step over 20 us.

The handshake and startup rows come from one `signoff run signoff/cdet_sky130.toml` at commit 36df371 on the
same 8-core machine, with one sizing trial running beside it: seconds are from the first file to the last write of
each run folder under `build/signoff/cdet_sky130/spec/`, so they include the pre-run and the Python measurement.
Rows are the lines that ngspice wrote (one a time step). The third launch delay is VLOG's recovery time or the
minimum where that is shorter, so at every corner of this design it repeats the first and is taken over without
a run. The handshake bench costs 14.5 core-minutes a kit, two thirds of it in the mismatch samples, and the
startup bench 1.1, against the plan's estimate of 28 for both.

That whole run took 1,324 core-seconds of user time (22 core-minutes; less than the table's sum, whose wall
seconds count processes that shared the cores) and 5 min 24 s of wall time; with the unit
tests (about 1.2 core-minutes) and the builds, a kit stays within 25 of its 60 core-minutes. The whole `.ci/run`
on a clean clone with an empty HOME took 371 s at commit 7a5f296 and 392 s at commit d9cdfbf, whose unit tests
(now with the sizing tool's and the characterisation's) took 89 s.
