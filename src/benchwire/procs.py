"""Child processes that never outlive their parent, started with Ctrl-C held across the fork."""
from __future__ import annotations

import ctypes
import os
import signal
import subprocess

from . import interrupts

_PR_SET_PDEATHSIG = 1


def die_with_parent(sig: int = signal.SIGKILL) -> None:
    """Ask the kernel to send ``sig`` to this process when its parent exits.

    Called in pool workers and (through :func:`child_setup`) in every tool benchwire
    starts, so that killing benchwire, even with SIGKILL, leaves no ngspice or worker
    behind. Does nothing where ``prctl`` is missing.
    """
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(_PR_SET_PDEATHSIG, int(sig), 0, 0, 0)
    except (OSError, AttributeError):
        return


def child_setup() -> None:
    """``preexec_fn`` of tool subprocesses: die with the parent; the stop signals as the parent has them.

    The tool is forked with SIGINT and SIGTERM blocked (:func:`start`); here they get their
    default action again, unless the parent ignores them: a pool worker ignores Ctrl-C (the
    main process stops the pool), so its ngspice does too and dies with the worker.
    """
    die_with_parent()
    interrupts.release_in_child()


def worker_setup(parent_pid: int) -> None:
    """Initializer of pool workers.

    The worker dies with its parent, leaves Ctrl-C to the parent (which stops the pool),
    takes SIGTERM's default action, and exits at once when the parent is already gone (the
    death signal is armed only from here on). It was forked with both signals blocked
    (:func:`benchwire.pool.run_pool`): a Ctrl-C that came since is dropped here.
    """
    die_with_parent()
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    interrupts.release_in_child()
    if os.getppid() != parent_pid:
        os._exit(1)


def start(cmd: list[str], **popen_args) -> subprocess.Popen:
    """Start a tool that dies with benchwire (``subprocess.Popen`` arguments but ``preexec_fn``).

    No tool starts once an interrupt has come (``KeyboardInterrupt``). SIGINT and SIGTERM
    are held while Python forks (its fork hooks would drop the interrupt); one that came
    meanwhile is raised here, after the new process was killed and reaped.
    """
    interrupts.check()
    proc = None
    try:
        with interrupts.held():
            proc = subprocess.Popen(cmd, preexec_fn=child_setup, **popen_args)
    except BaseException:
        if proc is not None:
            proc.kill()
            proc.wait()
        raise
    return proc


def run(cmd: list[str], **popen_args) -> subprocess.CompletedProcess:
    """Run a tool to its end (:func:`start`), no standard input unless given, its output as text.

    No time limit is set: results never depend on how fast the machine is. An interrupt
    kills the tool and waits for it before it goes on.
    """
    popen_args = {"stdin": subprocess.DEVNULL, "stdout": subprocess.PIPE, "stderr": subprocess.PIPE,
                  "text": True, **popen_args}
    proc = start(cmd, **popen_args)
    try:
        out, err = proc.communicate()
    except BaseException:
        proc.kill()
        proc.wait()
        raise
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)
