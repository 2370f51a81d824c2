"""Capacitance per net and per net pair, and device parameters, against a reference: pure functions on
synthetic subcircuits (lvs/capcheck.py), with the values computed by hand."""
from __future__ import annotations

from pathlib import Path

import pytest

from benchwire.lvs.capcheck import (CAP_TOL, PARAM_REL_TOL, compare_caps, compare_devices, largest_difference,
                                    net_caps, pair_caps)
from benchwire.lvs.subckt import Cap, Device, Subckt

AF = 1e-18
TOL = "tolerance \u00b10.005 aF"


def sub(caps=(), devices=(), name="x.rc.spice") -> Subckt:
    """A subcircuit of capacitors ``(a, b, farad)`` and devices."""
    return Subckt(Path(name), "c", ("a", "b"), tuple(devices),
                  tuple(Cap(f"C{i}", a, b, f) for i, (a, b, f) in enumerate(caps)), (), ())


def dev(name: str, nodes: str, model: str = "nfet", params: str = "w=1 l=0.15") -> Device:
    return Device(name, model, tuple(nodes.split()), tuple(tuple(p.split("=")) for p in params.split()), "")


#: Three nets, each pair coupled: totals a 30, b 40, c 50 aF.
BASE = (("a", "b", 10 * AF), ("a", "c", 20 * AF), ("b", "c", 30 * AF))


def test_constants_are_the_stated_tolerances():
    assert CAP_TOL == pytest.approx(0.005e-18, rel=1e-12) and PARAM_REL_TOL == 1e-6


def test_net_totals_count_a_coupling_capacitor_on_both_nets():
    pairs = pair_caps(sub(BASE + (("C", "B", 5 * AF), ("a", "a", 7 * AF))))
    assert pairs == pytest.approx({("a", "b"): 10 * AF, ("a", "c"): 20 * AF, ("b", "c"): 35 * AF,
                                   ("a", "a"): 7 * AF})
    assert net_caps(pairs) == pytest.approx({"a": 37 * AF, "b": 45 * AF, "c": 55 * AF})


def test_equal_netlists_pass():
    res = compare_caps(sub(BASE), sub(tuple(reversed(BASE))), "x.rc.spice", "ref")
    assert res.mismatches == () and (res.nets, res.pairs) == (3, 3) and res.largest_net == ("a", 0.0)


def shifted(d_ab: float, d_ac: float, d_bc: float) -> Subckt:
    """BASE with each pair moved by the given aF."""
    return sub((("a", "b", (10 + d_ab) * AF), ("a", "c", (20 + d_ac) * AF), ("b", "c", (30 + d_bc) * AF)))


@pytest.mark.parametrize("sign, word", [(1, "+"), (-1, "-")])
def test_one_net_just_past_fails_naming_it_alone(sign, word):
    # a: 2 x 0.00275 = 0.0055 aF past 0.005; b and c move 0.00275, every pair 0.00275: inside
    res = compare_caps(shifted(sign * 0.00275, sign * 0.00275, 0), sub(BASE), "x.rc.spice", "ref")
    total = 30 + sign * 0.0055
    assert res.mismatches == (f"x.rc.spice: net a total C {total:.4f} aF, ref 30.0000 aF "
                              f"(difference {word}0.0055 aF), {TOL}",)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_net_just_inside_passes(sign):
    assert compare_caps(shifted(sign * 0.00225, sign * 0.00225, 0), sub(BASE), "x", "ref").mismatches == ()


@pytest.mark.parametrize("sign, word", [(1, "+"), (-1, "-")])
def test_one_pair_just_past_fails_naming_it_alone(sign, word):
    # pair a-b 0.0055 aF past; a and b +-0.0035, c -+0.004: every net inside
    res = compare_caps(shifted(sign * 0.0055, -sign * 0.002, -sign * 0.002), sub(BASE), "x.rc.spice", "ref")
    assert res.mismatches == (f"x.rc.spice: capacitor a-b {10 + sign * 0.0055:.4f} aF, ref 10.0000 aF "
                              f"(difference {word}0.0055 aF), {TOL}",)
    inside = compare_caps(shifted(sign * 0.0045, -sign * 0.002, -sign * 0.002), sub(BASE), "x", "ref")
    assert inside.mismatches == ()


