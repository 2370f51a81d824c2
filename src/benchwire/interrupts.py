"""Ctrl-C and SIGTERM: never lost, whatever the process is doing when they come.

Python runs a signal's handler in the main thread at the next bytecode it runs there. When
that bytecode is inside a fork hook (``os.register_at_fork``, which logging uses) or a
finaliser, the ``KeyboardInterrupt`` the handler raises is printed as "Exception ignored" and
dropped, and the run goes on; when it is inside a C extension's import, the extension may
turn it into an ``ImportError``. So:

- the handler records the signal before it raises, and the command line, the pool and every
  tool start ask :func:`check`, so an interrupt dropped anywhere still stops the run;
- forks and imports run :func:`held`: the signals are blocked in this thread meanwhile and
  arrive when the block ends, in benchwire's own code;
- a ``KeyboardInterrupt`` Python would print as ignored is not printed (the run stops with
  its one line instead).

Standard library only: the entry point imports this before anything heavy.
"""
from __future__ import annotations

import contextlib
import signal
import sys
from typing import Callable, Iterator

#: The signals that stop a run: Ctrl-C and a polite kill.
SIGNALS = (signal.SIGINT, signal.SIGTERM)

#: The signals received since :func:`install` (numbers, in order).
_received: list[int] = []


def _on_signal(signum: int, frame) -> None:
    """Record the signal, then stop what runs now."""
    _received.append(signum)
    raise KeyboardInterrupt


def _unraisable(hook):
    """A ``sys.unraisablehook`` that keeps quiet about a recorded interrupt dropped in a hook or finaliser."""
    def quiet(unraisable):
        if _received and issubclass(unraisable.exc_type, KeyboardInterrupt):
            return
        hook(unraisable)
    return quiet


def install() -> Callable[[], None]:
    """Handle SIGINT and SIGTERM from now on (a signal already ignored stays ignored).

    Returns
    -------
    callable
        Puts back the handlers (and ``sys.unraisablehook``) found here, and forgets the
        signals received, when this call was the outermost.
    """
    previous = {s: signal.getsignal(s) for s in SIGNALS}
    outermost = all(h is not _on_signal for h in previous.values())
    hook = sys.unraisablehook
    if outermost:
        _received.clear()
        sys.unraisablehook = _unraisable(hook)
    for s, h in previous.items():
        if h is not signal.SIG_IGN:
            signal.signal(s, _on_signal)

    def restore() -> None:
        for s, h in previous.items():
            signal.signal(s, signal.SIG_DFL if h is None else h)
        if outermost:
            sys.unraisablehook = hook
            _received.clear()

    return restore


def received() -> bool:
    """True when SIGINT or SIGTERM came since :func:`install` (even if its exception was dropped)."""
    return bool(_received)


def check() -> None:
    """Raise ``KeyboardInterrupt`` when an interrupt came whose exception was dropped somewhere."""
    if _received:
        raise KeyboardInterrupt


def ignore() -> None:
    """Ignore the stop signals handled here until the handlers of :func:`install` are put back (a run that stops)."""
    for s in SIGNALS:
        if signal.getsignal(s) is _on_signal:
            signal.signal(s, signal.SIG_IGN)


@contextlib.contextmanager
def held() -> Iterator[None]:
    """Block SIGINT and SIGTERM in this thread for the body; one that came meanwhile arrives at its end.

    For forks and imports. Threads started inside the body keep the signals blocked for
    good, so that only the main thread takes them. ``signal.pthread_sigmask`` runs the
    handler as soon as it unblocks, so the ``KeyboardInterrupt`` is raised by the end of
    the ``with`` block, in the caller.
    """
    before = signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, before)


def release_in_child() -> None:
    """In a child forked under :func:`held`: the default action for the stop signals, then unblock them.

    A signal the parent ignores stays ignored (a pool worker ignores Ctrl-C, and so do its
    tools); the others get their default action, so a signal that came during the fork
    stops the child at once rather than running the parent's Python handler in it.
    """
    for s in SIGNALS:
        if signal.getsignal(s) is not signal.SIG_IGN:
            signal.signal(s, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, SIGNALS)


def line(stage: str | None = None) -> str:
    """The one line an interrupted run prints (on standard error) before it exits with status 130."""
    where = f" in stage {stage}" if stage else ""
    return f"benchwire: interrupted{where}; finished ngspice runs are cached, run again to resume"


#: Exit status of an interrupted run (128 + SIGINT, as a shell reports Ctrl-C).
STATUS = 130
