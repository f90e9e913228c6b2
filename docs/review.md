# Review table

Each finding of the design review, and the test or run that covers it. A finding whose part is not built yet
names the pending row that stands for it.

| finding | covered by | status |
|---|---|---|
| R1 Settling measured against VDD | the vectors bench: t_comp is the last 50 % VDD crossing at load inverters on VDD (the rule of case 2, which replaced R1's half of v(VLOG)), and VLOG's dip, recovery and idle drop are printed apart; `tests/test_measure_vectors.py` (glitch that returns, output that never crosses, output that ends wrong, VLOG recovery after settling) | built |
| R2 Pulse width under mismatch | `cdet_sky130:spec:handshake_margin_mismatch`, `plan:sizing_tool` for the offset budget; `amp_gain_mismatch` is measured on 30 samples now | not built; amp_gain_mismatch missed (10.3 dB) |
| R3 Back-to-back triggers | `cdet_sky130:spec:handshake_margin`, `cdet_sky130:spec:one_pulse` | not built (step 2) |
| R4 one_pulse at SS, trigger width | `cdet_sky130:spec:one_pulse`; trig_min_ns and its test come with the handshake bench | not built (step 2) |
| R5 CI budget | the vectors bench runs at tt and ss only; the measured table in `docs/budget.md`; `.ci/run` prints the CI time | vectors measured; handshake and startup not built (step 2, issue 7) |
| R6 Verilog-A model | `plan:verilog_a` | not built (step 6) |
| R7 Table I taken as printed | `plan:table1` | not built (step 4) |
| R8 Startup row | `cdet_sky130:spec:startup`, `plan:sizing_tool` for the bound; the hand value of the input time constant (2.2 us) is in `docs/sizing_sky130.md` | not built (step 2) |
| R9 Refinement budget | `plan:refine` | not built (step 4) |
| R10 Ccouple perimeter term | the caps bench (row ccouple, 260.7 fF at tt) and `tests/test_measure_caps.py::test_caps_figure_against_the_drawn_area_and_perimeter` | met |
| R11 Halved Cmono only in the layout | three `[[fault]]` entries in `signoff/cdet_sky130.toml`: the layout patch against spec:request_after_settle and lvs, the design-file patch against spec:request_after_settle | caught in the signoff run of 2026-12-22: lvs (Xcmono area 35.6 um2 in the layout against 72.25 um2) and request_after_settle/schematic at 81.5 % for both spec entries |
| R12 Trigger paired with the wrong REQ edge | `solvesense/measure/settle.py` request(); `tests/test_measure_vectors.py` (no fall of its own, REQ already low, a pulse of the previous trigger ending after the edge); the period is the greater of twice the full carry and the ripples' t_req plus VLOG's recovery | built |
| R13 Saving against the longest of the draw | worst_comp_ns is the greater of the pre-run's full carry and the draw's longest t_comp, both printed; `test_draw_without_the_full_carry_uses_the_pre_run` and the test with the draw longer in both orders | built |
| R14 Halved Cmono not caught | the schematic run of both Cmono values over the 200 vectors (table in `docs/sizing_sky130.md`), and the three fault entries | caught: with half Cmono 17 of 200 Requests come early on the schematic (91.5 %) |
| R15 Startup triggers closer than the Request delay | `cdet_sky130:spec:startup` with the startup bench; the idle Request is a sizing target, 2.83 us at tt on the extracted layout (attempt C7 of `docs/sizing_sky130.md`) | startup bench not built (issue 7) |
| R16 CI budget for the handshake bench and the fault builds | the measured table in `docs/budget.md`: maximum step of 1 % of the full carry, twelve saved nodes (nine loads, REQ, VLOG, TRIG), fault builds that remake only what the patch touches | vectors and faults measured; handshake not built (issue 7) |
| R17 VLOG drift moves amp_out | the vectors bench keeps its fixed order; the bleeder `mbleed` brings VLOG back within about 1.7 us of a computation (`docs/sizing_sky130.md`, Sensor and bleeder) | built; long after long waits for the handshake bench |
| R18 Worst case from the rising full carry alone | the pre-run holds both ripple directions in both operand orders and prints each ripple's t_comp and t_req and ripples_early; `test_pre_run_holds_both_ripples_in_both_orders` | built; at tt every ripple's Request comes after its sum (least margin 438 ns); at ss all four are early (stretch) |
| R19 Operand edges kick VLOG | TRIG rises 150 ns after the operand edge (attempt B5 of `docs/sizing_sky130.md` shows the early ripples without it); a MIM on VLOG was tried (A1, A4, B6) and not kept | built |

## Second review

Four cases came from a second reading of the plan and the specification. Each held for the plan as written. The
rules that answer them are in `docs/benches.md`. Case 2 is kept by the vectors bench. Cases 1, 3 and 4 need the
handshake and startup benches, and each stands in `signoff/pending` until its bench exists.

| case | what the plan missed | pending row |
|---|---|---|
| 1 Margin after a cut-off addition | t_comp is the last crossing before the next launch, and REQ itself launches it, so an early REQ hides the unfinished outputs and reads as a positive margin | `plan:case_cut_off_addition` |
| 2 Settled at half of VLOG | a bit that crosses half of a low VLOG still reads low in a receiver on VDD | built: the vectors bench judges t_comp at 50 % VDD at load inverters on VDD, and `tests/test_vectors_bench.py` compares one vector's t_comp and t_req with ngspice's own `.meas` |
| 3 One launch delay | a single long launch delay after REQ hides the short-pulse hazard of a fast 4-phase pipeline | `plan:case_launch_delay` |
| 4 Startup with short computations | the early triggers are short computations, so a shortened pulse during the bias creep passes unseen | `plan:case_startup_full_carry` |
