import numpy as np

from .wave import BadRecord

STEP = 1e-12
PAD = 1 << 16


class Truncated(BadRecord):
    pass


def pulse_offset(time, value, edges, step=STEP):
    """Shift from each clock edge to the start of its slot, so that the mean pulse energy sits mid-slot.
    A pulse is taken to follow its clock edge within one period, as every pulse does here."""
    grid = np.arange(edges[0], edges[-1], step)
    swing = np.interp(grid, time, value)
    power = (swing - np.median(swing)) ** 2
    if not np.any(power > 0):
        return 0.0
    period = np.mean(np.diff(edges))
    angle = 2 * np.pi * (grid - edges[0]) / period
    centre = np.angle(np.sum(power * np.exp(1j * angle))) % (2 * np.pi) / (2 * np.pi) * period
    return centre - period / 2


def cut_slots(time, value, edges, step=STEP):
    """One uniformly sampled row a bit slot, each slot from one clock edge to the next."""
    if len(edges) < 2:
        raise BadRecord("fewer than two clock edges, so no whole bit slot")
    length = int(round(np.min(np.diff(edges)) / step))
    if edges[-1] > time[-1] or edges[0] < time[0]:
        raise Truncated("the record does not cover every slot")
    offsets = np.arange(length) * step
    return np.array([np.interp(start + offsets, time, value) for start in edges[:-1]])


def check_decayed(slots, tail=0.15, floor=0.1):
    """Refuse a slot whose pulse is still ringing in the last part of the slot."""
    last = int(round(slots.shape[1] * (1 - tail)))
    for k, row in enumerate(slots):
        swing = row - np.median(row)
        peak = np.max(np.abs(swing))
        if peak > 0 and np.max(np.abs(swing[last:])) > floor * peak:
            raise Truncated(f"slot {k}: the pulse has not decayed inside its slot")


def energy_density(slots, step=STEP):
    """Mean energy spectral density of the slots, each taken about its own mean."""
    rows = slots - np.mean(slots, axis=1, keepdims=True)
    size = max(PAD, rows.shape[1])
    spectra = np.abs(np.fft.rfft(rows, n=size, axis=1) * step) ** 2
    return np.fft.rfftfreq(size, step), np.mean(spectra, axis=0)


def band(freq, density, drop_db=10.0):
    """Lower and upper points drop_db below the peak, found outwards from the peak.
    They bound the main lobe alone, and a sidelobe beyond them that comes within drop_db of the peak is left out."""
    level = np.max(density) * 10 ** (-drop_db / 10)
    top = int(np.argmax(density))
    below = np.nonzero(density[:top] < level)[0]
    above = np.nonzero(density[top:] < level)[0]
    if top == 0 or not len(below) or not len(above):
        raise BadRecord("the spectrum does not fall 10 dB on both sides of its peak")

    def cross(i, j):
        return freq[i] + (level - density[i]) * (freq[j] - freq[i]) / (density[j] - density[i])

    low = below[-1]
    high = top + above[0]
    return cross(low, low + 1), cross(high - 1, high)


def spectrum_figures(slots, step=STEP):
    freq, density = energy_density(slots, step)
    low, high = band(freq, density)
    return {"fc_ghz": (low + high) / 2e9, "flo_ghz": low / 1e9, "fhi_ghz": high / 1e9, "bw_ghz": (high - low) / 1e9}


def unit(rows):
    rows = rows - np.mean(rows, axis=1, keepdims=True)
    size = np.linalg.norm(rows, axis=1, keepdims=True)
    # a slot with no pulse correlates with nothing, which is 0 and never a pass
    return np.divide(rows, size, out=np.zeros_like(rows), where=size > 0)


def worst_correlation(ones, zeros):
    """Highest zero-lag normalised correlation over every pair of a data-1 and a data-0 slot."""
    if not len(ones) or not len(zeros):
        raise BadRecord("the record needs pulses of both data values")
    return float(np.max(unit(ones) @ unit(zeros).T))


def typical_correlation(slots, bits):
    """Zero-lag normalised correlation of each slot with the mean pulse of its own data value."""
    bits = np.asarray(bits, dtype=bool)
    if not np.any(bits) or np.all(bits):
        raise BadRecord("the record needs pulses of both data values")
    typical = np.where(bits[:, None], np.mean(slots[bits], axis=0), np.mean(slots[~bits], axis=0))
    return np.sum(unit(slots) * unit(typical), axis=1)


def peak_to_peak(slots):
    return np.max(slots, axis=1) - np.min(slots, axis=1)


def polarity(row, share=0.5):
    """+1 where the first lobe above share of the peak is positive (data 1), -1 where negative."""
    swing = row - np.median(row)
    first = np.nonzero(np.abs(swing) > share * np.max(np.abs(swing)))[0][0]
    return 1 if swing[first] > 0 else -1
