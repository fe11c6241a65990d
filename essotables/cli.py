"""essotables command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from essotables import reports
from essotables.characterise import BUSES, LIBRARIES, SHAPES, characterise
from essotables.engine.cache import Cache
from essotables.engine.decks import DeckError, project_header, project_netlist, render, signoff_sources
from essotables.engine.files import write_atomic
from essotables.engine.kit import ROOT, KitError, corner_by_name, find_kit, read_corners
from essotables.engine.ngspice import SimulationError
from essotables.ibis import companion
from essotables.ibis.companion import CompanionError
from essotables.ibis.model import IbisError, IbisFile, Pin, PinMapping
from essotables.ibis.reader import read_ibs
from essotables.ibis.writer import write_ibs
from essotables.liberty import tables as liberty_tables
from essotables.liberty import verilog
from essotables.liberty import writer as liberty_writer
from essotables.measure import edge, split, timing
from essotables.measure.dc import MeasureError
from essotables.measure.rows import RowError
from essotables.playback import behaviour as playback_model
from essotables.playback import figures as playback_figures
from essotables.playback import report as playback_report
from essotables.playback import run as playback_run
from essotables.proof import arcs, sta
from essotables.proof import ibis as proof_ibis
from essotables.table import TableError

IBIS_FILE = ROOT / "build" / "ibis" / "esso_drivers.ibs"
LIBERTY_DIR = ROOT / "build" / "lib"
SAMPLE = "esso_io_1v8__tt_025C_1v80.lib"
COMPANION_FILE = IBIS_FILE.with_suffix(".vss.csv")
START_DELAY_FILE = IBIS_FILE.with_suffix(".predriver.csv")
PLAYBACK_COMMAND = "essotables playback"
COMMAND = "essotables build"
TEMPLATES = ("iv", "isso", "edge", "offcap", "timing", "hidden")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="essotables")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise the drivers at every corner and write the models")
    build.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    build.add_argument("--no-cache", action="store_true", help="simulate every point again")

    playback = commands.add_parser("playback", help="play the written models back against the transistor netlists")
    playback.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    playback.add_argument("--no-cache", action="store_true", help="simulate every run again")

    bench = commands.add_parser("bench", help="print the figures of a signoff bench")
    bench.add_argument("name", choices=["ibis", "power", "arcs", "playback"])
    bench.add_argument("--cell", required=True)
    bench.add_argument("--ibis", default=str(IBIS_FILE))

    deck = commands.add_parser("deck", help="print a measurement deck, to run by hand with ngspice -b")
    deck.add_argument("template", choices=TEMPLATES)
    deck.add_argument("--cell", required=True)
    deck.add_argument("--corner", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            return build_models(arguments.jobs, not arguments.no_cache)
        if arguments.command == "playback":
            return run_playback(arguments.jobs, not arguments.no_cache)
        if arguments.command == "bench" and arguments.name == "playback":
            return run_playback_bench(arguments.cell)
        if arguments.command == "bench" and arguments.name == "power":
            return run_power_bench(arguments.cell)
        if arguments.command == "bench" and arguments.name == "arcs":
            return run_arcs_bench(arguments.cell)
        if arguments.command == "bench":
            return run_bench(arguments.cell, Path(arguments.ibis))
        return print_deck(arguments.template, arguments.cell, arguments.corner)
    except (KitError, DeckError, SimulationError, MeasureError, IbisError, proof_ibis.ProofError,
            TableError, RowError, CompanionError, liberty_writer.LibertyError, verilog.VerilogError, sta.StaError,
            playback_run.PlaybackError, playback_model.BehaviourError, playback_figures.FigureError) as error:
        print(f"essotables: {error}", file=sys.stderr)
        return 1


def library_of(cell: str) -> str:
    for library, cells in LIBRARIES.items():
        if cell in cells:
            return library
    raise KitError(f"no library holds cell {cell!r}; known cells: {', '.join(sum(LIBRARIES.values(), []))}")


def build_models(workers: int | None, use_cache: bool) -> int:
    start = time.monotonic()
    libraries = list(LIBRARIES)
    for library in libraries:
        print(f"characterising {', '.join(LIBRARIES[library])} at every corner of {library}", flush=True)
    results, stats = characterise(libraries, workers=workers, cache=Cache() if use_cache else None,
                                  progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    measured = {key: value for result in results for key, value in result.measured.items()}
    closure = reports.checked_closure(measured)

    # write the IBIS file and its companion, then check the IBIS file as written
    notes = [f"Corner {corner.column} of {result.library}: {corner.name}"
             for result in results for corner in result.corners]
    notes += [f"The VSS current of every edge is in {COMPANION_FILE.name}, on the time points",
              "of its [Composite Current]. IBIS 5.0 has no keyword for it.",
              "Currents are positive into the buffer's pin."]
    pins, mapping = _pins(results)
    ibs = IbisFile(
        file_name=IBIS_FILE.name,
        file_rev="0.2",
        source="essotables, from the sky130A device models in ngspice",
        notes=notes,
        component="esso_drivers",
        manufacturer="essotables",
        pins=pins,
        models=[model for result in results for model in result.models],
        header_comment=[f"Generated by '{COMMAND}' from the sky130A device models.",
                        f"models/{IBIS_FILE.name} is a copy of build/ibis/{IBIS_FILE.name}."],
        pin_mapping=mapping,
    )
    IBIS_FILE.parent.mkdir(parents=True, exist_ok=True)
    write_ibs(IBIS_FILE, ibs)
    companion.write_csv(COMPANION_FILE, _companion(results),
                        [f"Generated by '{COMMAND}' with {IBIS_FILE.name}.",
                         "Time in s from the input's 50 % crossing, PAD in V, currents in A into the buffer's pins."])
    start_delay_file = START_DELAY_FILE
    companion.write_start_delays(
        start_delay_file, [table for result in results for table in result.start_delays.values()],
        [f"Generated by '{COMMAND}' with {IBIS_FILE.name}.",
         "The start delay is the time from A's 50 % crossing to the 50 % crossing of the output gate that turns on "
         "(pug falling on a rising edge into 50 ohm to VSS, pdg rising on a falling edge into 50 ohm to VDD), "
         "with VSS at 0 V and VDD at the supply.",
         "The shift is the start delay less the start delay at the corner's Vcc.",
         "vcc and supply in V, delay and shift in s."])
    print(f"  wrote {IBIS_FILE} and {COMPANION_FILE.name}", flush=True)
    print(f"  wrote {start_delay_file.name}", flush=True)

    # reports
    written = read_ibs(IBIS_FILE)
    rules = proof_ibis.isso_rules(written)
    corners = [corner for result in results for corner in result.corners]
    write_atomic(reports.REPORTS / "isso_rules.md",
                 reports.rules_report(rules, f"build/ibis/{IBIS_FILE.name}", proof_ibis.RULE_BOUND_PCT))
    write_atomic(reports.REPORTS / "output_resistance.md",
                 reports.resistance_report({key: value.resistance for key, value in measured.items()}, corners))
    write_atomic(reports.REPORTS / "c_comp.md", reports.capacitance_report(measured, corners))
    write_atomic(reports.REPORTS / "edges.md", reports.edges_report(measured, corners))
    for (cell, corner), value in measured.items():
        pulldown, pullup = value.resistance
        capacitance = value.capacitance
        print(f"  {cell} {corner}: pulldown {pulldown:.2f} ohm, pullup {pullup:.2f} ohm at Vcc/2, "
              f"C_comp {capacitance.total * 1e15:.2f} fF ({capacitance.pullup * 1e15:.2f} fF to VDD, "
              f"{capacitance.pulldown * 1e15:.2f} fF to VSS)")
    worst = max(rules, key=lambda rule: abs(rule.value))
    print(f"  worst ISSO rule: {reports.significant(abs(worst.percent))} % "
          f"({worst.model} [{worst.table}] {worst.column}, {worst.rule})")
    print(f"  worst Kirchhoff closure: {reports.significant(closure.percent)} % of the internal charge "
          f"({closure.where})")
    print("  wrote build/reports/isso_rules.md, output_resistance.md, c_comp.md and edges.md")
    print(f"  {stats}; {time.monotonic() - start:.1f} s", flush=True)

    # Liberty of each library, with timing, internal, hidden and leakage power
    print("characterising timing and power for Liberty", flush=True)
    header = liberty_writer.kit_header()
    corners = {result.library: result.corners for result in results}
    pads = {key: value.capacitance for key, value in measured.items()}
    tables, stats = liberty_tables.characterise(LIBRARIES, find_kit(), corners, pads, SHAPES, header, workers=workers,
                                         cache=Cache() if use_cache else None,
                                         progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    for name, cells in LIBRARIES.items():
        paths = {}
        for corner in corners[name]:
            comments = [f"Generated by '{COMMAND}' from the sky130A device models in ngspice.",
                        "index_2 of every table is the total net capacitance on PAD, its own capacitance included,",
                        "as OpenSTA looks tables up. The cells have no layout yet, so their area is 0.",
                        f"models/{SAMPLE} is a copy of build/lib/{SAMPLE}."]
            text = liberty_writer.write(liberty_tables.library_group(name, corner, cells, tables, header, comments))
            paths[corner.name] = write_atomic(LIBERTY_DIR / f"{name}__{corner.name}.lib", text)
        verilog.write_models(paths, cells)
        print(f"  wrote {', '.join(path.name for path in paths.values())} and the Verilog models", flush=True)

    # charge split of every edge, with the hidden charge at both intervals
    hidden = {key: {"rising": (value.scalars["hidden_check_charge"], value.scalars["hidden_second_charge"]),
                    "falling": (value.scalars["hidden_check_charge"], value.scalars["hidden_second_charge"])}
              for key, value in tables.items()}
    late = {key: value.scalars["hidden_check_late"] for key, value in tables.items()}
    write_atomic(reports.REPORTS / "charge_split.md",
                 reports.charge_split_report(split.measured_splits(measured), hidden, late))
    print(f"  wrote build/reports/charge_split.md; {time.monotonic() - start:.1f} s")
    return 0


def _pins(results) -> tuple[list[Pin], list[PinMapping]]:
    """A PAD pin for each driver and the supply pins of every domain"""
    pins, mapping = [], []
    for result in results:
        power, ground = BUSES[result.library]
        for model in result.models:
            name = str(len(pins) + 1)
            pins.append(Pin(name, f"PAD_{model.name.removeprefix('esso_driver_').upper()}", model.name))
            mapping.append(PinMapping(name, ground, power, ground, power))
    for result in results:
        power, ground = BUSES[result.library]
        for bus, kind in ((power, "POWER"), (ground, "GND")):
            name = str(len(pins) + 1)
            pins.append(Pin(name, bus, kind))
            if kind == "POWER":
                mapping.append(PinMapping(name, "NC", bus, "NC", "NC"))
            else:
                mapping.append(PinMapping(name, bus, "NC", "NC", "NC"))
    return pins, mapping


def _companion(results) -> list[companion.Edge]:
    edges = []
    for result in results:
        by_column = {corner.column: corner for corner in result.corners}
        for (cell, load, kind), rows in result.companion.items():
            for column, corner in by_column.items():
                edges.append(companion.Edge(cell, corner.name, column, load, edge.LOADS[load][0],
                                            edge.reference(corner.vdd, load), kind, rows.time,
                                            rows.pad[column], rows.vdd[column], rows.vss[column]))
    return edges


def run_bench(cell: str, ibis_path: Path) -> int:
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise DeckError("SIGNOFF_CORNER is not set; a bench runs under 'signoff run'")
    library = library_of(cell)
    corner = corner_by_name(corner_name, library)
    if not ibis_path.is_file():
        raise proof_ibis.ProofError(f"{ibis_path} is missing; run '{COMMAND}' first")
    written = read_ibs(ibis_path)
    models = [model for model in written.models if model.name == cell]
    if len(models) != 1:
        raise proof_ibis.ProofError(f"{ibis_path} has no single [Model] {cell}")
    model = models[0]

    # rules of this corner's column
    rules = [rule for rule in proof_ibis.isso_rules(written) if rule.model == cell and rule.column == corner.column]
    names = {("ISSO PD", "Isso(0) = I(Vcc)"): "isso_pd_match_pct", ("ISSO PD", "Isso(Vcc) = 0"): "isso_pd_zero_pct",
             ("ISSO PU", "Isso(0) = I(Vcc)"): "isso_pu_match_pct", ("ISSO PU", "Isso(Vcc) = 0"): "isso_pu_zero_pct"}
    for rule in rules:
        print(f"{names[(rule.table, rule.rule)]} = {abs(rule.percent):.4g}", flush=True)

    # consistency of the file with itself
    print(f"c_comp_split_pct = {abs(100 * proof_ibis.split_error(model, corner.column)):.4g}", flush=True)
    results = proof_ibis.consistency(model, corner.column)
    for check, figure, scale in (("end voltage", "end_voltage_pct", 100.0),
                                 ("composite end", "end_current_pct", 100.0),
                                 ("composite time", "time_points_ps", 1e12),
                                 ("ramp dV", "ramp_dv_pct", 100.0)):
        worst = proof_ibis.worst_check(results, check)
        print(f"# worst {check}: {worst.where}", flush=True)
        print(f"{figure} = {worst.value * scale:.4g}", flush=True)

    # direct runs on signoff's own header and netlist
    header, netlist = signoff_sources()
    direct = proof_ibis.direct_runs(model, corner, find_kit(), library, header, netlist, SHAPES[library])
    misses = proof_ibis.interpolation_misses(direct["checks"], direct["currents"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    write_atomic(folder / "interpolation.md",
                 reports.interpolation_report({(cell, corner.name): misses}, proof_ibis.INTERPOLATION_BOUND_PCT))
    worst = proof_ibis.worst(misses)
    print(f"# worst interpolation point: [{worst.table}] at {worst.voltage:.4f} V, "
          f"table {worst.model_value:.6e} A, ngspice {worst.direct:.6e} A", flush=True)
    print(f"interpolation_pct = {worst.percent:.4g}", flush=True)
    waves = proof_ibis.waveform_misses(model, corner.column, direct["edges"])
    for table, figure in (("V-t", "waveform_pct"), ("I-t", "composite_pct")):
        mine = [miss for miss in waves if miss.table == table]
        if not mine:
            raise proof_ibis.ProofError(f"no {table} table was checked")
        miss = max(mine, key=lambda item: item.error)
        print(f"# worst {table} point: {miss.where} at {miss.time * 1e12:.2f} ps, "
              f"table {miss.model_value:.6e}, ngspice {miss.direct:.6e}", flush=True)
        print(f"{figure} = {miss.percent:.4g}", flush=True)
    return 0


def written_library(cell: str) -> tuple[str, object, Path]:
    """Library, corner and written Liberty file of a cell at the corner that signoff sets"""
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise DeckError("SIGNOFF_CORNER is not set; a bench runs under 'signoff run'")
    name = library_of(cell)
    corner = corner_by_name(corner_name, name)
    path = LIBERTY_DIR / f"{name}__{corner.name}.lib"
    if not path.is_file():
        raise proof_ibis.ProofError(f"{path} is missing; run '{COMMAND}' first")
    return name, corner, path


def run_arcs_bench(cell: str) -> int:
    """Delay and slew tables against direct ngspice runs at unseen points, on signoff's header and netlist"""
    name, corner, path = written_library(cell)
    header, netlist = signoff_sources()
    arcs.bench(cell, name, corner, path, liberty_tables.plan(liberty_writer.kit_header()), header, netlist,
               SHAPES[name], find_kit().version, Path(os.environ.get("SIGNOFF_DIR", ".")))
    return 0


