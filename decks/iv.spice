* essotables I-V sweep of {{ cell }} at {{ corner.name }}
{% import "dc_fixture.spice" as dc %}
{{ header }}
{{ netlist }}
{{ dc.fixture(cell, corner.vdd) }}

.control
set num_threads=1
* pulldown: A low, enabled
alter v{{ cell }}_sela dc = 0
alter v{{ cell }}_selen dc = 1
dc v{{ cell }}_pad {{ start }} {{ stop }} {{ step }}
* pullup: A high, enabled
alter v{{ cell }}_sela dc = 1
dc v{{ cell }}_pad {{ start }} {{ stop }} {{ step }}
* clamps: three-stated
alter v{{ cell }}_selen dc = 0
dc v{{ cell }}_pad {{ start }} {{ stop }} {{ step }}
print dc1.v{{ cell }}_pad#branch dc2.v{{ cell }}_pad#branch dc3.v{{ cell }}_pad#branch
.endc
.end
