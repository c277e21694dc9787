import numpy as np
import pytest

from mimza import pulse
from mimza.wave import BadRecord, crossings
from tones import BIT, STEP, burst, gaussian_tone, pulse_train


def slots_of(signs, **options):
    time, clock, out = pulse_train(signs, **options)
    edges = crossings(time, clock, 0.6)
    return pulse.cut_slots(time, out, edges, STEP)


@pytest.mark.parametrize("f0, bw", [(8e9, 3e9), (7e9, 2.5e9), (9e9, 4e9), (4e9, 3e9)])
def test_centre_and_bandwidth_of_a_gaussian_tone(f0, bw):
    figures = pulse.spectrum_figures(slots_of([1, -1, 1, 1, -1], f0=f0, bw=bw), STEP)
    assert figures["fc_ghz"] == pytest.approx(f0 / 1e9, rel=0.005)
    assert figures["bw_ghz"] == pytest.approx(bw / 1e9, rel=0.02)
    assert figures["flo_ghz"] == pytest.approx((f0 - bw / 2) / 1e9, rel=0.01)
    assert figures["fhi_ghz"] == pytest.approx((f0 + bw / 2) / 1e9, rel=0.01)
    assert figures["flo_ghz"] < figures["fhi_ghz"]


def test_double_frequency_is_seen():
    low = pulse.spectrum_figures(slots_of([1, 1], f0=4e9, bw=2.5e9), STEP)
    high = pulse.spectrum_figures(slots_of([1, 1], f0=8e9, bw=5e9), STEP)
    assert high["fc_ghz"] / low["fc_ghz"] == pytest.approx(2, rel=0.01)
    assert high["bw_ghz"] / low["bw_ghz"] == pytest.approx(2, rel=0.03)


def test_antipodal_pulses_correlate_to_minus_one():
    rows = slots_of([1, -1])
    assert pulse.worst_correlation(rows[:1], rows[1:]) == pytest.approx(-1, abs=1e-3)


def test_worst_correlation_is_the_highest_in_either_order():
    time = np.arange(0, BIT, STEP)
    one = gaussian_tone(time, 0.6e-9, 8e9, 3e9)
    good = -one
    poor = -gaussian_tone(time, 0.6e-9 + 20e-12, 8e9, 3e9)
    expected = np.dot(one, poor) / np.linalg.norm(one) / np.linalg.norm(poor)
    assert expected > -0.9
    for zeros in ([good, poor], [poor, good]):
        assert pulse.worst_correlation(np.array([one]), np.array(zeros)) == pytest.approx(expected, rel=1e-6)
    for ones in ([one, -poor], [-poor, one]):
        assert pulse.worst_correlation(np.array(ones), np.array([good])) == pytest.approx(expected, rel=1e-6)


def test_smallest_peak_to_peak_in_either_order():
    time = np.arange(0, BIT, STEP)
    unit = np.ptp(gaussian_tone(time, 0.667e-9, 8e9, 3e9, 1.0))
    for amplitudes in ([0.1, 0.04], [0.04, 0.1]):
        swing = pulse.peak_to_peak(slots_of([1, 1], amplitudes=amplitudes))
        assert np.min(swing) == pytest.approx(0.04 * unit, rel=0.01)
        assert np.max(swing) == pytest.approx(0.1 * unit, rel=0.01)


def test_polarity_follows_the_first_lobe():
    rows = slots_of([1, -1, -1, 1], shape="burst")
    assert [pulse.polarity(row) for row in rows] == [1, -1, -1, 1]


def test_burst_centre_is_its_tone():
    figures = pulse.spectrum_figures(slots_of([1, -1, 1], shape="burst", delay=0.3e-9), STEP)
    assert figures["fc_ghz"] == pytest.approx(8.0, rel=0.02)
    assert 2.5 < figures["bw_ghz"] < 4.0


def test_a_pulse_cut_by_its_slot_is_refused():
    rows = slots_of([1, 1], delay=1.2e-9)
    with pytest.raises(pulse.Truncated):
        pulse.check_decayed(rows)


def test_a_decayed_pulse_passes():
    pulse.check_decayed(slots_of([1, -1, 1]))


def test_a_record_that_stops_early_is_refused():
    time, clock, out = pulse_train([1, 1, 1])
    edges = crossings(time, clock, 0.6)
    keep = time < edges[-1] - 0.3e-9
    with pytest.raises(pulse.Truncated):
        pulse.cut_slots(time[keep], out[keep], edges, STEP)


def test_a_flat_spectrum_edge_is_refused():
    rows = np.zeros((2, 1000))
    rows[:, 500] = 1.0
    with pytest.raises(pulse.BadRecord):
        pulse.spectrum_figures(rows, STEP)


def test_typical_correlation_marks_the_unlike_slot_in_either_order():
    time = np.arange(0, BIT, STEP)
    one = gaussian_tone(time, 0.6e-9, 8e9, 3e9)
    late = gaussian_tone(time, 0.6e-9 + 25e-12, 8e9, 3e9)
    for rows, bits, odd in (([one, one, late, -one, -one], [1, 1, 1, 0, 0], 2),
                            ([-one, late, one, one, -one], [0, 1, 1, 1, 0], 1)):
        values = pulse.typical_correlation(np.array(rows), bits)
        assert np.argmin(values) == odd
        assert values[odd] < 0.9
        others = np.delete(values, odd)
        assert np.all(others > values[odd])
        assert np.all(others > 0.9)


def test_typical_correlation_needs_both_data_values():
    time = np.arange(0, BIT, STEP)
    one = gaussian_tone(time, 0.6e-9, 8e9, 3e9)
    with pytest.raises(BadRecord):
        pulse.typical_correlation(np.array([one, one]), [1, 1])
