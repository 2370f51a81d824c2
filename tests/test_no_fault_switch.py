"""The product builds no fault: no stage, no function it calls, no public name and no command-line
option of benchwire is a fault switch. A planted fault is a patch a test applies to a copy
(tests/faults.py, tests/fault_tables.py), never a parameter of the product.

Not a grep: every module of the package is imported and its public names, the fields and methods of
its classes and the parameters of every callable are read from the objects themselves.
"""
from __future__ import annotations

import argparse
import importlib
import inspect
import pkgutil
import re

import pytest

import benchwire
from benchwire import cli

#: Words of a fault switch: a name or parameter holding one of them (as a whole word of its snake
#: or camel case) is refused.
FAULT_WORDS = re.compile(r"^(faults?|planted|mirror\w*|extrapolat\w*)$")
#: ... and, across words, the length factors of the doubled-length fault.
FAULT_PHRASES = re.compile(r"length_factors?")
#: Parameters the stages' own functions must not take at all (the correction's hold switch).
STAGE_PARAMS = {"hold"}

#: The functions the stages call to build what they check: none may take a fault switch.
CALLED = {
    "benchwire.devices.table": ("build_table", "fit_log", "fit_window", "hold_nodes", "resolved_log_g",
                                "forward_current", "DeviceTable"),
    "benchwire.devices.build": ("table_for", "cell_specs", "bench_specs", "table_path"),
    "benchwire.devices.sweep": ("run_sweep", "parse_sweep", "model_line"),
    "benchwire.devices.accuracy": ("check_table", "compare", "box_points"),
    "benchwire.devices.trajectory": ("check_trajectories",),
    "benchwire.spice.models": ("model_set", "cell_geometries", "keep_bins", "netlist_geometries"),
    "benchwire.symmetry.stage": ("bench_spec", "gate_failures", "tsv_rows", "format_report", "SpecBench"),
    "benchwire.symmetry.bench": ("model_harmonic_currents", "model_gummel_currents", "kit_harmonic_currents",
                                 "kit_gummel_currents", "analyse"),
    "benchwire.characterize.flow": ("characterize_cells", "characterize_cell", "conditions", "cell_tasks"),
    "benchwire.verify.stage": ("verify_cell",),
    "benchwire.devices.stage": ("format_report", "Outcome"),
}


def snake_words(name: str) -> list[str]:
    """The lower-case words of a snake_case or CamelCase name."""
    return [w for w in re.sub(r"(?<=[a-z0-9])(?=[A-Z])", "_", name).lower().split("_") if w]


def is_fault_name(name: str) -> bool:
    """True when ``name`` names a fault switch (``fault``, ``MirroredTable``, ``LENGTH_FACTORS``, ...)."""
    words = snake_words(name)
    return any(FAULT_WORDS.match(w) for w in words) or bool(FAULT_PHRASES.search("_".join(words)))


def switch_params(obj) -> list[str]:
    """Parameters of a callable that name a fault switch, or are a ``hold`` flag (a bool default)."""
    try:
        sig = inspect.signature(obj)
    except (TypeError, ValueError):
        return []
    return [p.name for p in sig.parameters.values()
            if is_fault_name(p.name) or (p.name == "hold" and isinstance(p.default, bool))]


def package_modules() -> list:
    """Every module of the benchwire package, imported."""
    names = [m.name for m in pkgutil.walk_packages(benchwire.__path__, "benchwire.")]
    return [benchwire] + [importlib.import_module(n) for n in sorted(names)]


def own(module, obj) -> bool:
    """True when ``obj`` was defined in ``module`` (not imported into it)."""
    return getattr(obj, "__module__", module.__name__) == module.__name__


# -- the checker itself, on names and callables made for it -------------------------------------------
@pytest.mark.parametrize("name, fault", [
    ("fault", True), ("faults", True), ("fault_for", True), ("FAULT_SCOPE", True), ("fault_caught", True),
    ("MirroredTable", True), ("build_mirrored", True), ("mirror", True), ("extrapolated_for", True),
    ("extrapolate", True), ("LENGTH_FACTORS", True), ("length_factors", True), ("length_factor", True),
    ("planted", True), ("PlantedFault", True),
    ("DEFAULT_CORNER", False), ("default_workers", False), ("hold_nodes", False), ("held_nodes", False),
    ("OFF_HOLD", False), ("build_table", False), ("length", False), ("factor", False),
])
def test_fault_names_are_recognised(name, fault):
    assert is_fault_name(name) is fault


