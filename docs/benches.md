# Benches

Each bench is run by `signoff` on the extracted netlist of `cdet`, at the corners of the locked limits and over the
mismatch samples that the rows ask for. A bench prints its figures as `name = value`. Stimulus sources are ideal.

## Built

| bench | deck or command | figures |
|---|---|---|
| ac | `benches/ac.sp`, then `python3 -m solvesense.measure.ac` on the sweep | gain_db, f_low_hz, f_high_hz, bw_hz, f_peak_hz, amp_in_v, amp_out_v |
| caps | `python3 -m solvesense.measure.caps --kit sky130` | ccouple_ff, cmono_ff |
| iq | `benches/iq.sp` | iq_na |
| vectors | `python3 -m solvesense.measure.vectors` on `cdet` and `rca8` | after_settle_pct, correlation, mean_saving_pct, worst_comp_ns, full_carry_ns, longest_draw_ns, mean_delay_ns, missing_pulses, unsettled, vlog_drop_mv, vlog_recovery_ns, vlog_idle_mv, period_ns, step_ns, the pre-run ripples |

- ac. VLOG is held by a source with 1 V of AC from 1 kHz to 1 GHz. Its DC level is VDD, the idle level without a
  load, because Ccouple keeps it off the amplifier's operating point. gain_db is the peak of |v(amp_out)/v(VLOG)|,
  and f_low_hz and f_high_hz are the -3 dB points on either side of the peak. A sweep that does not fall by 3 dB
  on both sides gives no figure.
- caps. The command reads the extracted netlist, takes the MIM device and every plain capacitor between the same
  two nets, and drives each group from an AC source in ngspice with the kit's model. The capacitance comes from the
  current at 1 MHz.
- iq. A transient of 20 us with TRIG low. Until `rca8` has a layout, a 1 nA current sink with 1 pF stands in for
  the idle adder on VLOG (its schematic leaks 0.6 to 1.0 nA at tt), so that the row is judged on extracted views
  alone. iq_na is the VDD current less the current into VLOG, averaged over the last microsecond, so it holds the
  amplifier, the sensor's bleeder and the monostable's leakage.

### Vectors bench

The adder `rca8` runs from VLOG. Each of its 16 operand inputs is driven by an inverter on VDD from an ideal source
with 5 ns edges, and each of its nine outputs (S0 to S7, COUT) drives one load inverter on VDD, which stands for the
next stage. The inverters have the sizes of the adder's own output inverters. TRIG rises the design's trigger delay
after the operand edge and stays high for the design's trigger width at the corner (`[trigger]` in the design
file). The operand edge is the 50 % point of the sources' ramp.

The bench runs two transients at the corner.

1. Pre-run. Four settling vectors, then the rising full ripple (0 + 0 to FF + 01) and the falling one (FF + 01 to
   FF + 00), each in both operand orders, at a 20 us period with a step of 1/200 of it. If any ripple has not
   settled with a Request of its own, the period doubles and the pre-run repeats, three times at most, and then
   the bench fails. full_carry_ns is the longest t_comp of the four ripples. Where the step was coarser than 1 %
   of that time, the pre-run runs once more at the same period with a step of 1 % of it.
2. Draw. The 200 committed vectors of `tests/cases/vectors.txt` at a period of the greater of twice full_carry_ns
   and the longest ripple's t_req plus its VLOG recovery, rounded up to 10 ns, with a maximum step of 1 % of
   full_carry_ns. The run starts from the DC state of 0 + 0, one period before the first edge.

The figures follow these rules, written once in `solvesense/measure/settle.py`.

| figure | rule |
|---|---|
| t_comp | from the operand edge to the last 50 % VDD crossing of any load inverter output before the next edge, or 0 where none crosses; glitches count |
| unsettled | vectors whose load outputs do not all show the inverse of the expected sum bit at the next edge; such a vector counts as early |
| t_req | from the operand edge to the first rising 50 % crossing of REQ after this trigger's own falling crossing; none where REQ is low at the edge or does not fall before the next edge |
| missing_pulses | vectors with no t_req; each counts as early and is left out of the means and the correlation |
| after_settle_pct | share of the 200 vectors with t_req at or after t_comp and settled |
| correlation | Pearson's r of t_req against t_comp over the vectors with a t_req |
| worst_comp_ns | the greater of full_carry_ns and longest_draw_ns, the longest t_comp of the draw |
| mean_saving_pct | 100 (1 - mean t_req / worst_comp_ns) |
| vlog_drop_mv | the greatest dip of VLOG below its level at a vector's edge, over the draw |
| vlog_recovery_ns | the longest time from a vector's t_comp until VLOG is back within 10 % of that dip (or 1 mV) |
| vlog_idle_mv | VDD less VLOG at the first edge of the draw |
| ripple_*_comp_ns, ripple_*_req_ns, ripples_early | the pre-run ripples, and how many gave a Request before their sum |

The command also writes `vectors.tsv` in the run folder, with t_comp, t_req and the VLOG dip of each vector.
`python -m solvesense trial DESIGN -f FOLDER` runs the same bench on the schematics, at a corner and over the
first N vectors, for sizing trials. `python -m solvesense vectors --seed N` writes a fresh draw in the committed
form, which a review can run as a score.

## To be built

The handshake and startup benches come next. They must keep the rules below, which a second review of the plan
found missing. Each case stands in `signoff/pending` until its bench exists. The rule of case 2 (settling judged at
50 % VDD at load inverters on VDD) is kept by the vectors bench above and will be shared by both.

- At each REQ rise, the handshake bench compares all nine outputs with the expected sum and requires them to hold
  until the next launch. A wrong or changing output gives a negative min_margin_ns, and so does a vector whose
  outputs have not crossed yet.
- The datasheet gives a minimum launch delay after REQ. The handshake sequence runs at that delay and at several
  longer ones up to full VLOG recovery, and the bench reports the worst margin and the total pulse errors over all.
- The startup bench ends with a fresh run whose first trigger, at the reported valid_after_us, is the full-carry
  vector. If its Request comes before the sum settles, the time moves later by one trigger spacing and the run
  repeats. The first time that passes is reported.
