"""Reports"""

from dataclasses import dataclass

from essotables.engine.kit import ROOT
from essotables.measure import edge
from essotables.measure.dc import MeasureError

REPORTS = ROOT / "build" / "reports"

# bound on the sum of an edge's terminal charges, against its internal charge
CLOSURE_BOUND_PCT = 1.0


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
        "Each table of build/ibis/measured/esso_drivers.ibs, written or left out, is compared with direct ngspice "
        "operating points between its rows and in its last interval. The figure is |I_table - I_direct| / "
        "max(|I_direct|, 0.001 Imax), where Imax is the table's largest magnitude."
        f" The bound is {bound_pct} %.",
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


def capacitance_report(measured: dict, corners) -> str:
    lines = [
        "# Three-state capacitance",
        "",
        "EN low, PAD ramped from 0 to Vcc and back in 1 ns. Each figure is the charge over the swing, averaged over "
        "both ramps. C_comp_pullup and C_comp_pulldown are the charges that return through VDD and VSS.",
        "",
        "| cell | corner | C_comp (fF) | C_comp_pullup (fF) | C_comp_pulldown (fF) | sum less C_comp (%) |",
        "|---|---|---|---|---|---|",
    ]
    for (cell, corner_name), value in measured.items():
        capacitance = value.capacitance
        lines.append(f"| {cell} | {corner_name} | {capacitance.total * 1e15:.3f} | {capacitance.pullup * 1e15:.3f} | "
                     f"{capacitance.pulldown * 1e15:.3f} | {significant(100 * capacitance.split_error)} |")
    return "\n".join(lines) + "\n"


@dataclass
class Closure:
    where: str
    closure: float
    internal: float

    @property
    def percent(self) -> float:
        return 100.0 * abs(self.closure) / abs(self.internal)


def closures(measured: dict) -> list[Closure]:
    """Kirchhoff closure of every edge against its internal charge"""
    found = []
    for (cell, corner_name), value in measured.items():
        for (load, kind), item in value.edges.items():
            internal = edge.internal_charge(item, value.capacitance.pullup, value.capacitance.pulldown)
            found.append(Closure(f"{cell} {corner_name} {kind} into {load}", item.closure, internal))
    return found


def worst_closure(measured: dict) -> Closure:
    found = closures(measured)
    if not found:
        raise ValueError("no edge was measured")
    return max(found, key=lambda item: item.percent)


def checked_closure(measured: dict, bound_pct: float = CLOSURE_BOUND_PCT) -> Closure:
    """The worst closure, which must be within its bound for the models to be written"""
    worst = worst_closure(measured)
    if not worst.percent <= bound_pct:
        raise MeasureError(f"Kirchhoff's law closes to {significant(worst.percent)} % of the internal charge of "
                                f"{worst.where}, past the bound of {bound_pct} %")
    return worst


