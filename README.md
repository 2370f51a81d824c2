# benchwire

Stage-delay and wire models for the test chip's ring oscillators on sky130A: own cells drawn in
Magic, checked by DRC and LVS, characterised with ngspice 45 (batch mode, the reference), written
as Liberty that OpenSTA and Yosys read, every Liberty entry checked against direct ngspice runs, and
ring-oscillator and whole-path timing predicted two ways.

## Fresh machine

Set up and run the main job on the default kit (sky130A):

    bash scripts/setup.sh && benchwire all

Set up and pass the tests (this is what `.ci/run` runs):

    bash scripts/setup.sh && python3 -m pytest

`PDK_ROOT` must hold `sky130A`; a kit that is not installed is an error containing `nokit`.

What the main job writes: the committed samples themselves (`cells/`, `liberty/`, `reports/`), each
file **only when one of its values changes**. A report whose new text differs from the file only in
the run's commit, date or run-folder names (for a PNG: whose digest of what it shows at the precision
it shows it, kept in the PNG's `benchwire-values` text chunk, is the same, and whose file decodes
whole) is left as it is; each figure is written to the precision it reproduces across runs and
machines (a Gummel figure below 0.2 % as that bound, its digits being rounding); so a rerun that
reproduces the values leaves `git status` clean and later runs are not stamped `-dirty` by an
earlier run's own output. A file's stamp is therefore the run that last changed one of its values;
every run since reproduced them. Characterisation results and each invocation's tool work go to
`runs/` (ignored).

Every run ends with a summary: one line per stage with its verdict (`pass`, `fail`, `n/a` for a
stage that does not apply to the named cells, `not run`), the figure and its bar; then every file
written (`new`, `updated`, `unchanged`), the run folder, how many `PENDING.md` rows this run
measured or wrote, and the total time. Every accuracy gate is a hard gate: a missed one is `fail`,
never held by a row of `PENDING.md`. The exit status is 1 when any stage's verdict is `fail`, 2 for
an error (one line naming the file). `verify` records its misses and returns, so the run goes on:
`liberty` then writes the library without every cell and arc whose gate missed, and the run still
ends with status 1.

`benchwire` runs only what is built: `--kit` sky130A, `--corner` tt (`tt_025C_1v80`), `--temp` 25.
Anything else (`--corner ss`, `--temp 85`, `--kit ihp-sg13g2`) is a one-line error naming its
`PENDING.md` row, before any stage runs.

## Stages

`benchwire <stage>` runs one stage; `benchwire all` runs them in this order, on every cell unless
`--cell` names some, and then writes `reports/cells.md` and `reports/spine.md` from that run's own
records. `benchwire <stage> --help` says what a stage reads
and writes (`python3 -m benchwire` is the same command); options (`--cell`, `--kit`, `--corner`, `--temp`, `--jobs`, `--root`) go before or after the stage name.

`--cell` updates the named cells and keeps the others, in every stage: the Liberty keeps the other
cells' groups (and their provenance notes) byte for byte, `reports/ring.json` their rings,
`reports/cells.md` their rows, and per-cell files are only written for the named cells. A cell named
twice is one cell. A stage that does not apply to the named cells says so in one line and the run
goes on (`sta` and `ring` build rings of one-input inverting cells only); `path`, `devices` and
`symmetry` are library-wide and run on every cell whatever `--cell` says. `reports/spine.md` is the
record of the last run over the whole library: a `--cell` run writes its spine into its run folder.

| stage | tool | writes |
|---|---|---|
| layout | Magic | `cells/sky130A/<cell>/<cell>.mag` from `<cell>.tcl` |
| drc | Magic (fast, full), KLayout | nothing; fails on any violation but the waived untapped-cell rules of `drc(full)` (below) |
| extract | Magic | `<cell>.spice` (devices), `<cell>.rc.spice` (with parasitic C) |
| lvs | netgen, Magic | nothing; fails unless netgen finds a unique match without property errors, and unless each `<cell>.rc.spice` (the netlist every ngspice deck simulates) has the schematic's ports and devices (type, W, L, nf, m, connectivity, drain and source either way, internal nets matched) and is what a fresh Magic extraction of `<cell>.mag` gives: each net's total capacitance (a coupling capacitor on both nets) and each net pair's within ±0.005 aF (half the last digit Magic prints), every device parameter the extraction writes within 1e-6 relative, device by device, drain and source in order; the plain `<cell>.spice` (what netgen compared) likewise, with the same devices and parameters as the RC netlist (`src/benchwire/lvs/rccheck.py`); `characterize` and `verify` refuse such a netlist with one line |
| characterize | ngspice (Magic for the RC check) | `runs/` (not committed) |
| verify | ngspice (Magic for the RC check) | `reports/disable_criterion.png` and the disable study's lines in `reports/verify_bw_ebufn_1.json` (the study of the three-state disable criterion, beside the kit's ebufn_1); `reports/verify_<cell>.json` (every entry of a candidate Liberty, written from the characterisation results into the run folder, against direct runs), `reports/peer_<cell>.png` (kit peers at the kit's table knots), and the verdict record `runs/<kit>/<corner>/<cell>.verdicts.json` (each arc's and pin's verdict with its worst error, the peer medians and theirs, the SHA-256 of the result judged); a missed gate is `fail` |
| liberty | - | `liberty/benchwire_sky130A_tt_025C_1v80.lib` from the results and verdict records (a record missing or of another result is refused in one line naming it), without every cell and arc whose gate missed; their rows in `PENDING.md` |
| sta | OpenSTA | reads every Liberty, writes and reads back the SDF of a ring of each inverter, and times a netlist of bw_ebufn_1 and bw_mux2_1 with `report_dcalc`: every edge of the three ebufn arc kinds (A->Z, TE_B->Z enable Z->1/Z->0, disable 0->Z/1->Z) and of the two S->X groups, each delay equal to the Liberty's table at OpenSTA's slew and load; fails on any Warning/Error |
| synth | Yosys, OpenSTA | maps the packaged 4-bit adder with `synth; abc -liberty` alone, proves it equal to the RTL (SAT), and OpenSTA times carry in to carry out; maps a tri-state bus (two `en ? a : 1'bz` drivers) and a 2:1 multiplexer with `tribuf`, a techmap of `$_TBUF_` onto bw_ebufn_1 and `abc -liberty` (the mux lands on bw_mux2_1), and proves it equal to the RTL with the undriven bus taken as 0 and as 1; each cell's declared function (a three-state output's data and enable) proved in Yosys; work in the run folder |
| ring | ngspice, OpenSTA | `reports/ring.json`: 5-stage rings of each inverter |
| path | ngspice, OpenSTA | `reports/path.json`: a 6-stage chain of mixed cells with fanout loads, both input edges, bar 10 % |
| devices | ngspice | `reports/devices.md`: FET current tables from DC sweeps (tables themselves in the cache), each checked at 1700 held-out bias points over the whole box and the cells' device states, and the trajectories of NAND2, NOR2 and a transmission gate |
| symmetry | ngspice | `reports/symmetry.tsv`, `reports/symmetry.md`, `reports/symmetry_*.png`: the harmonic and Gummel benches of RF Distortion Analysis with Compact MOSFET Models (sections "Transient Simulation" and "Gummel Symmetry Test") on kit FETs and tables |
| (end of `all`) | - | `reports/cells.md`, `reports/spine.md` |

