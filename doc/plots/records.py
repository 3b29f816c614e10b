# ---------------------------------------------------------------------------
# records.py    Reading bench records for the datasheet plots
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np


def columns(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata record with its header, keyed by lower-case name."""
    lines = path.read_text().splitlines()
    header = [name.lower() for name in lines[0].split()]
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows do not match the header ({' '.join(header)})")
    return {name: table[:, i] for i, name in enumerate(header)}


def run_folder(runs: Path, bench: str, corner: str) -> Path:
    folder = runs / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run of the {bench} bench at {corner}")
    return folder


def arguments(name: str) -> argparse.ArgumentParser:
    """Options of every plot: the run folders, the corner and the picture."""
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path, default=Path(f"doc/plots/{name}.png"))
    return parser