def run_power_bench(cell: str) -> int:
    """Supply power of one instance in ngspice against OpenSTA's report_power of the written library"""
    name, corner, path = written_library(cell)

    # ngspice on signoff's own header and netlist
    header, netlist = signoff_sources()
    found = liberty_tables.power_runs(cell, name, corner, find_kit(), liberty_writer.kit_header(), SHAPES[name], header,
                                      netlist)

    # OpenSTA on the written library, at the same load, slew and toggle interval
    load, slew = liberty_tables.POWER_LOAD * 1e12, liberty_tables.POWER_SLEW * 1e9
    checks = {
        "power_pct": (found["enabled"], sta.report_power(path, cell, load, liberty_tables.INTERVAL * 1e9, slew, True)),
        "hidden_power_pct": (found["hidden_check"],
                             sta.report_power(path, cell, load, liberty_tables.INTERVAL * 1e9, slew, False)),
        "hidden_power_5ns_pct": (found["hidden_second"],
                                 sta.report_power(path, cell, load, liberty_tables.SECOND_INTERVAL * 1e9, slew, False)),
    }
    print(f"# {cell} at {corner.name}: load {load:.4g} pF, slew {slew:.4g} ns; the EN-low runs set PAD's "
          "activity to zero, because OpenSTA ignores three_state", flush=True)
    for figure, (ngspice_power, report) in checks.items():
        check = liberty_tables.PowerCheck(ngspice_power, report.total)
        print(f"# {figure}: ngspice {ngspice_power:.6e} W, OpenSTA {report.total:.6e} W (internal "
              f"{report.internal:.4e}, switching {report.switching:.4e}, leakage {report.leakage:.4e})", flush=True)
        print(f"{figure} = {check.percent:.4g}", flush=True)
    return 0


