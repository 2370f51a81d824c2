"""File helpers: atomic writes that keep the umask's mode, text reads that name the file."""
from __future__ import annotations

import hashlib
import os
import re
import secrets
import struct
import zlib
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


#: What changes from run to run without changing a value: the commit and date of a run's stamp
#: (in its one-line form, as JSON keys, in a Liberty comment) and the run folders' names.
_VOLATILE = (
    (re.compile(r'(\bcommit\s+|"(?:run_)?commit":\s*")(?:[0-9a-f]{7,40}(?:-dirty)?|unknown \([^)]*\))'),
     r"\1<commit>"),
    (re.compile(r"\b\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ"), "<date>"),
    (re.compile(r"\bruns/([\w.+-]+)/\d{8}T\d{6}Z-\d+-[\w]+"), r"runs/\1/<run>"),
)

#: PNG text key holding the digest of what a plot shows (its data and labels, not its footnote).
PNG_VALUES_KEY = "benchwire-values"


def mask_volatile(text: str) -> str:
    """``text`` with the run's commit, date and run-folder names replaced by placeholders.

    Two reports whose masked texts are equal state the same values: only the run that
    made them differs.
    """
    for pattern, repl in _VOLATILE:
        text = pattern.sub(repl, text)
    return text


def png_text(data: bytes) -> dict[str, str]:
    """The ``tEXt`` chunks of a PNG (keyword -> text); empty for anything that is not a PNG."""
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        return {}
    out, pos = {}, 8
    while pos + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, _, value = body.partition(b"\0")
            out[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt" and b"\0" in body:
            key, _, rest = body.partition(b"\0")
            try:
                out[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
            except zlib.error:
                pass
        if kind == b"IEND":
            break
        pos += 12 + length
    return out


def _values_key(path: Path, data: bytes) -> str | bytes:
    """What must differ for a file to count as changed: masked text, or a PNG's values digest."""
    if path.suffix.lower() == ".png":
        return png_text(data).get(PNG_VALUES_KEY) or data
    try:
        return mask_volatile(data.decode())
    except UnicodeDecodeError:
        return data


def publish(path: Path | str, text: str | bytes) -> str:
    """Write ``text`` to ``path`` (atomically) only when one of its values changes.

    A report or Liberty whose new text differs from the file on disk only in the run's
    commit, date or run-folder names (or a PNG whose values digest is the same) is left
    as it is, so that rerunning an unchanged flow does not modify committed files.

    Returns
    -------
    str
        ``"new"``, ``"updated"`` or ``"unchanged"``.
    """
    path = Path(path)
    data = text.encode() if isinstance(text, str) else text
    try:
        old = path.read_bytes()
    except FileNotFoundError:
        old = None
    except OSError as exc:
        raise BenchwireError(f"{path}: cannot read the file to update: {exc.strerror or exc}") from None
    if old is not None and (old == data or _values_key(path, old) == _values_key(path, data)):
        return "unchanged"
    write_atomic(path, data)
    return "new" if old is None else "updated"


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