What `liberty` leaves out (`src/benchwire/liberty/leaveout.py`): an arc whose checks miss (its tables
at the held-out and limit points, `timing_sense`, non-decreasing in load; a limit names a pin, so its
miss counts against every arc of that pin) loses its timing group and the rest of the cell is
written; a cell whose kit-peer median or pin capacitance misses, or all of whose arcs miss, is left
out whole. Each is a row of the generated block of `PENDING.md` (`left-out-<cell>` or
`left-out-<cell>-<pin>-<pin>`, with the bar and the measured error), rewritten by every `liberty` run
for its cells, so a row goes when its gate passes. `sta`, `synth`, `ring` and `path` skip a cell (or
the path, for an arc it takes) that is not in the library, with one line naming it and why; `ring`
drops its old ring from `reports/ring.json`, `path` keeps `reports/path.json` from its last run and
says so (verdict `n/a`).

DRC waivers, named once in `src/benchwire/layout/drc.py` (`UNTAPPED_CELL_RULES`): in Magic's
`drc(full)` only, `nwell.4` (an n-well without a metal-connected N+ tap), `LU.2` and `LU.3` (the
latch-up distance of N-diffusion to a P-tap and of P-diffusion to an N-tap). A lone cell has no well
tap; the taps come from the tap cells placed in the row. The stage prints the waived rules and,
per cell, the waived errors with their counts (bw_nand2_1: LU.2 x3, LU.3 x3, nwell.4 x1); any other
rule, and any error of `drc(fast)` or KLayout, fails it (a planted poly.2 spacing fails both Magic
styles and KLayout).

## Cells

Eight cells, one folder each under `cells/sky130A/<cell>/`: the Magic Tcl source (`<cell>.tcl`,
drawn with the row frame, port and abstract procedures of `src/benchwire/layout/templates/cell_procs.tcl`),
the layout drawn from it (`.mag`), the hand-written schematic for LVS (`.sch.spice`), and the
plain (`.spice`) and parasitic-C (`.rc.spice`) netlists Magic extracts. All are 2.72 um rows of
unithd sites with full-width VPWR/VGND rails, VPB/VNB well labels, signal pins on the li1 routing
grid, gate poly kept 0.105 um inside the row so that cells abut side by side and in flipped rows;
nfet_01v8 and pfet_01v8_hvt, L = 0.15 um. `reports/cells.md` states each cell's size, devices,
DRC/LVS verdicts and measured errors.

Magic writes `w l ad as pd ps` only; the extract stage adds `nrd nrs sa sb` to every device line
of both netlists, measured from the drawn diffusion (`src/benchwire/extract/lod.py`). `sa`/`sb`:
distance from each gate edge to the end of the diffusion, through the neighbouring gates (BSIM4's
effective form where the edge is notched), in um like `w` and `l` (ngspice applies the models'
`.option scale` to them); without them BSIM4's length-of-diffusion stress is off. `nrd`/`nrs`:
squares from the gate edge to the contact centre (half the gap to the next gate on a stack's
contactless node), where the subcircuit default is 0.14/w; the models use them (`rdsmod = 0`,
`rsh` = 89.1/w + 443.5 ohm/sq for nfet_01v8, 361/w + 1489 for pfet_01v8_hvt). `sd` is not
written: each finger is its own device (nf = 1) and BSIM4 uses SD only for nf > 1. bw_inv_1
(SA = SB = 0.30 um, contacts 0.175 um from the gate) at 112 ps, 12.8 fF: `sa`/`sb` make the rise
9.4 % faster and the fall 4.6 % slower, `nrd`/`nrs` both 1.1 % and 0.7 % slower, together rise
-8.4 %, fall +5.3 % (on-currents: pfet +11.7 %, nfet -6.4 %). netgen's sky130A setup deletes
these parameters before it compares, so LVS does not see them.

