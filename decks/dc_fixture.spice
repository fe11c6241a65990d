{#- a driver with every port on its own source, for DC measurements -#}
{% macro fixture(cell, vcc) -%}
* {{ cell }}: rails and PAD on sources, inputs follow the rails
v{{ cell }}_vdd {{ cell }}_vdd 0 {{ vcc }}
v{{ cell }}_vss {{ cell }}_vss 0 0
v{{ cell }}_pad {{ cell }}_pad 0 0
v{{ cell }}_sela {{ cell }}_sela 0 0
v{{ cell }}_selen {{ cell }}_selen 0 1
* The inputs are set between the cell's own rails, so that they keep their
* logic level while a rail is swept far from its nominal value.
b{{ cell }}_a {{ cell }}_a 0 v = v({{ cell }}_vss) + v({{ cell }}_sela) * (v({{ cell }}_vdd) - v({{ cell }}_vss))
b{{ cell }}_en {{ cell }}_en 0 v = v({{ cell }}_vss) + v({{ cell }}_selen) * (v({{ cell }}_vdd) - v({{ cell }}_vss))
x{{ cell }} {{ cell }}_a {{ cell }}_en {{ cell }}_pad {{ cell }}_vdd {{ cell }}_vss {{ cell }}
{%- endmacro %}
