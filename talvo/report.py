# =============================================================================
# report.py : printing figures for signoff benches
# =============================================================================

import os
import sys
from pathlib import Path

from talvo.waveform import MeasurementError


def run_folder(arguments):
    """The folder holding the deck's waveforms: --dir, else $SIGNOFF_DIR."""
    if "--dir" in arguments:
        index = arguments.index("--dir")
        if index + 1 >= len(arguments):
            raise MeasurementError("--dir needs a folder")
        return Path(arguments[index + 1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("neither --dir nor SIGNOFF_DIR names the run folder")
    return Path(folder)


def main(measure):
    """Run measure(folder) and print its figures, or fail with the reason."""
    try:
        figures = measure(run_folder(sys.argv[1:]))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
