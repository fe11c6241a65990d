# essotables user guide

essotables measures each output driver in ngspice with the kit's device models and writes the tables of an IBIS 5.0 [Model]. You run it with `make models`, and you judge the result with `signoff run signoff/esso_io_1v8.toml`.

## Measurement

Every cell of a group sits in one fixture deck for each corner (decks/group.spice). The deck places each of the cell's ports on its own source. A and EN are set between the cell's own rails by B sources, so that they keep their logic level while a rail is swept far from its nominal value. The model library is loaded once for each corner, and every sweep is applied by `alter` on the fixture sources. Each deck runs in a worker process of its own, because libngspice 45 loads a further deck in the same process more slowly each time. `.venv/bin/python scripts/load_times.py` shows it: three loads of the tt deck took 13.0 s, 31.0 s and 53.8 s on 2026-12-19.

| table | fixture | swept | A | EN |
|---|---|---|---|---|
| [Pulldown] | VDD at Vcc, VSS at 0 | PAD | low | high |
| [Pullup] | VDD at Vcc, VSS at 0 | PAD | high | high |
| [GND Clamp], [POWER Clamp] | VDD at Vcc, VSS at 0 | PAD | low | low |
| [ISSO PD] | PAD at Vcc | VSS raised by x | low | high, then low |
| [ISSO PU] | PAD at 0 | VDD lowered by x | high | high, then low |

Currents are positive into PAD. The three-stated current at the same bias is subtracted from the enabled current of [Pulldown], [Pullup], [ISSO PD] and [ISSO PU], as "BIRD98: Gate Modulation Effect (table format)" requires under Usage Rules. Pullup and POWER Clamp voltages are taken relative to VDD.

The typ, min and max columns share one voltage column, so every table is swept over the range of the highest corner: -1.95 V to 3.90 V for the I-V tables and -1.95 V to 1.95 V for x. The clamp pair splits the three-stated current at each corner's Vcc. [GND Clamp] holds it up to Vcc and its value at Vcc above, and [POWER Clamp] holds what it gains above Vcc, so that the two tables add up to the measured current with no extrapolation.

## Rows

Each DC sweep runs on a 5 mV grid. Rows are then chosen from the grid, starting with the ends of the range, 0 V, and each corner's -Vcc, Vcc and 2Vcc, which the ISSO rules need exactly on the grid. The point that linear interpolation misses most is added until every point of every column is within 0.1 % or the table holds 100 rows, the IBIS limit. The error of a point is |I_table - I_direct| / max(|I_direct|, 0.001 Imax), where Imax is the column's largest magnitude.

## Checks

The checks read only the written .ibs file.

| check | figure | bound |
|---|---|---|
| ISSO rule 1 | (Isso(0) - I(Vcc)) / I(Vcc), for [ISSO PD] against [Pulldown] and [ISSO PU] against [Pullup] | 0.1 % |
| ISSO rule 2 | Isso(Vcc) / Isso(0) | 0.1 % |
| interpolation | the row-placement error, against direct ngspice operating points at every midpoint between rows and a quarter into the last interval | 5 % |

The clamp pair is checked as a sum, where both tables hold the pad voltage. The interpolation check is an accuracy gate. signoff runs it on its own header and netlist at every corner through the bench `essotables bench ibis`, and a miss fails CI.

k(x) = Isso(x) / Isso(0) is computed by `essotables.measure.isso.scale_factor`.

## Cache

Results are cached in build/cache under the SHA-256 of the deck text with every project file it includes written in place, the point's alters and analysis, the ngspice version and the kit's sky130_fd_pr version. A failed run is never cached. Delete build/cache, or pass `--no-cache`, to simulate everything again.

## Running a measurement by hand

`essotables deck iv --cell esso_driver_1v8 --corner tt` prints a deck that runs the three I-V sweeps with `ngspice -b`. `essotables deck isso` does the same for the ISSO sweeps.

## Limits

Every run is bounded by its number of points, never by seconds. ngspice 45 ignores `.option itl5`, so the binding counts accepted points and halts a run that passes its count. A failed operating point falls back to a transient operating point that sends no points, and that fallback cannot be bounded this way.
