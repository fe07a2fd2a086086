"""Difference of the agreement bench."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import agreement  # noqa: E402


def test_gain_error_is_absolute_in_both_orders():
    assert agreement.gain_error_db(0.30, -0.10) == pytest.approx(0.40)
    assert agreement.gain_error_db(-0.10, 0.30) == pytest.approx(0.40)
    assert agreement.gain_error_db(6.0, 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None])
def test_gain_error_rejects_non_numbers(bad):
    with pytest.raises(agreement.AgreementError):
        agreement.gain_error_db(bad, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.gain_error_db(0.0, bad)