def run_playback(workers: int | None, use_cache: bool) -> int:
    """Every variant of every driver and corner in the four setups, with the convergence run and the report"""
    start = time.monotonic()
    sources = playback_run.read_sources(IBIS_FILE, COMPANION_FILE, START_DELAY_FILE)
    kit = find_kit()
    cache = Cache() if use_cache else None
    targets = [(cell, corner, project_header(kit, corner), project_netlist([cell]))
               for library, cells in LIBRARIES.items() for corner in read_corners(library) for cell in cells]
    print(f"playing back {len(targets)} drivers and corners in four setups", flush=True)
    comparisons, stats = playback_run.playback(targets, sources, workers=workers, cache=cache,
                                               kit_version=kit.version,
                                               progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}; {time.monotonic() - start:.1f} s", flush=True)
    for kind, (count, seconds) in playback_run.run_times(stats).items():
        print(f"  {count} {kind} decks simulated, {seconds:.1f} s of load and run in all", flush=True)

    # convergence of the step at the typical corner
    cell = LIBRARIES["esso_io_1v8"][0]
    corner = next(item for item in read_corners("esso_io_1v8") if item.column == "typ")
    converged, steps = playback_run.convergence(cell, corner, project_header(kit, corner), project_netlist([cell]),
                                                sources, workers=workers, cache=cache, kit_version=kit.version)
    print(f"  convergence run: {steps}", flush=True)

    # report, per-edge errors and histograms
    write_atomic(playback_report.REPORT, playback_report.markdown(
        comparisons, [converged], f"{stats}; convergence run {steps}", PLAYBACK_COMMAND))
    write_atomic(playback_report.EDGES, playback_report.edges_csv(comparisons))
    plots = playback_report.histograms(comparisons, reports.REPORTS)
    print(f"  wrote {playback_report.REPORT.name}, {playback_report.EDGES.name} and "
          f"{', '.join(path.name for path in plots)}; {time.monotonic() - start:.1f} s", flush=True)
    for line in playback_report.misses(comparisons):
        print(f"  over its bound: {line}", flush=True)
    failed = converged.misses()
    for line in failed:
        print(f"essotables: the step of {playback_run.decks.MAX_STEP * 1e12:g} ps has not converged: {line}",
              file=sys.stderr)
    return 1 if failed else 0


