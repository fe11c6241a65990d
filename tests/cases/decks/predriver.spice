* {{ cell }} pre-driver start delay at Vcc and at a lowered supply, each edge on its own instance
.lib {{ library }} {{ process }}
.temp {{ temp }}
.include {{ netlist }}

{% for name, supply in (("nominal", vcc), ("low", supply)) %}
* {{ name }} supply, {{ supply }} V
vvdd_{{ name }} vdd_{{ name }} 0 {{ supply }}
ven_{{ name }} en_{{ name }} 0 {{ supply }}
va_rise_{{ name }} a_rise_{{ name }} 0 pwl(0 0 100p 0 200p {{ supply }})
va_fall_{{ name }} a_fall_{{ name }} 0 pwl(0 {{ supply }} 100p {{ supply }} 200p 0)
xrise_{{ name }} a_rise_{{ name }} en_{{ name }} pad_rise_{{ name }} vdd_{{ name }} 0 {{ cell }}
xfall_{{ name }} a_fall_{{ name }} en_{{ name }} pad_fall_{{ name }} vdd_{{ name }} 0 {{ cell }}
rrise_{{ name }} pad_rise_{{ name }} 0 50
rfall_{{ name }} pad_fall_{{ name }} vdd_{{ name }} 50
.meas tran a_rise_{{ name }} when v(a_rise_{{ name }})={{ supply / 2 }} rise=1
.meas tran pug_{{ name }} when v(xrise_{{ name }}.pug)={{ supply / 2 }} fall=1
.meas tran a_fall_{{ name }} when v(a_fall_{{ name }})={{ supply / 2 }} fall=1
.meas tran pdg_{{ name }} when v(xfall_{{ name }}.pdg)={{ supply / 2 }} rise=1

{% endfor %}
.option method=gear
.tran 5p 3n 0 5p
.end
