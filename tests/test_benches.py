import numpy as np
import pytest

from mimza import precal, ratio, ripple
from mimza.wave import BadRecord, read_wrdata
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


RAIL_MOVE = 0.1e-9
WINDOW_0 = 0.28e-9
PATTERN = [0, 0] + [1, 1, -1, -1] * 3


def precal_record(f0, with_tx=True, bumps=(), common=0.0, rail_move=RAIL_MOVE, first_shift=0.0):
    """Pulses 0.3 ns after each clock edge in the pattern 1 1 0 0, the data rails moving rail_move after the
    edge of each slot whose data changed, and window 0 opening 0.28 ns after every edge. bumps holds (slot,
    height) pairs, each a 40 ps wide bump 0.15 ns after that slot's edge; common puts such a bump of that
    height in every slot; first_shift delays the first pulse after tx_en."""
    time, clock, out = pulse_train(PATTERN, f0=f0, shape="burst", delay=0.3e-9)
    if first_shift:
        first = (time > 2 * BIT) & (time < 3 * BIT)
        out[first] = np.interp(time[first] - first_shift, time, out)
    for slot, height in list(bumps) + [(k, common) for k in range(len(PATTERN))]:
        out += height * np.exp(-(((time - slot * BIT - 0.15e-9) / 20e-12) ** 2))
    phase = time % BIT
    level = np.array([1.0 if sign > 0 else 0.0 for sign in PATTERN])
    d1 = VDD * level[np.clip(np.floor((time - rail_move) / BIT).astype(int), 0, len(PATTERN) - 1)]
    tx = np.where(time > 1.5 * BIT, VDD, 0.0) if with_tx else np.zeros_like(time)
    waves = {"out": out, "clk": clock, "tx_en": tx, "d1": d1, "d0": VDD - d1,
             "s0": np.where((phase > WINDOW_0) & (phase < WINDOW_0 + BIT / 2), 0.0, VDD)}
    return time, waves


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


def test_clean_rails_give_no_kick():
    assert precal.judge(*precal_record(8e9), VDD)["kick_pct"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("bumps", [((4, 3e-3), (8, 1.5e-3)), ((4, 1.5e-3), (8, -3e-3))])
def test_kick_is_the_largest_bump_against_the_peak(bumps):
    # slots 4 and 8 follow a data change; the peak of the pulses is 0.1 V
    assert precal.judge(*precal_record(8e9, bumps=bumps), VDD)["kick_pct"] == pytest.approx(3.0, rel=0.02)


def test_a_bump_in_every_slot_is_not_a_kick():
    figures = precal.judge(*precal_record(8e9, bumps=[(4, 3e-3)], common=5e-3), VDD)
    assert figures["kick_pct"] == pytest.approx(3.0, rel=0.02)


def test_a_bump_before_tx_en_is_not_a_kick():
    assert precal.judge(*precal_record(8e9, bumps=[(1, 6e-3)]), VDD)["kick_pct"] == pytest.approx(0, abs=0.05)


def test_rails_that_move_inside_a_pulse_fail():
    with pytest.raises(BadRecord):
        precal.judge(*precal_record(8e9, rail_move=0.5e-9), VDD)


def test_rails_that_never_move_fail():
    time, waves = precal_record(8e9)
    waves["d1"] = np.zeros_like(time)
    with pytest.raises(BadRecord):
        precal.judge(time, waves, VDD)


def test_a_garbled_precal_record_fails(tmp_path):
    record = tmp_path / "precal.txt"
    record.write_text("0 0.1 0 0 0 0 0 0 0 0 0 0\n1e-12 0.2 x 1 1e-12 0 1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(BadRecord):
        read_wrdata(record, precal.NAMES)


def test_precal_names_the_least_typical_slot():
    figures = precal.judge(*precal_record(8e9, first_shift=20e-12), VDD)
    # 20 ps is 0.16 cycle at 8 GHz, 0.54 against an exact copy and about 0.69 against the mean of it and
    # five exact copies
    assert figures["slot_corr_index"] == 0
    assert 0.6 < figures["slot_corr"] < 0.78
    assert figures["corr"] > -0.95
    clean = precal.judge(*precal_record(8e9), VDD)
    assert clean["slot_corr"] == pytest.approx(1, abs=1e-3)
    assert clean["corr"] == pytest.approx(-1, abs=1e-3)


def test_ratio_of_a_known_record():
    time, clock, out = pulse_train([0, 0] + [1, -1] * 5, f0=8e9, shape="burst", delay=0.3e-9)
    end = time[-1] - 0.1e-9
    stage = 62.5e-12
    waves = {
        "out": out, "clk": clock, "tx_en": np.where(time > 1.5 * BIT, VDD, 0.0),
        "rclk": square(time, 0.1e-9, end, 8e9 / 7), "ring_en": np.where((time > 0.1e-9) & (time < end), VDD, 0.0),
        "t0": square(time, 0.1e-9, end, 0.75e9), "t8": square(time, 0.1e-9 + 8 * stage, end, 0.75e9),
    }
    figures = ratio.judge(time, waves, VDD)
    assert figures["fring_ghz"] == pytest.approx(8 / 7, rel=2e-3)
    assert figures["fchain_ghz"] == pytest.approx(8, rel=2e-3)
    assert figures["ratio"] == pytest.approx(7, rel=0.01)
    assert figures["chain_ratio"] == pytest.approx(7, rel=2e-3)
