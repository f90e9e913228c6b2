# CI budget

CI must end within 60 minutes on a 2-core machine that may run at half the speed of ours. That is 120
core-minutes of the slower machine, or 60 core-minutes as we measure them (user time of `.ci/run` on our 8-core
machine), for both kits together. SKY130 may take 30 of them and SG13G2 the other 30, each with its own builds,
benches and faults. The unit tests are booked with SKY130. The plan aims at 45 minutes, about 22 core-minutes a
kit, and SKY130 alone is already over that aim.

The clean-clone `.ci/run` of commit 45b7f51 (empty HOME, 8-core machine) took 568 s of wall time and 24.6
core-minutes of user time, SIGNOFF OPEN with 422 unit tests, and a review run of the same commit measured 27. The
extracted `rca8` of the next step enlarges every transient of the vectors, handshake and startup benches and must
come out of the 3 to 5 core-minutes left in SKY130's share, by the maximum step and the saved nodes. SG13G2 starts
with its whole 30, against a vectors period that follows VLOG's recovery rather than its carry (R42).

## SKY130 at commit aa12321

The table holds what one `signoff run signoff/cdet_sky130.toml` measured on this sizing (run of 2026-12-22 on the working tree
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
| vectors at tt: pre-run at 100 ns, then at 49 ns | 2 | 220 us | 2,550 and 4,788 | 13 in all | 0.2 |
| vectors at tt: 200 vectors at 17,800 ns, then again at 18,710 ns (the launch rule's repeat) | 2 | 3,578 and 3,761 us | 82,885 in the second | 154 and 152 | 5.1 |
| vectors at tt: ideal-supply pre-run at 49 and 18.9 ns | 2 | 108 us | 5,805 in the last | 17 in all | 0.3 |
| vectors at ss: pre-run (20, 40 and 80 us periods) | 3 | up to 880 us | 2,619 in the last | 22 in all | 0.4 |
| vectors at ss: 200 vectors | 1 | 25,143 us | 48,820 | 107 | 1.8 |
| vectors at ss: ideal-supply pre-run at 625 and 74 ns | 2 | 1,376 us | 18,690 in the last | 22 in all | 0.4 |
| handshake at tt: pre-run, then launch delays 12 and 24 us | 3 | 220, 403 and 698 us | 4,788, 9,055 and 15,103 rows | 66 in all | 1.1 |
| handshake at ff: pre-run, then 12 and 24 us | 3 | 220, 315 and 603 us | 19,218, 28,703 and 54,334 rows | 151 in all | 2.5 |
| handshake at ss: pre-run, then 12 and 24 us | 3 | 880, 736 and 1,027 us | 2,619, 2,329 and 2,808 rows | 41 in all | 0.7 |
| handshake at tt, 10 mismatch samples | 30 | about as at tt | as at tt | 27 to 76 a sample, 611 in all | 10.2 |
| startup at tt: pre-run, first run and 3 confirmations | 5 | 220, 337, 14, 27 and 45 us | 7,802 rows in the first run | 33 in all | 0.6 |
| startup at ss: pre-run and first run | 2 | 880 and 1,591 us | 3,819 rows in the first run | 31 in all | 0.5 |
| fault cmono_half_layout_lvs (layout build, LVS) | 1 | - | - | 5 | 0.1 |
| fault cmono_half_layout_spec (layout build, extraction, vectors at tt with one repeat) | 1 | about as vectors at tt | about as vectors at tt | 280 | 4.7 |
| fault cmono_half_design (netlist and layout builds, vectors at tt with one repeat) | 1 | about as vectors at tt | about as vectors at tt | 286 | 4.8 |
| sum of the table | | | | | about 41 |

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
tests (about 1.2 core-minutes) and the builds, SKY130 took about 25 core-minutes. The whole `.ci/run`
on a clean clone with an empty HOME took 371 s at commit 7a5f296 and 392 s at commit d9cdfbf, whose unit tests
(now with the sizing tool's and the characterisation's) took 89 s.

## Under the launch rule

The vectors bench now holds every edge of the draw the design's least launch delay after a REQ rise (R21), which
made the period at tt 17,800 ns against 9,820 ns, and repeats the draw once where a Request ends later than the
ripples' (R26). The vectors rows of the table above come from `signoff run signoff/cdet_sky130.toml` at commit
beb3d9f on the 8-core machine, with one more vectors run beside it. At tt the repeat ran, because vector 72 gave a Request 460 ns longer than
the ripples' longest.

The vectors bench at tt therefore takes 313 core-seconds (`signoff sim signoff/cdet_sky130.toml vectors --corner tt
--samples 0` at commit beb3d9f, 5 min 29 s of wall time beside another signoff run), over the 4 minutes of one core
that the plan allows. Two draws of about 80,000 time steps make it: the period has grown with the 12 us launch
delay, and the repeat doubles the draw. One draw with its pre-runs takes about 185 s. The step stays at 1 % of the
full carry and the count at 200. The launch delay is the design's, and the auto-zero of the next step (the plan's
Hazards) is expected to bring it down to a few microseconds, and the period with it.

The whole `signoff run` at commit beb3d9f took 10 min 28 s of wall time and 32.8 core-minutes of user time, against
22 before the launch rule. With the unit tests, now with the second simulations of
`tests/test_second_simulations.py`, and the builds, SKY130 took about 40 core-minutes, over its share of 30. Since commit
bdf823e the ideal-supply pre-run repeats until its carry settles to 1 %. In the clean-clone CI at commit a2759a4 that
took three runs at both corners, 19 s at tt and 50 s at ss in all, and the whole `.ci/run` took 854 s with 265 unit
tests in 246 s.

## With the auto-zero

The auto-zero brought the least launch delay from 12 to 3 us, so the vectors period at tt fell from 18,710 to
10,480 ns and the draw no longer repeats (least gap 3656 ns against the 3000 ns rule). The whole `signoff run`
without its faults took 8 min 45 s of wall time on the 8-core machine, beside schematic trials on the other cores
(the first full run of the committed design). The faults alone took 26 min of wall time in
`signoff run --only faults` beside a ten-sample vectors study, because each spec fault runs the draw at tt after a
clean run of the same row. The whole `.ci/run` on a clean clone with an empty HOME took 1292 s of wall time, 60.7 core-minutes of user time
and 0.7 of system time (`time` around it, which counts the children), with 308 unit tests in 414 s. That is over
the 60 core-minutes that both kits share, with SKY130 alone, so the budget stands in `signoff/pending`. The three
faults are the largest item: each spec fault runs the draw at tt after a clean run of its row.

## With the 12-finger sensor

The clean-clone `.ci/run` of commit bb0c414 (empty HOME, 8-core machine) took 618 s of wall time, 25.7 core-minutes
of user time and 0.6 of system time (`time` around it), with 358 unit tests in 255 s. The whole `signoff run` took
5 min 45 s and 22.4 core-minutes in the run before it. Two things brought it down from 60.7 core-minutes. The
1.5 us launch delay shortens the vectors period, and in these runs `signoff` ran no draw for the two spec faults.
It reports that request_after_settle fails without the fault too, since the row's own item waits for the rca8
layout, so the entries can catch nothing. The faults took 117 s of wall time. Once the rca8 layout exists and the
spec faults run again, each adds a draw at tt.

The Table I report (`make build/sky130/table1.md`) runs 18 .op and .ac decks on the schematic, about 4.6 s each
alone, or 43 to 56 s of wall time on its two workers. Its tests (`tests/test_table1.py`) and the refinement's
(`tests/test_refine.py`, with stand-in bench runs) take about 10 and 45 s. The refinement itself stays outside CI:
200 simulations took 160.2 core-minutes with DE and 166.9 with TPE (run 2 of Refinement in
`doc/sizing_sky130.md`). The whole `.ci/run` on a clean clone with an empty HOME took 692 s at commit 3fc0d90,
with 26.9 core-minutes of user time and 0.6 of system time, 421 unit tests among them.

## With the extracted rca8

The vectors, handshake and startup benches now simulate the extracted `rca8` (224 devices and 753 wiring
capacitors) beside the extracted `cdet`. Its full carry through the sensor is 2.3 times as long (8464 against
3690 ns at tt), and the maximum step, 1 % of it, grows by the same factor, so the benches take fewer steps, each of
them dearer. The table compares the run folders of the clean-clone CI of 73bf3c1 (schematic load) with those of
408e9af (extracted load). Simulated time is the sum of the stop times of the decks left in each run folder (a
pre-run that repeats leaves one deck), steps are the rows that ngspice wrote, and core-minutes are file times as
above, so they are upper bounds.

| bench | simulated (us), 73bf3c1 | 408e9af | steps, 73bf3c1 | 408e9af | core-minutes, 73bf3c1 | 408e9af |
|---|---|---|---|---|---|---|
| vectors at tt | 1,980 | 3,809 | 62,075 | 54,461 | 1.60 | 1.78 |
| vectors at ss | 18,217 | 40,980 | 65,140 | 65,745 | 1.94 | 2.20 |
| handshake at tt | 1,399 | 2,567 | 17,617 | 13,135 | 0.60 | 0.70 |
| handshake at ff | 542 | 571 | 38,983 | 19,480 | 0.88 | 0.70 |
| handshake at ss | 6,898 | 7,309 | 9,246 | 8,032 | 0.56 | 0.63 |
| handshake, 10 samples at tt | 18,360 | 26,193 | 203,825 | 129,339 | 6.43 | 6.28 |
| startup at tt | 745 | 1,054 | 11,820 | 7,857 | 0.39 | 0.36 |
| startup at ss | 11,181 | 4,891 | 25,321 | 6,097 | 0.90 | 0.53 |
| the three faults | - | - | - | - | 2.87 | 3.57 |

The faults grew most, because both spec entries now run the draw at tt with the halved Cmono, where before
`signoff` found that their row failed without the fault. The whole `.ci/run` of 408e9af on a clean clone with an empty HOME took
643 s of wall time, 23.3 core-minutes of user time and 0.6 of system time (`/usr/bin/time` around it), with 444
unit tests in 299 s, against 541 s and 21.5 core-minutes at 73bf3c1. SKY130 stays within its 30 core-minutes, so
neither the step nor the saved nodes changed.

## With the fidelity check

After `signoff run`, `make test` runs `solvesense fidelity`: the vectors trial of the committed design over 40
vectors at tt and its handshake trial at ff, two ngspice threads at once, on the schematic of `cdet` with the
committed wiring view and the extracted `rca8`. In the clean-clone CI of d21157f it took about 40 s of wall time
and 1.3 core-minutes (78 s of user time when run alone beside the CI of efb1ba6). `make` also extracts `rca8` for
the trials (about 3 s). The whole `.ci/run` of d21157f on a clean clone with an empty HOME took 693 s of wall time,
26.5 core-minutes of user time and 0.7 of system time, with 515 unit tests in 288 s, against 676 s and 25.4
core-minutes at efb1ba6. SKY130 stays within its 30 core-minutes.

## With the vectors bench under mismatch

The row request_after_settle_mismatch runs the vectors bench at tt over ten mismatch samples, each a whole bench
run (pre-run, the 200-vector draw and the ideal-supply pre-run). In the clean-clone CI of 8c5ad8f each sample took
131 to 154 s of wall time from its header to its table (about 24 core-minutes for the ten), and no draw repeated.
The whole `.ci/run` of 8c5ad8f on a clean clone with an empty HOME took 1119 s of wall time, 58.6 core-minutes of
user time and 1.0 of system time (`/usr/bin/time` around it), with 516 unit tests in 400 s, against 662 s and 24.7
core-minutes at ea92ad2. The larger `mres` and the longer memory of the same commit lengthen every Request
(mean 7275 against 6508 ns at tt), and with them every timing bench's run.

SKY130 alone now takes the whole 60 core-minutes that both kits share, twice its share of 30, so the budget stands
in `signoff/pending`. On a 2-core machine at half our speed the unit tests alone, which run on one core, would take
about 13 minutes of the 60. The samples, counts and limits stay. The levers left are the ideal-supply pre-run in
each mismatch sample, whose figures no row judges (about a tenth of a sample), and the unit tests' longest ngspice
runs.

## With the pipeline bench

The pipeline bench runs at tt without mismatch and over the ten samples of its mismatch rows, each run a pre-run and
the 200 vectors launched 3 us after REQ rises. In the clean-clone CI of ce88790 each of its eleven runs took 86 to
107 s of wall time from its header to its table (about 18 core-minutes in all), and each sample of the vectors
bench 113 to 126 s (131 to 154 s at 8c5ad8f). The whole `.ci/run` of ce88790 on a clean clone with an empty HOME
took 957 s of wall time, 63.5 core-minutes of user time and 0.8 of system time, with 525 unit tests in 305 s,
against 1119 s and 58.6 core-minutes at 8c5ad8f. The clean-clone CIs of 73caff6 and 861b78c, with the same
benches and design and nothing else running, took 1134 and 1202 s and 73.1 and 81.5 core-minutes of user time
(526 unit tests in 400 and 386 s), so runs of the same work differ by up to 28 % on this machine. The ideal-supply
pre-run still runs in every mismatch sample.

SKY130 alone is now over the 60 core-minutes that both kits share, and a 2-core machine at half our speed would
need 64 to 82 minutes for it, over the 60 that CI may take. The budget stays in `signoff/pending`.
