* PSP saturation tables: {{ device }} at {{ corner }}, {{ current_na }} nA, current sources at |VDS| {{ cs_vds_v }} V, switches {{ drain_below_v }} V from drain to source over {{ points }} source levels
{{ models }}
.temp {{ temperature_c }}

* Tighten the relative tolerance: at the default 1e-3 the operating point stops with a device's current up to
* 3 % off its current source
.options reltol={{ reltol }}

* Solve with KLU: with more than a few servoed devices the default solver meets a singular matrix on PSP's
* internal nodes and its gmin stepping ends on NaN
.options klu

* Supply, which holds every bulk
vdd vdd 0 {{ nodes.vdd }}

* Current sources with source and bulk on VDD. Each gate follows its drain's error from the target, so the
* device carries the current at |VDS| {{ cs_vds_v }} V. The gate starts at the square-law |VGS| of its size,
* which keeps the loop off a solution with the gate far outside the rails.
vcs_target tcs 0 {{ nodes.cs_target }}
{% for probe in cs %}
xcs_{{ probe.name }} dcs_{{ probe.name }} gcs_{{ probe.name }} vdd vdd {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1
ics_{{ probe.name }} dcs_{{ probe.name }} 0 dc {{ current_na }}n
vcs_offset_{{ probe.name }} ocs_{{ probe.name }} 0 {{ probe.gate_v }}
ecs_{{ probe.name }} gcs_{{ probe.name }} ocs_{{ probe.name }} dcs_{{ probe.name }} tcs {{ loop_gain }}
.nodeset v(gcs_{{ probe.name }})={{ probe.gate_v }} v(dcs_{{ probe.name }})={{ nodes.cs_target }}
{% endfor %}

* Switches on a common source below the bulk at VDD. Target and gate offset ride on the source, so each drain
* stays {{ drain_below_v }} V below it over the sweep.
vsource s 0 {{ nodes.vdd }}
vsw_target tsw s {{ nodes.sw_drain }}
{% for probe in sw %}
xsw_{{ probe.name }} dsw_{{ probe.name }} gsw_{{ probe.name }} s vdd {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1
isw_{{ probe.name }} dsw_{{ probe.name }} 0 dc {{ current_na }}n
vsw_offset_{{ probe.name }} osw_{{ probe.name }} s {{ probe.offset_v }}
esw_{{ probe.name }} gsw_{{ probe.name }} osw_{{ probe.name }} dsw_{{ probe.name }} tsw {{ loop_gain }}
.nodeset v(gsw_{{ probe.name }})={{ probe.gate_v }} v(dsw_{{ probe.name }})={{ nodes.sw_drain_start }}
{% endfor %}

.control
save all{% for probe in sw %}{% for quantity in sw_quantities %} @n.xsw_{{ probe.name }}.n{{ device }}[{{ quantity }}]{% endfor %}{% endfor %}


* Read the current sources at the operating point
op
{% for probe in cs %}
{% for quantity in cs_quantities %}
echo "cs_{{ probe.name }}_{{ quantity }} = $&@n.xcs_{{ probe.name }}.n{{ device }}[{{ quantity }}]"
{% endfor %}
{% endfor %}

* Sweep the switches' source down from VDD
dc vsource {{ nodes.vdd }} {{ nodes.source_stop }} {{ nodes.source_step }}
let vsb = abs(v(vdd) - v(s))
let points = length(vsb)
echo "sw_points = $&points"
{% for probe in sw %}
{% for quantity in sw_quantities %}
let sw_{{ probe.name }}_{{ quantity }} = @n.xsw_{{ probe.name }}.n{{ device }}[{{ quantity }}]
{% endfor %}
{% endfor %}
let k = 0
while k < {{ points }}
  let p = vsb[k]
  echo "sw_vsb_$&k = $&p"
{% for probe in sw %}
{% for quantity in sw_quantities %}
  let p = sw_{{ probe.name }}_{{ quantity }}[k]
  echo "sw_{{ probe.name }}_{{ quantity }}_$&k = $&p"
{% endfor %}
{% endfor %}
  let k = k + 1
end
.endc
.end
