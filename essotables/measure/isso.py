"""Gate-modulation tables: ISSO PD, ISSO PU and k"""

import numpy

from essotables.engine.kit import Corner
from essotables.measure.dc import State, current_into_pad, grid, index_of, sweep
from essotables.table import Table


def offset_grid(span: float) -> numpy.ndarray:
    """Supply offsets x, -Vcc to +Vcc of the highest corner"""
    return grid(round(-span, 9), round(span, 9))


def required_rows(corners: list[Corner], span: float) -> list[float]:
    rows = {0.0, -span, span}
    for corner in corners:
        rows |= {corner.vdd, -corner.vdd}
    return sorted(round(value, 9) for value in rows)


def _vdd_grid(corner: Corner, span: float) -> numpy.ndarray:
    return grid(round(corner.vdd - span, 9), round(corner.vdd + span, 9))


def points(cells: list[str], corner: Corner, span: float) -> dict:
    offsets = offset_grid(span)
    vdd = _vdd_grid(corner, span)
    result = {}
    for name, en in (("on", 1), ("off", 0)):
        # pulldown: PAD at the pullup reference, A low, VSS raised by x
        result[f"isso_pd.{name}"] = sweep(cells, State(corner.vdd, 0.0, corner.vdd, 0, en), "vss", offsets)
        # pullup: PAD at the pulldown reference, A high, VDD lowered by x
        result[f"isso_pu.{name}"] = sweep(cells, State(corner.vdd, 0.0, 0.0, 1, en), "vdd", vdd)
    return result


def columns(cell: str, corner: Corner, span: float, vectors: dict) -> dict[str, numpy.ndarray]:
    """ISSO PD and ISSO PU of one corner on the shared offset column"""
    offsets = offset_grid(span)
    vdd = _vdd_grid(corner, span)
    pulldown = (current_into_pad(cell, vectors["isso_pd.on"], offsets)
                - current_into_pad(cell, vectors["isso_pd.off"], offsets))
    pullup_by_vdd = (current_into_pad(cell, vectors["isso_pu.on"], vdd)
                     - current_into_pad(cell, vectors["isso_pu.off"], vdd))
    order = [index_of(vdd, value) for value in numpy.round(corner.vdd - offsets, 9)]
    return {"ISSO PD": pulldown, "ISSO PU": pullup_by_vdd[order]}


def scale_factor(table: Table, offset, nominal: float = 0.0):
    """k(x) = Isso(x) / Isso(0)"""
    reference = float(table(nominal))
    if reference == 0.0 or not numpy.isfinite(reference):
        raise ValueError(f"Isso at {nominal} V is {reference}, so k has no scale")
    return table(offset) / reference
