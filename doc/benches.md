# Benches

Each bench is run by `signoff` on the extracted netlist of `cdet`, at the corners of the locked limits and over the
mismatch samples that the rows ask for. A bench prints its figures as `name = value`. Stimulus sources are ideal.

## Built

| bench | deck or command | figures |
|---|---|---|
| ac | `benches/ac.sp`, then `python3 -m solvesense.measure.ac` on the sweep, the transient and the design file | gain_db, ac_gain_db, tran_gain_db, tran_freq_hz, amp_out_closed_v, amp_out_drift_mv, f_low_hz, f_high_hz, bw_hz, f_peak_hz, amp_in_v, amp_out_v, gain_model_db, bw_model_hz, gain_model_ratio, bw_model_ratio |
| caps | `python3 -m solvesense.measure.caps --kit sky130` | ccouple_ff, cmono_ff, buf_n_amp_in_ff, buf_n_amp_out_ff |
| iq | `benches/iq.sp` | iq_na, amp_out_idle_v |
| vectors | `python3 -m solvesense.measure.vectors` on `cdet` and `rca8` | after_settle_pct, correlation, mean_saving_pct, req_slope, req_intercept_ns, worst_comp_ns, full_carry_ns, longest_draw_ns, mean_delay_ns, missing_pulses, unsettled, vlog_drop_mv, vlog_recovery_ns, the five peer figures, period_ns, step_ns, least_gap_ns, launch_rule_ns, launch_min_ns, draw_repeats, vlog_idle_mv, the pre-run ripples |
| pipeline | `python3 -m solvesense.measure.pipeline` on `cdet` and `rca8` | after_settle_pct, correlation, mean_saving_pct, req_slope, req_intercept_ns, worst_comp_ns, full_carry_ns, longest_draw_ns, mean_delay_ns, missing_pulses, unsettled, vlog_drop_mv, vlog_recovery_ns, launch_ns, mean_cycle_ns, pulse_errors, step_ns |
| handshake | `python3 -m solvesense.measure.handshake` on `cdet` and `rca8` | min_margin_ns, pulse_errors, trig_min_ns, unlatched, opening_min_ns, opening_max_ns, kick_end_ns, dip_start_ns, each launch delay's margin and pulse errors, trig_ns, launch_min_ns, full_carry_ns, vlog_recovery_ns, step_ns |
| startup | `python3 -m solvesense.measure.startup` on `cdet` and `rca8` | valid_after_us, confirmed, resolution_us, first_valid_us, confirmations, startup_pulse_errors, launch_ns, period_ns, step_ns |

- ac. TRIG is held high for the .op and the .ac, so the monostable holds `buf_n` high and the auto-zero switch
  is open: the amplifier is in its sensing phase. VLOG is held by a source with 1 V of AC from 1 kHz to 1 GHz. Its
  DC level is VDD, the idle level without a load, because Ccouple keeps it off the amplifier's operating point.
  ac_gain_db is the peak of |v(amp_out)/v(VLOG)|, and f_low_hz and f_high_hz are the -3 dB points on either side
  of the peak. A sweep that does not fall by 3 dB on both sides gives no figure. With `--design`, the post also
  prints the sizing tool's prediction from the design file (gain_model_db, bw_model_hz) and the ratios predicted
  over simulated, the gain as a linear ratio.
- ac, sensing gain (R27). A transient follows in the same deck. It starts from an .op with TRIG low, so the
  switch is closed and `amp_out` sits at the inverter's trip point (amp_out_closed_v). TRIG rises at 2 us and
  opens the switch. A 1 mV sine rides on VLOG at the band's centre, the geometric mean of the .ac's -3 dB points.
  The post finds the opening at `buf_n`'s 50 % rise and fits a sine of VLOG's own frequency with a quadratic trend
  to `amp_out` and to VLOG over the first whole period that starts a quarter period later, once the opening's kick
  has decayed; tran_gain_db is the ratio of the two amplitudes. amp_out_drift_mv is the mean of `amp_out` over that
  period less its closed level. The run lasts 1.6 periods after the opening. At tt without mismatch the figure
  reads about 0.3 dB under the .ac at the same frequency.
- ac, gain_db. In the nominal run (no seed) gain_db is ac_gain_db, which the amp_gain row and the model ratios
  read. In a mismatch sample (signoff sets SIGNOFF_SEED) it is tran_gain_db, which amp_gain_mismatch reads. Both
  figures are printed in every run.
- caps. The command reads the extracted netlist, takes the MIM device and every plain capacitor between the same
  two nets, and drives each group from an AC source in ngspice with the kit's model. The capacitance comes from the
  current at 1 MHz. It also sums the wiring between `buf_n` and `amp_in` and between `buf_n` and `amp_out`
  (R24); a pair with no extracted capacitor reads zero, and a netlist without one of those nets fails.
