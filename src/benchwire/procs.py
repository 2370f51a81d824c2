"""Child processes that never outlive their parent: Linux's parent-death signal."""
from __future__ import annotations

import ctypes
import os
import signal

_PR_SET_PDEATHSIG = 1


def die_with_parent(sig: int = signal.SIGKILL) -> None:
    """Ask the kernel to send ``sig`` to this process when its parent exits.

    Called in pool workers and (through :func:`child_setup`) in every tool a
    worker starts, so that killing benchwire, even with SIGKILL, leaves no
    ngspice or worker behind. Does nothing where ``prctl`` is missing.
    """
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(_PR_SET_PDEATHSIG, int(sig), 0, 0, 0)
    except (OSError, AttributeError):
        return


def child_setup() -> None:
    """``preexec_fn`` of tool subprocesses: die with the parent.

    Ctrl-C is left as the parent has it: a pool worker ignores it (the main
    process stops the pool), so its ngspice does too and dies with the worker.
    """
    die_with_parent()


def worker_setup(parent_pid: int) -> None:
    """Initializer of pool workers.

    The worker dies with its parent, leaves Ctrl-C to the parent (which stops
    the pool), and exits at once when the parent is already gone (the death
    signal is armed only from here on).
    """
    die_with_parent()
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    if os.getppid() != parent_pid:
        os._exit(1)
