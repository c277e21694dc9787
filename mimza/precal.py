import sys

import numpy as np

from . import post, pulse
from .seq import FC_GHZ
from .wave import BadRecord, crossings

NAMES = ["out", "clk", "tx_en", "d1", "d0", "s0"]
KICK_BEFORE = 50e-12
KICK_MARGIN = 10e-12


def sent_slots(time, waves, vdd):
    """The whole bit slots that start after tx_en rose, one pulse each, with their start times."""
    clock = crossings(time, waves["clk"], vdd / 2)
    start = crossings(time, waves["tx_en"], vdd / 2)
    if not len(start):
        raise BadRecord("tx_en never rose")
    clock = clock[clock > start[0]]
    edges = clock + pulse.pulse_offset(time, waves["out"], clock)
    edges = edges[edges <= time[-1]]
    slots = pulse.cut_slots(time, waves["out"], edges)
    if len(slots) < 6:
        raise BadRecord(f"only {len(slots)} pulses after tx_en")
    pulse.check_decayed(slots)
    return slots, edges


def pulse_spans(slots, edges, share=0.1):
    """Start and end of every sent pulse, where the mean envelope of the slots exceeds share of its peak."""
    envelope = np.mean(np.abs(slots - np.median(slots, axis=1, keepdims=True)), axis=0)
    active = np.nonzero(envelope > share * np.max(envelope))[0]
    return edges[:len(slots), None] + pulse.STEP * np.array([active[0], active[-1]])


def kick(time, waves, vdd, slots, edges, signs):
    """Largest bump on OUT that a data change adds in the quiet part before window 0, against the pulse peak.

    The quiet part runs from 50 ps before D1 crosses half the supply until S0 starts to fall. A slot after a
    change is compared with a slot after none whose previous pulse had the same polarity, each taken from
    its own S0 edge, so that the previous pulse's tail and whatever every slot carries there cancel."""
    moves = np.sort(np.concatenate([crossings(time, waves["d1"], vdd / 2, rising) for rising in (True, False)]))
    opens = crossings(time, waves["s0"], 0.9 * vdd, rising=False)
    spans = pulse_spans(slots, edges)
    starts = [opens[(opens > spans[k, 0] - 0.5 * (edges[1] - edges[0])) & (opens < spans[k, 0])] for k in range(len(slots))]
    if any(len(start) != 1 for start in starts):
        raise BadRecord("window 0 of some pulse cannot be told from the S0 record")
    starts = np.array([start[0] for start in starts])
    sent = moves[moves > edges[0]]
    if np.any((spans[:, 0] <= sent[:, None]) & (sent[:, None] <= spans[:, 1])):
        raise BadRecord("the data rails move inside a pulse")

    bumps = []
    for k in range(1, len(slots)):
        if signs[k] == signs[k - 1]:
            continue
        earlier = moves[(moves > spans[k - 1, 1]) & (moves < starts[k])]
        if len(earlier) != 1:
            raise BadRecord(f"slot {k}: the data rails do not move once between two pulses")
        lead = starts[k] - max(earlier[0] - KICK_BEFORE, spans[k - 1, 1])
        same = [u for u in range(1, len(slots)) if signs[u] == signs[u - 1] == signs[k - 1]]
        if not same:
            raise BadRecord(f"slot {k}: no slot without a data change follows a pulse of the same polarity")
        offsets = np.arange(-lead, -KICK_MARGIN, pulse.STEP)
        here = np.interp(starts[k] + offsets, time, waves["out"])
        bumps += [np.max(np.abs(here - np.interp(starts[u] + offsets, time, waves["out"]))) for u in same]
    if not bumps:
        raise BadRecord("no data change between two sent pulses")
    peaks = np.max(np.abs(slots - np.median(slots, axis=1, keepdims=True)), axis=1)
    return 100 * max(bumps) / np.median(peaks)


def judge(time, waves, vdd):
    slots, edges = sent_slots(time, waves, vdd)
    figures = pulse.spectrum_figures(slots)
    signs = np.array([pulse.polarity(row) for row in slots])
    matches = pulse.typical_correlation(slots, signs > 0)
    worst = int(np.argmin(matches))
    return {
        "fc_ghz": figures["fc_ghz"],
        "fc_err_pct": 100 * (figures["fc_ghz"] - FC_GHZ) / FC_GHZ,
        "kick_pct": kick(time, waves, vdd, slots, edges, signs),
        "corr": pulse.worst_correlation(slots[signs > 0], slots[signs < 0]),
        "slot_corr": float(matches[worst]),
        "slot_corr_index": worst,
        "vpp_mv": 1e3 * float(np.min(pulse.peak_to_peak(slots))),
    }


if __name__ == "__main__":
    sys.exit(post.run("precal.txt", NAMES, judge))
