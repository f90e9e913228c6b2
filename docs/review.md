# Review table

Each finding of the design review, and the test or run that covers it. A finding whose part is not built yet
names the pending row that stands for it.

| finding | covered by | status |
|---|---|---|
| R1 Settling measured against VDD | `cdet_sky130:spec:request_after_settle` and the other vectors rows, with the settling tests of the measurement code | not built (step 2) |
| R2 Pulse width under mismatch | `cdet_sky130:spec:handshake_margin_mismatch`, `plan:sizing_tool` for the offset budget; `amp_gain_mismatch` is measured on 30 samples now | not built; amp_gain_mismatch missed (10.3 dB) |
| R3 Back-to-back triggers | `cdet_sky130:spec:handshake_margin`, `cdet_sky130:spec:one_pulse` | not built (step 2) |
| R4 one_pulse at SS, trigger width | `cdet_sky130:spec:one_pulse`; trig_min_ns and its test come with the handshake bench | not built (step 2) |
| R5 CI budget | `plan:ci_budget`; `.ci/run` prints the CI time | time printed, budget not measured |
| R6 Verilog-A model | `plan:verilog_a` | not built (step 6) |
| R7 Table I taken as printed | `plan:table1` | not built (step 4) |
| R8 Startup row | `cdet_sky130:spec:startup`, `plan:sizing_tool` for the bound; the hand value of the input time constant (2.2 us) is in `docs/sizing_sky130.md` | not built (step 2) |
| R9 Refinement budget | `plan:refine` | not built (step 4) |
| R10 Ccouple perimeter term | the caps bench (row ccouple, 260.7 fF at tt) and `tests/test_measure_caps.py::test_caps_figure_against_the_drawn_area_and_perimeter` | met |
| R11 Halved Cmono only in the layout | `plan:faults` | not built (step 2) |

## Second review

Four cases came from a second reading of the plan and the specification. None could be simulated yet, because each
needs rca8 and the vectors, handshake or startup bench. Each held for the plan as written. The rules that answer
them are in `docs/benches.md`, and each stands in `signoff/pending` until its bench exists.

| case | what the plan missed | pending row |
|---|---|---|
| 1 Margin after a cut-off addition | t_comp is the last crossing before the next launch, and REQ itself launches it, so an early REQ hides the unfinished outputs and reads as a positive margin | `plan:case_cut_off_addition` |
| 2 Settled at half of VLOG | a bit that crosses half of a low VLOG still reads low in a receiver on VDD | `plan:case_half_vlog` |
| 3 One launch delay | a single long launch delay after REQ hides the short-pulse hazard of a fast 4-phase pipeline | `plan:case_launch_delay` |
| 4 Startup with short computations | the early triggers are short computations, so a shortened pulse during the bias creep passes unseen | `plan:case_startup_full_carry` |