@pytest.mark.parametrize("sign", [1, -1])
def test_one_net_or_pair_2_percent_past_fails_naming_it(sign):
    """2 % past the tolerance on each side, for a net total (a) and for a net pair (a-b) alone."""
    net = compare_caps(shifted(sign * 0.00255, sign * 0.00255, 0), sub(BASE), "x.rc.spice", "ref")
    assert [m.split(" total C")[0] for m in net.mismatches] == ["x.rc.spice: net a"]
    pair = compare_caps(shifted(sign * 0.0051, -sign * 0.002, -sign * 0.002), sub(BASE), "x.rc.spice", "ref")
    assert [m.split(" aF")[0].rsplit(" ", 1)[0] for m in pair.mismatches] == ["x.rc.spice: capacitor a-b"]


def test_a_net_or_pair_on_one_side_only_is_named():
    extra = compare_caps(sub(BASE + (("c", "d", 1 * AF),)), sub(BASE), "x.rc.spice", "ref")
    assert extra.mismatches == (
        "x.rc.spice: net c total C 51.0000 aF, ref 50.0000 aF (difference +1.0000 aF), " + TOL,
        "x.rc.spice: net d carries 1.0000 aF, not a net of ref",
        "x.rc.spice: capacitor c-d 1.0000 aF, ref has none")
    missing = compare_caps(sub(BASE), sub(BASE + (("c", "D", 1 * AF),)), "x.rc.spice", "ref")
    assert missing.mismatches == (
        "x.rc.spice: net c total C 50.0000 aF, ref 51.0000 aF (difference -1.0000 aF), " + TOL,
        "x.rc.spice: net D carries no capacitance, ref 1.0000 aF",
        "x.rc.spice: no capacitor c-D, ref has 1.0000 aF")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_net_difference_is_the_largest_magnitude_in_either_order(order, sign):
    # differences a +0.002, b -0.004, c -0.002 aF (sign 1): the largest |difference| is b's, the least
    # difference too; with sign -1 it is b's and the greatest: a min or a max in its place fails one
    have = shifted(0, sign * 0.002, -sign * 0.004)
    res = compare_caps(sub(tuple((c.a, c.b, c.farad) for c in have.caps)[::order]), sub(BASE[::order]), "x", "ref")
    assert res.largest_net[0] == "b" and res.largest_net[1] == pytest.approx(-sign * 0.004 * AF, abs=1e-30)
    have, want = {"p": sign * 2.0, "q": -sign * 5.0, "r": sign * 1.0}, {"p": 0.0, "q": 0.0, "r": 0.0}
    if order == -1:
        have, want = dict(reversed(have.items())), dict(reversed(want.items()))
    assert largest_difference(have, want) == ("q", -sign * 5.0)


def test_largest_net_difference_of_no_shared_net_is_none():
    assert largest_difference({"p": 1.0}, {"q": 1.0}) is None


# --- devices ----------------------------------------------------------------------------------------

REF = (dev("X0", "y a vgnd vnb", params="ad=0.3 w=0.65 l=0.15"), dev("X1", "y a vpwr vpb", "pfet", "w=1 l=0.15"))


@pytest.mark.parametrize("value, relative", [("0.30000033", "+1.1e-06"), ("0.29999967", "-1.1e-06")])
def test_parameter_just_past_fails_naming_device_and_parameter(value, relative):
    have = (dev("X0", "y a vgnd vnb", params=f"ad={value} w=0.65 l=0.15"), REF[1])
    assert compare_devices(sub(devices=have), sub(devices=REF), "x.rc.spice", "ref") == [
        f"x.rc.spice: device X0 ad={value}, ref ad=0.3 ({relative} relative), tolerance 1e-06 relative"]


