"""``python3 -m benchwire`` and the ``benchwire`` script: the command line (:func:`benchwire.cli.main`),
with Ctrl-C and SIGTERM taken from its first line on."""
import sys

from . import interrupts


def main(argv: list[str] | None = None) -> int:
    """Take SIGINT and SIGTERM before anything heavy is imported, then run the command line.

    An interrupt while its modules load (numpy, scipy, ...) is held until they are in, then
    stops the run with the same one line and status 130 as an interrupt during a stage.
    """
    restore = interrupts.install()
    try:
        try:
            with interrupts.held():
                from .cli import main as command
        except KeyboardInterrupt:
            interrupts.ignore()
            print(interrupts.line(), file=sys.stderr, flush=True)
            return interrupts.STATUS
        return command(argv)
    finally:
        restore()


if __name__ == "__main__":
    sys.exit(main())
