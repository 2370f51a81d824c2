"""Liberty function strings: parsing, evaluation, timing sense and sensitising side inputs."""
import pytest

from benchwire.cells import CELLS, TimingSense, combinational_cell
from benchwire.errors import BenchwireError
from benchwire.logic import parse_function, sensitising, unateness


@pytest.mark.parametrize("text, a, b, want", [
    ("!(A&B)", 1, 1, 0), ("!(A&B)", 0, 1, 1), ("(!A) | (!B)", 1, 1, 0), ("A' + B'", 1, 0, 1),
    ("!(A|B)", 0, 0, 1), ("!(A|B)", 1, 0, 0), ("A B", 1, 1, 1), ("A*B", 1, 0, 0),
    ("A^B", 1, 1, 0), ("A^B", 0, 1, 1), ("!A & B | A & !B", 1, 0, 1), ("(A)", 0, 1, 0), ("1", 0, 0, 1),
])
def test_evaluation(text, a, b, want):
    assert parse_function(text).eval({"A": a, "B": b}) == want


def test_precedence_not_and_xor_or():
    f = parse_function("A | B & C")  # and binds tighter than or
    assert f.eval({"A": 0, "B": 1, "C": 0}) == 0
    assert parse_function("!A & B").eval({"A": 0, "B": 0}) == 0


@pytest.mark.parametrize("text", ["A &", "(A | B", "A ) B", "A # B", ""])
def test_malformed_function_is_an_error_quoting_it(text):
    with pytest.raises(BenchwireError, match="function"):
        parse_function(text)


@pytest.mark.parametrize("function, pin, sense", [
    ("(!A)", "A", "negative_unate"), ("A", "A", "positive_unate"), ("!(A&B)", "B", "negative_unate"),
    ("!(A|B)", "A", "negative_unate"), ("A&B", "A", "positive_unate"), ("A^B", "A", "non_unate"),
])
def test_unateness(function, pin, sense):
    assert unateness(function, pin, ("A", "B")) == sense


def test_unateness_of_an_ignored_pin_is_an_error():
    with pytest.raises(BenchwireError, match="does not depend on B"):
        unateness("!A", "B", ("A", "B"))


def test_sensitising_values_are_non_controlling():
    assert sensitising("!(A&B)", "A", ("A", "B")) == (("B", 1),)
    assert sensitising("!(A|B)", "B", ("A", "B")) == (("A", 0),)
    assert sensitising("(!A)", "A", ("A",)) == ()


def test_cell_arcs_follow_their_functions():
    senses = {n: [(a.related_pin, a.timing_sense, a.side_inputs) for a in c.arcs] for n, c in CELLS.items()}
    assert senses["bw_nand2_1"] == [("A", TimingSense.NEGATIVE_UNATE, (("B", 1),)),
                                    ("B", TimingSense.NEGATIVE_UNATE, (("A", 1),))]
    assert senses["bw_nor2_1"] == [("A", TimingSense.NEGATIVE_UNATE, (("B", 0),)),
                                   ("B", TimingSense.NEGATIVE_UNATE, (("A", 0),))]
    assert senses["bw_buf_1"] == [("A", TimingSense.POSITIVE_UNATE, ())]
    for c in CELLS.values():
        assert len(c.outputs) == 1 and {a.related_pin for a in c.arcs} == {p.name for p in c.inputs}
        assert len({a.key for a in c.arcs}) == len(c.arcs)
    # a non-unate select: one group per sense; a three-state enable: its enable and disable groups
    assert senses["bw_mux2_1"][2:] == [("S", TimingSense.POSITIVE_UNATE, (("A0", 0), ("A1", 1))),
                                       ("S", TimingSense.NEGATIVE_UNATE, (("A0", 1), ("A1", 0)))]
    assert [a.timing_type.value for a in CELLS["bw_ebufn_1"].arcs] == [
        "combinational", "three_state_enable", "three_state_disable"]


def test_function_naming_an_unknown_pin_is_refused():
    """OpenSTA crashes on a function naming an unknown pin: refuse it when the cell is declared."""
    with pytest.raises(BenchwireError, match="unknown pin.*C"):
        combinational_cell("bw_bad", ("A", "B"), "Y", "!(A&C)")
