"""File helpers: atomic writes that keep the umask's mode, text reads that name the file."""
from __future__ import annotations

import hashlib
import os
import secrets
from pathlib import Path

from .errors import BenchwireError


def write_atomic(path: Path | str, text: str | bytes) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder and a rename.

    A reader sees either the old file or the whole new one, never half of it. The
    file gets the mode an ordinary ``open`` would give it (``0o666`` less the umask).
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = text.encode() if isinstance(text, str) else text
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.tmp")
    fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(fd, "wb") as fh:
            fh.write(data)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


def read_text(path: Path | str, what: str = "file", error: type[BenchwireError] = BenchwireError) -> str:
    """Text of ``path``; an unreadable or non-text file is a BenchwireError naming it.

    Parameters
    ----------
    path : Path or str
        File to read (UTF-8).
    what : str
        What the file is, for the message (``"netlist"``, ``"Liberty"``...).
    error : type
        The BenchwireError subclass to raise.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as exc:
        raise error(f"{path}: cannot read {what}: {exc.strerror or exc}") from None
    try:
        return data.decode()
    except UnicodeDecodeError as exc:
        line = data.count(b"\n", 0, exc.start) + 1
        raise error(
            f"{path}:{line}: {what} is not text (byte 0x{data[exc.start]:02x} at offset {exc.start})"
        ) from None


def sha256_of(*parts: str | bytes) -> str:
    """Hex digest over several strings or byte strings."""
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode() if isinstance(p, str) else p)
        h.update(b"\0")
    return h.hexdigest()


def cache_root() -> Path:
    """Cache folder outside the repository (``$BENCHWIRE_CACHE`` or ``~/.cache/benchwire``).

    Read at call time, so a test or a caller may point it elsewhere.
    """
    env = os.environ.get("BENCHWIRE_CACHE")
    root = Path(env) if env else Path.home() / ".cache" / "benchwire"
    root.mkdir(parents=True, exist_ok=True)
    return root
