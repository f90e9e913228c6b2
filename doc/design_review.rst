Design review
=============

The table holds the result of the design review of the plan ("Design review of the completion detector plan"):
findings R1 to R42 and the four cases of its second reading, one row each. The status figures come from the
``signoff run`` in the clean-clone CI of commit 408e9af (extracted ``cdet`` and ``rca8``, SIGNOFF OPEN), unless a
cell names another run. R32, R36 and R37 cite the sizing notes' Faithful trials, whose runs are against the CI of
efb1ba6, the same design and layout. Figures "on the schematic load" come from the CI of commit 45b7f51, the same
design with the schematic of ``rca8``. The committed design has since taken ``mres`` at 5 x 4 / 0.6 um, the pair at
twice the inverter's lengths, a larger switch, NOR2 and loop inverter, and a launch delay of 3 us; R5, R17, R22,
R28 and Case 3 give the ``signoff run`` in the clean-clone CI of ce88790 (sizing notes, Vectors rows on every
chip).

Severity is high where the Request's safety or a binding row is at stake, medium for a figure, a budget or a
proof, and low for a report. "Sizing notes" is *Sizing of cdet on SKY130*, "budget notes" is *CI budget*, and
"bench rules" is *Benches*, each cited with its section.

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and status
   * - R1 Settling measured against VDD
     - The adder runs on VLOG, which idles below VDD, so a high output judged against VDD never settles or settles
       on VLOG's recovery tail, and a glitching vector broke the rule that no change gives 0.
     - high
     - t_comp is the last crossing of any output, glitches counted. Since case 2 it is taken at 50 % of VDD at load
       inverters on VDD. VLOG's dip, recovery and idle drop are printed apart.
     - ``tests/test_measure_vectors.py`` (a glitch that returns, an output that never crosses, one that ends wrong,
       VLOG recovering after settling). Built: 100 % after settling at tt, VLOG idles 36.5 mV low.
   * - R2 Pulse width under mismatch
     - An amplifier offset of about 10 mV moves ``amp_out`` by 40 mV or more and the current of ``mres`` about
       three times, so the Request comes early while the gain and quiescent mismatch rows still pass.
     - high
     - The offset arithmetic in ``solvesense size`` before layout, the idle auto-zero, and the row
       handshake_margin_mismatch over 10 samples. The replica-biased gate of ``mres`` is the fallback and is not
       built.
     - handshake_margin_mismatch, amp_gain_mismatch over 30 samples,
       ``tests/test_size.py::test_offset_at_amp_out_against_30_mismatch_samples``. amp_gain_mismatch met at
       16.10 dB (sample 13). handshake_margin_mismatch missed at -3085.2 ns (sample 8, 10 of 10 negative), where
       the nominal margin is already negative (R3), and at -346.2 ns (sample 3, 1 of 10) on the schematic load,
       in ``signoff/pending``, with attempts M1 to M3 (sizing notes, Auto-zero).
   * - R3 Back-to-back triggers
     - In a 4-phase pipeline the next operands arrive while ``mono_n2`` is above VDD and VLOG is low, so the next
       pulse is shorter, and a bench with a long fixed period never sees it.
     - high
     - The handshake bench launches each operand set a set delay after REQ rises, on a committed sequence (long
       after long, long after short, no change after long).
     - handshake_margin and one_pulse at tt and ff, ``tests/test_measure_handshake.py``. one_pulse met.
       handshake_margin missed at -3077.4 ns at tt and -1103.3 ns at ff, in ``signoff/pending``: computations
       that one operand bit starts draw too little current to hold ``mres`` off, and the extracted adder's carry
       outlasts the idle width (sizing notes, Extracted load, with attempts E1 to E4). Met on the schematic load
       at 2306.5 and 79.1 ns.
   * - R4 one_pulse at SS and the trigger width
     - one_pulse was binding at SS, a stretch corner, and a trigger as short as a gate delay falls below the latch
       time of the NOR2 and inverter loop at ss, so pulses go missing.
     - high
     - one_pulse binds at tt and ff and is a stretch row at ss. The trigger outlasts the loop's latch time at each
       corner by a factor, and the bench prints trig_min_ns.
     - one_pulse, ss_one_pulse, ``tests/test_latch.py`` against a second simulation. Built: trig_min_ns 93.4,
       42.2 and 412.9 ns at tt, ff and ss against triggers of 300, 150 and 1000 ns, no pulse errors at any.
   * - R5 The CI budget broke with full runs at every corner
     - 200 vectors at every corner on two kits, with the fault reruns, exceed the 120 core-minutes of a 60-minute CI
       on 2 cores before DRC, LVS, extraction and mismatch.
     - medium
     - Vectors at tt and ss only, the margins from the short handshake bench, no chunking, and a measured
       core-minute table.
     - Budget notes and the CI time that ``.ci/run`` prints. Over: the CIs of ce88790 to 861b78c took 63.5 to
       81.5 core-minutes of user time, with the vectors and pipeline benches over ten mismatch samples, against the
       30 that SKY130 may take of the 60 that both kits share (``plan:ci_budget`` in ``signoff/pending``).
   * - R6 Verilog-A monostable that OpenVAF cannot build
     - A model that starts and ends its pulse on events needs ``@(cross)``, ``timer`` or ``transition``, which
       OpenVAF either refuses or runs unscheduled.
     - medium
     - A continuous-time macromodel with internal nodes and ``ddt`` only, built by OpenVAF in CI and loaded
       through OSDI.
     - Not built: ``plan:verilog_a`` in ``signoff/pending`` (step 8 of the plan).
   * - R7 Table I taken as printed
     - In the text copy each data row sits one line below its Ccouple label and the 270 fF row has no gain at
       5 fF, so a fixture taken as printed pairs every row with the wrong Ccouple and the empty cell fails the
       report.
     - low
     - Rows under their real labels, the absent cell marked, and the report skips it and says so.
     - ``tests/test_table1.py::test_rows_are_at_their_own_labels``. Built: the report is written in CI
       (*Table I of the paper against the cdet amplifier on SKY130*).
   * - R8 Startup row cut by the bench period and the bias current
     - With the corner's full period only one or two triggers fall within 20 us, and a minimum diode pair gives an
       input time constant near 100 us, so the figure jumps past its limit on a block that settles.
     - high
     - The startup bench has its own trigger spacing and prints its resolution. The sizing bounds the closed
       loop's settling after VLOG's creep.
     - startup, ss_startup, ``tests/test_measure_startup.py``,
       ``tests/test_size.py::test_startup_row_just_below_the_settling_fails``. Met: 11.52 us at tt (resolution
       4.53 us), and 3.53 us on the schematic load. ss_startup (stretch) missed at 2007.6 us.
   * - R9 A refinement run did not fit an issue
     - 200 refinement simulations of the 200-vector bench cost about 27 core-hours a kit.
     - medium
     - Trials run short benches on the schematics and the budget counts simulations. The winner is confirmed once
       on the 200 vectors and by a whole ``signoff run``.
     - ``solvesense refine``, ``tests/test_refine.py``. Built: 200 simulations took 160.2 core-minutes with DE and
       166.9 with TPE. DE's winner (trial 30) was confirmed on the extracted ``cdet`` and not committed (sizing
       notes, Refinement).
   * - R10 Ccouple at its limit without the perimeter term
     - The MIM adds about 0.19 fF/um of perimeter, so a square drawn to 270 fF from its density alone simulates near
       279 fF and fails the ccouple row.
     - high
     - Both capacitors are sized with area and perimeter, and the caps bench simulates the extracted capacitor.
     - ccouple, ``tests/test_measure_caps.py::test_caps_figure_against_the_drawn_area_and_perimeter``. Met at
       261.15 fF.
   * - R11 The halved-Cmono fault planted only in the layout
     - Halving Cmono in the layout generator also breaks LVS, so it never shows that request_after_settle catches
       the smaller capacitor by itself.
     - medium
     - The layout patch runs against request_after_settle and LVS, and a second patch halves Cmono in the design
       file against request_after_settle alone.
     - Three ``[[fault]]`` entries in ``signoff/cdet_sky130.toml``, run whole in CI. The LVS entry is caught
       (``Xcmono`` area 67.24 in the schematic against 33.178 in the layout). Both spec entries are caught, at
       90.5 % after settling against 99 % (R33).
   * - Case 1 Margin after a cut-off addition
     - The next launch follows REQ, so an early REQ hides the unfinished outputs and t_comp reads a positive
       margin.
     - high
     - At each REQ rise the nine outputs are compared with the expected sum and must hold it until the next launch,
       else the margin is negative.
     - ``tests/test_measure_handshake.py::test_cut_off_addition_reads_negative`` and
       ``test_output_that_changes_after_the_release``. Built.
   * - Case 2 Settled at half of VLOG
     - A bit that crosses half of a low VLOG still reads low in a receiver on VDD.
     - high
     - The load inverters run on VDD, and t_comp is their last 50 % VDD crossing.
     - ``tests/test_vectors_bench.py`` holds the bench's full carry to ngspice's own ``.meas``. Built.
   * - Case 3 One launch delay
     - A single long delay after REQ hides the short-pulse hazard of a fast 4-phase pipeline.
     - high
     - The handshake sequence runs at the least launch delay of the design, twice it and VLOG's recovery time, and
       the worst is reported.
     - ``test_summary_takes_the_worst_across_launch_delays``. Built: the least launch delay is 3 us
       (``launch_min_ns``), which covers VLOG's recovery at tt (2.9 us). The worst margin is -4373.5 ns at tt, at
       6 us, and -1443.7 ns at ff. With a least delay of 1.5 us (CI of 408e9af) tt gave -1587.3 ns at 1.5 us,
       -3077.4 ns at 3 us and -2771.7 ns at VLOG's recovery. On the schematic load 2306.5 and 2459.3 ns at tt, 80.5 and
       79.1 ns at ff.
   * - Case 4 Startup with short computations
     - The early triggers are short computations, so a pulse shortened during the bias creep passes unseen.
     - high
     - A fresh run whose first trigger, at the reported time, is the full carry confirms valid_after_us, which
       moves later until it passes.
     - ``tests/test_measure_startup.py``. Built: at tt four confirmations moved the time from 1.00 to 11.52 us
       (two, to 3.53 us, on the schematic load).
   * - R12 A trigger paired with the wrong REQ edge
     - A trigger that gave no pulse was timed to the next vector's REQ rise and counted late, and a Request running
       past the next operand edge left that vector with the previous pulse's tail as its t_req.
     - high
     - t_req follows the trigger's own falling crossing of REQ. A vector with REQ already low at its edge, or with
       no fall of its own, counts as early and is printed.
     - ``solvesense/measure/settle.py``, ``tests/test_measure_vectors.py`` (no fall of its own, REQ already low, a
       Request that follows its own fall). Built: no missing pulse over the 200 vectors at tt.
   * - R13 Saving measured against the longest vector of the draw
     - A full 8-bit carry comes about once in 512 random vectors, so the draw's longest is 80 to 90 % of the worst
       case, and the saving reads low and moves with the seed.
     - high
     - worst_comp_ns is the greater of the pre-run's full carry and the draw's longest t_comp, both printed.
     - ``test_draw_without_the_full_carry_uses_the_pre_run``, ``test_draw_longer_than_the_pre_run``. Built: at tt
       the pre-run's 8463.6 ns against the draw's 8306.2 ns.
   * - R14 Halved Cmono not caught while the amplifier switches mres off
     - At high gain ``mres`` is nearly off through a computation, so the Request ends one idle width after the
       activity, and a halved Cmono still leaves every t_req above its t_comp.
     - medium
     - The Request must depend on Cmono tightly. The patch is run on the schematic over the 200 vectors before the
       entries land, an uncaught entry is listed, and the design is never weakened to catch it.
     - The three fault entries, and the tables of the sizing notes (Halved Cmono, Sensor cost). Built: on the
       extracted load both spec entries are caught at 90.5 % after settling (R33). On the schematic load the
       halved Cmono gave 100 %, at 3 us on the extracted ``cdet`` (``signoff sim`` vectors in a copy with the
       patch).
   * - R15 Startup triggers closer than the Request delay
     - With an idle Request of 1.9 us, triggers every 1.5 us fall while REQ is still low, so valid_after_us never
       settles within 20 us on a block that works.
     - high
     - Each startup trigger is launched the least launch delay after REQ rises, or after its own trigger where REQ
       gave none, and the resolution is printed.
     - ``tests/test_measure_startup.py``. Built: no startup pulse errors at tt or ss.
   * - R16 CI budget short for the handshake bench and the fault builds
     - At 1.45 s of one core a simulated microsecond, the handshake at several launch delays costs about 23
       core-minutes a kit and the fault builds 6 to 12 more, over the budget of two kits.
     - medium
     - The maximum step is 1 % of the corner's full carry, each bench saves only the nodes it measures, the
       handshake runs at three fixed launch delays, and each fault remakes only what its patch touches.
     - Budget notes. From the run folders of the CI of 408e9af (file times, upper bounds): handshake 8.3
       core-minutes with its ten samples, startup 0.9, vectors at tt and ss 4.0, faults 3.6. The refinement stays
       outside CI.
   * - R17 VLOG drift moves amp_out between vectors
     - VLOG took several microseconds to recover, and the drift moved ``amp_out`` by up to 100 mV between vectors
       through Ccouple, so a Request's delay depended on the vectors before it.
     - high
     - The vectors bench keeps its fixed order, the handshake sequence holds long after long and long after short,
       and the auto-zero resets ``amp_out`` at each REQ rise.
     - The vectors, pipeline and handshake benches. Built: the least launch delay is 3 us, which covers VLOG's
       recovery at tt; at 1.5 us VLOG sat up to 17.3 mV low at a trigger on a mismatch sample. On the schematic
       load the handshake kept 2306.5 ns at tt and 79.1 ns at ff at 1.5 us. The extracted load misses it for
       another cause (R3). The tool gives the drift over the idle width as 9.3 mV sigma (36.9 mV at 408e9af).
   * - R18 The worst case taken from the rising full carry alone
     - The falling full ripple took 5.4 us against 3.6 us for the rising one on the probe adder and gave an early
       Request while every vectors row passed on random vectors.
     - high
     - The pre-run simulates both ripple directions in both operand orders, the full carry is the longest, and the
       handshake sequence holds them all.
     - ``test_pre_run_holds_both_ripples_in_both_orders``,
       ``test_sequence_holds_both_ripples_in_both_orders``. Built: at tt every ripple's Request comes after its
       sum, the least by 2571.2 ns (falling, a then b). At ss all four are early (stretch).
   * - R19 Operand edges kick VLOG the wrong way
     - Operand edges raised VLOG by about 25 mV for 0.2 us, which pulled ``amp_out`` down by 70 mV and broke the
       latch, so the pulse was no longer than the trigger.
     - high
     - TRIG rises a corner's trigger delay after the operand edge, and the closed auto-zero holds ``amp_out``
       through the kick. A MIM on VLOG was tried (A1, A4 and B6 of the sizing notes, Trials against the vectors
       bench) and not kept.
     - The vectors and handshake benches, one_pulse. Built: at tt the switch opens at 241.4 ns, after the latest
       kick ends at 196.6 ns, and no trigger gives a wrong pulse count.
   * - R20 Source times lose their digits in long runs
     - PWL times of six digits turn each 5 ns operand ramp into a step past 1 ms and move the trigger by up to
       5 ns, with 882 warnings of non-increasing time points in the tt draw.
     - medium
     - Source times are written in ns to 1 ps (``solvesense.bench.ns``), and a run whose ngspice log warns of
       non-increasing times fails.
     - ``tests/test_source_times.py``. Built: no bench log of the CI of 45b7f51 holds the warning.
   * - R21 The vectors period forgets the amplifier's memory
     - The falling full ripple 3.9 us after the rising one's REQ got its Request 1088 ns before its sum, because
       ``amp_out`` was still 25 mV low, and the committed draw passed by chance.
     - high
     - Every edge of the draw comes at least the launch rule (the greater of ``launch_min_ns`` and VLOG's
       recovery) after the previous REQ rise, and the period is the greater of twice the full carry and the
       longest pre-run t_req plus that rule.
     - ``solvesense/measure/timing.py``, ``tests/test_launch_rule.py``. Built: period 16,930 ns at tt, least gap
       8445.1 ns against a 2695.4 ns rule (VLOG's recovery).
   * - R22 The timing rows hold only at the nominal point
     - Ten mismatch samples of a fresh draw gave 31.5 to 100 % after settling, correlation -0.63 to 0.91 and
       saving -82 to 72 %, because the idle width moves about 3 % a millivolt of the gate of ``mres``.
     - high
     - Auto-zero, Pelgrom areas where the spread arises (``mres``, the pair at twice the inverter's lengths, the
       switch, NOR2 and loop inverter) and a launch delay that covers VLOG's recovery; the window is Phase 2's.
     - The ``*_mismatch`` rows, ten samples at tt: at the fixed period the share after settling and correlation
       hold, the saving misses (0.84 %); in the pipeline the correlation holds, the share (98.5 %) and saving
       (2.61 %) miss.
   * - R23 The amplifier idles at one point and senses towards another
     - Closed, ``amp_out`` sits at the inverter's trip point while the pair puts the open point 45 mV lower, so
       ``amp_out`` drifts when the switch opens and the idle width followed the drift (27 % sigma).
     - high
     - The diode pair is a replica of the inverter, divided in width, so both share one trip point, and the pair is
       slowed. The iq bench prints the closed ``amp_out`` and the tool prints the drift.
     - The iq bench over 30 samples and the tool's drift figure. Built: closed ``amp_out`` 0.2396 V with 1.24 mV
       sigma over 30 samples. The trip point sits 38 mV above the window's middle (``plan:centred_trip_point``).
   * - R24 The switch's gate edge lands on amp_out
     - Each 0.1 fF from ``buf_n`` to ``amp_out`` is about 2 mV held through the idle pulse, about 6 % of its
       width, and the first layout left 1.1 fF between two such tracks.
     - medium
     - ``buf_n`` is routed away from ``amp_in`` and ``amp_out`` beside a VSS track, both couplings are in the
       wiring estimate, and ``buf_n`` is labelled.
     - The caps bench, ``tests/test_measure_caps.py``. Built: 0.051 fF to ``amp_in`` and 0.037 fF to ``amp_out``,
       and the tool prints a 1.51 mV kick at ``amp_out``.
   * - R25 One trigger delay for every corner
     - The switch must open after the operand edges' kick and before the dip, and with one delay for every corner
       the ff handshake failed by 503 ns at 150 ns and by 105 ns at 50 ns.
     - high
     - The design file gives the trigger delay per corner, scaled by the logic's own full carry, and the handshake
       bench prints the opening against the kick's end and the dip's start.
     - ``tests/test_size.py::test_trigger_delay_follows_the_logic_by_hand``,
       ``tests/test_measure_handshake.py``. Built: 150, 540 and 60 ns at tt, ss and ff. On the schematic load the
       switch opened at ff at 100.3 ns, after the kick (66.4 ns). On the extracted load the kick lasts longer and
       ends after the opening, at 722.2 ns at tt (opening 239.7 to 242.3 ns) and 116.3 ns at ff (99.6 to
       101.1 ns). Delays of 650 and 90 ns (attempt E5 of the sizing notes, Extracted load) opened it after the kick
       at ff but left the tt handshake at -3073.7 ns and cost request_after_settle (97 %), so the opening is not
       what misses the handshake (R3), and the delays stay.
   * - R26 The vectors period trusts the ripples to give the longest Request
     - Under mismatch or on a slow vector a Request can end later than any ripple's, so its successor comes sooner
       than the least launch delay after REQ rises without a word.
     - high
     - The bench prints the least gap from a REQ rise to the next edge, repeats once with the shortfall added to
       the period, and then fails with a named error.
     - ``tests/test_launch_rule.py`` (a gap just short, a Request that grows with the period, the failure). Built:
       least gap 8445.1 ns at tt, no repeat.
   * - R27 The mismatch gain is read at the open-loop point
     - The ac bench's operating point with TRIG high is the open-loop point with the offset amplified, so a sample
       idling open above 0.31 V fails though it senses well, and a sample spoiled by R23 passes.
     - high
     - The mismatch gain comes from a short transient that settles closed, opens the switch and puts a 1 mV sine
       on VLOG.
     - ``tests/test_measure_ac.py`` (a known sine, refused transients, the deck against the .ac within 1 dB).
       Met: 16.10 dB worst over 30 samples; 17.58 dB from the .ac at tt.
   * - R28 The sensor costs the logic more than the detector saves
     - Through the sensor the full ripples took 2.5 to 3.2 times as long, and a pipeline around the block cycled
       8.8 times slower than a sensorless fixed-delay one, while every row could still be met.
     - medium
     - The vectors bench repeats its pre-run on an ideal supply and prints sensor_penalty, saving_ratio and
       cycle_ratio, and the sizing tool chooses the sensor's width against the penalty.
     - Hand tables in ``tests/test_measure_vectors.py`` and ``tests/test_peer_run.py``, ``tests/test_size.py``,
       ``tests/test_ripple.py``, ``tests/test_study.py``. Built: sensor_penalty 2.01, cycle_ratio 2.48 and
       saving_ratio 0.197 at tt with the 3 us launch delay (1.90 and 0.381 in the CI of 408e9af; 1.98, 3.49 and
       -0.585 on the schematic load). The 1.5 that step 4 aimed at was
       missed after three attempts (``plan:sensor_cost``).
   * - R29 The bleeder fights the bypass
     - With both, VLOG falls from VDD to the bleeder's own point each time the bypass opens, the amplifier takes it
       for a computation, and the correlation falls to 0.3 to 0.5.
     - high
     - With the bypass the bleeder goes, and Cmono is retuned.
     - ``mbypass`` in the topology, netlist and layout (``tests/test_design.py``, ``tests/test_netlist.py``,
       ``tests/test_layout.py::test_bypass_is_drawn_and_a_left_out_bleeder_is_not``). Built, not signed off:
       without the bleeder VLOG's tail took the correlation to 0.13 to 0.64 or ff failed, so the committed design
       keeps the bleeder (``plan:sensor_cost``).
   * - R30 A faster amplifier and a wider sensor lose ff
     - At ff the dips are under 14 mV and the idle Request is shorter than the full carry, so the wide-sensor
       designs gave 85 to 92.5 % after settling with all four ripples early and a handshake of -311 ns.
     - high
     - The sensor, the amplifier and Cmono are sized at tt and ff together, with the trigger per corner, and the
       refinement's objective holds ff.
     - handshake_margin and one_pulse at ff. Missed at -1103.3 ns (R3), met on the schematic load at 79.1 ns.
       Every wide-sensor fast design
       of the sensor study and every refinement trial that saved more than 10 % lost ff.
   * - R31 VLOG's tail delays every Request on SG13G2
     - VLOG refills through the sensor at the adder's leakage, so every Request came 1.9 to 2.8 us after its edge
       against a worst carry of 884 ns (correlation -0.66, saving -151 %).
     - high
     - The sensor, VLOG's recovery and the amplifier's low corner are sized together against the chain, with the
       auto-zero and the bypass as candidates.
     - The vectors rows and amp_gain on SG13G2. Not built: ``plan:sg13g2`` (step 7).
   * - R32 The trials do not see the layout's wiring
     - Over the 200 vectors at tt the schematic gives a saving of -12.04 % and the extracted ``cdet`` -35.44 %,
       all from 46 wiring capacitors, while the trials and the refinement run the bare schematic. The extracted
       ``rca8`` makes the full carry 2.3 times as long again.
     - medium
     - Every trial netlist carries the wiring of its own layout (drawn and extracted in the run folder) and the
       extracted ``rca8``. The sizing model takes the amplifier's wiring from the committed view
       (``design/cdet_sky130.wiring.toml``), and with it the analytic sizing finds no design within its bounds,
       which stays a listed miss (sizing notes, Faithful trials).
     - ``solvesense fidelity`` after ``signoff run`` in ``make test``, with ``tests/test_fidelity.py`` (a case just
       past 1 % and 5 ns each way, a missing or garbled run, view or header). Built: the committed design's trial
       gave the run's 6451.6 ns mean Request over 40 vectors, and two resized designs gave their trials' handshake
       margins in ``signoff sim`` on their extracted layouts. The tt handshake, outside the check, came 22.4 ns off.
   * - R33 The halved Cmono hides in the slack that ff leaves at tt
     - ``signoff`` runs a spec fault only where its row passes without it, and on the schematic load the halved
       Cmono gives 100 % after settling, because the idle Request that holds ff is about twice what tt needs.
     - medium
     - The layout of ``rca8`` comes before the second kit, and the Request at tt must follow Cmono tightly, as a
       design that meets the saving row will. The design is never weakened to catch the fault.
     - The three fault entries, run whole in CI. Built: ``rca8`` is laid out (``solvesense/layout/rca8.py``,
       ``tests/test_layout_rca8.py``), and on the extracted load the worst computation (8464 ns at tt) outlasts the
       idle Request (2982 ns), so the halved Cmono gives 90.5 % after settling and both spec entries are caught in
       the CI of 408e9af.
   * - R34 A threshold stage before mres trades the tail for races (probe)
     - The idle Request tracked the adder and its spread fell to 14 % sigma, but no trial saved 10 % with both
       handshakes (the best -7.8 % over 200 vectors, 7 of 9 mismatch samples negative), because of VLOG's tail at
       tt and races at ff.
     - medium
     - None: the stage is not adopted, because a switched ``mres`` needs a fast rise of ``amp_out`` at ff and a
       short tail at tt that the committed amplifier and sensor do not give.
     - The probe's notes in the review only. No project test or run covers it.
   * - R35 On SG13G2 the sensor's own C/g outlasts the computation (probe)
     - The sensor's own capacitance dominates VLOG, so its recovery time constant stayed at 1.07 to 1.13 us while
       the bleeder grew 8.7 times, against a carry of 343 to 392 ns, and the best saving was -17.6 %.
     - high
     - None found yet. The SG13G2 step measures this floor first, and a saving out of reach stays printed as unmet
       with its best figure after three recorded attempts.
     - The vectors rows and handshake_margin at ff on SG13G2. Not built: ``plan:sg13g2`` (step 7).
   * - R36 At ff the Request rests on the idle width, which sets the tt Request
     - Every speed lever took 0.9 to 1 us off the tt mean Request and lost ff by 51 to 472 ns, because at ff
       ``amp_out`` lifts only 30 to 50 mV and the idle width must hold the carry.
     - high
     - The sensor's standing current is held from tt to ff (a leakage replica and a bleeder that does not grow at
       ff), together with the speed levers, and the amplifier's lift at ff is raised.
     - handshake_margin at ff and mean_delay_saving at tt. Not built (step 6, ``plan:phase2_sensor``): on the
       extracted load the saving is met at 23.11 % and ff is missed at -1103.3 ns. The refinement on the faithful
       trials with the bleeder, the pair divider, the release chain and the hold device as levers (TPE, 200
       simulations, seed 1) held both handshakes in one trial only, at a saving of -3.82 %, and every trial that
       saved more than 10 % missed ff by 585 to 1649 ns (sizing notes, Faithful trials). The winner is the
       committed design.
   * - R37 The trials' ff is not signoff's ff
     - ``solvesense handshake --corner ff`` takes the kit's ff with typical resistors and capacitors, while
       ``signoff`` runs the low corner of both, so the trial's ff margin read 256.7 ns against signoff's 79.1 ns.
     - medium
     - The trial commands write each corner's model header line for line as ``signoff`` does, from the corners
       of the locked limits file and the kit's ``[header]`` template.
     - ``tests/test_fidelity.py`` (the tt and ff headers against copies of signoff's, the low corner at ff) and
       the fidelity check, which compares the headers of each run. Built: the trial's ff margin of the committed
       design is signoff's -1103.3 ns.
   * - R38 The leakage replica alone cannot give the ff hold that the saving needs
     - A 10 % saving asks the ff idle to fall by 234 to 330 ns, and the ideal stand-in gained 50 to 150 ns, since
       the replica leaves the tt/ff ratio of the idle widths unchanged.
     - high
     - The tt/ff ratio of the idle Request is a sized figure with a target of 3.0 to 3.5, set by an idle current
       in ``mres`` that follows the adder's on-current, with the replica's ff lift on top.
     - The idle ratio printed by the tool and by the handshake bench at tt and ff. Not built (step 6).
   * - R39 A replica source across the sensor has no headroom
     - Fed from VDD, the replica's VDS is the sensor's drop, well under 4 UT, so its current follows the drop, and a
       mirrored copy gains 1.08 to 1.85 at ff and misses by up to 13 nA.
     - high
     - No trial counts the ideal stand-in. The tool models the (1 - exp(-VDS / UT)) term for the sensor and every
       copy, and both forms are tried with transistor replicas at signoff's ff header.
     - The ff handshake of the chosen form and a hand test of the copy gain. Not built (step 6).
   * - R40 The replica's mismatch at ff exceeds the current it protects
     - A mirror of two 1 um2 devices has 46 % of its current in sigma, 8.6 nA of 18.6 nA at ff, while every
       mismatch row runs at tt, where the same sample moves 0.36 nA.
     - high
     - The replica and its mirror are sized at ff so that 3 sigma stays under half the held current, and the tool
       prints it. The handshake's ten samples run once at signoff's ff header outside CI.
     - That run, in the sizing notes. Not built (step 6).
   * - R41 A standing current held at every corner deepens the drop at ss
     - Held at its tt value, the standing current is about six times what the sensor carries at ss, and the idle
       drop grows by about 60 mV, so the ss stretch rows start from a far slower adder.
     - medium
     - The standing current is held from tt up, not at ss: the bleeder is the lesser of an on-current and a
       ceiling, and the leakage replica falls with the leakage.
     - The ss stretch rows and the crossing study. Not built (steps 6 and 9). Today VLOG idles 87.8 mV low at ss
       and 36.5 mV at tt (vectors bench).
   * - R42 The budget of the second kit is set by its recovery, not its carry
     - SG13G2's vectors period follows VLOG's recovery near 1.1 us while its step follows a carry under 400 ns, at
       least 660 steps a vector against 226 on SKY130, and one commit's CI differed 2.4 times between two machines.
     - medium
     - SG13G2's steps a vector are measured in its first chain run and its period shortened where it can be, and
       the budget books both kits with the extracted load.
     - Budget notes and the CI time in each closing note. The notes hold each kit to 30 of the 60 core-minutes;
       SG13G2 is not built (``plan:sg13g2``).
