* sat margins: fbdac4_switched at codes {{ full }} and 0, {{ "one mismatch draw" if mismatch else "nominal models" }}
{{ models }}
.include {{ array }}
.include {{ switched }}
.option seed={{ seed }}
.option reltol=1e-6
.temp {{ temperature_c }}
.nodeset v(vbp)={{ vbp_guess_v }}

* Supply, unit current, on level and held outputs
vdd vdd 0 dc {{ vdd_v }}
vss vss 0 dc 0
vswon vswon 0 dc {{ vswon_v }}
iref vbp 0 dc {{ iunit_na }}n
voutp outp 0 dc {{ vout_v }}
voutn outn 0 dc {{ vout_v }}

* Gates at code {{ full }}: every SW on VSWON, every SWB lifted to VDD
{% for gate in gates %}
{{ gate.source }} {{ gate.net }} vswon dc {{ gate.full_v }}
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell }}

{% macro figures(code) %}
op
{% for probe in code.probes %}
let {{ probe.figure }} = (abs(@n.xdut.{{ probe.path }}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{{ probe.path }}.nsg13_hv_pmos[vdss])) * 1e3
echo "{{ probe.figure }} = $&{{ probe.figure }}"
{% endfor %}
let {{ code.current }} = i({{ code.output }}) * 1e9
echo "{{ code.current }} = $&{{ code.current }}"
{% endmacro %}
.control
{{ figures(full_code) }}
* Swap every gate for code 0
{% for gate in gates %}
alter {{ gate.source }} dc = {{ gate.zero_v }}
{% endfor %}
{{ figures(zero_code) }}
.endc
.end
