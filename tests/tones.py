import numpy as np

BIT = 4e-9 / 3
STEP = 0.5e-12


def gaussian_tone(time, centre, f0, bw, amplitude=0.1):
    """A tone under a Gaussian envelope whose -10 dB bandwidth is bw."""
    sigma = np.sqrt(np.log(10)) / (np.pi * bw)
    x = time - centre
    return amplitude * np.exp(-x**2 / (2 * sigma**2)) * np.cos(2 * np.pi * f0 * x)


def burst(time, start, f0=8e9, amplitude=0.1, cycles=4, outer=0.85):
    """Four cycles that start with a positive half-cycle, the outer cycles at 0.85, as the driver makes them."""
    x = time - start
    inside = (x >= 0) & (x < cycles / f0)
    cycle = np.floor(x * f0)
    scale = np.where((cycle == 0) | (cycle == cycles - 1), outer, 1.0)
    return np.where(inside, amplitude * scale * np.sin(2 * np.pi * f0 * x), 0.0)


def pulse_train(signs, f0=8e9, bw=3e9, delay=0.667e-9, amplitudes=None, tail=0.2e-9, shape="gaussian"):
    """A bit clock and one pulse a slot, each with its sign (0 for none)."""
    time = np.arange(0, len(signs) * BIT + tail, STEP)
    out = np.zeros_like(time)
    for k, sign in enumerate(signs):
        amplitude = 0.1 if amplitudes is None else amplitudes[k]
        if shape == "gaussian":
            out += sign * gaussian_tone(time, k * BIT + delay, f0, bw, amplitude)
        else:
            out += sign * burst(time, k * BIT + delay, f0, amplitude)
    clock = np.where((time % BIT) < BIT / 2, 1.2, 0.0)
    clock[0] = 0.0
    return time, clock, out