- iq. A transient of 20 us with TRIG low, where the auto-zero is closed. A 1 nA current sink with 1 pF stands in
  for the idle adder on VLOG (its schematic leaks 0.6 to 1.0 nA at tt, and the extracted adder rests at 0.79 nA).
  The row leaves out the current into VLOG, and the sink draws about what the adder leaks, so the adder's own
  devices would add mostly run time, which was 5.2 core-minutes over the 33 runs while the bench still carried
  `rca8` (budget notes). The extracted adder is not simulated here, and this was not measured. iq_na is the VDD current less the current into VLOG, averaged over the last
  microsecond, so it holds the amplifier, the sensor's bleeder and the monostable's leakage. amp_out_idle_v is
  `amp_out` averaged over the same microsecond, the closed idle level; over the 30 samples of quiescent_mismatch
  signoff prints its spread (R23).

### Vectors bench

The adder `rca8` runs from VLOG. Each of its 16 operand inputs is driven by an inverter on VDD from an ideal source
with 5 ns edges, and each of its nine outputs (S0 to S7, COUT) drives one load inverter on VDD, which stands for the
next stage. The inverters have the sizes of the adder's own output inverters. TRIG rises the design's trigger delay
after the operand edge and stays high for the design's trigger width at the corner (`[trigger]` in the design
file). The operand edge is the 50 % point of the sources' ramp.

The bench runs three transients at the corner.

1. Pre-run. Four settling vectors, then the rising full ripple (0 + 0 to FF + 01) and the falling one (FF + 01 to
   FF + 00), each in both operand orders, at a 20 us period with a step of 1/200 of it. If any ripple has not
   settled with a Request of its own, or an edge comes sooner after a REQ rise than the launch rule below, the
   period doubles and the pre-run repeats, three times at most, and then the bench fails. full_carry_ns is the
   longest t_comp of the four ripples. Where the step was coarser than 1 % of that time, the pre-run runs once
   more at the same period with a step of 1 % of it.
2. Draw. The 200 committed vectors of `tests/cases/vectors.txt` at the fixed period, with a maximum step of 1 % of
   full_carry_ns. The run starts from the DC state of 0 + 0, one period before the first edge. The bench refuses a
   draw of fewer than 200 pairs.
3. Ideal supply. The pre-run's sequence once more, with VLOG tied to VDD by a 0 V source and no `cdet`, at a period
   of twice full_carry_ns. It starts at the draw's step, which can be nine times too coarse for the faster carry (at
   ss), and repeats at 1 % of the carry it found until that carry moves by at most 1 %, three times at most, and
   then the bench fails. Its longest ripple is ideal_supply_carry_ns.

The fixed period is the greater of twice full_carry_ns and the longest ripple's t_req plus the launch rule,
rounded up to 10 ns. The launch rule is the greater of the design's least launch delay (`launch_min_ns`) and VLOG's
recovery after the ripples, so every edge of the draw comes at least as long after the REQ rise before it as the
handshake bench allows a pipeline (R21). The bench prints the least gap from a REQ rise to the next edge
(least_gap_ns). A Request of the draw can still end later than any ripple's (R26). Where the least gap then falls
below the rule, the draw runs once more at a period longer by twice the shortfall (draw_repeats = 1), and where it
falls short again the bench fails with "launch rule broken". The shortfall is added twice because a Request grows
with the quiet time before it (R17). On the design of commit c8f6250 (extracted `cdet`, tt), the longest Request of the
draw (vector 72, 07 + 78 after 7D + BB) came 460 ns after the ripples' longest at a 17800 ns period, and a repeat
longer by that shortfall alone left it 15.6 ns short again.

Every deck of the tool writes its source times and delays in ns to 1 ps (`solvesense.bench.ns`). With six
significant digits, a 5 ns ramp past 1 ms became a step, and ngspice warned of non-increasing time points (R20).
A run whose log holds that warning now fails, as one with an error does.

The figures follow these rules, written once in `solvesense/measure/settle.py`.

