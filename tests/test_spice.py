"""Kit discovery, model subset and the ngspice runner, including its failures."""
from pathlib import Path

import pytest

from benchwire.errors import KitError, SpiceError
from benchwire.kit import load_kit
from benchwire.spice.models import model_set
from benchwire.spice.netlist import subckt_ports
from benchwire.spice.runner import check_output, parse_measures, render, run_deck

CASES = Path(__file__).parent / "cases" / "spice"


def test_unknown_kit_says_nokit():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_kit_root_says_nokit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        load_kit("sky130A", root=tmp_path)


def test_ihp_port_is_not_yet_set_up_and_says_nokit():
    with pytest.raises(KitError, match="nokit"):
        load_kit("ihp-sg13g2")


def test_render_names_missing_placeholder():
    with pytest.raises(SpiceError, match="'load'"):
        render("C1 y 0 ${load}\n")


def test_failed_measure_names_the_deck():
    with pytest.raises(SpiceError, match="deckX.*'tpd'"):
        parse_measures("tpd = failed\n", "deckX")


def test_check_output_flags_non_convergence():
    with pytest.raises(SpiceError, match="mydeck"):
        check_output("doAnalyses: TRAN:  Timestep too small; initial timepoint", "mydeck")


def test_non_converging_deck_is_an_error_naming_it():
    text = (CASES / "singular.sp").read_text()
    with pytest.raises(SpiceError, match="singular-case.*deck kept at .*deck.sp"):
        run_deck(text, "singular-case", use_cache=False)


def test_model_subset_runs_an_inverter_and_caches(kit):
    ms = model_set(kit)
    deck = "\n".join([
        "* inverter op", ms.line(),
        "X0 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "X1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "Vdd vdd 0 1.8", "Va a 0 0.9", ".op",
        ".control", "set num_threads=1", "run", "let vy = v(y)", "print vy", "quit", ".endc", ".end", ""])
    first = run_deck(deck, "inv-op")
    assert 0.0 < first.measures["vy"] < 1.8
    again = run_deck(deck, "inv-op")
    assert again.folder == first.folder and again.measures == first.measures
    assert again.cached


def test_subckt_ports_reads_continuations(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* c\n.subckt foo A\n+ Y VPWR\nX1 a b c d m\n.ends\n")
    assert subckt_ports(p, "foo") == ["A", "Y", "VPWR"]


def test_wrdata_blocks_appended_by_several_analyses_are_joined(tmp_path):
    """``set appendwrite`` repeats the header before every block: dropped, rows kept in order."""
    from benchwire.spice.runner import parse_wrdata

    head = " v-sweep  v(a)  i(vx) \n"
    f = tmp_path / "waves.txt"
    f.write_text(head + " 0 1 2\n 1 3 4\n" + head + " 0 5 6\n")
    got = parse_wrdata(f)
    assert list(got) == ["v-sweep", "v(a)", "i(vx)"]
    assert got["v(a)"].tolist() == [1.0, 3.0, 5.0]
    f.write_text(head + " 0 1 2\n v-sweep v(b) i(vx)\n 0 5 6\n")
    with pytest.raises(SpiceError, match="different columns"):
        parse_wrdata(f)
