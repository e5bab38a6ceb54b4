"""Shared plumbing of the post-processing scripts: run folder, tables and printed figures."""

import os
import sys
from pathlib import Path

from .tone import MeasureError, read_table


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def table(name):
    return read_table(run_folder() / name)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Runs measure() and prints its figures; any MeasureError fails the bench."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