| figure | rule |
|---|---|
| t_comp | from the operand edge to the last 50 % VDD crossing of any load inverter output before the next edge, or 0 where none crosses; glitches count |
| unsettled | vectors whose load outputs do not all show the inverse of the expected sum bit at the next edge; such a vector counts as early |
| t_req | from the operand edge to the first rising 50 % crossing of REQ after this trigger's own falling crossing; none where REQ is low at the edge or does not fall before the next edge |
| missing_pulses | vectors with no t_req; each counts as early and is left out of the means and the correlation |
| after_settle_pct | share of the 200 vectors with t_req at or after t_comp and settled |
| correlation | Pearson's r of t_req against t_comp over the vectors with a t_req |
| req_slope, req_intercept_ns | the least-squares line t_req = req_intercept_ns + req_slope t_comp over the same vectors |
| worst_comp_ns | the greater of full_carry_ns and longest_draw_ns, the longest t_comp of the draw |
| mean_saving_pct | 100 (1 - mean t_req / worst_comp_ns) |
| vlog_drop_mv | the greatest dip of VLOG below its level at a vector's edge, over the draw |
| vlog_recovery_ns | the longest time from a vector's t_comp until VLOG is back within 10 % of that dip (or 1 mV) |
| vlog_idle_mv | VDD less VLOG at the first edge of the draw |
| ripple_*_comp_ns, ripple_*_req_ns, ripples_early | the pre-run ripples, and how many gave a Request before their sum |
| period_ns, least_gap_ns, launch_rule_ns, launch_min_ns, draw_repeats | the draw's period, the least time from a REQ rise to the next edge, the rule it is held to, the design's least launch delay, and whether the draw ran again |

Five further figures set the block beside its peers and gate nothing.

| figure | rule |
|---|---|
| ideal_supply_carry_ns | the longest t_comp of the four ripples with VLOG tied to VDD and no `cdet` |
| sensor_penalty | full_carry_ns / ideal_supply_carry_ns, how much the sensor slows the adder's worst case |
| ideal_saving_pct | 100 (1 - mean t_comp / worst_comp_ns) over the 200 vectors, the saving of a detector whose Request comes exactly at settling |
| saving_ratio | mean_saving_pct / ideal_saving_pct |
| cycle_ratio | (mean_delay_ns + launch_min_ns) / ideal_supply_carry_ns, the mean cycle of a 4-phase pipeline around the block against a fixed-delay pipeline with no sensor; below 1 the detector speeds the pipeline up |

The command also writes `vectors.tsv` in the run folder, with t_comp, t_req and the VLOG dip of each vector.
`python -m solvesense trial DESIGN -f FOLDER` runs the same bench at a corner and over the first N vectors, for
sizing trials, on what `signoff` runs: the schematic of `cdet` with its own layout's wiring, the extracted `rca8`,
and signoff's model header of the corner. The fidelity check holds the committed design's trial to the signed-off
run (README, Set-up and use). `python -m solvesense vectors --seed N` writes a fresh draw in the committed
form, which a review can run as a score.

### Handshake bench

`python3 -m solvesense.measure.handshake` runs the committed sequence of `tests/cases/handshake.txt` (written by
`python -m solvesense vectors --handshake` from the list in `solvesense/vectors.py`, each pair with its role): 24
launches after the starting pair 0 + 0, holding the rising and the falling full ripple in both operand orders after
two or three different predecessors each (R18), pairs that change no output (the same operands, and other operands
with the same sum), single-bit changes, long after long, long after short and no change after long.

Drivers, adder and load inverters are those of the vectors bench. The launches come from XSPICE digital models in
the deck, which are stimulus and not part of the block: a state machine (`d_state`, its table written by
`solvesense.bench.state_table`) holds pair k in state k, and advances when REQ (read at 50 % VDD) is high, TRIG is
low and the current launch's trigger is over, delayed by the launch delay. A trigger that gave no pulse therefore
launches the next pair the launch delay after its own fall (R15). Each launch toggles a bench node `tog` whose
crossing is the operand edge, and TRIG follows it by the design's trigger delay at the corner, for the trigger
width at the corner. All digital delays are transport delays. The run stops once the last pair's Request has risen and the
launch delay has passed, or at a bound counted from the pre-run (three times the longest ripple Request a launch).

