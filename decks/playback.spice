* essotables playback of {{ cell }} at {{ corner.name }}, {{ title }}
{% macro load(number, node) %}
rload{{ number }} {{ node }} middle {{ setups.r_load }}
cload{{ number }} {{ node }} 0 {{ setups.c_load }}
{%- endmacro %}
{%- macro package(number) %}
{% for pin, die, board in (("vdd", "die%d_vdd" % number, "supply"), ("vss", "die%d_vss" % number, "0")) %}
rpkg{{ number }}_{{ pin }} {{ die }} pkg{{ number }}_{{ pin }} {{ setups.r_pin }}
lpkg{{ number }}_{{ pin }} pkg{{ number }}_{{ pin }} {{ board }} {{ setups.l_pin }}
cpkg{{ number }}_{{ pin }} {{ die }} 0 {{ setups.c_pin }}
{% endfor %}
kpkg{{ number }} lpkg{{ number }}_vdd lpkg{{ number }}_vss {{ setups.coupling }}
cdecap{{ number }} die{{ number }}_vdd decap{{ number }} {{ setups.c_decap }}
rdecap{{ number }} decap{{ number }} die{{ number }}_vss {{ setups.r_decap }}
{%- endmacro %}
{%- macro driver(number, vdd, vss) %}
vdd{{ number }} {{ vdd }} dd{{ number }} 0
vss{{ number }} {{ vss }} ss{{ number }} 0
{{ instances[number - 1] }}
{%- endmacro %}
{% if header %}
{{ header }}
{% endif %}
{{ netlist }}

* supply, termination and input patterns
vsupply supply 0 {{ corner.vdd }}
vmiddle middle 0 {{ corner.vdd / 2 }}
{% for pattern in patterns %}
vpattern{{ loop.index }} pattern{{ loop.index }} 0 pwl({{ pattern }})
{% endfor %}

{% if "alone" in included %}
* alone: ideal rails
{{ driver(1, "supply", "0") }}
{{ load(1, "pad1") }}

{% endif %}
{% if "rpkg" in included %}
* rpkg: {{ setups.r_rail }} ohm in series with VDD and with VSS
rrail2_vdd supply rail2_vdd {{ setups.r_rail }}
rrail2_vss rail2_vss 0 {{ setups.r_rail }}
{{ driver(2, "rail2_vdd", "rail2_vss") }}
{{ load(2, "pad2") }}

{% endif %}
{% for number, setup in ((3, "tristated"), (5, "two_patterns")) if setup in included %}
* {{ "tristated" if number == 3 else "two patterns" }}: two drivers on one package
{{ package(number) }}
{{ driver(number, "die%d_vdd" % number, "die%d_vss" % number) }}
{{ driver(number + 1, "die%d_vdd" % number, "die%d_vss" % number) }}
{{ load(number, "pad%d" % number) }}
{{ load(number + 1, "pad%d" % (number + 1)) }}

{% endfor %}
.option method=gear
.save {{ saves }}

.end
