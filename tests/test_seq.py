import numpy as np
import pytest

from mimza import seq
from mimza.prbs import prbs7
from mimza.wave import BadRecord
from tones import BIT, STEP, pulse_train

VDD = 1.2
EARLY = 10
BITS = 45


def record(signs, done_slot=EARLY - 2, tx_slot=EARLY - 1, amplitudes=None):
    time, clock, out = pulse_train(signs, amplitudes=amplitudes, shape="burst", delay=0.3e-9)
    step = lambda t: np.where(time > t, VDD, 0.0)
    waves = {
        "out": out, "clk": clock, "en": step(20e-12),
        "done": step(done_slot * BIT + 0.4e-9) if done_slot is not None else np.zeros_like(time),
        "tx_en": step(tx_slot * BIT + 0.1e-9) if tx_slot is not None else np.zeros_like(time),
        "data_r": np.zeros_like(time), "tb0": np.zeros_like(time), "tb8": np.zeros_like(time),
        "supply": np.full_like(time, 1e-3),
    }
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
