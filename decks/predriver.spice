* essotables pre-driver of {{ group }} at {{ corner.name }}
{% import "fixture.spice" as fixture %}
{{ header }}
{{ netlists }}

{{ fixture.sources(corner, shape) }}
{% for cell in cells %}

* {{ cell }}: the pre-driver's own supply apart, every port through its own meter, positive into the cell
v{{ cell }}_vdd vdd {{ cell }}_vdd 0
v{{ cell }}_vss vss {{ cell }}_vss 0
v{{ cell }}_vddp vdd {{ cell }}_vddp 0
v{{ cell }}_vssp vss {{ cell }}_vssp 0
v{{ cell }}_a a {{ cell }}_a 0
v{{ cell }}_en en {{ cell }}_en 0
v{{ cell }}_pad {{ cell }}_fx {{ cell }}_pad 0
r{{ cell }}_fix {{ cell }}_fx fix 50
c{{ cell }}_load {{ cell }}_fx 0 0
x{{ cell }} {{ cell }}_a {{ cell }}_en {{ cell }}_pad {{ cell }}_vdd {{ cell }}_vss {{ cell }}_vddp {{ cell }}_vssp {{ cell }}_metered
{% endfor %}

.option method=gear
.save v(a) v(en){% for cell in cells %} v({{ cell }}_pad) v(x{{ cell }}.{{ inputs[cell][0] }}) v(x{{ cell }}.{{ inputs[cell][1] }}) v{{ cell }}_vddp#branch v{{ cell }}_vssp#branch{% endfor %}

.end
