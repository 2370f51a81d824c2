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


def cannot_write(path: Path | str, exc: OSError) -> BenchwireError:
    """The one-line error for an OSError while writing ``path``: the file and the reason.

    The reason is the system's (``Permission denied``, ``No space left on device``...);
    when the call failed on another path than ``path`` or its temporary (a folder of
    ``path`` that is a file, say), that path is named too.
    """
    path = Path(path)
    why = exc.strerror or str(exc)
    for name in (exc.filename, exc.filename2):
        if name is None:
            continue
        other = Path(os.fsdecode(name))
        if other != path and not (other.parent == path.parent and _temporary_pid(other.name, path.name) is not None):
            why = f"{other}: {why}"
            break
    return BenchwireError(f"{path}: cannot write: {why}")


def make_folder(folder: Path | str, what: Path | str | None = None) -> Path:
    """Create ``folder`` (and its parents) for writing ``what`` (the folder itself by default).

    Raises
    ------
    BenchwireError
        ``"<what>: cannot write: <reason>"``; a file in the way of the folder is named.
    """
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError) as exc:
        in_way = next((d for d in (folder, *folder.parents) if d.exists() and not d.is_dir()), None)
        if in_way is None:
            raise cannot_write(what or folder, exc) from None
        raise BenchwireError(f"{what or folder}: cannot write: {in_way} is a file, not a folder") from None
    except OSError as exc:
        raise cannot_write(what or folder, exc) from None
    return folder


#: Name of a temporary of write_atomic: ``.<name>.<pid>.<hex>.tmp``.
_TMP_RE = re.compile(r"\.(?P<name>.+)\.(?P<pid>\d+)\.[0-9a-f]+\.tmp")


def _temporary_pid(candidate: str, name: str) -> int | None:
    """The pid in ``candidate`` when it is a write_atomic temporary of the file ``name``, else None."""
    m = _TMP_RE.fullmatch(candidate)
    return int(m.group("pid")) if m and m.group("name") == name else None


def pid_alive(pid: int) -> bool:
    """True when a process ``pid`` exists (ours or another user's)."""
    if pid < 1:
        return False
    try:
        os.kill(pid, 0)
    except (ProcessLookupError, OverflowError):
        return False
    except PermissionError:
        return True
    return True


def remove_stale_temporaries(path: Path | str) -> list[Path]:
    """Remove the temporaries of ``path`` left by killed writers; returns those removed.

    A temporary ``.<name>.<pid>.<hex>.tmp`` beside ``path`` whose process no longer
    exists was left between write and rename by a killed run; one whose process lives
    belongs to a writer at work and is kept.
    """
    path = Path(path)
    removed = []
    try:
        siblings = list(os.scandir(path.parent))
    except OSError:
        return removed
    for entry in siblings:
        pid = _temporary_pid(entry.name, path.name)
        if pid is None or pid == os.getpid() or pid_alive(pid):
            continue
        try:
            os.unlink(entry.path)
        except FileNotFoundError:
            continue
        except OSError:
            # a folder that refuses this removal refuses the write next, which names it
            continue
        removed.append(Path(entry.path))
    return removed


