"""Test libraries for the OpenSTA power check"""

import sys
from pathlib import Path

import numpy

from essotables.liberty import writer as liberty_writer

LOADS = (0.1, 1.0, 10.0)
FOLDER = Path(__file__).resolve().parent.parent / "liberty"


def states(low_low, low_high, high_low, high_high):
    return [("!A&!EN", low_low), ("!A&EN", low_high), ("A&!EN", high_low), ("A&EN", high_high)]


class Writer:
    def __init__(self):
        self.header = liberty_writer.kit_header()
        self.slews = self.header.slew_index

    def constant(self, value, loads=True):
        if loads:
            return liberty_writer.Table(numpy.full((len(self.slews), len(LOADS)), value), self.slews, LOADS)
        return liberty_writer.Table(numpy.full(len(self.slews), value), self.slews)

    def driver(self, name, input_energy, output_energy, leakage, pad_capacitance, transition, extra=()):
        delay = self.constant(0.2)
        slew = self.constant(transition)
        timing = {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}
        power = [liberty_writer.Power(*output_energy, "A", "EN"),
                 liberty_writer.Power(self.constant(0.5), self.constant(0.7), "EN", "A"),
                 liberty_writer.Power(self.constant(0.2), self.constant(0.4), "EN", "!A"), *extra]
        pad = liberty_writer.Pin("PAD", "output", pad_capacitance, function="A", three_state="!EN",
                                 max_capacitance=10.0,
                                 timing=[liberty_writer.Timing("A", "combinational", "positive_unate", timing),
                                         liberty_writer.Timing("EN", "three_state_enable", "positive_unate", timing)],
                                 power=power)
        pin_a = liberty_writer.Pin("A", "input", 0.002, power=[liberty_writer.Power(*input_energy, "", "!EN")])
        pin_en = liberty_writer.Pin("EN", "input", 0.003)
        return liberty_writer.Cell(name, 100.0, [pin_a, pin_en, pad], leakage)

    def base(self, name="esso_driver_1v8", leakage=None, extra=()):
        return self.driver(name, (self.constant(0.004, False), self.constant(0.006, False)),
                           (self.constant(0.9), self.constant(1.1)), leakage or states(2.0, 3.0, 5.0, 7.0),
                           0.25, 0.3, extra)

    def write(self, name, corner, voltage, cells):
        library = liberty_writer.Library(f"{name}__{corner}", self.header, 1.0, voltage, 25.0, cells,
                                         ["test library for the OpenSTA power check, numbers chosen by hand"])
        text = liberty_writer.write(library)
        save(name, text)
        return text


def save(name, text):
    path = FOLDER / f"{name}.lib"
    path.write_text(text)
    print(f"wrote {path}")


def main():
    writer = Writer()
    count = len(writer.slews)

    # lvt cell with tables that rise along both axes, read at index points
    rise = 2.0 + 0.1 * numpy.arange(count)[:, None] + numpy.arange(len(LOADS))[None, :]
    input_rise = 0.01 * (numpy.arange(count) + 1)
    lvt = writer.driver("esso_driver_1v8_lvt",
                        (liberty_writer.Table(input_rise, writer.slews),
                         liberty_writer.Table(input_rise + 0.02, writer.slews)),
                        (liberty_writer.Table(rise, writer.slews, LOADS),
                         liberty_writer.Table(rise + 0.2, writer.slews, LOADS)),
                        states(20.0, 30.0, 50.0, 70.0), 0.4, 0.3)
    text = writer.write("sta_io_1v8", "tt_025C_1v80", 1.8, [writer.base(), lvt])

    # the same library with a power group related to a pin the cell lacks, and cut short in a table
    save("sta_warning", text.replace('related_pin : "EN";', 'related_pin : "B";', 1))
    lines = text.splitlines()
    cut = next(number for number, line in enumerate(lines) if "values (" in line)
    save("sta_garbled", "\n".join(lines[:cut] + ['                    values ("1.0, 1.0"']) + "\n")

    # 3.3 V cell with constant tables
    high = writer.driver("esso_driver_3v3", (writer.constant(0.03, False), writer.constant(0.05, False)),
                         (writer.constant(4.0), writer.constant(6.0)), states(11.0, 13.0, 17.0, 19.0), 0.6, 0.6)
    writer.write("sta_io_3v3", "tt_025C_3v30", 3.3, [high])

    # PAD power from A in both EN states
    both = liberty_writer.Power(writer.constant(2.9), writer.constant(3.1), "A", "!EN")
    writer.write("sta_when", "tt_025C_1v80", 1.8, [writer.base(extra=[both])])

    # leakage in three states, the fourth left to cell_leakage_power
    partial = writer.base(leakage=[("!A&EN", 3.0), ("A&!EN", 11.0), ("A&EN", 7.0)])
    writer.write("sta_leakage", "tt_025C_1v80", 1.8, [partial])
    return 0


if __name__ == "__main__":
    sys.exit(main())