def run_playback_bench(cell: str) -> int:
    """Playback figures of one driver at the corner that signoff sets, on signoff's header and netlist"""
    name, corner, _ = written_library(cell)
    header, netlist = signoff_sources()
    sources = playback_run.read_sources(IBIS_FILE, COMPANION_FILE, START_DELAY_FILE)
    kit = find_kit()
    gated = tuple(playback_run.GATES)
    comparisons, stats = playback_run.playback([(cell, corner, header, netlist)], sources, workers=2, cache=Cache(),
                                               kit_version=kit.version, variants=gated)
    by_variant = comparisons[(cell, corner.name)]
    print(f"# {cell} at {corner.name}: {stats}; the table-only and with-ISSO variants are in the main job's report",
          flush=True)
    # signoff voids a run whose output quotes ngspice's errors, so only the reason is printed here
    for item in playback_run.failures(by_variant):
        print(f"# {item.variant} model, {item.setup} setup, driver {item.number}: not measured, {item.failure}",
              flush=True)
    for variant in gated:
        for figure, value in playback_run.setup_figures(by_variant, variant).items():
            if playback_run.gated(variant, figure):
                print(f"{figure} = {value:.4g}", flush=True)
            else:
                print(f"# {figure} = {value:.4g} (reported, not gated)", flush=True)
    return 0


