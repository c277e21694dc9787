import os
import sys
from pathlib import Path

from .wave import BadRecord, read_wrdata


def run(record, names, judge):
    """Post step of a deck: read its record in the run folder, print its figures, fail on a bad record."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, waves = read_wrdata(folder / record, names)
        figures = judge(time, waves, vdd)
    except (BadRecord, KeyError, ValueError) as error:
        print(f"{record}: {error!r}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
