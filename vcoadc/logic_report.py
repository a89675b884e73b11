"""Logic bench messages and errors."""

import sys


class BenchError(RuntimeError):
    """A simulation, file or number that the bench needs is missing."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
