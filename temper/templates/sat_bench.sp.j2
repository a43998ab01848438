* sat: saturation margins of {{ cell }} at codes {{ full }} and 0
.include {{ header }}
.include {{ netlist }}
.include {{ load_model }}

VDD vdd 0 {vdd}
VSS vss 0 0
VREF ref 0 {vout}
IREF vbp 0 {{ iunit_na }}n
XLOADP outp ref integrator_load
XLOADN outn ref integrator_load

* Data of code {{ full }}: every D high, every DB low
{% for k in units %}
VD{{ k }} d{{ k }} 0 {vdd}
VDB{{ k }} db{{ k }} 0 0
{% endfor %}

XDUT {{ ports | join(" ") }} {{ cell }}

* Start near the bias, so that the operating point is a DC solution
.nodeset v(vbp)={vdd-{{ vbp_below_v }}} v(vswon)={vdd-{{ vswon_below_v }}}

{% macro margins(probes, gates) %}
op
{% for probe in probes %}
let {{ probe.figure }} = (abs(@n.xdut.{{ probe.path }}.n{{ probe.model }}[vds]) - abs(@n.xdut.{{ probe.path }}.n{{ probe.model }}[vdss])) * 1e3
echo "{{ probe.figure }} = $&{{ probe.figure }}"
{% endfor %}
{% for gate in gates %}
let {{ gate.figure }} = abs(v(xdut.{{ gate.net }}) - v({{ gate.rail }})) * 1e6
echo "{{ gate.figure }} = $&{{ gate.figure }}"
{% endfor %}
{% endmacro %}
.control
* Refuse the transient fall-back, so that an operating point that does not converge stops the run
optran 1 1 1 0 0 0

* Read code {{ full }}
{{ margins(full_probes, full_gates) }}
* Read code 0: every D low, every DB high
let vhigh = v(vdd)
foreach k {{ units | join(" ") }}
  alter vd$k dc = 0
  alter vdb$k dc = $&vhigh
end
{{ margins(zero_probes, zero_gates) }}
.endc
.end
