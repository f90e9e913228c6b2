# Benches

Each bench is run by `signoff` on the extracted netlist of `cdet`, at the corners of the locked limits and over the
mismatch samples that the rows ask for. A bench prints its figures as `name = value`. Stimulus sources are ideal.

## Built

| bench | deck or command | figures |
|---|---|---|
| ac | `benches/ac.sp`, then `python3 -m solvesense.measure.ac` on the sweep | gain_db, f_low_hz, f_high_hz, bw_hz, f_peak_hz, amp_in_v, amp_out_v |
| caps | `python3 -m solvesense.measure.caps --kit sky130` | ccouple_ff, cmono_ff |
| iq | `benches/iq.sp` | iq_na |

- ac. VLOG is held by a source with 1 V of AC from 1 kHz to 1 GHz. Its DC level is VDD, the idle level without a
  load, because Ccouple keeps it off the amplifier's operating point. gain_db is the peak of |v(amp_out)/v(VLOG)|,
  and f_low_hz and f_high_hz are the -3 dB points on either side of the peak. A sweep that does not fall by 3 dB
  on both sides gives no figure.
- caps. The command reads the extracted netlist, takes the MIM device and every plain capacitor between the same
  two nets, and drives each group from an AC source in ngspice with the kit's model. The capacitance comes from the
  current at 1 MHz.
- iq. A transient of 20 us with TRIG low. Until rca8 is built, a 12 nA current sink with 1 pF stands in for the
  idle logic stage on VLOG. iq_na is the VDD current less the current into VLOG, averaged over the last microsecond.

## To be built with rca8

The vectors, handshake and startup benches come with the adder. They must keep the rules below, which a second
review of the plan found missing. Each case stands in `signoff/pending` until its bench exists.

- Settling is judged where the next stage reads. The load inverters on the sum and carry outputs run from VDD, and
  t_comp is the last 50 % VDD crossing at their outputs, in every bench. VLOG's drop and recovery are printed apart,
  as before.
- At each REQ rise, the handshake bench compares all nine outputs with the expected sum and requires them to hold
  until the next launch. A wrong or changing output gives a negative min_margin_ns, and so does a vector whose
  outputs have not crossed yet.
- The datasheet gives a minimum launch delay after REQ. The handshake sequence runs at that delay and at several
  longer ones up to full VLOG recovery, and the bench reports the worst margin and the total pulse errors over all.
- The startup bench ends with a fresh run whose first trigger, at the reported valid_after_us, is the full-carry
  vector. If its Request comes before the sum settles, the time moves later by one trigger spacing and the run
  repeats. The first time that passes is reported.
