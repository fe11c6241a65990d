* essotables ISSO sweeps of {{ cell }} at {{ corner.name }}
{% import "dc_fixture.spice" as dc %}
{{ header }}
{{ netlist }}
{{ dc.fixture(cell, corner.vdd) }}

.control
set num_threads=1
* ISSO PD: PAD at the pullup reference, A low, pulldown reference raised
alter v{{ cell }}_pad dc = {{ corner.vdd }}
alter v{{ cell }}_sela dc = 0
alter v{{ cell }}_selen dc = 1
dc v{{ cell }}_vss {{ -span }} {{ span }} {{ step }}
alter v{{ cell }}_selen dc = 0
dc v{{ cell }}_vss {{ -span }} {{ span }} {{ step }}
* ISSO PU: PAD at the pulldown reference, A high, pullup reference lowered
alter v{{ cell }}_vss dc = 0
alter v{{ cell }}_pad dc = 0
alter v{{ cell }}_sela dc = 1
alter v{{ cell }}_selen dc = 1
dc v{{ cell }}_vdd {{ corner.vdd - span }} {{ corner.vdd + span }} {{ step }}
alter v{{ cell }}_selen dc = 0
dc v{{ cell }}_vdd {{ corner.vdd - span }} {{ corner.vdd + span }} {{ step }}
print dc1.v{{ cell }}_pad#branch dc2.v{{ cell }}_pad#branch dc3.v{{ cell }}_pad#branch dc4.v{{ cell }}_pad#branch
.endc
.end
