"""Packaged templates (SPICE decks, Tcl and Yosys scripts) with named placeholders."""
from __future__ import annotations

from importlib import resources
from string import Template

from .errors import BenchwireError


def packaged(package: str, name: str) -> str:
    """Text of ``benchwire/<package>/templates/<name>``."""
    return resources.files(f"benchwire.{package}").joinpath("templates", name).read_text()


def fill(text: str, source: str, error: type[BenchwireError], template: type[Template] = Template,
         **params: object) -> str:
    """Substitute every placeholder; a missing or malformed one raises ``error`` naming ``source``."""
    try:
        return template(text).substitute(**{k: str(v) for k, v in params.items()})
    except KeyError as exc:
        raise error(f"{source}: template needs placeholder {exc.args[0]!r}") from None
    except ValueError as exc:
        raise error(f"{source}: bad template placeholder: {exc}") from None
