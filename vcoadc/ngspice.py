"""ngspice runs."""

import subprocess
import sys
from pathlib import Path

from vcoadc.wrdata import DataError


def run(folder, deck, name=None):
    """Run ngspice in batch on a deck in folder, keep its log and return the log's text.

    A non-zero exit, an error line or an aborted simulation raises DataError.
    """
    folder = Path(folder)
    deck = Path(deck)
    name = name or deck.stem
    log = folder / f"{name}.log"
    print(f"simulating {name}", file=sys.stderr, flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered:
            raise DataError(f"{name}: {line.strip()}")
    if result.returncode != 0:
        raise DataError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return text
