import sys

from . import post, pulse
from .seq import FC_GHZ
from .wave import BadRecord, crossings

NAMES = ["out", "clk", "tx_en"]


def sent_slots(time, waves, vdd):
    """The whole bit slots that start after tx_en rose, one pulse each."""
    clock = crossings(time, waves["clk"], vdd / 2)
    start = crossings(time, waves["tx_en"], vdd / 2)
    if not len(start):
        raise BadRecord("tx_en never rose")
    clock = clock[clock > start[0]]
    edges = clock + pulse.pulse_offset(time, waves["out"], clock)
    slots = pulse.cut_slots(time, waves["out"], edges[edges <= time[-1]])
    if len(slots) < 6:
        raise BadRecord(f"only {len(slots)} pulses after tx_en")
    pulse.check_decayed(slots)
    return slots


def judge(time, waves, vdd):
    figures = pulse.spectrum_figures(sent_slots(time, waves, vdd))
    return {"fc_ghz": figures["fc_ghz"], "fc_err_pct": 100 * (figures["fc_ghz"] - FC_GHZ) / FC_GHZ}


if __name__ == "__main__":
    sys.exit(post.run("precal.txt", NAMES, judge))
