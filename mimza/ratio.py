import sys

import numpy as np

from . import post, pulse
from .precal import sent_slots
from .wave import BadRecord, crossings

NAMES = ["out", "clk", "tx_en", "rclk", "ring_en", "t0", "t8"]
SETTLE_CYCLES = 3


def ring_frequency(time, rclk, ring_en, vdd):
    """Mean frequency of the ring's whole cycles while it runs, after it settles."""
    on = crossings(time, ring_en, vdd / 2)
    off = crossings(time, ring_en, vdd / 2, rising=False)
    if not len(on) or not len(off):
        raise BadRecord("the ring was never started and stopped")
    edges = crossings(time, rclk, vdd / 2)
    edges = edges[(edges > on[0]) & (edges < off[0])][SETTLE_CYCLES:]
    if len(edges) < 10:
        raise BadRecord(f"only {len(edges)} ring cycles to time")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def chain_frequency(time, t0, t8, vdd):
    """1/(2 td) of the chain, td from the rising edges of its first and last tap, eight stages apart."""
    first = crossings(time, t0, vdd / 2)
    last = crossings(time, t8, vdd / 2)
    delays = []
    for start in first:
        later = last[last > start]
        if len(later):
            delays.append((later[0] - start) / 8)
    if len(delays) < 3:
        raise BadRecord(f"only {len(delays)} pulses ran down the chain")
    return 1 / (2 * np.mean(delays))


def judge(time, waves, vdd):
    fring = ring_frequency(time, waves["rclk"], waves["ring_en"], vdd)
    fchain = chain_frequency(time, waves["t0"], waves["t8"], vdd)
    slots, _ = sent_slots(time, waves, vdd)
    fc = pulse.spectrum_figures(slots)["fc_ghz"]
    return {"fc_ghz": fc, "fring_ghz": fring / 1e9, "fchain_ghz": fchain / 1e9, "ratio": fc * 1e9 / fring,
            "chain_ratio": fchain / fring, "fc_below_chain_pct": 100 * (1 - fc * 1e9 / fchain)}


if __name__ == "__main__":
    sys.exit(post.run("ratio.txt", NAMES, judge))
