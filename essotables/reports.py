"""Reports"""

from essotables.kit import ROOT

REPORTS = ROOT / "build" / "reports"


def significant(value: float) -> str:
    """Four significant digits"""
    return f"{value:.3e}"


def rules_report(rules, source: str, bound_pct: float) -> str:
    lines = [
        "# ISSO rules",
        "",
        f"Each rule is computed from the tables of {source} as written. The bound is {bound_pct} %.",
        "",
        "| model | table | column | rule | relative error (%) | result |",
        "|---|---|---|---|---|---|",
    ]
    for rule in rules:
        verdict = "pass" if abs(rule.percent) <= bound_pct else "FAIL"
        lines.append(f"| {rule.model} | [{rule.table}] | {rule.column} | {rule.rule} | "
                     f"{significant(rule.percent)} | {verdict} |")
    return "\n".join(lines) + "\n"


def resistance_report(resistance: dict, corners) -> str:
    lines = [
        "# Output resistance",
        "",
        "Resistance at Vcc/2, from the enabled I-V sweeps less the three-stated current.",
        "",
        "| cell | corner | Vcc (V) | pulldown (ohm) | pullup (ohm) |",
        "|---|---|---|---|---|",
    ]
    for (cell, corner_name), (pulldown, pullup) in resistance.items():
        vcc = next(corner.vdd for corner in corners if corner.name == corner_name)
        lines.append(f"| {cell} | {corner_name} | {vcc} | {pulldown:.2f} | {pullup:.2f} |")
    return "\n".join(lines) + "\n"


def interpolation_report(results: dict, bound_pct: float) -> str:
    lines = [
        "# Interpolation at unseen points",
        "",
        "Each written table is compared with direct ngspice operating points between its rows and in its last "
        "interval. The figure is |I_table - I_direct| / max(|I_direct|, 0.001 Imax), where Imax is the table's "
        f"largest magnitude. The bound is {bound_pct} %.",
        "",
        "| cell | corner | table | points | worst (%) | at (V) |",
        "|---|---|---|---|---|---|",
    ]
    for (cell, corner_name), misses in results.items():
        for table in dict.fromkeys(miss.table for miss in misses):
            mine = [miss for miss in misses if miss.table == table]
            worst = max(mine, key=lambda miss: miss.error)
            lines.append(f"| {cell} | {corner_name} | {table} | {len(mine)} | {significant(worst.percent)} | "
                         f"{worst.voltage:.4f} |")
    return "\n".join(lines) + "\n"
