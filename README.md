# benchwire

Stage-delay and wire models for the test chip's ring oscillators on sky130A: own cells drawn in
Magic, checked by DRC and LVS, characterised with ngspice 45 (batch mode, the reference), written
as Liberty that OpenSTA and Yosys read, and a ring-oscillator frequency predicted two ways.

## Fresh machine

Set up and run the main job on the default kit (sky130A):

    bash scripts/setup.sh && benchwire all

Set up and pass the tests (this is what `.ci/run` runs):

    bash scripts/setup.sh && python3 -m pytest

`PDK_ROOT` must hold `sky130A`; a kit that is not installed is an error containing `nokit`.

## Stages

`benchwire <stage>` runs one stage; `benchwire all` runs them in this order and then writes
`reports/spine.md` from that run's own records. `benchwire <stage> --help` says what a stage reads
and writes; options (`--cell`, `--kit`, `--jobs`, `--root`) go before or after the stage name.

| stage | tool | writes |
|---|---|---|
| layout | Magic | `cells/sky130A/<cell>/<cell>.mag` from `<cell>.tcl` |
| drc | Magic (fast, full), KLayout | nothing; fails on a violation |
| extract | Magic | `<cell>.spice` (devices), `<cell>.rc.spice` (with parasitic C) |
| lvs | netgen | nothing; fails unless a unique match without property errors |
| characterize | ngspice | `runs/` (not committed) |
| liberty | - | `liberty/benchwire_sky130A_tt_025C_1v80.lib` |
| sta | OpenSTA | SDF in the run folder; fails on any Warning/Error |
| synth | Yosys | mapped netlist in the run folder |
| verify | ngspice | `reports/verify_<cell>.json`, `reports/peer_<cell>.png` |
| ring | ngspice, OpenSTA | `reports/ring.json` |
| (end of `all`) | - | `reports/spine.md` |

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
  parameter files; followed recursively) and the ngspice version are all the same. Edit a netlist
  and its decks run again. Each run works in a private folder that is renamed into the cache when
  complete, so two runs sharing a cache never see half an entry; every entry carries digests that
  are checked when it is read, and a damaged one is reported and run again. A failed run's deck is
  kept under `$BENCHWIRE_CACHE/failed/` and named in the error.
- **Stopping.** Ctrl-C (or SIGTERM) cancels the queued runs, stops the workers and exits at once
  with one line (status 130); rerun the same command to resume from the cache. Workers and the
  tools they start die with benchwire, even when it is killed with SIGKILL.
- **Errors.** Bad input (unknown cell or kit, a netlist or Liberty that is not text or has a bad
  value, a truncated result, an ngspice error in a netlist) ends with one line naming the file and,
  where there is one, the line, and exit status 2. Files are written to a temporary name and
  renamed, with the mode the umask gives, so a failed stage never leaves half a file.

## Choices

- Model set: the kit's `libs.tech/combined/continuous` BSIM4 files, of which only the FET
  subcircuits a deck uses are copied at run time into a cache folder outside the repository
  (`$BENCHWIRE_CACHE`, default `~/.cache/benchwire`). Every Liberty header names it.
- ngspice results are cached by a hash of the rendered deck, the model files and the ngspice
  version. CI starts with an empty cache, so every figure is measured afresh.
- Thresholds, slew derate, units and operating conditions are read from the kit's
  `sky130_fd_sc_hd__tt_025C_1v80.lib` header with liberty-parser; the same trip points drive the
  measurements. The kit's tables are used only as a comparison peer.
- Figures not yet met are listed in `PENDING.md`, printed by every CI run.
- Packages: numpy, scipy, pandas, matplotlib, liberty-parser and pytest, all from PyPI as named.
  The build backend is `flit_core`, which installs the checkout editable without other packages.
  `scripts/setup.sh` fails when pip fails, checks that Python imports this checkout's benchwire,
  and prints what it installed.
