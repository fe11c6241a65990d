"""essotables command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from essotables import bench, parts, reports
from essotables.bench import COMMAND, COMPANION_FILE, IBIS_FILE, MEASURED_COMPANION, MEASURED_FILE
from essotables.characterise import BUSES, LIBRARIES, SHAPES, characterise, library_of, span_of
from essotables.engine.cache import Cache
from essotables.engine.decks import (CELLS, DeckError, expand_includes, project_header, project_netlist, render,
                                     signoff_sources)
from essotables.engine.files import write_atomic
from essotables.engine.kit import ROOT, Corner, KitError, corner_by_name, find_kit, read_corners
from essotables.engine.ngspice import SimulationError
from essotables.engine.pool import cores
from essotables.ibis import companion
from essotables.ibis.companion import CompanionError
from essotables.ibis.model import IbisError, IbisFile, Pin, PinMapping
from essotables.ibis.reader import read_ibs
from essotables.ibis.writer import write_ibs
from essotables import pending
from essotables.liberty import sample as liberty_sample
from essotables.liberty import tables as liberty_tables
from essotables.liberty import verilog
from essotables.liberty import writer as liberty_writer
from essotables.measure import edge, split, timing
from essotables.measure import sample as measure_sample
from essotables.measure.dc import MeasureError
from essotables.measure.roles import RoleError
from essotables.measure.rows import RowError
from essotables.pending import PendingError
from essotables.playback import behaviour as playback_model
from essotables.playback import figures as playback_figures
from essotables.playback import gate
from essotables.playback import report as playback_report
from essotables.playback import run as playback_run
from essotables.playback.tables import TableFileError
from essotables.proof import arcs, sample_arcs, sta
from essotables.proof import ibis as proof_ibis
from essotables.table import TableError

LIBERTY_DIR = ROOT / "build" / "lib"
SAMPLE = "esso_io_1v8__tt_025C_1v80.lib"
PLAYBACK_COMMAND = "essotables playback"
TEMPLATES = ("iv", "isso", "edge", "offcap", "timing", "hidden")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="essotables")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise the drivers at every corner and write the models")
    build.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    build.add_argument("--no-cache", action="store_true", help="simulate every point again")
    build.add_argument("--left-out-corners", action="store_true",
                       help="also characterise the kit sample at the corners that signoff/pending leaves out")

    playback = commands.add_parser("playback", help="play the written models back against the transistor netlists")
    playback.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    playback.add_argument("--no-cache", action="store_true", help="simulate every run again")

    benches = commands.add_parser("bench", help="print the figures of a signoff bench")
    benches.add_argument("name", choices=["ibis", "power", "arcs"])
    benches.add_argument("--cell", required=True)
    benches.add_argument("--at", action="append", metavar="SLEW:LOAD",
                         help="arcs of a kit sample cell: time these points (input slew in ns, external load in fF) "
                              "in place of the drawn ones")

    survey = commands.add_parser("survey", help="time every kit sample cell at every middle between its grid points")
    survey.add_argument("--corner", default="tt_025C_1v80", help="a corner of the kit sample (default: %(default)s)")
    survey.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")

    deck = commands.add_parser("deck", help="print a measurement deck, to run by hand with ngspice -b")
    deck.add_argument("template", choices=TEMPLATES)
    deck.add_argument("--cell", required=True)
    deck.add_argument("--corner", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            return build_models(arguments.jobs, not arguments.no_cache, arguments.left_out_corners)
        if arguments.command == "playback":
            return run_playback(arguments.jobs, not arguments.no_cache)
        if arguments.command == "bench" and arguments.at and (arguments.name != "arcs"
                                                              or arguments.cell not in liberty_sample.CELLS):
            raise arcs.ArcError("--at times the arcs of a kit sample cell only")
        if arguments.command == "bench" and arguments.name == "power":
            return run_power_bench(arguments.cell)
        if arguments.command == "bench" and arguments.name == "arcs":
            return run_arcs_bench(arguments.cell, [sample_arcs.parse_at(text) for text in arguments.at or ()] or None)
        if arguments.command == "bench":
            return run_ibis_bench(arguments.cell)
        if arguments.command == "survey":
            return run_survey(arguments.corner, arguments.jobs or cores())
        return print_deck(arguments.template, arguments.cell, arguments.corner)
    except (KitError, DeckError, SimulationError, MeasureError, IbisError, proof_ibis.ProofError,
            TableError, RowError, CompanionError, liberty_writer.LibertyError, verilog.VerilogError, sta.StaError,
            playback_run.PlaybackError, playback_model.BehaviourError, playback_figures.FigureError,
            liberty_sample.SampleError,
            bench.BenchError, parts.PartsError, PendingError, gate.GateError, RoleError, TableFileError) as error:
        print(f"essotables: {error}", file=sys.stderr)
        return 1


def build_models(workers: int | None, use_cache: bool, left_out_corners: bool = False) -> int:
    start = time.monotonic()
    # read the parts left out first, the drivers' and the kit sample's, so that a row the build cannot read
    # stops it before any run
    left = bench.left_out()
    rows = pending.read(pending.PENDING)
    left_corners, _ = liberty_sample.left_out(rows)
    libraries = list(LIBRARIES)
    for library in libraries:
        print(f"characterising {', '.join(LIBRARIES[library])} at every corner of {library}", flush=True)
    results, stats = characterise(libraries, workers=workers, cache=Cache() if use_cache else None,
                                  progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    measured = {key: value for result in results for key, value in result.measured.items()}
    closure = reports.checked_closure(measured)

    # every part as measured, then the file that a user receives: that one less the parts left out
    notes = [f"Corner {corner.column} of {result.library}: {corner.name}"
             for result in results for corner in result.corners]
    notes.append("Currents are positive into the buffer's pin.")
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
        header_comment=bench.MEASURED_HEADER,
        pin_mapping=mapping,
    )
    MEASURED_FILE.parent.mkdir(parents=True, exist_ok=True)
    write_ibs(MEASURED_FILE, ibs)
    edges = _companion(results)
    companion_comment = [f"Generated by '{COMMAND}' with {IBIS_FILE.name}.",
                         "Time in s from the input's 50 % crossing, PAD in V, currents in A into the buffer's pins."]
    companion.write_csv(MEASURED_COMPANION, edges, companion_comment)
    as_measured = read_ibs(MEASURED_FILE)
    written = parts.written_file(as_measured, left, bench.COMPANION_NOTES, bench.HEADER)
    kept = [item for item in edges if parts.written(left, item.driver, parts.POWER)]
    if written is None:
        IBIS_FILE.unlink(missing_ok=True)
    else:
        write_ibs(IBIS_FILE, written)
    if kept:
        companion.write_csv(COMPANION_FILE, kept, companion_comment)
    else:
        COMPANION_FILE.unlink(missing_ok=True)
    for (driver, part), row in left.items():
        print(f"  {driver} {parts.TITLES[part]}, by signoff/pending: {row.reason}", flush=True)
    print(f"  wrote {MEASURED_FILE.relative_to(ROOT)} and its companion, every part as measured", flush=True)
    if written is None:
        print(f"  wrote no {IBIS_FILE.name}: signoff/pending leaves every [Model] out", flush=True)
    else:
        print(f"  wrote {IBIS_FILE.relative_to(ROOT)} with {', '.join(model.name for model in written.models)}"
              + (f" and {COMPANION_FILE.name}" if kept else ""), flush=True)

    # reports
    rules = proof_ibis.isso_rules(as_measured)
    corners = [corner for result in results for corner in result.corners]
    write_atomic(reports.REPORTS / "isso_rules.md",
                 reports.rules_report(rules, str(MEASURED_FILE.relative_to(ROOT)), proof_ibis.RULE_BOUND_PCT))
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

    # gate-driven model of every driver and corner
    print("characterising the device tables and pre-drivers of the gate-driven models", flush=True)
    kit = find_kit()
    targets = [gate.Target(result.library, cell, corner, (CELLS / f"{cell}.spice").read_text())
               for result in results for corner in result.corners for cell in LIBRARIES[result.library]]
    spans = {result.library: span_of(result.corners) for result in results}
    models, stats = gate.characterise(targets, lambda corner: project_header(kit, corner), SHAPES, spans,
                                      workers=workers, cache=Cache() if use_cache else None, kit_version=kit.version,
                                      progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    left_gate = {driver for (driver, part) in left if part == parts.GATE_MODEL}
    written_models = gate.write_all(models, left_gate,
                                    [f"Generated by '{COMMAND}' from the sky130A device models in ngspice."])
    write_atomic(reports.REPORTS / "gate.md", gate.report(models, COMMAND))
    for driver in sorted(left_gate):
        row = left[(driver, parts.GATE_MODEL)]
        print(f"  {driver} {parts.TITLES[parts.GATE_MODEL]}, by signoff/pending: {row.reason}")
    print(f"  wrote {len(written_models)} gate-driven models in build/spice and every one in build/spice/measured, "
          f"and build/reports/gate.md; {time.monotonic() - start:.1f} s", flush=True)

    # Liberty of each library, with timing, internal, hidden and leakage power
    print("characterising timing and power for Liberty", flush=True)
    header = liberty_writer.kit_header()
    corners = {result.library: result.corners for result in results}
    pads = {key: value.capacitance for key, value in measured.items()}
    tables, stats = liberty_tables.characterise(LIBRARIES, find_kit(), corners, pads, SHAPES, header, workers=workers,
                                         cache=Cache() if use_cache else None,
                                         progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    share, where = max((value.settling[0], f"{cell} at {corner_name}, {value.settling[1]}")
                       for (cell, corner_name), value in tables.items())
    print(f"  the slowest energy window settled {100 * share:.1f} % of the way through the stretch after its "
          f"input's ramp ({where})", flush=True)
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

    # kit sample on the C-only extraction that signoff simulates, at the corners that signoff/pending keeps
    kit = find_kit()
    sample_corners = [corner for corner in read_corners(liberty_sample.LIBRARY)
                      if left_out_corners or corner.name not in left_corners]
    print(f"characterising {', '.join(liberty_sample.CELLS)} at {', '.join(corner.name for corner in sample_corners)}",
          flush=True)
    paths = liberty_sample.extract(list(liberty_sample.CELLS))
    tables, plans, stats = liberty_sample.characterise(kit, sample_corners, header, paths, workers=workers,
                                                       cache=Cache() if use_cache else None,
                                                       progress=lambda name: print(f"  simulated {name}", flush=True))
    print(f"  {stats}", flush=True)
    written = liberty_sample.write_all(tables, sample_corners, header, kit, rows, COMMAND, write_atomic)
    for name in sorted(left_corners - {corner.name for corner in sample_corners}):
        for folder in (LIBERTY_DIR, liberty_sample.MEASURED):
            (folder / f"{liberty_sample.LIBRARY}__{name}.lib").unlink(missing_ok=True)
        print(f"  {name} is left out by signoff/pending and was not characterised; '--left-out-corners' "
              "measures it into build/lib/measured", flush=True)
    for corner in sample_corners:
        loads = ", ".join(f"{name.removeprefix('sky130_fd_sc_hd__')} {plans[corner.name].loads[name][-1] * 1e12:.4g}"
                          for name in liberty_sample.CELLS)
        print(f"  {corner.name} largest external loads (pF): {loads}", flush=True)
    print(f"  wrote {', '.join(path.name for path in written['written']) or 'no library'} in build/lib, and "
          f"{', '.join(path.name for path in written['measured'])} in build/lib/measured; "
          f"{time.monotonic() - start:.1f} s", flush=True)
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


def signoff_corner(cell: str) -> Corner:
    """The corner that signoff sets for a bench of a cell"""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise DeckError("SIGNOFF_CORNER is not set; a bench runs under 'signoff run'")
    return corner_by_name(name, library_of(cell))


def run_ibis_bench(cell: str) -> int:
    """Every figure of one driver's IBIS model at the corner that signoff sets, on signoff's header and netlist"""
    corner = signoff_corner(cell)
    header, netlist = signoff_sources()
    # signoff runs the benches of every corner at once
    workers = max(2, cores() // 3)
    return bench.run(cell, corner, header, netlist, workers, Path(os.environ.get("SIGNOFF_DIR", ".")))


def written_library(cell: str) -> tuple[str, object, Path]:
    """Library, corner and written Liberty file of a cell at the corner that signoff sets"""
    name = library_of(cell)
    corner = signoff_corner(cell)
    path = LIBERTY_DIR / f"{name}__{corner.name}.lib"
    if not path.is_file():
        raise proof_ibis.ProofError(f"{path} is missing; run '{COMMAND}' first")
    return name, corner, path


def run_arcs_bench(cell: str, at: list[tuple[float, float]] | None = None) -> int:
    """Delay and slew tables against direct ngspice runs at unseen points, on signoff's header and netlist"""
    if cell in liberty_sample.CELLS:
        return run_sample_arcs_bench(cell, at)
    name, corner, path = written_library(cell)
    header, netlist = signoff_sources()
    arcs.bench(cell, name, corner, path, liberty_tables.plan(liberty_writer.kit_header()), header, netlist,
               SHAPES[name], find_kit().version, Path(os.environ.get("SIGNOFF_DIR", ".")))
    return 0