def write_atomic(path: Path | str, text: str | bytes) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder and a rename.

    A reader sees either the old file or the whole new one, never half of it. The
    file gets the mode an ordinary ``open`` would give it (``0o666`` less the umask).
    Temporaries of ``path`` left by killed runs are removed first (see
    :func:`remove_stale_temporaries`).

    Raises
    ------
    BenchwireError
        ``"<path>: cannot write: <reason>"`` when the folder cannot be made, the file
        cannot be created, written (disk full) or renamed; the old file is then intact
        and no temporary is left.
    """
    path = Path(path)
    data = text.encode() if isinstance(text, str) else text
    make_folder(path.parent, path)
    remove_stale_temporaries(path)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.tmp")
    try:
        fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    except OSError as exc:
        raise cannot_write(path, exc) from None
    try:
        try:
            view = memoryview(data)
            while view:
                view = view[os.write(fd, view):]
        finally:
            os.close(fd)
        os.replace(tmp, path)
    except OSError as exc:
        tmp.unlink(missing_ok=True)
        raise cannot_write(path, exc) from None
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


_PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
#: Samples per pixel of each PNG colour type.
_PNG_CHANNELS = {0: 1, 2: 3, 3: 1, 4: 2, 6: 4}
#: Adam7 passes: (x start, y start, x step, y step).
_ADAM7 = ((0, 0, 8, 8), (4, 0, 8, 8), (0, 4, 4, 8), (2, 0, 4, 4), (0, 2, 2, 4), (1, 0, 2, 2), (0, 1, 1, 2))


def png_defect(data: bytes) -> str | None:
    """Why ``data`` is not a whole PNG (one phrase), or None when it decodes.

    Whole: the signature, every chunk complete with a matching CRC, ``IHDR`` first and ``IEND``
    last with nothing after it, and the ``IDAT`` stream inflating to exactly the rows the header
    declares (a PNG cut short keeps its text chunks, which come first, and loses its pixels).
    """
    if not data.startswith(_PNG_SIGNATURE):
        return "no PNG signature"
    pos, kinds, idat = 8, [], []
    while pos < len(data):
        if pos + 12 > len(data):
            return f"cut short at byte {len(data)} (a chunk header at {pos})"
        length, kind = struct.unpack(">I4s", data[pos:pos + 8])
        end = pos + 12 + length
        if end > len(data):
            return f"cut short at byte {len(data)} (chunk {kind.decode('latin-1')!r} runs to {end})"
        body = data[pos + 8:pos + 8 + length]
        if zlib.crc32(kind + body) != struct.unpack(">I", data[end - 4:end])[0]:
            return f"chunk {kind.decode('latin-1')!r} at byte {pos} fails its CRC"
        kinds.append(kind)
        if kind == b"IDAT":
            idat.append(body)
        if kind == b"IHDR":
            header = body
        pos = end
        if kind == b"IEND":
            break
    if not kinds or kinds[0] != b"IHDR" or len(header) != 13:
        return "no IHDR chunk first"
    if kinds[-1] != b"IEND":
        return "no IEND chunk"
    if pos != len(data):
        return f"{len(data) - pos} bytes after IEND"
    width, height, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", header)
    if colour not in _PNG_CHANNELS:
        return f"unknown colour type {colour}"
    bits = depth * _PNG_CHANNELS[colour]
    passes = _ADAM7 if interlace else ((0, 0, 1, 1),)
    want = 0
    for x0, y0, dx, dy in passes:
        w, h = (width - x0 + dx - 1) // dx, (height - y0 + dy - 1) // dy
        if w and h:
            want += h * (1 + (w * bits + 7) // 8)
    inflate = zlib.decompressobj()
    try:
        raw = inflate.decompress(b"".join(idat), want + 1)
    except zlib.error as exc:
        return f"pixel data does not inflate ({exc})"
    if len(raw) != want or not inflate.eof:
        return f"pixel data holds {len(raw)} bytes{'' if inflate.eof else ' (stream unfinished)'}, the header asks for {want}"
    return None


def _values_key(path: Path, data: bytes) -> str | bytes:
    """What must differ for a file to count as changed: masked text, or a PNG's values digest."""
    if path.suffix.lower() == ".png":
        return png_text(data).get(PNG_VALUES_KEY) or data
    try:
        return mask_volatile(data.decode())
    except UnicodeDecodeError:
        return data


def _whole(path: Path, data: bytes) -> bool:
    """Whether a file on disk whose values key equals the new one's is whole: a PNG must decode
    (its values digest is a text chunk ahead of the pixels, readable in a file cut short); a
    text's masked equality already covers all of it."""
    return path.suffix.lower() != ".png" or png_defect(data) is None


def publish(path: Path | str, text: str | bytes) -> str:
    """Write ``text`` to ``path`` (atomically) only when one of its values changes.

    A report or Liberty whose new text differs from the file on disk only in the run's
    commit, date or run-folder names (or a PNG whose values digest is the same and that
    decodes whole, :func:`png_defect`) is left as it is, so that rerunning an unchanged flow
    does not modify committed files; "unchanged" means the file on disk is whole and states
    the same values.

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
    if old is not None and (old == data or (_values_key(path, old) == _values_key(path, data)
                                            and _whole(path, old))):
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
    """Cache folder outside the repository (``$BENCHWIRE_CACHE`` or ``~/.cache/benchwire``), created.

    Read at call time, so a test or a caller may point it elsewhere.

    Raises
    ------
    BenchwireError
        Naming the folder and ``$BENCHWIRE_CACHE`` when it cannot be created or is not a folder.
    """
    env = os.environ.get("BENCHWIRE_CACHE")
    root = Path(env) if env else Path.home() / ".cache" / "benchwire"
    try:
        root.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError) as exc:
        in_way = next((d for d in (root, *root.parents) if d.exists() and not d.is_dir()), None)
        if in_way is None:
            raise _cache_error(root, f"cannot be created: {exc.strerror or exc}") from None
        raise _cache_error(root, f"cannot be created: {in_way} is a file, not a folder") from None
    except OSError as exc:
        why = exc.strerror or str(exc)
        if exc.filename is not None and Path(exc.filename) != root:
            why = f"{exc.filename}: {why}"
        raise _cache_error(root, f"cannot be created: {why}") from None
    return root


def check_cache() -> Path:
    """The cache folder (:func:`cache_root`), checked writable by writing a file in it and removing it.

    Raises
    ------
    BenchwireError
        Naming the folder and ``$BENCHWIRE_CACHE`` when it is unusable.
    """
    root = cache_root()
    probe = root / f".benchwire-probe.{os.getpid()}.{secrets.token_hex(4)}"
    try:
        fd = os.open(probe, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o600)
        os.close(fd)
        os.unlink(probe)
    except OSError as exc:
        raise _cache_error(root, f"is not writable: {exc.strerror or exc}") from None
    return root


def _cache_error(root: Path, why: str) -> BenchwireError:
    """One line naming the cache folder, where it comes from, and what is wrong with it."""
    source = "$BENCHWIRE_CACHE" if os.environ.get("BENCHWIRE_CACHE") else "the default; $BENCHWIRE_CACHE picks another"
    return BenchwireError(f"{root}: cache folder ({source}) {why}")
