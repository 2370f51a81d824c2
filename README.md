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

`benchwire <stage>` runs one stage; `benchwire all` runs them in this order.

| stage | tool | writes |
|---|---|---|
| layout | Magic | `cells/sky130A/<cell>/<cell>.mag` from `<cell>.tcl` |
| drc | Magic (fast, full), KLayout | nothing; fails on a violation |
| extract | Magic | `<cell>.spice` (devices), `<cell>.rc.spice` (with parasitic C) |
| lvs | netgen | nothing; fails unless a unique match without property errors |
| characterize | ngspice | `runs/` (not committed) |
| liberty | - | `liberty/benchwire_sky130A_tt_025C_1v80.lib` |
| sta | OpenSTA | SDF in a run folder; fails on any Warning/Error |
| synth | Yosys | mapped netlist in a run folder |
| verify | ngspice | `reports/verify_<cell>.json`, `reports/peer_<cell>.png` |
| ring | ngspice, OpenSTA | `reports/ring.json` |
| report | - | `reports/spine.md` |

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