def test_switch_parameters_are_recognised():
    def held(data, hold: bool = True): ...
    def faulty(data, fault=None): ...
    def longer(kit, length_factors=(1.0, 2.0)): ...
    def window(tr, hold: float = 2e-9): ...            # a hold time, not a switch
    def clean(data, geometries=None): ...

    assert switch_params(held) == ["hold"] and switch_params(faulty) == ["fault"]
    assert switch_params(longer) == ["length_factors"]
    assert switch_params(window) == [] and switch_params(clean) == []


# -- the product ---------------------------------------------------------------------------------------
def test_every_stage_imports_and_takes_no_fault_switch():
    """Each stage of the command line, imported: its main and every function of its module."""
    for stage, (module_name, *_) in cli.STAGES.items():
        module = importlib.import_module(module_name)
        assert callable(module.main), stage
        assert switch_params(module.main) == [], stage
        for name, obj in vars(module).items():
            if callable(obj) and own(module, obj):
                assert switch_params(obj) == [], f"{module_name}.{name}"


@pytest.mark.parametrize("module_name", list(CALLED))
def test_functions_the_stages_call_take_no_fault_switch(module_name):
    """build_table, fit_log, hold_nodes, table_for, model_set, cell_geometries, the characteriser,
    verify_cell ...: no parameter is a fault switch, and none is called ``hold`` at all."""
    module = importlib.import_module(module_name)
    for name in CALLED[module_name]:
        obj = getattr(module, name)
        params = set(inspect.signature(obj).parameters)
        assert switch_params(obj) == [], f"{module_name}.{name}"
        assert not params & STAGE_PARAMS, f"{module_name}.{name}: {params & STAGE_PARAMS}"
        assert not any(is_fault_name(p) for p in params), f"{module_name}.{name}"


def test_no_public_name_of_the_package_is_a_fault():
    """Every module (the old benchwire.verify.faults among them would be found), every public name
    it defines, the fields and methods of its classes, and every callable's parameters."""
    found = []
    modules = package_modules()
    assert len(modules) > 40
    for module in modules:
        if is_fault_name(module.__name__.rsplit(".", 1)[-1]):
            found.append(module.__name__)
        for name, obj in vars(module).items():
            if name.startswith("_"):
                continue
            if is_fault_name(name):
                found.append(f"{module.__name__}.{name}")
            if not own(module, obj):
                continue
            if callable(obj):
                found += [f"{module.__name__}.{name}({p})" for p in switch_params(obj)]
            if inspect.isclass(obj):
                for attr in dir(obj):
                    if attr.startswith("_"):
                        continue
                    if is_fault_name(attr):
                        found.append(f"{module.__name__}.{name}.{attr}")
                    member = inspect.getattr_static(obj, attr)
                    if inspect.isfunction(member):
                        found += [f"{module.__name__}.{name}.{attr}({p})" for p in switch_params(member)]
                for field in getattr(obj, "__dataclass_fields__", {}):
                    if is_fault_name(field):
                        found.append(f"{module.__name__}.{name}.{field}")
    assert found == []


def test_command_line_has_no_fault_option():
    """No option of any subcommand (nor of ``all``) plants a fault."""
    parser = cli.build_parser()
    subs = [a for a in parser._actions if isinstance(a, argparse._SubParsersAction)]
    assert len(subs) == 1
    options = []
    for name, sub in subs[0].choices.items():
        for action in sub._actions:
            options += [(name, s) for s in action.option_strings]
            options.append((name, action.dest))
    assert {n for n, _ in options} == set(cli.STAGES) | {"all"}
    assert [o for o in options if is_fault_name(o[1].lstrip("-").replace("-", "_"))] == []
