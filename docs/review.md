# Review table

Each finding of the design review, and the test or run that covers it. A finding whose part is not built yet
names the pending row that stands for it.

| finding | covered by | status |
|---|---|---|
| R1 Settling measured against VDD | the vectors bench: t_comp is the last 50 % VDD crossing at load inverters on VDD (the rule of case 2, which replaced R1's half of v(VLOG)), and VLOG's dip, recovery and idle drop are printed apart; `tests/test_measure_vectors.py` (glitch that returns, output that never crosses, output that ends wrong, VLOG recovery after settling) | built |
| R2 Pulse width under mismatch | the handshake bench over 10 mismatch samples (row handshake_margin_mismatch) and `amp_gain_mismatch` over 30; the offset arithmetic of `solvesense size` (input-referred sigma from the Pelgrom fits, the gain window of amp_out, 3 sigma), held to 30 mismatch draws by `tests/test_size.py::test_offset_at_amp_out_against_30_mismatch_samples` | amp_gain_mismatch met with the auto-zero: 16.04 dB worst over 30 samples; handshake_margin_mismatch missed at -128.5 ns (3 of 10), in `signoff/pending`; attempts O1 to O9 and M1 to M3 in `docs/sizing_sky130.md` (Offset budget, Auto-zero) |
| R3 Back-to-back triggers | the handshake bench: the committed sequence (long after long, long after short, no change after long) launched a set delay after each REQ rise; `tests/test_measure_handshake.py` | met with the schematic of rca8: 500.8 ns at tt and 20.9 ns at ff, 0 pulse errors (signoff run at commit beb3d9f); the rows' own items wait for the rca8 layout |
| R4 one_pulse at SS, trigger width | one_pulse binds at tt and ff, ss_one_pulse is stretch; the handshake bench prints trig_min_ns, and `tests/test_latch.py` compares it with the shortest trigger that latches in a second simulation | built: trig_min_ns 94.3 at tt, 42.2 at ff, 268.1 at ss against triggers of 300, 150 and 1000 ns; 0 pulse errors at all three |
| R5 CI budget | the vectors bench runs at tt and ss only; the measured table in `docs/budget.md`; `.ci/run` prints the CI time | measured: 22 core-minutes for the whole signoff run of SKY130 (commit 36df371) |
| R6 Verilog-A model | `plan:verilog_a` | not built (step 6) |
| R7 Table I taken as printed | `plan:table1` | not built (step 4) |
| R8 Startup row | the startup bench (launches the minimum launch delay after REQ, resolution printed), `tests/test_measure_startup.py`; the second simulation and the inner nets in `docs/sizing_sky130.md` (Startup); the startup bound of `solvesense size`, now VLOG's creep plus the closed loop's time constant times ln(dV / 10 mV), and `tests/test_size.py::test_startup_row_just_below_the_settling_fails` | met on the schematic load: 5.04 us at tt with the auto-zero (27.14 us before); the row's own item waits for the rca8 layout |
| R9 Refinement budget | `plan:refine` | not built (step 4) |
| R10 Ccouple perimeter term | the caps bench (row ccouple, 260.7 fF at tt) and `tests/test_measure_caps.py::test_caps_figure_against_the_drawn_area_and_perimeter` | met |
| R11 Halved Cmono only in the layout | three `[[fault]]` entries in `signoff/cdet_sky130.toml`: the layout patch against spec:request_after_settle and lvs, the design-file patch against spec:request_after_settle | caught in the signoff run of 2026-12-22: lvs (Xcmono area 35.6 um2 in the layout against 72.25 um2) and request_after_settle/schematic at 81.5 % for both spec entries; under the launch rule both spec entries read 98.5 % (3 of 200 early, signoff run at commit beb3d9f), still caught |
| R12 Trigger paired with the wrong REQ edge | `solvesense/measure/settle.py` request(); `tests/test_measure_vectors.py` (no fall of its own, REQ already low, a pulse of the previous trigger ending after the edge); the period is the greater of twice the full carry and the ripples' t_req plus VLOG's recovery | built |
| R13 Saving against the longest of the draw | worst_comp_ns is the greater of the pre-run's full carry and the draw's longest t_comp, both printed; `test_draw_without_the_full_carry_uses_the_pre_run` and the test with the draw longer in both orders | built |
| R14 Halved Cmono not caught | the schematic run of both Cmono values over the 200 vectors (table in `docs/sizing_sky130.md`), and the three fault entries; the refinement's objective weighs the saving, whose short idle width is also what makes a halved Cmono catchable (`solvesense refine`, `tests/test_refine.py`) | missed since the auto-zero: the patch halves the sized 8.2 um Cmono to 5.755 um; with the 12-finger design the halved Cmono gives 100 % after settling at tt on the extracted cdet (signoff sim vectors in a copy with the patch), and signoff runs no spec fault while the row's own item waits for the rca8 layout; listed in `signoff/pending` (before the auto-zero, 17 of 200 Requests came early on the schematic) |
| R15 Startup triggers closer than the Request delay | the startup bench launches each short computation the minimum launch delay after REQ rises, or after its own trigger where REQ gave none; `tests/test_measure_startup.py` | built; no startup pulse errors at tt or ss |
| R16 CI budget for the handshake bench and the fault builds | the measured table in `docs/budget.md`: maximum step of 1 % of the full carry in every bench, the saved nodes that each bench measures, fault builds that remake only what the patch touches ; the refinement's budget counts ngspice runs, six a trial, and stays outside CI (`docs/budget.md`) | measured: handshake 14.5 and startup 1.1 core-minutes a kit; a refinement of 200 simulations took 160.2 core-minutes (DE, run 2 in `docs/sizing_sky130.md`, Refinement) |
| R17 VLOG drift moves amp_out | the vectors bench keeps its fixed order; the handshake sequence holds long after long and long after short; the auto-zero resets `amp_out` at each REQ rise, and the 3 us launch delay holds at tt and ff (`docs/sizing_sky130.md`, Auto-zero) | built: the launch delay fell from 12 to 3 us |
| R18 Worst case from the rising full carry alone | the pre-run holds both ripple directions in both operand orders and prints each ripple's t_comp and t_req and ripples_early; `test_pre_run_holds_both_ripples_in_both_orders` | built; at tt every ripple's Request comes after its sum (least margin 438 ns); at ss all four are early (stretch) |
| R19 Operand edges kick VLOG | TRIG rises 150 ns after the operand edge (attempt B5 of `docs/sizing_sky130.md` shows the early ripples without it); a MIM on VLOG was tried (A1, A4, B6) and not kept | built |
| R20 Source times lose their digits | every deck writes source times and delays in ns to 1 ps (`solvesense.bench.ns`); `tests/test_source_times.py` holds the written times strictly increasing and in place for the longest run of the vectors, handshake and startup benches at each corner, and a run whose ngspice log warns of non-increasing time points fails (`test_ngspice_warning_of_non_increasing_times_fails_the_run`) | built; no bench log of the signoff run at commit beb3d9f holds the warning (882 in the tt draw before) |
| R21 The vectors period forgets the amplifier's memory | the fixed period is the greater of twice the full carry and the longest pre-run t_req plus the launch rule (the greater of `launch_min_ns` and VLOG's recovery), in `solvesense/measure/timing.py`; the pre-run doubles its period while it breaks the rule; `tests/test_launch_rule.py` (each term just past the other, both orders) | built: 17800 ns at tt against 9820 ns before, least gap 12427 ns after the repeat; the saving row fell to 3.18 % under the rule and is in `signoff/pending` (`docs/sizing_sky130.md`, Saving under the launch rule) |
| R22 Timing rows only at the nominal point | handshake_margin_mismatch over 10 samples; the idle auto-zero `mzero`, the replica pair and the width-spread arithmetic of `solvesense size` (mres, trip point, drift, the adder's spread, the margin that 3 sigma asks, and the aimed t_req line), held by `tests/test_size.py::test_width_spread_by_hand` and `test_drift_over_the_idle_width_by_hand`; the vectors bench prints req_slope and req_intercept_ns (`tests/test_measure_vectors.py::test_line_fit_by_hand`); attempts M1 to M3 in `docs/sizing_sky130.md` (Auto-zero); `solvesense refine` searches `mres`, the switch, the idle Request and the amplifier with the spread arithmetic's margin among its rows (`tests/test_refine.py`, Refinement in `docs/sizing_sky130.md`) | missed: -346.2 ns at sample 3, 1 of 10 negative with the 12-finger design (-128.5 ns and 3 of 10 with 6 fingers, -4167.75 ns and 6 of 10 before the auto-zero), in `signoff/pending`; the refinement's trial 30 met it on the extracted cdet (937.6 ns at worst) but lost amp_gain_mismatch and saving, so it was not committed; the ten-sample vectors study is in `docs/sizing_sky130.md` (Auto-zero) |
| R23 The amplifier idles at one point and senses towards another | the pair is the inverter's replica divided in width, so both share one trip point; the iq bench prints amp_out_idle_v with the switch closed over its 30 samples; `solvesense size` prints the trip point's sigma and the drift over the idle width | built: the closed amp_out spreads by 1.04 mV sigma over 30 samples (iq bench); the trip point sits 38 mV above the window's middle (`plan:centred_trip_point`) |
| R24 The switch's gate edge lands on amp_out | `buf_n` is labelled, its gate track runs beside the device row with a VSS track between it and the amplifier's tracks, and the output buffer sits beside `mzero`; the caps bench prints buf_n_amp_in_ff and buf_n_amp_out_ff (`tests/test_measure_caps.py`), and both are in the targets' wiring estimate, from which the tool prints the opening kick | built: 0.051 and 0.037 fF extracted (0.169 fF to amp_out in the first placement) |
| R25 One trigger delay for every corner | `delay_ns` per corner in the design file, scaled by the tool from the typical delay by the logic's own full carry (`tests/test_size.py::test_trigger_delay_follows_the_logic_by_hand`); the handshake bench prints opening_min_ns, opening_max_ns, kick_end_ns and dip_start_ns (`tests/test_measure_handshake.py`) | built: at tt the switch opens at 241 ns after a 212 ns kick; at ff at 100 ns, after the earliest dip (5 ns), with the margin met at 39.8 ns |
| R26 The vectors period trusts the ripples | the vectors bench prints least_gap_ns; below the launch rule it repeats once at a period longer by twice the shortfall and then fails with "launch rule broken"; `tests/test_launch_rule.py` (gap just short, a Request that grows with the period, the failure) | built: at tt the draw's longest Request (vector 72) ended 460 ns after the ripples' longest, and the repeat at 18710 ns kept the rule (signoff run at commit beb3d9f) |
| R27 The mismatch gain is read at the open-loop point | the ac bench's transient opens the switch and fits a 1 mV sine at the band's centre; gain_db is that figure in a mismatch sample and the .ac's in the nominal run; `tests/test_measure_ac.py` (a known sine with a kick, refused transients, and the deck on the schematic against the .ac within 1 dB) | built: amp_gain_mismatch met at 16.04 dB worst over 30 samples (9.40 dB from the .ac at the open point); 17.28 dB against 17.57 dB from the .ac at tt |
| R28 The sensor costs the logic more than the detector saves | the vectors bench prints ideal_supply_carry_ns, sensor_penalty, ideal_saving_pct, saving_ratio and cycle_ratio (hand tables in `tests/test_measure_vectors.py`, `tests/test_peer_run.py`, `tests/test_second_simulations.py`); `solvesense size` predicts the sensor's idle drop, dip, penalty and asked gain from the kit's fit and the adder's current, and chooses the sensor's width (`tests/test_size.py`: the drop by hand, both orders, a sensor that cannot carry, bad targets); `solvesense ripple` measures the adder's current and carry slope (`tests/test_ripple.py`); the sweep report `docs/sensor_cost_sky130.md`, written in CI (`tests/test_study.py`) | built: the tool chose 12 fingers; sensor_penalty 1.98 (2.64 before) and cycle_ratio 3.49 (4.44) at tt on the extracted cdet at a 1.5 us launch delay, saving_ratio -0.585 (-0.117); penalty and cycle ratio of at most 1.5 missed after three attempts (P1 to P3, docs/sizing_sky130.md, Sensor cost) |
| R29 The bleeder fights the bypass | `mbypass` (gate on `buf_n`) and a design without `mbleed` in the topology, netlist and layout (`tests/test_design.py`, `tests/test_netlist.py`; DRC and LVS clean with 48 fingers, `signoff run --only drawn` in a copy); trials P1 to P3 and the sweep report set the bypass designs beside the bleeder's | built, not signed off: without the bleeder VLOG's tail after each computation pulls the correlation to 0.13 to 0.64 or ff fails, so the committed design keeps the bleeder and no bypass |
| R30 A faster amplifier and a wider sensor lose ff | the trials and the sweep run the handshake at ff beside tt (docs/sizing_sky130.md, Sensor cost, What holds ff); handshake_margin and one_pulse at ff hold the committed design | built: the committed 12-finger design keeps ff at 79.1 ns (39.8 ns before); every wide-sensor fast design failed ff by 80 to 503 ns on the schematic, and the waveforms give the cause |
| R31 VLOG's tail delays every Request on SG13G2 | the SG13G2 step: the sensor, VLOG's decoupling and recovery and the amplifier's low corner sized together against the chain, with the auto-zero and the bypass as candidates (`plan:sg13g2`) | not built: no SG13G2 design yet (step 5) |

## Second review

Four cases came from a second reading of the plan and the specification. Each held for the plan as written. The
rules that answer them are in `docs/benches.md`.

| case | what the plan missed | covered by |
|---|---|---|
| 1 Margin after a cut-off addition | t_comp is the last crossing before the next launch, and REQ itself launches it, so an early REQ hides the unfinished outputs and reads as a positive margin | built: the handshake bench compares the nine outputs with the expected sum at each REQ rise and holds them to the next launch; `tests/test_measure_handshake.py::test_cut_off_addition_reads_negative` and `test_output_that_changes_after_the_release` |
| 2 Settled at half of VLOG | a bit that crosses half of a low VLOG still reads low in a receiver on VDD | built: the vectors bench judges t_comp at 50 % VDD at load inverters on VDD, and `tests/test_vectors_bench.py` compares one vector's t_comp and t_req with ngspice's own `.meas` |
| 3 One launch delay | a single long launch delay after REQ hides the short-pulse hazard of a fast 4-phase pipeline | built: the handshake bench runs at the minimum launch delay (12 us, `launch_min_ns`), twice it and VLOG's recovery time, and reports the worst; `test_summary_takes_the_worst_across_launch_delays` |
| 4 Startup with short computations | the early triggers are short computations, so a shortened pulse during the bias creep passes unseen | built: the startup bench confirms valid_after_us with the full carry as the first trigger of a fresh run; `tests/test_measure_startup.py`; at tt the confirmation moved the time from 1.0 to 27.17 us |
