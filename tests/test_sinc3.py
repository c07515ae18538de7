"""sinc3 filter of the transistor readings, against cases computed by hand."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sinc3  # noqa: E402


def test_kernel_ratio_4_by_hand():
    # [1 1 1 1] convolved with itself twice: 1 3 6 10 12 12 10 6 3 1, sum 64 = 4^3
    assert list(sinc3.kernel(4) * 64) == [1, 3, 6, 10, 12, 12, 10, 6, 3, 1]


def test_reading_ratio_4_by_hand():
    bits = [1, 1, -1, 1, 1, 1, -1, 1, 1, 1]
    # (1 + 3 - 6 + 10 + 12 + 12 - 10 + 6 + 3 + 1) / 64 = 32 / 64
    assert sinc3.reading(bits, m=4) == pytest.approx(0.5)
    assert sinc3.reading([1 if b > 0 else 0 for b in bits], m=4) == pytest.approx(0.5)


def test_ratio_32_constant_alternating_and_start():
    assert sinc3.reading([1] * 94, m=32) == pytest.approx(1.0)
    # f_s/2 is a zero of sinc3/32
    assert sinc3.reading([(-1) ** i for i in range(94)], m=32) == pytest.approx(0.0, abs=1e-12)
    bits = [-1] * 10 + [1] * 94
    assert sinc3.reading(bits, m=32, start=10) == pytest.approx(1.0)
    assert len(sinc3.outputs([1] * (94 + 64), m=32)) == 3


def test_too_few_bits_is_an_error():
    with pytest.raises(ValueError, match="too few bits"):
        sinc3.reading([1] * 93, m=32)
