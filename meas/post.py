"""The common frame of a bench's post script: read the run folder, print figures or fail."""

import os
import sys
from pathlib import Path

from .raw import elapsed_seconds
from .waves import MeasureError


def run(bench, produce):
    """Prints the figures that produce(folder) returns, plus the run's elapsed time unless they give it; the exit status."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = produce(Path(folder))
        figures.setdefault("elapsed_s", elapsed_seconds(Path(folder) / "run.log"))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
