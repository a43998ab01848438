* mismatch VGS: {{ device }} W {{ w_um }} um L {{ l_um }} um, {{ pairs }} pairs at {{ current_a }} A
{{ models }}
.option seed={{ seed }}
.temp {{ temperature_c }}

* Diode-connected pairs, each fed by its own current source
{% for n in range(1, 2 * pairs + 1) %}
{% if polarity < 0 %}
i{{ n }} g{{ n }} 0 dc {{ current_a }}
{% else %}
i{{ n }} 0 g{{ n }} dc {{ current_a }}
{% endif %}
x{{ n }} g{{ n }} g{{ n }} 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1
{% endfor %}

* Nominal device
{% if polarity < 0 %}
inom gnom 0 dc {{ current_a }}
{% else %}
inom 0 gnom dc {{ current_a }}
{% endif %}
xnom gnom gnom 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1 mm_ok=0

.control
op
{% for n in range(1, 2 * pairs + 1) %}
let vgs{{ n }} = {{ polarity }} * v(g{{ n }})
echo "v{{ n }} = $&vgs{{ n }}"
{% endfor %}
let vgsnom = {{ polarity }} * v(gnom)
echo "nom_vgs = $&vgsnom"
echo "nom_ids = $&@n.xnom.n{{ device }}[ids]"
echo "nom_gm = $&@n.xnom.n{{ device }}[gm]"
.endc
.end