| cell | function | nfet W (um) | pfet W (um) | why |
|---|---|---|---|---|
| bw_inv_1 | Y = !A | 0.65 | 1.00 | drive 1 |
| bw_inv_2 | Y = !A | 2 x 0.65 | 2 x 1.00 | two fingers of bw_inv_1 |
| bw_inv_4 | Y = !A | 4 x 0.65 | 4 x 1.00 | four fingers |
| bw_nand2_1 | Y = !(A&B) | A, B each 0.65 in series, A at Y | A, B each 1.00 | the kit's drive-1 NAND2 (below) |
| bw_nor2_1 | Y = !(A\|B) | A, B each 0.65 | A, B each 1.00 in series, B at Y | the kit's drive-1 NOR2 (below) |
| bw_buf_1 | X = A | 0.42, then 0.65 | 0.65, then 1.00 | small input stage driving a bw_inv_1 stage; makes the library mappable by `abc` |
| bw_mux2_1 | X = (A0&!S) \| (A1&S) | inverters on A0, A1, S 0.42; pass gates 0.42; output 0.65 | inverters 0.65; pass gates 0.65; output 1.00 | transmission-gate MUX2: every input sees gates only (its transition describes its driver), the pass gates are driven by the cell's own inverters, the output inverter restores and drives the load |
| bw_ebufn_1 | Z = A while TE_B = 0, high impedance while TE_B = 1 | inverters A -> ab, TE_B -> te, te -> teb 0.42; A and enable (te) 0.65 in series, enable at Z | inverters 0.65; A and enable (teb) 1.00 in series, enable at Z | tri-state buffer, 10 devices: bw_buf_1's output widths twice in series (as the kit's ebufn_1 beside its buf_1); the enable devices next to Z, so disabling cuts Z off without a stack node's charge flowing out through it; both enable gates are the cell's own edges (te, teb), so a fast TE_B edge cannot kick the released Z through the pull-up enable device's gate-drain capacitance |

NAND2 and NOR2 have the kit's drive-1 device sizes (sky130_fd_sc_hd__nand2_1 and
sky130_fd_sc_hd__nor2_1: every nfet_01v8 0.65 um, every pfet_01v8_hvt 1.00 um, L 0.15 um), one
device per transistor, in the kit's topology and stack order, so that the kit peer compares like
with like: what differs from the kit's tables is then the models and the layout, not the sizing.
Their series stacks are not sized to match bw_inv_1's drive; each is a stack of two inverter-sized
devices, as in the kit. Both are 3 unithd sites (1.38 um) wide, the kit's width; the stack's
middle node has no contact. `tests/test_kit_sizes.py` compares both schematics with the kit's
SPICE and CDL netlists (ports, models, W, L, device count, topology and which input is at the
output end of the stack).


Before and after: the library re-characterised with the layout parameters on every device,
NAND2 and NOR2 at the kit's drive-1 sizes (before: NAND2's stacked nfets 2 x 0.50 um, NOR2's
stacked pfets 2 x 1.00 um) and the 14 x 12 grid, against the library of the commit before
(`python3 scripts/liberty_delta.py BEFORE.lib AFTER.lib`, tables looked up bilinearly). The
inverters' rise got faster and fall slower (the stress term: hvt pfet on-current up, nfet down;
bw_inv_4's long shared diffusions feel it least); NAND2's fall and NOR2's rise are slower because
their stacks shrank to the kit's sizes.

| cell | arc | table | before (ps) | after (ps) | change at 50 ps, 5 fF | median change (7 x 7 points) |
|---|---|---|---|---|---|---|
| bw_inv_1 | A->Y | cell_rise | 76.66 | 70.30 | -8.3 % | -9.9 % |
| bw_inv_1 | A->Y | cell_fall | 43.22 | 45.71 | +5.8 % | +7.0 % |
| bw_inv_2 | A->Y | cell_rise | 54.17 | 50.96 | -5.9 % | -7.9 % |
| bw_inv_2 | A->Y | cell_fall | 31.82 | 33.17 | +4.2 % | +4.2 % |
| bw_inv_4 | A->Y | cell_rise | 44.55 | 43.36 | -2.7 % | -3.7 % |
| bw_inv_4 | A->Y | cell_fall | 25.67 | 26.39 | +2.8 % | +2.3 % |
| bw_nand2_1 | A->Y | cell_rise | 83.40 | 73.64 | -11.7 % | -11.3 % |
| bw_nand2_1 | A->Y | cell_fall | 48.34 | 61.82 | +27.9 % | +38.3 % |
| bw_nand2_1 | B->Y | cell_rise | 99.73 | 81.65 | -18.1 % | -14.3 % |
| bw_nand2_1 | B->Y | cell_fall | 52.33 | 64.95 | +24.1 % | +36.7 % |
| bw_nor2_1 | A->Y | cell_rise | 102.47 | 136.39 | +33.1 % | +35.7 % |
| bw_nor2_1 | A->Y | cell_fall | 58.65 | 50.58 | -13.8 % | -8.3 % |
| bw_nor2_1 | B->Y | cell_rise | 87.80 | 122.14 | +39.1 % | +37.1 % |
| bw_nor2_1 | B->Y | cell_fall | 50.70 | 46.41 | -8.5 % | -2.7 % |
| bw_buf_1 | A->X | cell_rise | 105.50 | 108.13 | +2.5 % | +2.9 % |
| bw_buf_1 | A->X | cell_fall | 114.07 | 119.95 | +5.2 % | +5.4 % |