@pytest.mark.parametrize("value", ["0.300000306", "0.299999694"])
def test_parameter_2_percent_past_fails_naming_device_and_parameter(value):
    have = (dev("X0", "y a vgnd vnb", params=f"ad={value} w=0.65 l=0.15"), REF[1])
    out = compare_devices(sub(devices=have), sub(devices=REF), "x.rc.spice", "ref")
    assert len(out) == 1 and out[0].startswith(f"x.rc.spice: device X0 ad={value}, ref ad=0.3 (")


@pytest.mark.parametrize("value", ["0.30000027", "0.29999973", "3e-1", "300000000e-9"])
def test_parameter_just_inside_or_written_otherwise_passes(value):
    have = (dev("X0", "y a vgnd vnb", params=f"ad={value} w=0.65 l=0.15"), REF[1])
    assert compare_devices(sub(devices=have), sub(devices=REF), "x", "ref") == []


def test_parameter_zero_in_the_reference_must_be_zero():
    ref = (dev("X0", "y a vgnd vnb", params="w=0.65 l=0.15 sd=0"),)
    for value in ("0", "0.0", "0e-6"):
        have = (dev("X0", "y a vgnd vnb", params=f"w=0.65 l=0.15 sd={value}"),)
        assert compare_devices(sub(devices=have), sub(devices=ref), "x", "ref") == []
    for value, shown in (("1e-12", "1e-12"), ("-1e-12", "-1e-12")):
        have = (dev("X0", "y a vgnd vnb", params=f"w=0.65 l=0.15 sd={value}"),)
        assert compare_devices(sub(devices=have), sub(devices=ref), "x", "ref") == [
            f"x: device X0 sd={shown}, ref sd=0, tolerance 1e-06 relative"]


def test_parameter_on_one_side_only_fails_naming_it():
    no_ad = (dev("X0", "y a vgnd vnb", params="w=0.65 l=0.15"), REF[1])
    assert compare_devices(sub(devices=no_ad), sub(devices=REF), "x.rc.spice", "ref") == [
        "x.rc.spice: device X0 ad absent, ref ad=0.3"]
    extra = (REF[0], dev("X1", "y a vpwr vpb", "pfet", "w=1 l=0.15 sa=0.26"))
    assert compare_devices(sub(devices=extra), sub(devices=REF), "x.rc.spice", "ref") == [
        "x.rc.spice: device X1 sa=0.26, ref writes no sa"]


def test_every_parameter_the_reference_writes_is_compared():
    """A parameter no code names (another extraction's addition) is compared like w and l."""
    ref = (dev("X0", "y a vgnd vnb", params="w=0.65 l=0.15 nrd=0.29 sb=0.26"),)
    have = (dev("X0", "y a vgnd vnb", params="w=0.65 l=0.15 nrd=0.29 sb=0.27"),)
    assert compare_devices(sub(devices=have), sub(devices=ref), "x", "ref") == [
        "x: device X0 sb=0.27, ref sb=0.26 (+0.0385 relative), tolerance 1e-06 relative"]


def test_model_nets_and_devices_on_one_side_are_named():
    have = (dev("X0", "a y vgnd vnb", params="ad=0.3 w=0.65 l=0.15"), dev("X1", "y a vpwr vpb", "nfet"),
            dev("X2", "y a vgnd vnb"))
    assert compare_devices(sub(devices=have), sub(devices=REF), "x.rc.spice", "ref") == [
        "x.rc.spice: device X0 nets a y vgnd vnb, ref y a vgnd vnb",
        "x.rc.spice: device X1 is a nfet, ref a pfet",
        "x.rc.spice: device X2 (nfet y a vgnd vnb) is not in ref"]
    assert compare_devices(sub(devices=REF[:1]), sub(devices=REF), "x.rc.spice", "ref") == [
        "x.rc.spice: no device X1 (pfet y a vpwr vpb), ref has it"]


def test_device_name_written_twice_is_named():
    have = REF + (dev("x1", "y a vpwr vpb", "pfet", "w=1 l=0.15"),)
    assert compare_devices(sub(devices=have), sub(devices=REF), "x.rc.spice", "ref") == [
        "x.rc.spice: device x1 written 2 times"]
