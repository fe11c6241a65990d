* essotables hidden charge of {{ cell }} at {{ corner.name }}: EN low, A toggles every {{ interval }} s with a {{ slew }} s slew
{% import "fixture.spice" as fixture %}
{{ header }}
{{ netlist }}
{{ fixture.sources(corner, shape) }}
{{ fixture.cell(cell) }}
.option method=gear

.control
set num_threads=1
* A toggles {{ count }} times from the settled state with EN low and PAD open
alter vselen = 0
alter vgaina = 1
alter r{{ cell }}_fix = {{ open }}
alter @vpulse[pwl] = [ {{ pulse }} ]
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran burst_charge integ i(v{{ cell }}_vdd) from={{ first }} to={{ last }}
.endc
.end
