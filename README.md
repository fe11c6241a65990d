# essotables

essotables characterises sky130 output drivers from the kit's device models in ngspice and writes their behavioural models. A run sweeps each driver's transistor netlist at the tt, ss and ff corners, reduces the vectors to I-V and gate-modulation tables, and writes an IBIS 5.0 file whose typ, min and max columns come from those corners. Every model is then proved through the written file against fresh ngspice runs of the transistor netlist.

The repository holds the first driver, esso_driver_1v8, with its [Pulldown], [Pullup], [GND Clamp], [POWER Clamp], [ISSO PD] and [ISSO PU] tables. The parts that are not built yet are listed in signoff/pending.

## Set-up and use

On a fresh machine, run the main job from the repository's root:

    make models

This creates a Python 3.11 venv in .venv, installs the package, characterises every driver at every corner and writes build/ibis/esso_drivers.ibs and the reports in build/reports. Results are cached in build/cache, so a second run simulates nothing. Pass `JOBS=2` to limit the worker processes.

To run the tests, which also set up the venv if it is missing:

    make test

## Tools

You need ngspice 45 with libngspice, the sky130A kit in $PDK_ROOT, Python 3.11 and `signoff`, the sign-off command of this machine. `signoff run signoff/esso_io_1v8.toml` judges the written model and prints its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

## Drivers

| cell | pulldown | pullup | supply | output resistance at Vcc/2 (tt) |
|---|---|---|---|---|
| esso_driver_1v8 | nfet_01v8 | pfet_01v8_hvt | 1.8 V | 34 ohm target |

Each driver is one subcircuit in cells/ with ports A, EN, PAD, VDD and VSS. The pre-driver gates the data with the enable (NAND2 for the pullup, NOR2 for the pulldown) and drives the output gates through a tapered inverter pair. When EN is low, PAD floats. A Verilog model (bufif1) is placed beside each netlist.

## Corners

The corners are read from the locked signoff limits files.

| corner | process | Vcc | temperature | IBIS column |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | typ |
| ss_100C_1v60 | ss | 1.60 V | 100 C | min |
| ff_n40C_1v95 | ff | 1.95 V | -40 C | max |

More detail is in doc/.
