* essotables kit sample fixture at {{ corner.name }}
{{ header }}
{{ netlist }}

* rails, shared by every cell
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
{% for cell in cells %}

* {{ cell.name }}: every port through its own meter, positive into the cell
v{{ cell.short }}_vpwr vdd {{ cell.short }}_vpwr 0
v{{ cell.short }}_vgnd vss {{ cell.short }}_vgnd 0
{% for pin in cell.kind.inputs %}
v{{ cell.short }}_{{ pin | lower }}s {{ cell.short }}_{{ pin | lower }}s 0 pwl(0 0 1 0)
v{{ cell.short }}_{{ pin | lower }} {{ cell.short }}_{{ pin | lower }}s {{ cell.short }}_{{ pin | lower }} 0
{% endfor %}
v{{ cell.short }}_out {{ cell.short }}_fx {{ cell.short }}_out 0
c{{ cell.short }}_load {{ cell.short }}_fx 0 0
* output pull: a conductance in S towards a reference, both set by the run
v{{ cell.short }}_g {{ cell.short }}_g 0 pwl(0 0 1 0)
v{{ cell.short }}_ref {{ cell.short }}_ref 0 pwl(0 0 1 0)
b{{ cell.short }}_pull {{ cell.short }}_fx 0 i = v({{ cell.short }}_g) * (v({{ cell.short }}_fx) - v({{ cell.short }}_ref))
x{{ cell.short }} {{ ports[cell.name] }} {{ cell.name }}
{% endfor %}

* Trapezoidal integration rings on the metered terminals; gear damps it.
.option method=gear
{% for cell in cells %}
.save v({{ cell.short }}_out){% for pin in cell.kind.inputs %} v({{ cell.short }}_{{ pin | lower }}){% endfor %}

.save v{{ cell.short }}_vpwr#branch v{{ cell.short }}_vgnd#branch v{{ cell.short }}_out#branch{% for pin in cell.kind.inputs %} v{{ cell.short }}_{{ pin | lower }}#branch{% endfor %}

{% endfor %}
.end