def sample_library(measured: bool) -> tuple[Corner, Path]:
    """The corner that signoff sets and the kit sample's library there, as measured where the corner is left out"""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise DeckError("SIGNOFF_CORNER is not set; a bench runs under 'signoff run'")
    corner = corner_by_name(name, liberty_sample.LIBRARY)
    left_corners, _ = liberty_sample.left_out(pending.read(pending.PENDING))
    folder = liberty_sample.MEASURED if measured and corner.name in left_corners else LIBERTY_DIR
    path = folder / f"{liberty_sample.LIBRARY}__{corner.name}.lib"
    if not path.is_file():
        raise proof_ibis.ProofError(f"{path} is missing; run '{COMMAND}' first, or signoff/pending leaves the "
                                    "corner out")
    return corner, path


def run_sample_arcs_bench(cell: str, at: list[tuple[float, float]] | None = None) -> int:
    """A kit sample cell's timed arcs at unseen points, or at the given ones, on signoff's header and its extracted
    netlist"""
    corner, path = sample_library(measured=False)
    header, _ = signoff_sources()
    sample_arcs.bench(cell, corner, path, header, Path(os.environ["SIGNOFF_NETLIST"]), find_kit().version,
                      liberty_writer.kit_header(), Path(os.environ.get("SIGNOFF_DIR", ".")), at)
    return 0


