# ==============================================================================
# test_ratio.py  In-phase ratio of two phasors
# ==============================================================================
import cmath
import math

import pytest

from measure import MeasureError, in_phase_ratio


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_ratio_and_sign(sign):
    drain = 0.17 * cmath.exp(0.3j)
    assert in_phase_ratio(sign * 0.9 * drain, drain) == pytest.approx(sign * 0.9, rel=1e-9)


def test_quadrature_part_is_left_out():
    drain = 0.2 * cmath.exp(-1.1j)
    tap = 0.9 * drain * cmath.exp(1j * math.radians(60))
    assert in_phase_ratio(tap, drain) == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("x, reference", [(0.1, 0.0), (complex("nan"), 1.0), (1.0, complex("inf"))])
def test_no_reference_fails(x, reference):
    with pytest.raises(MeasureError):
        in_phase_ratio(x, reference)
