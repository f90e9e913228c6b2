# solvesense

A current-sensing completion detector for self-timed logic in weak inversion at 0.4 V, and the Python tool
`solvesense` that sizes and builds it. The detector `cdet` senses the supply current of a logic stage through a
diode-connected PMOS, amplifies the dip on the sensed rail with an AC-coupled inverter, and stretches the pulse of
a monostable, whose end is the stage's delayed Request. Between a Request and the next trigger a switch closes the
inverter on itself, so every computation starts from the same idle level. It follows "Design of Completion Detection Circuits for
Self-timed Systems Operating in Subthreshold Regime" (Sections III and IV). The design is kept on SKY130 now, and on
IHP SG13G2 later.

## Set-up and use

On a machine with Python 3.11, Magic, netgen, ngspice, KLayout, `signoff` and the process kits under `$PDK_ROOT`:

    make
    make test

`make` installs the Python packages into `.venv` and builds every netlist and layout from the design files into
`build/`. `make test` runs the unit tests, `signoff run` on each configuration, and then the fidelity check
(`solvesense fidelity`): the trial of the committed design over the first 40 vectors at tt must give the mean
Request of that run within 1 %, and its ff handshake margin must come within 5 ns of the run's, both read from the
run's own folder, whose report must name the layouts just built. CI runs the same through `.ci/run`.

`design/cdet_sky130.toml` was written by the sizing tool from the kit's fit, the locked limits and the targets
file, whose given devices and choices say where they came from. The amplifier's wiring in the tool's model is the
wiring view of the committed layout, `design/cdet_sky130.wiring.toml`, which `solvesense wiring` writes from
`signoff extract` of the layout that `solvesense layout` draws. With that wiring the analytic sizing finds no
usable design (with the gate of the long `mres` on `amp_out` the one candidate that keeps the band's corners idles
at 0.054 V with no room for the trip point's spread, and the committed amplifier's upper corner falls 58 % below
its bound; doc/sizing_sky130.md, Faithful trials and Vectors rows on every chip), so the committed design is kept
and written again with `--design`, which prints its bounds and the Request model:

    .venv/bin/python -m solvesense characterise sky130      # refit solvesense/kits/sky130.toml at tt and ff
    .venv/bin/python -m solvesense wiring design/cdet_sky130.toml -o design/cdet_sky130.wiring.toml
    .venv/bin/python -m solvesense size design/targets_sky130.toml -o design/cdet_sky130.toml
    .venv/bin/python -m solvesense size design/targets_sky130.toml --design design/cdet_sky130.toml \
        [--run build/signoff/cdet_sky130] -o design/cdet_sky130.toml

With `--run`, the Request model (the idle Request at tt and ff, VLOG's recovery, `amp_out`'s output pole and the
t_req line) is printed beside the figures of that `signoff run`.

The tool prints each bound with its margin. Some bounds stop it and others only rank the candidates.

| bound | where it is missed |
|---|---|
| amp_gain (peak gain with its margin), the band's low and high corners, ccouple, quiescent, startup | no amplifier candidate meets all of them: the tool stops with the bound that the nearest candidate misses |
| the size of Ccouple | no square MIM of at least the kit's least width stays within the ccouple row: the tool stops |
| the sensor's dip against hold_mv | no finger count's dip is lifted to hold_mv by the chosen amplifier's gain after its margin: the tool stops |
| amp_gain_mismatch (room of the closed `amp_out` less 3 sigma of the trip point and the drift) | ranks only: the most room first, then the higher gain, then the lower current, and a negative margin is printed (the committed design keeps 35.15 mV) |
| sensor_penalty | ranks only, among the finger counts that hold the dip |
| the width spread and the aimed t_req line | printed only |

A stop gives the bound's name and a non-zero exit, and writes nothing. `doc/sizing_sky130.md` explains the bounds
and the choices.

The load of the benches is `rca8`, an 8-bit ripple-carry adder of mirror full adders, written from
`design/rca8_sky130.toml`. The vectors bench runs 200 fixed-seed operand pairs from `tests/cases/vectors.txt`,
which `python -m solvesense vectors --seed 1` wrote. A sizing trial runs what `signoff` runs: the schematic of
`cdet` with the wiring of its own layout (the trial draws and extracts the layout in its run folder, or takes
`--wiring VIEW`), the extracted `rca8` (`build/sky130/extracted/rca8.spice`, which `make` writes through
`signoff extract`), and each corner's model header line for line as `signoff` writes it (the process, resistor and
capacitor corners of `signoff/cdet_sky130.limits.toml`). `--wiring none` and `--load-netlist schematic` give the
bare schematics.

    .venv/bin/python -m solvesense trial design/cdet_sky130.toml --count 40 -f build/trial/NAME

runs the vectors bench (pre-run and the first 40 vectors) at tt and writes each vector's t_comp and t_req to
`build/trial/NAME/vectors.tsv`.

