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
| fault cmono_half_layout_lvs (layout build, LVS) | 1 | - | - | 5 | 0.1 |
| fault cmono_half_layout_spec (layout build, extraction, vectors at tt) | 1 | as vectors at tt | as vectors at tt | 179 | 3.0 |
| fault cmono_half_design (netlist and layout builds, vectors at tt) | 1 | as vectors at tt | as vectors at tt | 168 | 2.8 |
| sum | | | | | about 20 |

The vectors bench at tt took 176 s of one core, pre-runs and draw together, within the 4 minutes of the plan
(`signoff sim signoff/cdet_sky130.toml vectors --corner tt` at commit 13687c8, alone on the machine; its two rows
of the table come from that run, the others from the whole run). Its cost is set by its step. The maximum step is 1 % of the corner's full carry (49 ns at tt, 625 ns at ss) and the
period is twice the full carry, so a draw is about 200 steps a vector at every corner, 45,000 in all. Twelve nodes
are saved (nine load outputs, REQ, VLOG and TRIG). KLU as the linear solver took a quarter off the run time of a
pre-run and moved no crossing by more than 0.1 ns, so every deck of the bench uses it.

The whole `.ci/run` on a clean clone, with an empty HOME, took 423 s at commit 504a0e2 on the 8-core machine,
with spec at 185 s and faults at 153 s.

The iq bench is the next largest item (5.2 core-minutes over its 33 runs), at its fixed 10 ns step over 20 us.

Not measured yet: the handshake bench (three launch delays at tt, ss, ff and 10 samples) and the startup bench
(tt, ss), which are not built. The plan's estimate for them is 28 core-minutes a kit, which leaves the kit within
60 core-minutes with the 20 measured here.