def run_survey(corner_name: str, workers: int) -> int:
    """Every kit sample cell's timed tables at every middle between grid points, against ngspice on the project's
    header and the extracted netlists that the build characterised"""
    kit = find_kit()
    corner = corner_by_name(corner_name, liberty_sample.LIBRARY)
    path = liberty_sample.MEASURED / f"{liberty_sample.LIBRARY}__{corner.name}.lib"
    if not path.is_file():
        raise proof_ibis.ProofError(f"{path} is missing; run '{COMMAND}' first, with '--left-out-corners' for a "
                                    "corner that signoff/pending leaves out")
    start = time.monotonic()
    records = []
    for cell in liberty_sample.CELLS:
        netlist = liberty_sample.EXTRACTED / f"{cell}.spice"
        if not netlist.is_file():
            raise proof_ibis.ProofError(f"{netlist} is missing; run '{COMMAND}' first")
        found = sample_arcs.check(cell, corner, path, project_header(kit, corner), netlist, kit.version,
                                  liberty_writer.kit_header(), every_middle=True, workers=workers)
        print(f"  {sample_arcs.summary_line(found)}", flush=True)
        records += found
    write_atomic(reports.REPORTS / f"sample_between__{corner.name}.md", sample_arcs.survey_report(records, path))
    misses = [record for record in records if not record.passed]
    print(f"{len(records)} table lookups of {path.name} at every middle between grid points, {len(misses)} beyond "
          f"5 % or 2 ps; worst {arcs.worst(records).percent:.3g} %; build/reports/sample_between__{corner.name}.md; "
          f"{time.monotonic() - start:.1f} s", flush=True)
    return 1 if misses else 0


