{#- the universal fixture: shared stimulus sources, and one metered instance a cell -#}
{% macro sources(corner, shape) -%}
* rails, fixture reference and inputs, shared by every cell
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0
vfixdc fixdc 0 0 ac 1
vfixramp fixramp 0 0
vsela0 sela0 0 0
vsela1 sela1 0 0
vselen selen 0 1
* input edge and PAD ramp shapes; a measurement sets their gains to use them
vinshape inshape 0 pwl(0 0 {{ shape.edge_start }} 0 {{ shape.edge_end }} 1)
vpadshape padshape 0 pwl(0 0 {{ shape.ramp_start }} 0 {{ shape.ramp_top }} 1 {{ shape.ramp_fall }} 1 {{ shape.ramp_end }} 0)
bfix fix 0 v = v(fixdc) + v(fixramp) * v(padshape)
* timing pulse of A or EN, by its gain; a timing point sets its pwl
vpulse pulse 0 pwl(0 0 1 0)
vgaina gaina 0 0
vgainen gainen 0 0
* A and EN are set between the rails, so that they keep their logic level
* while a rail is swept far from its nominal value
ba a 0 v = v(vss) + (v(sela0) + (v(sela1) - v(sela0)) * v(inshape) + v(gaina) * v(pulse)) * (v(vdd) - v(vss))
ben en 0 v = v(vss) + (v(selen) + v(gainen) * v(pulse)) * (v(vdd) - v(vss))
{%- endmacro %}

{% macro cell(cell) -%}
* {{ cell }}: every port through its own meter, positive into the cell
v{{ cell }}_vdd vdd {{ cell }}_vdd 0
v{{ cell }}_vss vss {{ cell }}_vss 0
v{{ cell }}_a a {{ cell }}_a 0
v{{ cell }}_en en {{ cell }}_en 0
v{{ cell }}_pad {{ cell }}_fx {{ cell }}_pad 0
r{{ cell }}_fix {{ cell }}_fx fix 1e-6
c{{ cell }}_load {{ cell }}_fx 0 0
x{{ cell }} {{ cell }}_a {{ cell }}_en {{ cell }}_pad {{ cell }}_vdd {{ cell }}_vss {{ cell }}
{%- endmacro %}

{% macro saves(cells) -%}
.save v(a) v(en) v(fix)
{% for cell in cells %}
.save v({{ cell }}_pad) v{{ cell }}_vdd#branch v{{ cell }}_vss#branch v{{ cell }}_a#branch v{{ cell }}_en#branch v{{ cell }}_pad#branch
{% endfor %}
{%- endmacro %}
