"""I-V tables: pulldown, pullup and clamps"""

import numpy

from essotables.engine.kit import Corner
from essotables.measure.dc import MeasureError, State, current_into_pad, grid, index_of, sweep

# fixture states of the I-V sweeps: A and EN
STATES = {"low": (0, 1), "high": (1, 1), "off": (0, 0)}


def pad_grid(corner: Corner, span: float) -> numpy.ndarray:
    """PAD voltages that cover every I-V table of this corner"""
    return grid(round(corner.vdd - 2 * span, 9), round(2 * span, 9))


def table_grid(span: float) -> numpy.ndarray:
    """Shared voltage column, -Vcc to 2Vcc of the highest corner"""
    return grid(round(-span, 9), round(2 * span, 9))


def required_rows(corners: list[Corner], span: float) -> list[float]:
    rows = {0.0, -span, 2 * span}
    for corner in corners:
        rows |= {corner.vdd, -corner.vdd, 2 * corner.vdd}
    return sorted(round(value, 9) for value in rows)


def points(cells: list[str], corner: Corner, span: float) -> dict:
    voltages = pad_grid(corner, span)
    return {
        f"iv.{name}": sweep(cells, State(corner.vdd, 0.0, 0.0, a, en), "pad", voltages)
        for name, (a, en) in STATES.items()
    }


def currents(cell: str, corner: Corner, span: float, vectors: dict) -> dict[str, numpy.ndarray]:
    voltages = pad_grid(corner, span)
    return {name: current_into_pad(cell, vectors[f"iv.{name}"], voltages) for name in STATES}


def columns(corner: Corner, span: float, measured: dict[str, numpy.ndarray]) -> dict[str, numpy.ndarray]:
    """The four I-V columns of one corner on the shared voltage column"""
    pad = pad_grid(corner, span)
    table = table_grid(span)
    vcc = corner.vdd

    def at(name: str, voltages: numpy.ndarray) -> numpy.ndarray:
        return measured[name][[index_of(pad, value) for value in numpy.round(voltages, 9)]]

    # subtract the three-stated current at the same bias
    pulldown = at("low", table) - at("off", table)
    pullup_pad = numpy.round(vcc - table, 9)
    pullup = at("high", pullup_pad) - at("off", pullup_pad)

    # split the three-stated current at Vcc so that the clamps add up to it
    off_at_vcc = at("off", numpy.array([vcc]))[0]
    gnd_clamp = numpy.where(table <= vcc + 1e-9, at("off", numpy.minimum(table, vcc)), off_at_vcc)
    above = pullup_pad > vcc + 1e-9
    power_clamp = numpy.where(above, at("off", pullup_pad) - off_at_vcc, 0.0)
    return {"Pulldown": pulldown, "Pullup": pullup, "GND Clamp": gnd_clamp, "POWER Clamp": power_clamp}


def output_resistance(corner: Corner, span: float, measured: dict[str, numpy.ndarray]) -> tuple[float, float]:
    """Pulldown and pullup resistance at Vcc/2"""
    pad = pad_grid(corner, span)
    half = round(corner.vdd / 2, 9)
    index = index_of(pad, half)
    pulldown = measured["low"][index] - measured["off"][index]
    pullup = measured["high"][index] - measured["off"][index]
    return half / pulldown, half / -pullup


def fixture_rows(corner: Corner, span: float, columns: dict[str, numpy.ndarray],
                 resistance: float) -> dict[str, list[float]]:
    """Grid voltages either side of the operating points into a resistor to the opposite rail

    The waveform and [Ramp] checks read the tables there, so rows are placed at both ends of that interval.
    """
    pad = table_grid(span)
    vcc = corner.vdd
    clamps = columns["GND Clamp"] + numpy.interp(vcc - pad, pad, columns["POWER Clamp"])

    # pullup into R to the pulldown reference, pulldown into R to the pullup reference
    pullup = numpy.interp(vcc - pad, pad, columns["Pullup"]) + clamps + pad / resistance
    pulldown = columns["Pulldown"] + clamps - (vcc - pad) / resistance
    rows = {}
    for name, balance in (("Pullup", pullup), ("Pulldown", pulldown)):
        # the balance rises with PAD, so the operating point is where it stops being negative
        inside = (pad >= 0) & (pad <= vcc)
        values = balance[inside]
        changes = numpy.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        if changes.size != 1:
            raise MeasureError(f"{name} into {resistance} ohm at {corner.name} has {changes.size} operating points")
        index = numpy.flatnonzero(inside)[changes[0]]
        voltages = pad[[index, index + 1]]
        rows[name] = sorted(float(round(vcc - value, 9)) if name == "Pullup" else float(value) for value in voltages)
    return rows
