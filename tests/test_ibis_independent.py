"""IBIS files read by the project's reader and by eda-ibis-parser."""

import re
from pathlib import Path

import numpy
import pytest
from ibis_parser import IBISError, IBISParser

from essotables.ibis.model import (
    TABLE_KEYWORDS,
    IbisFile,
    IVTable,
    Model,
    Pin,
    PinMapping,
    Ramp,
    Waveform,
    WaveTable,
    format_number,
)
from essotables.ibis.reader import read_ibs
from essotables.ibis.writer import write_ibs

COMMITTED = Path(__file__).parent.parent / "models" / "esso_drivers.ibs"
FILE_NAME = "esso_synthetic.ibs"
CAPACITANCES = ("C_comp", "C_comp_pullup", "C_comp_pulldown")
FIXTURES = ("V_fixture", "V_fixture_min", "V_fixture_max")

# IBIS 5.0 keywords that eda-ibis-parser 0.1.1 has no entry for
LACKING = ("ISSO PD", "ISSO PU", "Composite Current", "Pin Mapping")


def refused(keywords, first):
    names = ", ".join(f"[{name}]" for name in keywords)
    return (f"eda-ibis-parser 0.1.1 has no {names} in its keyword table, so IBISParser.reader() raises "
            f"IBISError \"Block '[{first}]' is not supported\" and reads nothing of the file")


def six_digits(values):
    return numpy.array([float(format_number(value)) for value in values])


# synthetic model, every value distinct

def iv_table(scale, rows=41):
    voltage = six_digits(numpy.linspace(-1.8, 3.6, rows))
    columns = [six_digits(scale * factor * numpy.tanh(voltage / width))
               for factor, width in ((1.0, 0.45), (0.74, 0.55), (1.26, 0.38))]
    return IVTable(voltage, *columns)


def edge(rising, offset, rows=83):
    time = six_digits(numpy.arange(rows) * 12e-12 + offset)
    shape = 1.0 / (1.0 + numpy.exp(-(time - offset - 0.45e-9) / 0.07e-9))
    shape = shape if rising else 1.0 - shape
    table = WaveTable(time, *(six_digits(swing * shape + 0.01) for swing in (1.79, 1.58, 1.93)))
    pulse = numpy.exp(-(((time - offset - 0.45e-9) / 0.12e-9) ** 2)) + 1e-4
    composite = WaveTable(time.copy(), *(six_digits(peak * pulse) for peak in (0.031, 0.023, 0.041)))
    return table, composite


def synthetic(keywords=LACKING):
    """A complete 3-state model; of the keywords the parser lacks, only those named are written."""
    tables = {name: iv_table(0.03 + 0.001 * number) for number, name in enumerate(TABLE_KEYWORDS)}
    model = Model(
        name="esso_synthetic",
        model_type="3-state",
        voltage_range=(1.8, 1.6, 1.95),
        temperature_range=(25.0, 100.0, -40.0),
        tables={name: table for name, table in tables.items() if name not in LACKING or name in keywords},
        c_comp=(8.63e-14, 8.21e-14, 9.07e-14),
        c_comp_pullup=(6.11e-14, 5.84e-14, 6.42e-14),
        c_comp_pulldown=(2.52e-14, 2.37e-14, 2.65e-14),
        ramp=Ramp(((1.07, 0.95, 1.18), (5.27e-10, 6.13e-10, 4.49e-10)),
                  ((1.09, 0.97, 1.16), (4.91e-10, 5.82e-10, 4.23e-10)), r_load=49.5),
    )
    for rising, waves in ((True, model.rising), (False, model.falling)):
        for number, fixture in enumerate(((0.0, 0.0, 0.0), (1.8, 1.6, 1.95))):
            table, composite = edge(rising, number * 5e-12)
            keep = "Composite Current" in keywords
            waves.append(Waveform(50.0 - number, fixture, table, composite if keep else None))
    pins = [Pin("1", "PAD", "esso_synthetic"), Pin("2", "VDD", "POWER"), Pin("3", "VSS", "GND")]
    mapping = [PinMapping("1", "VSS", "VDD", "VSS", "VDD"), PinMapping("2", "NC", "VDD", "NC", "NC"),
               PinMapping("3", "VSS", "NC", "NC", "NC")]
    return IbisFile(
        file_name=FILE_NAME,
        file_rev="0.1",
        source="synthetic values for the independent reader test",
        notes=["Every value is made up."],
        component="esso_synthetic",
        manufacturer="essotables",
        pins=pins,
        models=[model],
        pin_mapping=mapping if "Pin Mapping" in keywords else [],
    )