def edges_report(measured: dict, corners) -> str:
    lines = [
        "# Edges",
        "",
        "Each edge of A runs with EN high into 50 ohm to the pullup reference, 50 ohm to the pulldown reference, and "
        "1 Gohm to the pulldown reference (open). The window starts at the input's 50 % crossing and ends when the "
        f"VDD, VSS, fixture and A currents stay within {100 * edge.WINDOW_TOLERANCE:g} % of their own peaks of their "
        "final values. Charges are "
        "integrated over the window, positive into the cell. The closure is the sum of all five, against the "
        "internal charge (VDD charge less the load part that VDD supplied).",
        "",
        "| cell | corner | load | edge | window (ns) | PAD (V) | 20-80 % (ps) | Q_VDD (pC) | Q_VSS (pC) | "
        "Q_fixture (pC) | Q_A (fC) | Q_EN (fC) | internal (pC) | closure (fC) | closure (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (cell, corner_name), value in measured.items():
        for (load, kind), item in value.edges.items():
            internal = edge.internal_charge(item, value.capacitance.pullup, value.capacitance.pulldown)
            low, high = edge.transition_time(item)
            charges = {terminal: item.charge(terminal) for terminal in edge.TERMINALS}
            lines.append(
                f"| {cell} | {corner_name} | {load} | {kind} | {item.window * 1e9:.3f} | "
                f"{item.start_voltage:.4f} to {item.end_voltage:.4f} | {(high - low) * 1e12:.1f} | "
                f"{charges['vdd'] * 1e12:.4f} | {charges['vss'] * 1e12:.4f} | {charges['fixture'] * 1e12:.4f} | "
                f"{charges['a'] * 1e15:.3f} | {charges['en'] * 1e15:.4f} | {internal * 1e12:.4f} | "
                f"{item.closure * 1e15:.3e} | {significant(100 * abs(item.closure) / abs(internal))} |")
    return "\n".join(lines) + "\n"


def charge_split_report(splits, hidden, late: dict | None = None) -> str:
    if not isinstance(hidden, dict):
        raise MeasureError(f"the charge split report needs the hidden charge of every driver and corner, "
                           f"not {hidden!r}")
    if not splits:
        raise MeasureError("no edge was split")

    # stop on a closure past its bound, as the build does
    worst = max(splits, key=lambda item: item.closure_share)
    if not 100 * worst.closure_share <= CLOSURE_BOUND_PCT:
        raise MeasureError(f"Kirchhoff's law closes to {significant(100 * worst.closure_share)} % of the internal "
                           f"charge of {worst.cell} {worst.load} {worst.edge} at {worst.corner}, past the bound of "
                           f"{CLOSURE_BOUND_PCT} %")

    # check the hidden charge of every driver and corner
    def pair(cell: str, corner_name: str, kind: str) -> tuple[float, float]:
        charges = hidden.get((cell, corner_name))
        if charges is None:
            raise MeasureError(f"no hidden charge was given for {cell} at {corner_name}")
        try:
            short, long = (float(value) for value in charges[kind])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"the {kind} hidden charge of {cell} at {corner_name} is not a pair of charges at "
                               "1.25 ns and 5 ns") from None
        if not (-float("inf") < short < float("inf") and -float("inf") < long < float("inf")) or short == 0.0:
            raise MeasureError(f"the {kind} hidden charge of {cell} at {corner_name} is {short} C at 1.25 ns and "
                               f"{long} C at 5 ns, not finite and non-zero")
        return short, long

    keys = list(dict.fromkeys([(item.cell, item.corner) for item in splits] + list(hidden)))
    charges = {(cell, corner_name, kind): pair(cell, corner_name, kind)
               for cell, corner_name in keys for kind in edge.EDGES}

    lines = [
        "# Charge split",
        "",
        "Every edge of A was run with EN high into 50 ohm to the pullup reference, 50 ohm to the pulldown reference "
        "and 1 Gohm to the pulldown reference (open). The VDD, VSS, fixture, A and EN charges were integrated apart "
        "over the edge's window, positive into the cell, and no static current is subtracted. The hidden charge "
        "comes from runs of its own, in which A toggles with EN low. Charges are in coulombs.",
        "",
        "| part | definition |",
        "|---|---|",
        "| load | charge that leaves PAD into the fixture, from the fixture's own source, plus C_comp_pulldown "
        "(rising) or C_comp_pullup (falling) times the swing |",
        "| internal | Q_VDD less the load part, which is the charge of the pre-driver and the crowbar current |",
        "| hidden | Q_VDD per input edge with EN low: the mean of a burst of eight edges from the settled state, "
        "at a toggle interval of 1.25 ns (the power check) and of 5 ns |",
        "",
        "The closure is the sum of the five terminal charges as a share of the internal charge, and it must be "
        f"within {CLOSURE_BOUND_PCT} %. The VSS departures take Q_VSS and I_VSS out of the cell through VSS, so "
        "they are zero when the VSS current equals the VDD current, and positive when more leaves through VSS than "
        "enters through VDD. The charge departure is (Q_VSS - Q_VDD) / Q_VDD. The peak departure is the peak of "
        "|I_VSS - I_VDD| over the peak of |I_VDD|, both over the window. Note that Kirchhoff's law makes the "
        "charge departure equal to (Q_fixture + Q_A + Q_EN) / Q_VDD, with all three into the cell, so into either "
        "50 ohm load it is set by the load current. The peak departure also shows VSS current that flows at "
        "another time than the VDD current.",
    ]

    # add one table of edges for each driver
    cells = list(dict.fromkeys(cell for cell, _ in keys))
    lines += ["", "## Edges"]
    for cell in cells:
        mine = [item for item in splits if item.cell == cell]
        if not mine:
            continue
        lines += [
            "",
            f"### {cell}",
            "",
            "| corner | load | edge | Q_VDD (C) | load (C) | internal (C) | closure (% of internal) | "
            "VSS charge departure (%) | peak departure (%) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for item in mine:
            lines.append(f"| {item.corner} | {item.load} | {item.edge} | {significant(item.q_vdd)} | "
                         f"{significant(item.load_part)} | {significant(item.internal)} | "
                         f"{significant(100 * item.closure_share)} | {significant(100 * item.charge_departure)} | "
                         f"{significant(100 * item.peak_departure)} |")

    # add one table of hidden charge for each driver
    lines += [
        "",
        "## Hidden charge",
        "",
        "The change is the charge at 5 ns less that at 1.25 ns, as a share of the charge at 1.25 ns. The first "
        "period of a burst draws nearly all of it, because the stack nodes that sat at their DC levels are charged "
        "by the first edges, so a rising and a falling edge hold the same mean.",
    ]
    for cell in cells:
        lines += [
            "",
            f"### {cell}",
            "",
            "| corner | input edge | at 1.25 ns (C) | at 5 ns (C) | change (%) |",
            "|---|---|---|---|---|",
        ]
        for name, corner_name in keys:
            if name != cell:
                continue
            for kind in edge.EDGES:
                short, long = charges[(cell, corner_name, kind)]
                lines.append(f"| {corner_name} | {kind} | {significant(short)} | {significant(long)} | "
                             f"{significant(100 * (long - short) / abs(short))} |")

    # add the last period of each burst, which is what toggling without end draws
    if late is not None:
        lines += [
            "",
            "## Last period of the burst",
            "",
            "The VDD charge of the last of the four periods of the burst at 1.25 ns, over its two edges. It is what "
            "a pattern that toggles for long draws per period, and it still falls from one period to the next, "
            "because the stack nodes settle slowly. It is also near the resolution of the runs, so it is reported "
            "and not written.",
            "",
            "| driver | corner | last period (C) | burst per period (C) |",
            "|---|---|---|---|",
        ]
        for cell, corner_name in keys:
            if (cell, corner_name) not in late:
                raise MeasureError(f"no last-period charge was given for {cell} at {corner_name}")
            short, _ = charges[(cell, corner_name, "rising")]
            lines.append(f"| {cell} | {corner_name} | {significant(late[(cell, corner_name)])} | "
                         f"{significant(2 * short)} |")
    return "\n".join(lines) + "\n"