## What is checked, and how

Characterisation: every arc of every cell on one grid (14 input transitions, 5 ps to 1.5 ns: twelve in
equal ratios and a knot in the middle of each of the two slowest intervals, where bilinear interpolation
missed by up to 1.18 of its tolerance and now stays within 0.69 (`DEFAULT_TRANSITIONS` states the
measurement); 12 loads, 0.5 fF to 0.19 pF), side inputs at their non-controlling value (derived from the `function`
string), each (cell, arc, edge, transition, load) point its own cached ngspice run in one flat task
list. NAND2 and NOR2 have one timing group per input, each from its own runs. Every state of the other
inputs that the function lets an input through is run (the MUX2's data inputs: the other data input
at 0 and at 1), and each table keeps, knot by knot, the larger value of them (the slower delay and
transition; `reports/cells.md` says which state that is). A non-unate input gets one timing group per
sense, each from its own state's runs, with `when` and `sdf_cond` naming the state (the MUX2's S->X:
`positive_unate` when `!A0&A1`, `negative_unate` when `A0&!A1`). The tri-state buffer's Z carries
`three_state : "TE_B"`; its `three_state_enable` group (TE_B falling) has `cell_rise` Z->1 (A = 1) and
`cell_fall` Z->0 (A = 0), Z starting released at the opposite rail (held there for the operating point
only, by `.ic`), transitions measured with the load; its `three_state_disable` group (TE_B rising) has
`cell_rise` 0->Z and `cell_fall` 1->Z by the disable criterion the Liberty header states: Z held at the
rail opposite its driven level by an ideal source, the delay from TE_B's trip point to the current
through that source, in the direction the cell drove it, falling for the last time to 0.1 of its
on-value, a table over the input transition alone (the held
output takes no load), and as its `rise_transition`/`fall_transition` the time the drive current takes
on its last fall from 80 % to 20 % of its on-value (the header's slew trip points: how fast the cell
lets go of the bus; the held output itself does not move, and OpenSTA warns on a three-state group
without transition tables). Input capacitance per
pin and edge: the pin is driven from a 10 ps ramp through 20 kohm and the linear capacitor with the
same source-to-pin 50 % delay behind the same resistor is solved in closed form (the capacitance an
STA tool needs for the driver's delay; each edge shows its own Miller charge, which the full-swing
charge cannot, since that is the same for both edges). `capacitance` is the mean of the two.

The `verify` stage checks every entry of the candidate Liberty (the writer's output for the
characterisation results, before `liberty` writes the library), per arc and pin, against direct
ngspice runs that follow the cell's own function, never the Liberty's declarations:

