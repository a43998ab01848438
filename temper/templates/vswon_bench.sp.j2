* VSWON generator at {{ corner }}, {{ "mismatch seed %d" % seed if mismatch else "nominal models" }}
{{ models }}
{% if mismatch %}
.option seed={{ seed }}
{% endif %}
.temp {{ temperature_c }}
.include {{ cell_file }}

* Supply, master diode sunk by I_u, and the generator on a supply of its own to read its current
vdd vdd 0 {{ vdd_v }}
vgenerator vddgen 0 {{ vdd_v }}
iref vbp 0 {{ iunit_na }}n
{% for half in range(halves) %}
xmaster{{ half }} vbp vbp vdd vdd {{ device }} w={{ half_w_um }}u l={{ l_um }}u ng=1
{% endfor %}
iinject 0 vswon dc 0
xgenerator vddgen 0 vbp vswon {{ cell }}
.nodeset v(vbp)={{ vbp_guess_v }} v(vswon)={{ vswon_guess_v }}{% for node, value in guesses.items() %} v(xgenerator.{{ node }})={{ value }}{% endfor %}

.control
op
echo "level_v = $&v(vswon)"
let current = -i(vgenerator) * 1e6
echo "current_ua = $&current"
{% for step in injections %}
alter iinject dc = {{ step.current_na }}n
op
echo "{{ step.name }} = $&v(vswon)"
{% endfor %}
.endc
.end