def run_power_bench(cell: str) -> int:
    """Supply power of one instance in ngspice against OpenSTA's report_power of the written library"""
    if cell in liberty_sample.CELLS:
        return run_sample_power_bench(cell)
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
    light = (liberty_tables.LIGHT_LOAD * 1e12, liberty_tables.LIGHT_INTERVAL * 1e9, liberty_tables.LIGHT_SLEW * 1e9)
    checks["power_light_pct"] = (found["light"], sta.report_power(path, cell, *light, True))
    print(f"# {cell} at {corner.name}: load {load:.4g} pF, slew {slew:.4g} ns; power_light_pct at {light[0]:.4g} pF, "
          f"{light[2]:.4g} ns and a toggle every {light[1]:.4g} ns; the EN-low runs set PAD's activity to zero, "
          "because OpenSTA ignores three_state", flush=True)
    return print_power_checks(checks)


def print_power_checks(checks: dict) -> int:
    """Each figure of a power bench with the ngspice and OpenSTA powers behind it"""
    for figure, (ngspice_power, report) in checks.items():
        check = liberty_tables.PowerCheck(ngspice_power, report.total)
        print(f"# {figure}: ngspice {ngspice_power:.6e} W, OpenSTA {report.total:.6e} W (internal "
              f"{report.internal:.4e}, switching {report.switching:.4e}, leakage {report.leakage:.4e})", flush=True)
        print(f"{figure} = {check.percent:.4g}", flush=True)
    return 0


