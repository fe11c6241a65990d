"""Scale factor k of the gate-modulation tables"""

import pytest

from essotables.measure.isso import scale_factor
from essotables.table import Table


def test_summit_pullup_example():
    # Ksso_pu(50 mV) = -28.1067 mA / -30.16485 mA
    table = Table([[0.0, 0.05]], [-30.16485e-3, -28.1067e-3])
    k = scale_factor(table, 0.05)
    print(f"Ksso_pu = {k:.4f}")
    assert round(float(k), 4) == 0.9318


def test_summit_pulldown_example():
    # Ksso_pd(50 mV) = 34.83905 mA / 37.13536 mA
    table = Table([[0.0, 0.05]], [37.13536e-3, 34.83905e-3])
    k = scale_factor(table, 0.05)
    print(f"Ksso_pd = {k:.4f}")
    assert round(float(k), 4) == 0.9382


def test_bird98_example():
    # 100 mA at the nominal 5 V, 90 mA at 4.5 V
    table = Table([[4.5, 5.0]], [90e-3, 100e-3])
    k = scale_factor(table, 4.5, nominal=5.0)
    print(f"k(4.5 V) = {k:.4f}")
    assert round(float(k), 4) == 0.9


def test_zero_reference_fails():
    table = Table([[0.0, 0.05]], [0.0, 1e-3])
    with pytest.raises(ValueError, match="no scale"):
        scale_factor(table, 0.05)
