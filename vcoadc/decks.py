"""Block decks for the model."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vcoadc import ngspice
from vcoadc.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"


@dataclass
class Corner:
    """Where the block runs take their models and cells from."""

    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, folder=None):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DataError(f"environment lacks {', '.join(missing)}")
        folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


def supply():
    """The corner's supply (V) from the environment."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise DataError("environment lacks SIGNOFF_VDD")
    return vdd


def fill(template, values):
    """Deck text from a template whose fields are written @NAME@."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise DataError(f"{template}: unfilled field {leftover.group(0)}")
    return text


def simulate(corner, name, values):
    """Write one deck into the run folder from its template and run it."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(fill(DECKS / f"{name}.sp", values))
    return ngspice.run(corner.folder, deck)


def common_paths(corner):
    return {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT}


def parse_lines(text, tag, fields, name):
    """Rows of numbers from log lines that start with tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DataError(f"{name}: unparsed line {line.strip()!r}") from None
        if len(values) != fields or not np.all(np.isfinite(values)):
            raise DataError(f"{name}: unparsed line {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise DataError(f"{name}: no {tag} lines")
    return np.array(rows)