def run_sample_power_bench(cell: str) -> int:
    """A kit sample cell's supply power in ngspice against OpenSTA's report_power, on signoff's header and netlist"""
    corner, path = sample_library(measured=True)
    print(f"# {cell} at {corner.name} on {path.relative_to(ROOT)}", flush=True)

    # read the cell through signoff's includes, since signoff wraps the extracted netlist
    header, netlist = signoff_sources()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample_cell = measure_sample.read_cell(cell, write_atomic(folder / "netlist.spice", expand_includes(netlist)))

    # ngspice on signoff's own header and netlist
    found = liberty_sample.power_runs(sample_cell, corner, find_kit(), liberty_writer.kit_header(), header, netlist)

    # OpenSTA on the written library, A toggling and the other inputs letting it through
    kind = sample_cell.kind
    side = next(item.side for item in sample_cell.arcs if item.kind == "data" and item.pin == "A")
    load, slew = liberty_sample.POWER_LOAD * 1e12, liberty_sample.POWER_SLEW * 1e9
    interval = liberty_sample.INTERVAL * 1e9
    enabled = sta.Pins("A", tuple(sorted(side.items())), kind.output, False)
    checks = {"power_pct": (found["enabled"], sta.report_power(path, cell, load, interval, slew, True, pins=enabled))}
    note = ""
    if kind.enable:
        hidden = sta.Pins("A", ((kind.enable, 1),), kind.output, True)
        checks["hidden_power_pct"] = (found["hidden"],
                                      sta.report_power(path, cell, load, interval, slew, False, pins=hidden))
        note = (f"; the {kind.enable}-high run sets {kind.output}'s activity to zero, because OpenSTA ignores "
                "three_state")
    held = ", ".join(f"{pin}={level}" for pin, level in enabled.held) or "no other input"
    print(f"# {cell} at {corner.name}: load {load:.4g} pF, slew {slew:.4g} ns, A toggling every {interval:.4g} ns "
          f"with {held}{note}", flush=True)
    return print_power_checks(checks)


def run_playback(workers: int | None, use_cache: bool) -> int:
    """The IBIS benches of every driver and corner by hand, on the project's header, with the report"""
    start = time.monotonic()
    left = bench.left_out()
    ibs = bench.measured_file(left)
    kit = find_kit()
    cache = Cache() if use_cache else None
    targets = [(cell, corner, project_header(kit, corner), project_netlist([cell]))
               for library, cells in LIBRARIES.items() for corner in read_corners(library) for cell in cells]
    print(f"running the IBIS bench of {len(targets)} drivers and corners", flush=True)
    found, (direct, played) = bench.measure(targets, ibs, workers, cache,
                                            progress=lambda name: print(f"  simulated {name}", flush=True), left=left)
    print(f"  direct runs: {direct}; playback: {played}; {time.monotonic() - start:.1f} s", flush=True)
    for kind, (count, seconds) in playback_run.run_times(played).items():
        print(f"  {count} {kind} decks simulated, {seconds:.1f} s of load and run in all", flush=True)

    # convergence of the step at the typical corner
    cell = LIBRARIES["esso_io_1v8"][0]
    corner = next(item for item in read_corners("esso_io_1v8") if item.column == "typ")
    model = (bench.gate_file(cell, corner, left), gate.name_of(cell, corner.name))
    converged, steps = playback_run.convergence(cell, corner, project_header(kit, corner), project_netlist([cell]),
                                                ibs, workers=workers, cache=cache, kit_version=kit.version, gate=model)
    print(f"  convergence run: {steps}", flush=True)

    # report, per-edge errors, histograms and the rows that the figures call for
    comparisons = {key: figures.comparisons for key, figures in found.items()}
    rows = bench.rows_report(found, left)
    write_atomic(playback_report.REPORT, bench.markdown(
        found, left, [converged], rows, f"direct runs: {direct}; playback: {played}; convergence run {steps}",
        PLAYBACK_COMMAND))
    write_atomic(playback_report.EDGES, playback_report.edges_csv(comparisons))
    plots = playback_report.histograms(comparisons, reports.REPORTS)
    print(f"  wrote {playback_report.REPORT.name}, {playback_report.EDGES.name} and "
          f"{', '.join(path.name for path in plots)}; {time.monotonic() - start:.1f} s", flush=True)
    for line in rows:
        print(f"  {line}", flush=True)
    failed = converged.misses()
    for line in failed:
        print(f"essotables: the step of {playback_run.decks.MAX_STEP * 1e12:g} ps has not converged: {line}",
              file=sys.stderr)
    return 1 if failed else 0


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
