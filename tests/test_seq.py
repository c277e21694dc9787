import numpy as np
import pytest

from mimza import seq
from mimza.prbs import prbs7
from mimza.wave import BadRecord
from tones import BIT, STEP, pulse_train

VDD = 1.2
EARLY = 10
BITS = 45


def record(signs, done_slot=EARLY - 2, tx_slot=EARLY - 1, amplitudes=None, delay=0.3e-9, off_slot=None):
    time, clock, out = pulse_train(signs, amplitudes=amplitudes, shape="burst", delay=delay)
    step = lambda t: np.where(time > t, VDD, 0.0)
    waves = {
        "out": out, "clk": clock, "en": step(20e-12),
        "done": step(done_slot * BIT + 0.4e-9) if done_slot is not None else np.zeros_like(time),
        "tx_en": step(tx_slot * BIT + 0.1e-9) if tx_slot is not None else np.zeros_like(time),
        "data_r": np.zeros_like(time), "d1": np.zeros_like(time), "s0": np.zeros_like(time), "s8": np.zeros_like(time),
        "supply": np.full_like(time, 1e-3),
    }
    if off_slot is not None:
        waves["tx_en"] = np.where(time > off_slot * BIT + 0.1e-9, 0.0, waves["tx_en"])
    return time, waves


def good_signs():
    return [0] * EARLY + [1 if bit else -1 for bit in prbs7(BITS)]


def test_a_clean_record_has_no_error():
    figures = seq.judge(*record(good_signs()), VDD)
    assert figures["errors"] == 0
    assert figures["fc_ghz"] == pytest.approx(8.0, rel=0.02)
    assert figures["corr"] < -0.95
    assert figures["vpp_mv"] == pytest.approx(200, rel=0.02)
    assert figures["energy_pj"] == pytest.approx(VDD * 1e-3 * BIT * 1e12, rel=0.01)


def test_a_pulse_before_tx_en_is_an_error():
    signs = good_signs()
    signs[3] = 1
    assert seq.judge(*record(signs), VDD)["errors"] == 1


def test_a_missing_pulse_and_a_wrong_sign_are_errors():
    signs = good_signs()
    signs[EARLY + 5] = 0
    signs[EARLY + 9] = -signs[EARLY + 9]
    assert seq.judge(*record(signs), VDD)["errors"] == 2


def test_a_missing_pulse_spoils_the_correlation():
    signs = good_signs()
    signs[EARLY + 8] = 0
    assert seq.judge(*record(signs), VDD)["corr"] == pytest.approx(0, abs=1e-9)


def test_a_stream_one_slot_late_is_caught():
    signs = [0] + good_signs()[:-1]
    assert seq.judge(*record(signs), VDD)["errors"] > 10


def test_the_bit_stream_is_prbs7_from_all_ones():
    signs = [0] * EARLY + [-1 if bit else 1 for bit in prbs7(BITS)]
    assert seq.judge(*record(signs), VDD)["errors"] == BITS


def test_done_that_never_rose_costs_a_thousand():
    signs = good_signs()
    assert seq.judge(*record(signs, done_slot=None), VDD)["errors"] == seq.NEVER_DONE + BITS


def test_pulses_before_done_are_errors_even_with_tx_en_high():
    signs = good_signs()
    signs[EARLY - 4:EARLY] = [1, 1, 1, 1]
    figures = seq.judge(*record(signs, done_slot=EARLY - 1, tx_slot=EARLY - 5), VDD)
    assert figures["errors"] == 4


def test_pulses_up_to_the_fall_of_tx_en_are_judged_and_none_may_follow():
    signs = good_signs() + [0] * 5
    off = EARLY + BITS - 1
    assert seq.judge(*record(signs, off_slot=off), VDD)["errors"] == 0
    late = list(signs)
    late[off + 2] = 1
    assert seq.judge(*record(late, off_slot=off), VDD)["errors"] == 1
    missing = list(signs)
    missing[off] = 0
    assert seq.judge(*record(missing, off_slot=off), VDD)["errors"] == 1


def test_too_few_bits_are_refused():
    with pytest.raises(BadRecord):
        seq.judge(*record([0] * EARLY + [1] * 20), VDD)


def test_smallest_pulse_sets_vpp_in_either_order():
    signs = good_signs()
    for small in (EARLY + 2, len(signs) - 2):
        amplitudes = [0.1] * len(signs)
        amplitudes[small] = 0.06
        figures = seq.judge(*record(signs, amplitudes=amplitudes), VDD)
        assert figures["vpp_mv"] == pytest.approx(2 * 60, rel=0.05)


@pytest.mark.parametrize("delay", [0.05e-9, 0.6e-9, 0.95e-9])
def test_pulses_late_or_early_after_their_clock_edge_are_judged_in_their_own_slot(delay):
    figures = seq.judge(*record(good_signs(), delay=delay), VDD)
    assert figures["errors"] == 0
    assert figures["corr"] < -0.95


def test_data_margins_against_the_windows():
    time, waves = record(good_signs())
    period = BIT
    phase = (time % period)
    # window 7 closes 1.1 ns after each edge, window 0 opens 0.6 ns after it; data moves 0.15 ns after each edge
    waves["s8"] = np.where((phase > 0.6e-9) & (phase < 1.1e-9), VDD, 0.0)
    waves["s0"] = np.where((phase < 0.6e-9), VDD, 0.0)
    waves["data_r"] = np.where(((time + period - 0.15e-9) // period) % 2 == 1, VDD, 0.0)
    waves["d1"] = np.where(((time + period - 0.35e-9) // period) % 2 == 1, VDD, 0.0)
    figures = seq.judge(time, waves, VDD)
    assert figures["data_r_after_w7_ns"] == pytest.approx(period * 1e9 - 1.1 + 0.15, abs=0.01)
    assert figures["data_r_before_w0_ns"] == pytest.approx(0.6 - 0.15, abs=0.01)
    assert figures["d1_after_w7_ns"] == pytest.approx(period * 1e9 - 1.1 + 0.35, abs=0.01)
    assert figures["d1_before_w0_ns"] == pytest.approx(0.6 - 0.35, abs=0.01)


def test_a_clean_record_has_typical_slots():
    figures = seq.judge(*record(good_signs()), VDD)
    assert figures["first_slot_corr"] > 0.99
    assert figures["least_slot_corr"] > 0.99


def test_a_small_first_pulse_is_still_typical():
    signs = good_signs()
    amplitudes = [0.1] * len(signs)
    amplitudes[EARLY] = 0.05
    assert seq.judge(*record(signs, amplitudes=amplitudes), VDD)["first_slot_corr"] > 0.99


LOG = """Note: something
statistics before done
Transient timepoints = 41000
Transient analysis time = 1500.5
statistics at the end
Transient timepoints = 52000
Transient analysis time = 2100.25
"""


def test_statistics_split_at_done():
    figures = seq.statistics(LOG)
    assert figures["points_before_done"] == 41000
    assert figures["points_after_done"] == 11000
    assert figures["cpu_s_before_done"] == pytest.approx(1500.5)
    assert figures["cpu_s_after_done"] == pytest.approx(599.75)


@pytest.mark.parametrize("log", ["", LOG.replace("statistics at the end", "statistics"),
                                 LOG.replace("Transient timepoints = 41000", "Transient timepoints = many")])
def test_statistics_missing_or_garbled_fail(log):
    with pytest.raises(BadRecord):
        seq.statistics(log)