# reading with the independent parser

def normal(keyword):
    return " ".join(keyword.replace("_", " ").split()).lower()


def without(text, keywords):
    """Drop each block of the given keywords, from its keyword line to the next keyword."""
    dropped = {normal(keyword) for keyword in keywords}
    kept, dropping = [], False
    for line in text.splitlines():
        match = re.match(r"\[([^\]]+)\]", line)
        if match:
            dropping = normal(match[1]) in dropped
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def parse(path):
    parser = IBISParser(str(path))
    parser.reader()
    return parser


def number(text):
    return None if text.upper() == "NA" else IBISParser.string2float(text, die_on_error=True)


def numbers(values):
    return [number(value) for value in values]


def sample_rows(size):
    return sorted({0, size // 2, size - 1})


def compare_table(where, block, table, header):
    print(f"    {where}: {table.axis.size} rows")
    columns = block.table.get()
    assert len(columns[header[0]]) == table.axis.size, where
    for row in sample_rows(table.axis.size):
        mine = [table.axis[row]] + [None if getattr(table, name) is None else getattr(table, name)[row]
                                    for name in ("typ", "min", "max")]
        theirs = numbers(columns[name][row] for name in header)
        assert theirs == mine, f"{where} row {row}"


def compare_triple(where, node, value):
    assert node is not None, f"{where} is missing in the parser's tree"
    found = node.get(as_number=True, die_on_error=True)
    assert (found["typ"], found["min"], found["max"]) == tuple(value), where


def composites(model_block):
    """Pair each [Composite Current] with the waveform it follows, wherever the parser puts it."""
    pairs, last = {}, None
    for block in model_block.blocks:
        if block.name in ("Rising Waveform", "Falling Waveform"):
            last = block
            for inner in block.blocks:
                if inner.name == "Composite Current":
                    pairs[id(block)] = inner
        elif block.name == "Composite Current" and last is not None:
            pairs[id(last)] = block
    return pairs


def compare(project: IbisFile, parser: IBISParser, lacking=()):
    """Hold every model, table and subparameter of the project's reading against the parser's."""
    model_blocks = parser.get_blocks("Model", quiet=True)
    assert [block.title for block in model_blocks] == [model.name for model in project.models]
    for model, block in zip(project.models, model_blocks):
        print(f"  [Model] {model.name}")
        assert block.Model_type.get() == model.model_type

        # subparameters and ranges
        for name, value in zip(CAPACITANCES, (model.c_comp, model.c_comp_pullup, model.c_comp_pulldown)):
            node = block.get_node(name)
            if value is None:
                assert node is None, f"{model.name} {name}"
            else:
                compare_triple(f"{model.name} {name}", node, value)
        compare_triple(f"{model.name} [Temperature Range]",
                       block.get_block("Temperature Range").get_node("value"), model.temperature_range)
        compare_triple(f"{model.name} [Voltage Range]",
                       block.get_block("Voltage Range").get_node("value"), model.voltage_range)

        # I-V and ISSO tables
        expected = [name for name in TABLE_KEYWORDS if name in model.tables and name not in lacking]
        found = [inner.name for inner in block.blocks if inner.name in TABLE_KEYWORDS]
        assert found == expected, model.name
        for name in expected:
            compare_table(f"{model.name} [{name}]", block.get_block(name), model.tables[name],
                          block.get_block(name).table.table_header)

        # ramp
        ramps = block.get_blocks("Ramp", quiet=True)
        assert len(ramps) == (model.ramp is not None), model.name
        if model.ramp is not None:
            print(f"    {model.name} [Ramp]")
            ramp = ramps[0]
            for name, (swing, time) in (("dV/dt_r", model.ramp.rising), ("dV/dt_f", model.ramp.falling)):
                cells = ramp.get_node(name).get()
                ratios = [cells[column].split("/") for column in ("typ", "min", "max")]
                assert [number(dv) for dv, _ in ratios] == list(swing), name
                assert [number(dt) for _, dt in ratios] == list(time), name
            r_load = ramp.get_node("R_load")
            assert (50.0 if r_load is None else number(r_load.get())) == model.ramp.r_load

        # waveforms and their composite currents
        pairs = composites(block)
        for keyword, waves in (("Rising Waveform", model.rising), ("Falling Waveform", model.falling)):
            wave_blocks = block.get_blocks(keyword, quiet=True)
            assert len(wave_blocks) == len(waves), f"{model.name} [{keyword}]"
            for count, (wave, wave_block) in enumerate(zip(waves, wave_blocks), 1):
                where = f"{model.name} [{keyword}] {count}"
                assert number(wave_block.R_fixture.get()) == wave.r_fixture, where
                fixture = [number(wave_block.get_node(name).get()) for name in FIXTURES]
                assert fixture == list(wave.v_fixture), where
                compare_table(where, wave_block, wave.table, ["Time", "Vtyp", "Vmin", "Vmax"])
                composite = pairs.get(id(wave_block))
                if wave.composite is None or "Composite Current" in lacking:
                    assert composite is None, where
                else:
                    assert composite is not None, f"{where} [Composite Current] is missing"
                    compare_table(f"{where} [Composite Current]", composite, wave.composite,
                                  composite.table.table_header)

    # pin mapping, under [Component] or at the top
    if "Pin Mapping" not in lacking and project.pin_mapping:
        blocks = parser.get_blocks("Pin Mapping", quiet=True)
        for component in parser.get_blocks("Component", quiet=True):
            blocks += component.get_blocks("Pin Mapping", quiet=True)
        assert len(blocks) == 1, "[Pin Mapping] is missing"
        rows = blocks[0].table.content
        written = [[row.pin, row.pulldown_ref, row.pullup_ref, row.gnd_clamp_ref, row.power_clamp_ref]
                   for row in project.pin_mapping]
        assert rows == written


# synthetic file

def test_synthetic_file_of_the_keywords_the_parser_knows(tmp_path):
    print("synthetic: C_comp and its split, I-V tables, [Ramp] and four waveforms")
    written = synthetic(keywords=())
    write_ibs(tmp_path / FILE_NAME, written)
    project = read_ibs(tmp_path / FILE_NAME)
    assert project == written
    compare(project, parse(tmp_path / FILE_NAME))


@pytest.mark.parametrize("keyword", [
    pytest.param(keyword, marks=pytest.mark.xfail(strict=True, raises=IBISError, reason=refused([keyword], keyword)))
    for keyword in LACKING
])
def test_synthetic_keyword_the_parser_lacks(tmp_path, keyword):
    print(f"synthetic: the keywords the parser knows and [{keyword}]")
    written = synthetic(keywords=(keyword,))
    write_ibs(tmp_path / FILE_NAME, written)
    assert f"[{keyword}]" in (tmp_path / FILE_NAME).read_text()
    project = read_ibs(tmp_path / FILE_NAME)
    assert project == written
    compare(project, parse(tmp_path / FILE_NAME))


@pytest.mark.xfail(strict=True, raises=IBISError, reason=refused(LACKING, "Pin Mapping"))
def test_complete_synthetic_file(tmp_path):
    print("synthetic: every keyword the writer writes, in one file")
    written = synthetic()
    write_ibs(tmp_path / FILE_NAME, written)
    project = read_ibs(tmp_path / FILE_NAME)
    assert project == written
    compare(project, parse(tmp_path / FILE_NAME))


# committed file

def test_committed_file_without_the_keywords_the_parser_lacks(tmp_path):
    print(f"committed: {COMMITTED.name}, less the blocks of {', '.join(LACKING)}")
    project = read_ibs(COMMITTED)
    assert project.models
    stripped = tmp_path / COMMITTED.name
    stripped.write_text(without(COMMITTED.read_text(), LACKING))
    compare(project, parse(stripped), lacking=LACKING)


@pytest.mark.xfail(strict=True, raises=IBISError, reason=refused(LACKING, "ISSO PD"))
def test_committed_file_whole():
    print(f"committed: {COMMITTED.name} as it stands")
    compare(read_ibs(COMMITTED), parse(COMMITTED))
