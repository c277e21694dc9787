import os
import re
import sys
from pathlib import Path

import numpy as np

from . import post, pulse
from .prbs import prbs7
from .wave import BadRecord, crossings

NAMES = ["out", "clk", "en", "done", "tx_en", "data_r", "d1", "s0", "s8", "supply"]
PRESENT_V = 0.03
FC_GHZ = 8.0
LEAST_BITS = 32
NEVER_DONE = 1000


def first_rise(time, value, level):
    edges = crossings(time, value, level)
    return edges[0] if len(edges) else None


def judge(time, waves, vdd):
    """Figures of one calibrate-and-send record. Every whole bit slot from t = 0 is judged."""
    half = vdd / 2
    clock = crossings(time, waves["clk"], half)
    # slot k belongs to the pulse launched by clock edge k, and is centred on it
    edges = clock + pulse.pulse_offset(time, waves["out"], clock)
    whole = int(np.sum(edges < time[0]))
    edges = edges[whole:]
    edges = edges[edges <= time[-1]]
    slots = pulse.cut_slots(time, waves["out"], edges)
    swing = pulse.peak_to_peak(slots)
    present = swing > PRESENT_V

    t_en = first_rise(time, waves["en"], half)
    t_done = first_rise(time, waves["done"], half)
    t_tx = first_rise(time, waves["tx_en"], half)
    if t_en is None:
        raise BadRecord("enable never rose")
    if t_done is None or t_tx is None:
        return {"errors": NEVER_DONE + int(np.sum(present))}

    # the first slot that may carry a pulse is that of the first clock edge after both done and tx_en rose,
    # and the last is that of the last clock edge before tx_en fell
    first = int(np.searchsorted(clock, max(t_done, t_tx))) - whole
    falls = crossings(time, waves["tx_en"], half, rising=False)
    falls = falls[falls > t_tx]
    last = len(slots)
    if len(falls):
        last = min(last, int(np.searchsorted(clock, falls[0])) - whole)
    bits = prbs7(max(last - first, 0))
    if len(bits) < LEAST_BITS:
        raise BadRecord(f"only {len(bits)} bit slots while tx_en was high, fewer than {LEAST_BITS}")

    sent = slots[first:last]
    errors = int(np.sum(present[:first])) + int(np.sum(present[last:]))
    for row, bit, here in zip(sent, bits, present[first:last]):
        if not here or pulse.polarity(row) != (1 if bit else -1):
            errors += 1

    pulse.check_decayed(sent)
    figures = {"errors": errors, "cal_ns": (t_done - t_en) * 1e9}
    figures.update(pulse.spectrum_figures(sent))
    figures["fc_err_pct"] = 100 * (figures["fc_ghz"] - FC_GHZ) / FC_GHZ
    bits = np.array(bits, dtype=bool)
    figures["corr"] = pulse.worst_correlation(sent[bits], sent[~bits])
    typical = pulse.typical_correlation(sent, bits)
    figures["first_slot_corr"] = float(typical[0])
    figures["least_slot_corr"] = float(np.min(typical))
    figures["vpp_mv"] = 1e3 * float(np.min(swing[first:last]))

    start, stop = edges[first], edges[last]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(waves["supply"][inside], time[inside])
    figures["energy_pj"] = 1e12 * vdd * charge / (last - first)

    # data_r and the data rails against the windows: after window 7 closes (S8 falls), before the next
    # window 0 opens (S0 falls); R8 and R0 move with them
    closes = crossings(time, waves["s8"], half, rising=False)
    opens = crossings(time, waves["s0"], half, rising=False)
    for name in ("data_r", "d1"):
        moves = np.sort(np.concatenate([crossings(time, waves[name], half, rising) for rising in (True, False)]))
        after, before = [], []
        for move in moves[moves > start]:
            earlier, later = closes[closes < move], opens[opens > move]
            if len(earlier) and len(later):
                after.append(move - earlier[-1])
                before.append(later[0] - move)
        if after:
            figures[f"{name}_after_w7_ns"] = 1e9 * min(after)
            figures[f"{name}_before_w0_ns"] = 1e9 * min(before)
    return figures


def statistics(log):
    """Points and ngspice's transient analysis time before done and after it, from the two
    statistics blocks that the deck prints into its log; the second block is cumulative."""
    blocks = []
    for title in ("statistics before done", "statistics at the end"):
        found = re.search(title + r"\s+Transient timepoints = (\d+)\s+Transient analysis time = ([0-9.eE+-]+)", log)
        if not found:
            raise BadRecord(f"the log holds no '{title}' block")
        blocks.append((int(found[1]), float(found[2])))
    (points, seconds), (all_points, all_seconds) = blocks
    return {"points_before_done": points, "cpu_s_before_done": seconds,
            "points_after_done": all_points - points, "cpu_s_after_done": all_seconds - seconds}


def judge_with_statistics(time, waves, vdd):
    figures = judge(time, waves, vdd)
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise BadRecord(f"{log}: no such log")
    figures.update(statistics(log.read_text(errors="replace")))
    return figures


if __name__ == "__main__":
    sys.exit(post.run("seq.txt", NAMES, judge_with_statistics))
