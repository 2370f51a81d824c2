"""File helpers: atomic writes so that a failed stage never leaves a half-written file."""
from __future__ import annotations

import hashlib
import os
import tempfile
from pathlib import Path


def write_atomic(path: Path | str, text: str | bytes) -> Path:
    """Write ``text`` to ``path`` through a temporary file and a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(text, bytes) else "w"
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, mode) as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def sha256_of(*parts: str | bytes) -> str:
    """Hex digest over several strings or byte strings."""
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode() if isinstance(p, str) else p)
        h.update(b"\0")
    return h.hexdigest()


def cache_root() -> Path:
    """Cache folder outside the repository (``$BENCHWIRE_CACHE`` or ``~/.cache/benchwire``)."""
    env = os.environ.get("BENCHWIRE_CACHE")
    root = Path(env) if env else Path.home() / ".cache" / "benchwire"
    root.mkdir(parents=True, exist_ok=True)
    return root