def hand_run(template: str, corner) -> dict:
    """Values of a timing deck at the kit's middle slew and a 1 pF load, or of a hidden deck at the power check"""
    header = liberty_writer.kit_header()
    grid = liberty_tables.plan(header)
    if template == "timing":
        slew = grid.slews[3]
        run = timing.DataRun(slew, 1e-12, grid.ramp(slew))
        found = run.point(["cell"], corner)
        values = dict(slew=slew, load=run.load, input=round(header.input_threshold * corner.vdd, 9),
                      output=round(header.output_threshold * corner.vdd, 9),
                      low=round(header.slew_low * corner.vdd, 9), high=round(header.slew_high * corner.vdd, 9))
    else:
        run = timing.HiddenRun(liberty_tables.POWER_SLEW, grid.ramp(liberty_tables.POWER_SLEW), liberty_tables.INTERVAL)
        found = run.point(["cell"], corner)
        values = dict(slew=run.slew, interval=run.interval, count=len(run.edges), first=run.edges[0],
                      last=run.edges[0] + len(run.edges) * run.interval)
    pulse = dict(found.alters)["vpulse"]
    return dict(values, open=f"{timing.OPEN:g}", pulse=" ".join(f"{value:.10g}" for value in pulse),
                step=timing.MAX_STEP, stop=found.analysis.split()[2])


def print_deck(template: str, cell: str, corner_name: str) -> int:
    library = library_of(cell)
    corners = read_corners(library)
    corner = corner_by_name(corner_name, library)
    span = max(item.vdd for item in corners)
    kit = find_kit()
    values = dict(cell=cell, corner=corner, header=project_header(kit, corner), netlist=project_netlist([cell]),
                  shape=SHAPES[library])
    if template == "iv":
        values.update(start=round(corner.vdd - 2 * span, 9), stop=round(2 * span, 9), step=0.005)
    elif template == "isso":
        values.update(span=span, step=0.005)
    elif template in ("timing", "hidden"):
        values.update(hand_run(template, corner))
    sys.stdout.write(render(f"{template}.spice", **values))
    return 0