The bench first runs the pre-run of the vectors bench at the corner, which gives the full carry (the maximum step is
1 % of it, R16), the settling lead before the first launch (the vectors bench's period) and VLOG's recovery time
(the longest of the four ripples). It then runs the sequence at three launch delays: the design's minimum
(`launch_min_ns` in `[trigger]`), twice it, and VLOG's recovery time. A pipeline that keeps to the datasheet never
launches sooner than the minimum, so where VLOG recovers faster than that, the third delay is the minimum, and its
run is the first one taken over.

The rules, in `solvesense/measure/handshake.py`, reuse the settling rules of the vectors bench.

| figure | rule |
|---|---|
| release | REQ's rising 50 % crossing after this trigger's own fall; where REQ gave no pulse, TRIG's fall (the bench launches after it) |
| margin | at the release every load output must show its expected level and hold it to the next operand edge (case 1): then release less edge less t_comp; where an output changes after the release, release less its last crossing (negative); where an output is still wrong at the next edge, release less that edge (negative); where REQ never rises again and the run ends at its bound, minus the whole window |
| min_margin_ns | the least margin over every launch at every launch delay |
| pulse_errors | launches that did not give exactly one REQ pulse (REQ high at the edge, one fall, then one rise), and pairs never launched, summed over the three runs |
| trig_min_ns | the greatest latch time over every trigger: TRIG's 50 % rise to the 50 % rise of `mono_n3`, after which the NOR2 holds `mono_n1` low without TRIG; the trigger width (trig_ns) must outlast it |
| launchK_ns, launchK_margin_ns, launchK_pulse_errors | each launch delay with its own figures |
| opening_min_ns, opening_max_ns | the earliest and latest opening of the auto-zero over every launch: `buf_n`'s 50 % rise after the operand edge (R25) |
| kick_end_ns | the latest end of the operand edges' kick: VLOG rises 1 mV above its level at the edge before the trigger ends, and the kick ends where VLOG falls back to that level |
| dip_start_ns | the earliest start of a dip: VLOG first 1 mV below its level at the edge |

`tests/test_second_simulations.py` holds min_margin_ns against a deck of its own with fixed-time sources and its own
crossings: the falling full ripple launched the least launch delay after the rising one's REQ rise, on the
schematics at tt. The two agreed within 7 ns (742.7 against 735.8 ns) when the test was written. `tests/test_latch.py` compares the latch time with a second simulation: the shortest trigger that still latches
the monostable, found by bisection. The command writes `handshake.tsv` with each launch's t_comp, t_req, margin,
pulse count and latch time. `python -m solvesense handshake DESIGN -f FOLDER [--launch NS]` runs the same bench on
the trial netlists (the vectors bench says which) for sizing trials.

### Pipeline bench

`python3 -m solvesense.measure.pipeline` runs the 200 committed vectors of the vectors bench as a 4-phase pipeline
at its fastest launches them: each pair is launched the design's least launch delay (`launch_min_ns`) after REQ
rises, by the launched deck of the handshake bench, after the starting pair 0 + 0 so that every pair of the draw is
launched. Drivers, adder, load inverters and trigger are those of the vectors bench, and so is the pre-run, which
gives the full carry, the maximum step and the lead before the first launch. The auto-zero then has only the launch
delay to bring the closed amplifier back before the next trigger, and VLOG may not have recovered, where the vectors
bench's fixed period leaves far longer.

t_comp, settling and t_req follow the vectors bench's rules within each launch's window (from its operand edge to
the next one). A launch whose REQ gave no fall of its own has no t_req, and a pair never launched because REQ never
rose again counts with no t_req and unsettled; both count as early. after_settle_pct, correlation, mean_saving_pct
and the other figures of the draw come from the same code as the vectors bench's, against the greater of the
pre-run's full carry and the draw's longest t_comp. mean_cycle_ns is the mean time from one launch to the next, and
pulse_errors counts launches without exactly one REQ pulse and pairs never launched. The command writes
`pipeline.tsv` in the form of `vectors.tsv`. The module's `trial` runs the same bench on the trial netlists.
`tests/test_second_simulations.py` holds the pipeline rows' t_req less t_comp of both launches of the handshake
test's run (the rising full ripple, then the falling one the least launch delay after its REQ rise, on the
schematics at tt) against that test's own fixed-time deck: 3751.3 and 2503.6 ns against 3745.5 and 2512.1 ns when
the test was written, with the 3 us launch delay.

### Startup bench

`python3 -m solvesense.measure.startup` first runs the pre-run at the corner, then a transient in which VDD ramps
from 0 to 0.4 V in 1 us. Launches start at the end of the ramp: sixteen short computations (single-bit changes of
S0 and S1 and back), each launched the minimum launch delay after REQ rises, or after its own trigger where REQ
gave no pulse (R15), then the first ten pairs of the draw after 0 + 0, each a full period (the vectors bench's
period at the corner) after the launch before it. A launch is valid when it gives one pulse and a margin of zero or
more, by the handshake rules. The first valid time is the operand edge of the first launch from which every later
launch is valid.

That time is then confirmed (case 4): a fresh run with the same ramp launches the rising full carry (0 + 0 to
FF + 01) as its first trigger at that time. Where the confirmation fails, the time moves to the next launch of the
first run and the confirmation repeats. valid_after_us is the first time that passes; resolution_us is the spacing
from the launch before it (or from the end of the ramp). Where no time passes, valid_after_us is the end of the
first run and confirmed is 0. The command writes `startup.tsv` with every launch and every confirmation.
`tests/test_second_simulations.py` repeats each confirmation of a bench run on the schematics at tt as a full carry
at a fixed time after the ramp, in a deck of its own. Every confirmation must pass or fail as the bench's did, with
its margin within 60 ns. When the test was written, the three confirmations at 1.00, 13.89 and 27.59 us gave
-4036, -790 and 733 ns in the bench and -4024, -819 and 734 ns in the own deck.
