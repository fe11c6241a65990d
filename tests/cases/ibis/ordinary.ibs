| Hand-written IBIS for the reader: scale suffixes, units, NA columns,
| a trailing comment and keywords spelt with underscores.
[IBIS Ver]      4.2
[Comment Char]  |_char
[File Name]     ordinary.ibs
[File Rev]      1.0
[Source]        Hand-written for the essotables reader tests.
[Notes]         Values are made up; the shapes follow a 1.8 V push-pull driver.
[Component]     esso_io_1v8
[Manufacturer]  essotables
[Package]
| variable  typ    min   max
R_pkg       0      NA    NA
L_pkg       0nH    NA    NA
C_pkg       0pF    NA    NA
[Pin]  signal_name  model_name
1      PAD          esso_driver_1v8
2      VDD          POWER
3      VSS          GND
[Model]  esso_driver_1v8
| pulldown only, no ISSO tables
Model_type  3-state
[Temperature_Range]  25     100    -40
[Voltage_Range]      1.8V   1.6V   1.95V
[pulldown]
| voltage   I(typ)       I(min)   I(max)
-1.8V       -28.1067mA   NA       NA
0           0            NA       NA
900mV       15.2u        NA       NA    | trailing comment
1.8         30.16485m    NA       NA
3.6V        45.0mA       NA       NA
[GND_Clamp]
| voltage   I(typ)   I(min)   I(max)
-1.8        -1.2A    -1.0A    -1.4A
-0.6        -250uA   -200uA   -300uA
0           0        0        0
[End]
