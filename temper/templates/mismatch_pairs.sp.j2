* mismatch pairs: {{ device }} W {{ w_um }} um L {{ l_um }} um, {{ pairs }} pairs
{{ models }}
.option seed={{ seed }}
.temp {{ temperature_c }}

* Gate and drain of every device
vgate gate 0 dc {{ gate_v[0] }}
vdrain drain 0 dc {{ drain_v }}

* Pairs, each device its own mismatch draw
{% for n in range(1, 2 * pairs + 1) %}
x{{ n }} drain gate 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1
{% endfor %}

* Nominal device
xnom drain gate 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1 mm_ok=0

.control
{% for gate in gate_v %}
{% set bias = loop.index %}
alter vgate dc = {{ gate }}
op
{% for n in range(1, 2 * pairs + 1) %}
echo "b{{ bias }}_i{{ n }} = $&@n.x{{ n }}.n{{ device }}[ids]"
{% endfor %}
echo "b{{ bias }}_nom_ids = $&@n.xnom.n{{ device }}[ids]"
echo "b{{ bias }}_nom_gm = $&@n.xnom.n{{ device }}[gm]"
{% endfor %}
.endc
.end