The handshake bench launches the committed sequence of `tests/cases/handshake.txt` (written by
`python -m solvesense vectors --handshake`) a set delay after each REQ rise, at the design's minimum launch delay
(3 us, `launch_min_ns` in `design/cdet_sky130.toml`), twice it and VLOG's recovery time. The startup bench ramps
VDD up and finds the first time from which the pulses are valid, confirmed by a full carry. Their trial commands
are

    .venv/bin/python -m solvesense handshake design/cdet_sky130.toml -f build/trial/NAME [--launch NS]
    .venv/bin/python -m solvesense startup design/cdet_sky130.toml -f build/trial/NAME

and `doc/benches.md` gives every bench's rules. The pipeline bench launches the 200 vectors of the vectors bench as
a 4-phase pipeline at its fastest, each pair the least launch delay after REQ rises. Its rows, and the three vectors
rows over ten mismatch samples at tt (every chip is a sample), are the project's own, in
`signoff/cdet_sky130.toml`.

The sensor's cost against the amplifier's gain (Section III of the paper) is a study that gates nothing.
`solvesense size` predicts the sensor's drop and penalty at each finger count from the adder's current, which

    .venv/bin/python -m solvesense ripple design/rca8_sky130.toml [--corner ff] [--netlist build/sky130/extracted/rca8.spice]

measures, on the schematic or on the extracted adder, with its supply's capacitance at rest. The `[load]` figures
of the targets file are the extracted adder's. The study's runs and its report (`make` writes `build/sky130/sensor_cost.md`, and
`doc/sensor_cost_sky130.md` is a copy) come from

    .venv/bin/python -m solvesense sweep DESIGN... --fingers 6 12 24 48 96 --jobs 3 -o tests/cases/sensor_sweep_sky130.tsv
    .venv/bin/python -m solvesense study design/targets_sky130.toml --simulated tests/cases/sensor_sweep_sky130.tsv -o FILE

A design is refined by trials under optuna's TPE or scipy's differential evolution:

    .venv/bin/python -m solvesense refine design/targets_sky130.toml --optimiser tpe|de --budget 200 --seed 1 --workers 6 \
        --design design/cdet_sky130.toml -f build/refine -o FILE

Its levers and their ranges are the `[refine]` table of the targets file, and the given design (without
`--design`, the analytic one) is its first trial. Each trial draws and extracts its own layout once, and its six
ngspice bench runs (the ac and iq decks, the handshake at tt and ff at the trial's least launch delay, 40 vectors
with the four full ripples at tt, and startup at tt) all carry that wiring. The budget counts those runs. Each
trial's score is the least margin over the rows, each margin taken over its limit, and it fails where a run fails.
Each run has its own folder under `-f` and one ngspice thread. TPE keeps its study in `journal.log` there (or
`--journal FILE`), so a stopped run resumes, and several machines on a shared file system can work on one study.
`FILE` gets the winner's design, the best trial among those that meet every row that the first trial meets. It
replaces `design/cdet_sky130.toml` only after the 200 vectors and a whole `signoff run` confirm it
(`doc/sizing_sky130.md`, Refinement and Faithful trials).

The paper's Table I (`tests/fixtures/table1_paper.tsv`) is set beside the tool's model and the schematic over the
same Ccouple and Cload values in `build/sky130/table1.md`, which `make` writes and `doc/table1_sky130.md` copies.
The report gates nothing.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It runs DRC, LVS and extraction on the built layout,
the benches at every corner and the mismatch samples, and holds the figures to the locked specification in
`signoff/cdet_sky130.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason; that list names all that is unmet or not yet built.

## Layout

The layouts of `cdet` and of the test load `rca8` are generated with laygo2 on SKY130. Magic's own device
generator (the drawing procedures behind `magic::gencell`, in batch Magic with the kit's magicrc) draws each
transistor and MIM capacitor. laygo2 places them on a placement grid, routes on its routing grids and exports a
Magic Tcl script, from which Magic writes `build/sky130/cdet.gds` and `build/sky130/rca8.gds`.

`cdet` is one device row between two metal2 channels, with the MIM capacitors above. `rca8` is one mirror full adder
(`rca8_fa`), stacked eight times. The adder has an nMOS row and a pMOS row of 14 devices each, whose neighbours share
their guard rings. The nMOS sources, drains and taps run down to a bottom channel, the pMOS ones up to a top channel,
and the gates of both rows meet in a middle channel. Tracks of nets that do not overlap share a channel row (the
left-edge rule), and a metal3 column joins a net's tracks in different channels. The carry climbs on a metal3
column from each adder's carry out to the next adder's carry in, and straps on the left and right join VSS and VDD.
The carry gate, its inputs and the carry inverter sit together in the middle of the rows, which keeps the carry's
own wiring short (doc/sizing_sky130.md, Extracted load).

klayout.db is used in one place, `solvesense/layout/devices.py`. laygo2 needs the pins of each primitive, and the
device generator reports none, so klayout.db reads the generated GDS and classifies the metal1 shapes over poly,
diffusion and tap as gate, source or drain, and bulk.

## Repository

| folder | contents |
|---|---|
| `solvesense/` | the tool: design reader, netlist, physics, layout, measurements, kit files |
| `design/` | sizing targets and the design files that the tool writes, one a kit |
| `benches/` | ngspice decks of the benches |
| `signoff/` | configurations, locked limits, the pending list |
| `doc/` | sizing notes, bench rules, the CI budget, study reports, the design review's table (`design_review.rst`) |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` (patches) |
