* essotables timing of {{ cell }} at {{ corner.name }}: A rises and falls with a {{ slew }} s slew into {{ load }} F, EN high
{% import "fixture.spice" as fixture %}
{{ header }}
{{ netlist }}
{{ fixture.sources(corner, shape) }}
{{ fixture.cell(cell) }}
.option method=gear

.control
set num_threads=1
* A pulses high with EN high; PAD drives the load capacitor alone
alter vselen = 1
alter vgaina = 1
alter r{{ cell }}_fix = {{ open }}
alter c{{ cell }}_load = {{ load }}
alter @vpulse[pwl] = [ {{ pulse }} ]
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran cell_rise trig v(a) val={{ input }} rise=1 targ v({{ cell }}_pad) val={{ output }} rise=1
meas tran cell_fall trig v(a) val={{ input }} fall=1 targ v({{ cell }}_pad) val={{ output }} fall=1
meas tran rise_transition trig v({{ cell }}_pad) val={{ low }} rise=1 targ v({{ cell }}_pad) val={{ high }} rise=1
meas tran fall_transition trig v({{ cell }}_pad) val={{ high }} fall=1 targ v({{ cell }}_pad) val={{ low }} fall=1
.endc
.end
