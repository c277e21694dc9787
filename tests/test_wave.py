from pathlib import Path

import numpy as np
import pytest

from mimza.wave import BadRecord, crossings, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_a_good_record_is_read():
    time, waves = read_wrdata(CASES / "record_good.txt", ["out", "clk"])
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(waves["out"], [0.1, 0.2, 0.3])
    assert np.allclose(waves["clk"], [0, 1.2, 1.2])


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short_row.txt", "record_time_backwards.txt",
                                  "record_nan.txt", "record_empty.txt", "no_such_record.txt"])
def test_a_bad_record_fails(name):
    with pytest.raises(BadRecord):
        read_wrdata(CASES / name, ["out", "clk"])


def test_a_record_with_fewer_vectors_than_asked_fails():
    with pytest.raises(BadRecord):
        read_wrdata(CASES / "record_good.txt", ["out", "clk", "done"])


def test_crossings_keep_their_direction():
    time = np.arange(6.0)
    value = np.array([0, 1, 0, 1, 1, 0], dtype=float)
    assert np.allclose(crossings(time, value, 0.5), [0.5, 2.5])
    assert np.allclose(crossings(time, value, 0.5, rising=False), [1.5, 4.5])