| entry | independent measurement | bar |
|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | extracted netlist at one held-out point in every grid cell of every arc (143 per arc on the 14 x 12 grid), a 3 x 3 set in every grid cell of the two slowest transition rows (198, one in each ninth of the cell), where interpolation misses most, and 100 random points over the whole grid (log-uniform, never next to a knot on both axes), both input edges (the kit-peer runs at the kit's knots are not counted: some knots lie on our grid lines); every point drawn with a seed of its own from the cell, arc and place, log-uniform, at least 10 % of its grid cell's width from every grid line; each run is looked up in the table the declared `timing_sense` implies, so every knot of every table is next to a check | worst error 5 % or 2 ps; a NaN comparison fails |
| the same four tables, every knot | non-decreasing in load (a fall of at most 1e-4 of the value, the decks' ngspice `reltol`) | no knot falls |
| the Liberty itself | every value finite; transitions, axes, capacitances and limits > 0 (delays may be negative: slow input ramps give down to -40 ps); axes strictly increasing and equal, to 1e-6 relative, across an arc's tables; templates of (transition, load); no cell, pin, timing group or table written twice | an error naming the file and line, exit 2 |
| `timing_sense` | the direction the simulated output moved in every one of those runs | must equal the declaration |
| an arc of several side-input states (the MUX2's data inputs) | every state run at every held-out point; each table compared with the largest value over them (the table keeps the worst) | 5 % or 2 ps |
| `three_state_enable` (`cell_rise` Z->1, `cell_fall` Z->0, both transitions) | runs of each case (TE_B falling, A at the level the output edge needs, Z released at the opposite rail), each looked up in its own output edge's table; the declared sense against the input edge that starts the runs, and every run's output moved to its rail | 5 % or 2 ps; the sense must match |
| `three_state_disable` (1-D over the input transition) | an independent implementation of the criterion (`src/benchwire/verify/disable.py`, its own deck `templates/disable_check.sp`, measured by ngspice's own `meas`, not the characterisation's code): 3 held-out transitions in every interval and 20 random, both edges, delay and the drive current's 80-20 % fall time | 5 % or 2 ps |
| `max_transition`, `max_capacitance` | equal to the grid edge the tables were measured to, and ngspice at two points on the limit lines (off the grid's other axis) against the tables | 5 % or 2 ps |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | charge into the pin up to its 50 % point under a linear ramp as slow as 20 kohm makes the pin (fixed point from 50 ps, two steps) | 5 % (the two methods agree within 2.6 %; rise and fall differ by 3 to 30 %) |
| kit peer: bw_inv_1 against `sky130_fd_sc_hd__inv_1`, bw_nand2_1 against `__nand2_1` | direct ngspice at every knot of the kit's own tables (its 7 x 7 index_1 x index_2 per arc, all inside our grid, else an error naming the kit Liberty), both input edges, each value against the kit's value at that knot (nothing interpolated); median \|error\| pooled over `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of every arc. Beside it, as information without a bar: the kit's own netlist and the kit's own layout (`libs.ref/sky130_fd_sc_hd/mag`) through our extraction, same decks. Per-table and per-edge medians and the histogram in `reports/verify_<cell>.json` and `reports/peer_<cell>.png` | median <= 10 % extracted, <= 25 % plain; a miss fails |

Kit peer, measured (pooled median |error| at the kit's 49 knots per arc, both edges, the four
tables): bw_inv_1 extracted 6.2 % (rise edge 14.2 %, fall 2.8 %), plain 3.4 %; bw_nand2_1 extracted
8.2 % (rise 6.7 %, fall 9.2 %), plain 4.6 %. Beside them, as information: the kit's own inv_1
netlist 12.9 % and its layout through our extraction 5.6 %; nand2_1 8.0 % and 9.2 %. Our rise is
still slower than the kit's inv_1 tables (cell_rise 12.7 %), as is the kit's own netlist with these
models (18.5 % on the rise edge): the shipped rise tables are faster than the shipped
pfet_01v8_hvt model gives, with or without the stress term.

Why the capacitance is matched at the 50 % point: matched at the far slew trip point (80 % rising,
20 % falling) the value depended on the driver, not only on the pin (behind a bw_inv_1 instead of
the resistor it moved by up to 37 %, the 50 % match by at most 6 %). The known price: a single
NLDM value cannot carry the Miller charge that arrives after the trip point, so OpenSTA's slews
of real receivers come out short and its delays fast: the 6-stage path by 8.5 % (rising input)
and 5.7 % (falling), the 5-stage rings of bw_inv_1, bw_inv_2 and bw_inv_4 by 9.5 %, 8.4 % and
5.1 % in frequency; all inside the 10 % bars, all reported in `reports/path.json` and
`reports/ring.json`. (Before the layout parameters and the drive-1 NAND2/NOR2: 7.3 % and 5.2 %;
7.7 %, 7.0 % and 4.3 %. The stress term made the pull-ups faster, and the rings' fast edges are
where a single pin capacitance misses most.)

Planted faults (patches the tests apply to copies of a Liberty or a netlist, `tests/faults.py`;
benchwire itself builds none), each caught by a value on its own arc or pin: NAND2 `timing_sense` set to
`positive_unate`, a table doubled, `cell_rise` and `cell_fall` swapped, `max_capacitance` set to
the smallest load, `max_transition` doubled, rise and fall capacitance swapped, `capacitance`
doubled, the INV_1 pull-down length doubled (run on a model subset of the test's own with the
doubled length's bins), and a library unit off by 1000 (on bw_inv_1, in
multiples of the tolerance): `capacitive_load_unit` pf to ff fails every A->Y table (cell_fall 285
to rise_transition 915), the pin capacitances (19.98) and the limits (990); `time_unit` 1ns to 1ps
fails every A->Y table and the limits (19.98) and leaves the pin capacitances within tolerance. A
value read 1000 times too small is off by (1 - 1/1000) / 5 % = 19.98 tolerances however large the
unit error, so that test's bound is 10 tolerances (a factor of 2). Gates have just-past cases (a value 5.5 % or 6 % high
and low fails, 4 % or 4.5 % passes, delay and transition, rise and fall). Every worst, least or
greatest value that is judged, reported or written to Liberty has a test on unequal inputs in both
orders (`tests/test_order.py`), every interpolation one off the grid in both axes and in the last
interval on a table whose corners all differ (`tests/test_interp_offgrid.py`); `tests/test_mutations.py`
swaps min and max in a copy of each reduction (and misreads each look-up's corners or interval) and
fails when the named test still passes.
Every bar also fails a value 2 % past it on
each side and passes one 2 % inside (`tests/test_justpast.py`), and every check over several cells, arcs, pins, limit
points, peer cells, rings, path edges or device tables fails when one item alone is 2 % past, for each term of its
verdict, naming that item, and the liberty stage leaves out that item alone (its arc, or its cell when the gate
is the cell's) (`tests/test_single_item.py`); `tests/test_widen_bars.py` widens each bar by 5 %, and drops
one item from each such verdict, in a copy of the code and sees those cases fail (42 mutations, all caught).
A planted miss (`tests/test_gates.py`): in a copy of bw_nor2_1's characterisation result one `cell_rise` value of
B->Y 30 % high (the table still non-decreasing in load) is caught by verify at a held-out point (4.06 of tolerance),
and the library written after it lacks that timing group alone, every other cell and arc as without the plant, its
row in `PENDING.md` with that error; a kit-peer median 2 % past its bar leaves bw_inv_1 out whole; a verdict record
of another result (or none) is refused naming it.

Cost (`benchmarks/characterize_cost.py`, which prints per cell the ngspice decks, their CPU time,
the wall time, the workers and wall / (CPU / workers); last figures in `reports/cost.md`): a
bw_inv_1 characterisation of 290 decks took 51 to 68 ngspice CPU-s before and 11 to 15 after two
changes that leave every table value and pin capacitance bit-identical: each deck stops once the
output has settled (`stop when`), and the model subset keeps only the bins the cells' device sizes
can select (6 of 48 per FET when measured, 3 of them for a planted fault's doubled length; 3 now,
the test of that fault builds its own subset). wall / (CPU / workers) went from 1.12 to 1.26: each deck now spends
about as long in process start-up as a tenth of its ngspice time. A step bound that only holds
during the input ramp (larger steps after it) saved another 14 % on bw_inv_1 but moved a bw_nor2_1
cell_rise value by 0.012 ps, above that table's own noise floor (0.007 ps, measured by halving
every step), so it was not kept. The whole six-cell library costs some 170 ngspice CPU-s, about
1.6 min of wall time on 2 cores.

## Device tables and the symmetry bench

The own transient solver (a later stage) takes its MOSFET currents from tables built by ngspice DC
sweeps; the `devices` stage builds one per distinct device instance of the cells' extracted
netlists: device, size, `nrd`/`nrs` and `sa`/`sb` (the sorted pair: BSIM4's stress term is
symmetric in them; swapped, an operating point gives the same current to 12 digits), 14 tables
(nfet_01v8 0.42, 0.65 um; pfet_01v8_hvt 0.65, 1.00 um; L 0.15 um), and the bench's 7 at the
subcircuit's defaults, no stress (W 1 um: nfet_01v8, pfet_01v8, pfet_01v8_hvt at L 0.15 um, and
nfet/pfet at 0.5 and 1 um). bw_buf_1's four devices have `nrd != nrs`: exchanging drain and
source moves their on-current by -7.5 to +8.8 % (the buffer's delay by 5.5 to 6.6 %), and a
symmetric table of the drawn set misses the above-threshold bars (rms up to 3.4 %, p95 up to
7.3 %); each takes two tables of the form below, one per direction
(`src/benchwire/devices/directed.py`; the slope at Vds = 0 may step by up to 2.9 % between them).
25 sweeps for 21 tables (was 10): with a cold cache on 2 cores the tables take 3.0 min (was 1.2),
the stage 5.6 min (was 5.0), 650 CPU-s (was 436). One deck per sweep, one model load,
at the kit header's 25 C (the cells' temperature): the channel conductance at Vds = 0 on a 50 mV
grid of gate and channel potential, each terminal's own leakage to the bulk at Vds = 0 every
12.5 mV, and the drain current over Vds in 25 mV steps (5 mV below 20 mV), all relative to the
bulk, about 200,000 points in 3 s of ngspice.

The form is source-drain symmetric by construction (`src/benchwire/devices/table.py` gives the
knots and the reasons): `Id = [f(vg, vs) - f(vg, vd)] * M(vg, vm, Vds**2) + J(vg, vd)`, f the
forward current (the integral of the kit's Vds = 0 conductance over the channel potential,
body-referenced), M an even correction, J the terminal's leakage (junction and gate-induced). The
conductance spans ten decades, so it is interpolated as log g and f as log f: positive and bounded
everywhere. ngspice resolves the terminal currents to some 1e-18 A (measured per sweep on its own
deep-off nodes; a device with series resistances is resolved to about eps * V / R); below the
resolved conductance, and in a band just below threshold where the kit's own reading at Vds -> 0
turns negative, log g goes on as a straight line in vg. Above threshold M is held linear in
Vds**2 for |Vds| <= 0.7 V where the harmonic bench reads it (source at the bulk: mean channel
potential vm = Vds / 2 up to 0.22 V), so the third harmonic is cubic; a raised channel (vm from
0.25 to 0.35 V on, smoothly: pass gates, a stack's upper device) adds a cubic in Vds**2 inside the
window, fitted to the line's residual, that follows the kit's kink at Vds = 0 more closely. Below
threshold log M follows the kit's DIBL in sqrt(Vds**2 + (10 mV)**2). M is fitted only where the
sweep resolves the current and is held, not extrapolated, beyond.

The check counts every point: 1700 per table (seeded, never on a sweep node), uniform over the
digital box and in the states the cells put a transistor in (a stack's upper device, a pass gate
between the rails, a released driver at either rail), against direct ngspice operating points
(`reports/devices.md`, every region with its bar, rms and worst). Measured on all 21 tables: no
point off by more than 4.0 % of the on-current (bar 5 %); no point whose kit current is below
1e-3 of it off by more than 4.3e-5 of it (bar 1e-3: an off device looks off); above threshold,
|Vds| >= 0.1 V, rms 0.15 to 0.73 % and 95th percentile at most 1.05 % (bars 2 % and 4 %); weak
inversion (1e-8 to 1e-2 of the on-current) rms 0.16 to 1.7 %, worst 9.7 % (bars 5 % and 25 %);
below 1e-8 of the on-current at most 3.3e-10 of it off (bar 1e-8). The planted fault of this check,
a table whose correction is extrapolated below the floor (the old behaviour, built by a test from
a patched copy of the fit, `tests/fault_tables.py`; the stage builds and reports none), is caught on
the off points of three of the pfet_01v8_hvt W 1 um cell tables (1e7 to 3e25 times the on-current).

Along real swings (`reports/devices.md`, Trajectories): every device of bw_nand2_1 and bw_nor2_1
and of a transmission gate in an ngspice transient, table against kit at each point it visits,
and the delay error the current error implies (quasi-static). Every edge is within 1 %, a hard
gate: each device takes the table of its own parameters (without `sa`/`sb` and `nrd`/`nrs` in the
tables the edges were off by -9.4 to +25.4 %); NAND2 and NOR2 within 0.64 %, the gate-on
transmission gate -0.06 % (input rising) and -0.33 % (falling). The line alone reads the raised
channel of the transmission gate (source 0.28 V up, Vds 0.37 V) some 3 % high, -1.17 % on its
rising edge; the same cubic term at every
vm, the bench's too, brings every edge within 0.26 % but bends the third-harmonic slopes to 2.36
to 2.59 (bar 3 +- 0.15); switched on from vm = 0.25 V it leaves the bench's slopes and Gummel
figures as they were, to the last digit. The price is off the stated bias: a harmonic bench with
its source raised 0.2 to 0.5 V above the bulk (gate 1.8 V above the source) reads the raised term,
and the third-harmonic slope of the nfet_01v8 table there is 2.41 to 3.28 (the line alone: 2.94),
of the pfet_01v8 table 2.16 to 3.23 (the line alone: 2.91 to 2.93); the specification's bench has
source and bulk at 0 V. The junction geometry (the devices' own ad, as, pd, ps against
the tables' zero) changes the currents by at most 1.3e-9 of the on-current: nothing at the solver's
bar.

The `symmetry` stage runs the benches of RF Distortion Analysis with Compact MOSFET Models (CICC 2004) at |Vgs| = 1.8 V, source and bulk at 0 V, W 1 um,
L 0.15 um, on kit and tables alike: harmonic slopes of the drain current for A = 160 to 440 mV
(quasi-static, 256 phases; checked against an ngspice transient) and d2Id/dVx2 over Vx = -10 to
+10 mV in 0.125 mV steps with one-sided limits at 0 (a central difference at 0 is zero for any odd
function). The Gummel figure depends on the difference step h: on a smooth current the one-sided
reading falls as h**3, on a kink it stays. So it is read at h = 0.25 mV and h/2 = 0.125 mV and
extrapolated to a zero step (Richardson); the 1 % bar holds for the extrapolated value and the
h/2 reading alike. At the stated bias (Gummel figure extrapolated):

| device | kit (BSIM4) H1/H2/H3, Gummel | table H1/H2/H3, Gummel | mirrored fault (test) |
|---|---|---|---|
| nfet_01v8 | 0.90/2.02/2.10, 100 % | 0.92/1.95/3.01, < 0.2 % | H3 2.10, 100 % |
| pfet_01v8 | 0.96/1.97/1.94, 100 % | 0.98/1.97/3.04, < 0.2 % | H3 1.91, 100 % |

The kit shows the paper's BSIM4 result (third-harmonic slope 2, a jump of d2Id/dVx2 at Vx = 0
that reads the same at both steps). The tables meet the specification's acceptance at the stated bias on
every bench device and every cell size. Over the scan of |Vgs| = 1.2 V and 1.5 to 1.9 V in 0.1 V
steps (table "Where the tables meet the acceptance" of `reports/symmetry.md`, which states every
miss):

- L 0.15 um: the slopes pass at 1.5 to 1.9 V on all three devices, and at 1.2 V on nfet_01v8 only
  (pfet_01v8 H3 2.71, pfet_01v8_hvt 3.43: there the largest amplitudes reach saturation).
- nfet_01v8 at L 0.5 and 1.0 um: they miss at 1.2 V (H3 2.72, 2.66) and at one gate voltage inside
  1.5 to 1.9 V (L 0.5: H3 3.21 at 1.6 V; L 1.0: 3.23 at 1.8 V).
- pfet_01v8 at L 0.5 and 1.0 um: they miss at every scanned gate voltage (H3 -1.64 to 5.51, the
  kit's -0.51 to 6.35): at high gate bias the cubic coefficient passes through zero and the third
  harmonic follows no power law.

The tables' Gummel figure passes everywhere: at most 0.5 % at 0.25 mV (the pfets at 1.2 V), below
0.2 % at 0.125 mV and converged. Below 0.2 % the reports write the bound, not the digits: there a
table's figure is rounding amplified by the second difference (the pfet_01v8 L 1 um table's sweep
data moved by 1e-12 relative moves its converged figure at 1.9 V between 0.040 and 0.105 %), which
differs from machine to machine; the gate reads the full values. The planted fault (the forward sweep mirrored without
symmetry, a table the test builds, `tests/fault_tables.py`; the stage builds and reports none) is
caught by both benches on every bench device, its Gummel figure 100 % at both steps.

## Runs, outputs and workers

- **Where outputs go.** Committed: `cells/<kit>/<cell>/` (layout, netlists), `liberty/` and
  `reports/`. Not committed: `runs/<kit>/<corner>/<cell>.json` (characterisation results that the
  `liberty` stage reads) and one folder per invocation, `runs/<kit>/<date>-<pid>-<id>/`, holding
  that run's tool work (OpenSTA scripts, logs and SDF; Yosys scripts and the mapped netlist) and
  its `ledger.json`. Every run prints its folder first, and every stage prints the paths it writes.
  Two invocations at once in one checkout each work in their own folder.
- **Provenance.** Every report, the Liberty header and `reports/spine.md` state the commit (with
  `-dirty` when tracked files differ), the kit, the SHA-256 of the model files, the ngspice version
  and the date of the run that made them. `SOURCE_DATE_EPOCH` (seconds) replaces the clock, for
  byte-identical reruns.
- **Workers.** ngspice runs go to a process pool of `--jobs N` workers (or `BENCHWIRE_JOBS=N`); by
  default as many as the CPUs this process may use (`taskset` is respected). Each ngspice run is
  single-threaded. Long stages print `done/total runs (n from cache), elapsed` on standard error:
  one updating line on a terminal, plain lines otherwise.
- **What a warm cache reuses.** An ngspice result is reused only when the rendered deck, the
  content of every file it reads through `.include`/`.lib` (cell netlists, model subsets, the kit's
  parameter files; followed recursively) and the ngspice version are all the same. What ngspice
  reads is what was hashed: each run reads every included file once into a snapshot named by its
  digest, the run folder holds those snapshots (hard links into `$BENCHWIRE_CACHE/inputs/`) and the
  deck as run includes them, so a netlist edited while a run is going can only give a result filed
  under the version that was read (`tests/test_runs.py` swaps a netlist dozens of times during a
  pool run and checks every entry against a run of its own version alone). Where the files lie does
  not enter the key, and paths with spaces work. Edit a netlist and its decks run again. Each run
  works in a private folder that is renamed into the cache when complete, so two runs sharing a
  cache never see half an entry; every entry carries digests that are checked when it is read, and
  a damaged one is reported and run again. What a deck asks for is read from the deck (the scalars
  it prints, the columns of its `wrdata`, the rows of its sweeps, the end of its transient): a run
  whose output lacks any of it (ngspice can exit 0 having written nothing) is an error naming the
  deck and is never cached, and an entry lacking it is run again. An entry holds its deck and snapshots, so it can be run
  again alone (`ngspice -b deck.sp` in a copy). A failed run's folder is kept under
  `$BENCHWIRE_CACHE/failed/` and named in the error; ngspice output cut short (a full disk) is
  reported as such, naming the file.
- **Stopping.** Ctrl-C (or SIGTERM) cancels the queued runs, stops the workers and exits at once
  with one line (status 130), wherever it comes: while Python loads, forks a tool or a worker, or
  runs ngspice (the signals are held across forks and imports, where Python would drop or garble
  the interrupt, and one dropped elsewhere is still acted on; `tests/test_interrupts.py` sends it
  at 32 points of a run). Rerun the same command to resume from the cache. Workers and the tools
  they start die with benchwire, even when it is killed with SIGKILL.
- **Errors.** Bad input (unknown cell or kit, a netlist or Liberty that is not text or has a bad
  value, a truncated result, an ngspice error in a netlist) ends with one line naming the file and,
  where there is one, the line, and exit status 2. A `--cell` merge reads the whole committed
  Liberty first (a stray brace is one line naming file and line) and never writes fewer cells than
  it read. Files are written to a temporary name and
  renamed, with the mode the umask gives, so a failed stage never leaves half a file.
- **Environment.** Before the first stage runs, `benchwire` checks `BENCHWIRE_JOBS` (a whole
  number >= 1), `SOURCE_DATE_EPOCH` (whole seconds from 0 to the end of year 9999), the cache
  folder (a writable folder) and the tools of the stages it will run, and only those: `layout`
  needs Magic, not ngspice; `all` without ngspice stops before layout, naming ngspice and the
  stages that run it. A read-only or full disk, a file in the way of a folder, or a folder that
  refuses writing ends with one line naming the file and the reason, exit status 2, and the old
  file intact. Temporaries left by a killed run (`.<name>.<pid>.<hex>.tmp`) are removed at the
  next write of that file. A missing crossing names the deck, the node, the voltage it reached
  and by when: a parasitic capacitor on Y scaled by 1e5 reads "output y came down to 1.77 V of
  0.9 V by 1.15 ns (no fall crossing after 20 ps; end of the waveform 1.15 ns)".

## Choices

- Model set: the kit's `libs.tech/combined/continuous` BSIM4 files, of which only the FET
  subcircuits a deck uses, and of those only the bins that the device sizes of the cells' netlists
  (and of the kit peers' netlists) can select, are copied at run time into a cache folder outside
  the repository (`$BENCHWIRE_CACHE`, default `~/.cache/benchwire`). A device of another size fails
  loudly in ngspice, naming it. Every Liberty header names the model set.
- ngspice results are cached by a hash of the deck as run and of every file it reads (snapshots,
  see "What a warm cache reuses") and the ngspice version. CI starts with an empty cache, so every
  figure is measured afresh.
- Thresholds, slew derate, units and operating conditions are read from the kit's
  `sky130_fd_sc_hd__tt_025C_1v80.lib` header with liberty-parser; the same trip points drive the
  measurements. The kit's tables are used only as a comparison peer.
- Figures not yet met, and every part of the specification not built yet (first and next
  release), are rows of `PENDING.md`, printed by every CI run, and so are the cells and arcs left out
  of the library (the block `liberty` writes, which no expected failure names). Each other row has a
  strict expected failure that flips when its part lands or its figure is met (`tests/test_pending.py`; a measured
  figure's test also fails past a ceiling a little above its last value, so a regression shows).
- Packages: numpy, scipy, pandas, matplotlib, liberty-parser and pytest, all from PyPI as named.
  The build backend is `flit_core`, which installs the checkout editable without other packages.
  `scripts/setup.sh` fails when pip fails, checks that Python imports this checkout's benchwire,
  and prints what it installed. It first checks the tools (`scripts/tools.sh`) at the versions
  every figure stands on: ngspice 45 exactly, OpenSTA 3.1, Yosys 0.69, Magic 8.3, Netgen 1.5 and
  KLayout 0.30 or later; a wrong or missing one is one line naming it, the version found and the
  version needed. `.ci/run` installs with apt-get the other programs the suite runs (git, chattr,
  setsid) when one is missing, and ends by printing its own wall time and core count against the
  specification's 60 minutes (PENDING.md row `ci-60-min` while it is over: on 2 cores it is, since
  cell set II).
