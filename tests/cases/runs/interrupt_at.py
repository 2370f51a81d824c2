"""The ``benchwire`` command line, sending itself SIGINT at the k-th fork or import of its main process.

usage: interrupt_at.py {fork-before,fork-after,import} K COUNTS -- ARGS...

``fork-before`` and ``fork-after`` send it from inside a fork hook (``os.register_at_fork``,
before the fork or after it in the parent), where Python drops the ``KeyboardInterrupt`` of
a plain handler; ``import`` from inside the import system, while a module is looked for.
Counting starts when benchwire's entry point is called. K = 0 never sends; either way the
number of forks and imports seen is written to COUNTS (JSON) at exit.
"""
import atexit
import json
import os
import signal
import sys

kind, k, counts_file = sys.argv[1], int(sys.argv[2]), sys.argv[3]
args = sys.argv[sys.argv.index("--") + 1:]
me = os.getpid()
seen = {"fork": 0, "import": 0}
armed = False


def hit(what: str) -> None:
    """Count one fork or import of this process; at the k-th of the chosen kind, Ctrl-C."""
    if not armed or os.getpid() != me:
        return
    seen[what] += 1
    if kind.startswith(what) and seen[what] == k:
        os.kill(me, signal.SIGINT)


class Finder:
    """Looks for no module; only counts the look-ups."""

    def find_spec(self, name, path=None, target=None):
        hit("import")
        return None


if kind == "fork-before":
    os.register_at_fork(before=lambda: hit("fork"))
else:
    os.register_at_fork(after_in_parent=lambda: hit("fork"))
sys.meta_path.insert(0, Finder())


@atexit.register
def report() -> None:
    with open(counts_file, "w") as fh:
        json.dump(seen, fh)


from benchwire.__main__ import main  # noqa: E402 - after the hooks, as the script would be

armed = True
sys.exit(main(args))
