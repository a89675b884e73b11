"""Messages of the project's commands: progress on stderr, figures on stdout."""

import sys


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
