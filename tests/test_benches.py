import numpy as np
import pytest

from mimza import precal, ratio, ripple
from mimza.wave import BadRecord
from tones import BIT, pulse_train

VDD = 1.2
STEP = 2e-12


def square(time, start, stop, frequency):
    """A clock that starts low at start and runs whole cycles until stop."""
    phase = (time - start) * frequency
    cycles = np.ceil((stop - start) * frequency)
    running = (phase > 0) & (phase < cycles)
    return np.where(running & ((phase % 1) > 0.5), VDD, 0.0)


def counter_record(cycles_run, count_shown):
    time = np.arange(0, 80e-9, STEP)
    frequency = 1.5e9
    stop = 10e-9 + cycles_run / frequency
    waves = {
        "rclk": square(time, 10e-9, stop - 1e-12, frequency),
        "cnt_clr": np.where(time < 5e-9, VDD, 0.0),
        "ring_en": np.where((time > 10e-9) & (time < stop - 0.2e-9), VDD, 0.0),
    }
    for k in range(8):
        waves[f"q{k}"] = np.full_like(time, VDD if count_shown >> k & 1 else 0.0)
    return time, waves


@pytest.mark.parametrize("shown", [90, 94, 86])
def test_ripple_miss_is_a_magnitude(shown):
    figures = ripple.judge(*counter_record(90, shown), VDD)
    assert figures["cycles"] == 90
    assert figures["count"] == shown
    assert figures["miss"] == abs(90 - shown)


def test_ripple_refuses_a_count_bit_between_rails():
    time, waves = counter_record(90, 90)
    waves["q3"][-1] = VDD / 2
    with pytest.raises(BadRecord):
        ripple.judge(time, waves, VDD)


def test_ring_frequency_is_measured():
    time = np.arange(0, 40e-9, STEP)
    rclk = square(time, 3e-9, 30e-9, 1.143e9)
    ring_en = np.where((time > 3e-9) & (time < 30e-9), VDD, 0.0)
    assert ratio.ring_frequency(time, rclk, ring_en, VDD) == pytest.approx(1.143e9, rel=1e-3)


def test_a_ring_that_never_ran_fails():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(BadRecord):
        ratio.ring_frequency(time, np.zeros_like(time), np.where(time > 3e-9, VDD, 0.0), VDD)


def precal_record(f0, with_tx=True):
    time, clock, out = pulse_train([0, 0] + [1, -1] * 5, f0=f0, shape="burst", delay=0.3e-9)
    tx = np.where(time > 1.5 * BIT, VDD, 0.0) if with_tx else np.zeros_like(time)
    return time, {"out": out, "clk": clock, "tx_en": tx}


@pytest.mark.parametrize("f0, error", [(8e9, 0.0), (7.6e9, -5.0), (8.8e9, 10.0)])
def test_precal_error_has_its_sign(f0, error):
    figures = precal.judge(*precal_record(f0), VDD)
    assert figures["fc_err_pct"] == pytest.approx(error, abs=1.5)


def test_precal_without_tx_en_fails():
    with pytest.raises(BadRecord):
        precal.judge(*precal_record(8e9, with_tx=False), VDD)


def test_chain_frequency_from_its_first_and_last_tap():
    time = np.arange(0, 12e-9, 1e-12)
    stage = 62.5e-12
    t0 = square(time, 1e-9, 9e-9, 0.75e9)
    t8 = square(time, 1e-9 + 8 * stage, 9e-9 + 8 * stage, 0.75e9)
    assert ratio.chain_frequency(time, t0, t8, VDD) == pytest.approx(8e9, rel=2e-3)
    slow = square(time, 1e-9 + 8 * 1.1 * stage, 9e-9 + 8 * 1.1 * stage, 0.75e9)
    assert ratio.chain_frequency(time, t0, slow, VDD) == pytest.approx(8e9 / 1.1, rel=2e-3)


def test_a_chain_that_never_ran_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(BadRecord):
        ratio.chain_frequency(time, np.zeros_like(time), np.zeros_like(time), VDD)
