"""ISSO rules and interpolation figures against hand calculations"""

import numpy
import pytest

from essotables import reports
from essotables.engine.kit import Corner
from essotables.ibis.model import IbisFile, IVTable, Model
from essotables.proof import ibis as proof_ibis
from essotables.proof.ibis import Miss, ProofError, interpolation_checks, isso_rules, worst

VOLTAGE = numpy.array([-1.95, 0.0, 0.9, 1.6, 1.8, 1.95, 3.9])
OFFSET = numpy.array([-1.95, 0.0, 0.05, 1.6, 1.8, 1.95])


def table(values):
    values = numpy.array(values, dtype=float)
    return IVTable(VOLTAGE if values.size == VOLTAGE.size else OFFSET, values, values * 0.8, values * 1.2)


def model(isso_pd_zero=37.13536e-3, isso_pd_vcc=0.0):
    # pulldown 37.0 mA at 1.8 V; ISSO PD 37.13536 mA at x = 0 (the summit's figure)
    pulldown = [-0.05, 0.0, 0.0270, 0.0352, 0.0370, 0.0380, 0.060]
    pullup = [0.05, 0.0, -0.0270, -0.0300, -0.030, -0.031, -0.060]
    gnd = [-0.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    power = [-0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    isso_pd = [0.08, isso_pd_zero, 0.03483905, 0.002, isso_pd_vcc, -0.0001]
    isso_pu = [-0.07, -0.030, -0.0281067, -0.002, 0.0, 0.0001]
    tables = {"Pulldown": table(pulldown), "Pullup": table(pullup), "GND Clamp": table(gnd),
              "POWER Clamp": table(power), "ISSO PD": table(isso_pd), "ISSO PU": table(isso_pu)}
    # the min and max columns scale together, so their rules match typ except at Vcc, which differs
    return Model("esso_driver_1v8", "3-state", (1.8, 1.6, 1.95), (25, 100, -40), tables)


def figures(rules, table_name, column):
    return {rule.rule: rule.percent for rule in rules if rule.table == table_name and rule.column == column}


def test_rules_by_hand():
    rules = isso_rules(IbisFile("x.ibs", "0", "s", [], "c", "m", [], [model()]))
    pd = figures(rules, "ISSO PD", "typ")
    # (37.13536 - 37.0) / 37.0 = 0.36584 %; 0 / 37.13536 = 0
    print("ISSO PD typ:", pd)
    assert pd["Isso(0) = I(Vcc)"] == pytest.approx(0.365838, rel=1e-5)
    assert pd["Isso(Vcc) = 0"] == 0.0
    pu = figures(rules, "ISSO PU", "typ")
    # (-30.0 - -30.0) / -30.0 = 0
    assert pu["Isso(0) = I(Vcc)"] == pytest.approx(0.0, abs=1e-12)
    # min column: Vcc is 1.6 V, pulldown 0.8 * 35.2 mA, ISSO PD 0.8 * 37.13536 mA
    pd_min = figures(rules, "ISSO PD", "min")
    assert pd_min["Isso(0) = I(Vcc)"] == pytest.approx((37.13536 - 35.2) / 35.2 * 100, rel=1e-6)
    assert pd_min["Isso(Vcc) = 0"] == pytest.approx(0.002 / 0.03713536 * 100, rel=1e-6)


def test_rule_bound_in_the_report():
    # 0.1001 % is just past the bound, 0.0999 % just inside, in either sign
    rules = [proof_ibis.Rule("m", "ISSO PD", "typ", "Isso(0) = I(Vcc)", value) for value in (0.000999, -0.001001)]
    text = reports.rules_report(rules, "x.ibs", proof_ibis.RULE_BOUND_PCT)
    print(text)
    assert "| 9.990e-02 | pass |" in text
    assert "| -1.001e-01 | FAIL |" in text


def test_rules_need_rows_on_the_grid():
    broken = model()
    broken.tables["ISSO PD"] = IVTable(OFFSET + 0.01, *(getattr(broken.tables["ISSO PD"], c) for c in ("typ", "min", "max")))
    with pytest.raises(ProofError, match="no row at 0.0 V"):
        isso_rules(IbisFile("x.ibs", "0", "s", [], "c", "m", [], [broken]))
    missing = model()
    del missing.tables["ISSO PU"]
    with pytest.raises(ProofError, match=r"has no \[ISSO PU\]"):
        isso_rules(IbisFile("x.ibs", "0", "s", [], "c", "m", [], [missing]))
    zero = model(isso_pd_zero=0.0)
    with pytest.raises(ProofError, match="zero current"):
        isso_rules(IbisFile("x.ibs", "0", "s", [], "c", "m", [], [zero]))


def test_check_points_and_model_values_by_hand():
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25)
    checks = interpolation_checks(model(), corner)
    pulldown = [check for check in checks if check.table == "Pulldown"]
    # midpoints of 7 rows, and a quarter into the last interval: 1.95 + 0.25 * 1.95 = 2.4375
    assert [round(check.voltage, 6) for check in pulldown] == [-0.975, 0.45, 1.25, 1.7, 1.875, 2.925, 2.4375]
    # at 1.25 V: 27.0 mA + (1.25 - 0.9) / 0.7 * 8.2 mA = 31.1 mA
    assert pulldown[2].model_value == pytest.approx(0.0311)
    assert pulldown[2].scale == pytest.approx(0.060)
    # the pullup at 1.25 V relative to VDD puts PAD at 0.55 V
    pullup = [check for check in checks if check.table == "Pullup"]
    assert pullup[2].states[0].pad == pytest.approx(0.55)
    # ISSO PU at x = 0.025 V lowers VDD to 1.775 V: -30.0 + 0.5 * 1.8933 mA
    isso_pu = [check for check in checks if check.table == "ISSO PU"]
    assert isso_pu[1].states[0].vdd == pytest.approx(1.775)
    assert isso_pu[1].model_value == pytest.approx(-0.02905335)


def test_corner_must_match_the_column():
    with pytest.raises(ProofError, match="1.8 V, corner .* at 1.7 V"):
        interpolation_checks(model(), Corner("tt_nokit", "tt", 1.7, 25))


def test_worst_takes_the_largest_in_either_order():
    small = Miss("Pulldown", 0.1, 1.0, 1.0, 0.01)
    large = Miss("Pullup", 0.2, 1.0, 1.0, 0.02)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(ProofError, match="no interpolation point"):
        worst([])
