import sys

import numpy as np

from . import post
from .wave import BadRecord, crossings

BITS = [f"q{k}" for k in range(8)]
NAMES = ["rclk", "cnt_clr", "ring_en"] + BITS


def judge(time, waves, vdd):
    """Ring cycles that the counter missed or added: the magnitude of their difference."""
    released = crossings(time, waves["cnt_clr"], vdd / 2, rising=False)
    stopped = crossings(time, waves["ring_en"], vdd / 2, rising=False)
    if not len(released) or not len(stopped):
        raise BadRecord("the counter was never released or the ring never stopped")
    edges = crossings(time, waves["rclk"], vdd / 2)
    cycles = int(np.sum(edges > released[0]))
    if time[-1] - stopped[0] < 5e-9:
        raise BadRecord("the record ends before the count has settled")
    levels = [waves[name][-1] for name in BITS]
    if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
        raise BadRecord("a count bit sits between the rails at the end")
    count = sum(1 << k for k, level in enumerate(levels) if level > vdd / 2)
    return {"cycles": cycles, "count": count, "miss": abs(cycles - count)}


if __name__ == "__main__":
    sys.exit(post.run("ripple.txt", NAMES, judge))
