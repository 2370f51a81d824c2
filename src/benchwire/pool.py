"""The process pool: a flat list of independent tasks, progress on stderr, a clean stop.

Workers die with the parent (even on SIGKILL) and leave Ctrl-C to it; on Ctrl-C
or on the first failed task the parent cancels the queued tasks and kills the
workers, so that the error or the interrupt reaches the user within a second.
The workers are forked with Ctrl-C held (:func:`benchwire.interrupts.held`), and an
interrupt whose exception was dropped (in a fork hook, a finaliser) stops the pool at
the next finished task.
"""
from __future__ import annotations

import multiprocessing
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from typing import Callable, Iterable, TextIO, TypeVar

from . import interrupts
from .errors import BenchwireError
from .procs import worker_setup

T = TypeVar("T")
R = TypeVar("R")

#: Plain (non-terminal) progress is printed at each of this many equal steps ...
PLAIN_STEPS = 10
#: ... when there are at least this many tasks; fewer get the final line only.
PLAIN_MIN_TASKS = 50


def available_cpus() -> int:
    """CPUs this process may run on (its affinity mask), at least 1."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def default_workers() -> int:
    """Worker count: ``$BENCHWIRE_JOBS`` (read now), else :func:`available_cpus`."""
    env = os.environ.get("BENCHWIRE_JOBS", "").strip()
    if not env:
        return available_cpus()
    try:
        n = int(env)
    except ValueError:
        raise BenchwireError(f"BENCHWIRE_JOBS={env!r}: not a whole number of workers") from None
    if n < 1:
        raise BenchwireError(f"BENCHWIRE_JOBS={env!r}: needs at least one worker")
    return n


class Progress:
    """Done/total counter with elapsed time: one updating line on a terminal, plain lines otherwise.

    Parameters
    ----------
    label : str
        What is counted (``"characterize: bw_inv_1 A->Y"``).
    total : int
        Number of tasks.
    stream : file, optional
        Where to write (standard error by default).
    """

    def __init__(self, label: str, total: int, stream: TextIO | None = None):
        self.label, self.total = label, total
        self.stream = stream if stream is not None else sys.stderr
        self.tty = bool(getattr(self.stream, "isatty", lambda: False)())
        self.done = self.cached = 0
        self.start = time.monotonic()
        self._steps = PLAIN_STEPS if total >= PLAIN_MIN_TASKS else 1
        self._next_plain = 1

    def line(self) -> str:
        return (f"{self.label}: {self.done}/{self.total} runs ({self.cached} from cache), "
                f"{time.monotonic() - self.start:.1f} s")

    def step(self, result: object) -> None:
        """Count one finished task (``result.cached`` tells a cache hit)."""
        self.done += 1
        self.cached += bool(getattr(result, "cached", False))
        if self.tty:
            self.stream.write("\r" + self.line())
            self.stream.flush()
        elif self.done * self._steps >= self._next_plain * self.total:
            while self.done * self._steps >= self._next_plain * self.total:
                self._next_plain += 1
            print(self.line(), file=self.stream, flush=True)

    def close(self) -> None:
        """End the updating line."""
        if self.tty and self.done:
            self.stream.write("\n")
            self.stream.flush()


def _stop(pool: ProcessPoolExecutor) -> None:
    """Kill the workers now (their tools die with them), cancel queued tasks, wait for the pool."""
    for proc in list((getattr(pool, "_processes", None) or {}).values()):
        try:
            proc.kill()
        except (OSError, ValueError):
            pass
    pool.shutdown(wait=True, cancel_futures=True)


def run_pool(fn: Callable[[T], R], tasks: Iterable[T], workers: int | None = None,
             label: str | None = None) -> list[R]:
    """Run ``fn`` on every task, in a process pool; results in task order.

    Parameters
    ----------
    fn : callable
        Module-level function of one task (picklable).
    tasks : iterable
        Independent tasks; each can be re-run alone.
    workers : int, optional
        Pool size; :func:`default_workers` when None. One worker runs in this process.
    label : str, optional
        Progress label; no progress is printed without one.

    Raises
    ------
    Exception
        The first task error, after the other tasks were cancelled.
    BenchwireError
        When a worker died without an error of its own (killed from outside).
    """
    tasks = list(tasks)
    n = len(tasks)
    workers = min(workers or default_workers(), max(n, 1))
    prog = Progress(label, n) if label else None
    out: list = [None] * n
    try:
        if workers <= 1:
            for i, t in enumerate(tasks):
                interrupts.check()
                out[i] = fn(t)
                if prog:
                    prog.step(out[i])
            interrupts.check()
            return out
        pool = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                                   initializer=worker_setup, initargs=(os.getpid(),))
        try:
            # the workers and the pool's threads start here: with Ctrl-C held, so that the
            # workers ignore it from their first line and only the main thread takes it
            with interrupts.held():
                pending = {pool.submit(fn, t): i for i, t in enumerate(tasks)}
            while pending:
                interrupts.check()
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for fut in done:
                    i = pending.pop(fut)
                    try:
                        out[i] = fut.result()
                    except BrokenProcessPool:
                        raise BenchwireError(
                            f"{label or 'pool'}: a worker died while running {getattr(tasks[i], 'name', tasks[i])}"
                        ) from None
                    if prog:
                        prog.step(out[i])
        except BaseException:
            _stop(pool)
            raise
        pool.shutdown(wait=True)
        interrupts.check()
        return out
    finally:
        if prog:
            prog.close()
