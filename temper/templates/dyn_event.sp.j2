* dyn event: fbdac4_switched from code {{ code_from }} to code {{ code_to }}, skew {{ skew_ns }} ns, edge {{ edge_ns }} ns, nominal models
* Each changing gate is a full linear ramp of {{ edge_ns }} ns (0 to 100 %) whose 50 % point is its edge time.
* The skew is the turn-off edge time minus the turn-on edge time. t = 0 is the 50 % point of the
* first edge and lies at {{ lead_ns }} ns of simulation time.
{{ models }}
.include {{ array }}
.include {{ switched }}
.include {{ load }}
.option reltol={{ reltol }} abstol={{ abstol }}
.temp {{ temperature_c }}
.nodeset v(vbp)={{ vbp_guess_v }}

* Feed the supply, unit current{{ "" if generator else ", on level" }} and the two integrator loads
vdd vdd 0 dc {{ vdd_v }}
vss vss 0 dc 0
{% if not generator %}
vswon vswon 0 dc {{ vswon_v }}
{% endif %}
iref vbp 0 dc {{ iunit_na }}n
vrefp refp 0 dc {{ vout_v }}
vrefn refn 0 dc {{ vout_v }}
xloadp outp refp integrator_load
xloadn outn refn integrator_load
{% if generator %}

* Make VSWON in a replica branch: a CS half on VBP into a diode-connected replica switch, sunk by the half's
* share of the unit current
xvswoncs vswonx vbp vdd vdd {{ replica.device }} w={{ replica.cs_w }} l={{ replica.cs_l }} ng=1
xvswonsw vswon vswon vswonx vdd {{ replica.device }} w={{ replica.switch_w }} l={{ replica.switch_l }} ng=1
ivswon vswon 0 dc {{ replica.sink_na }}n
{% if decap_pf %}

* Decouple VSWON to VDD, the rail its level is referred to
cvswon vswon vdd {{ decap_pf }}p
{% endif %}
{% if vswon_held %}

* Hold VSWON at its operating point during the transient, as VBP
vswonhold vswonheld 0 dc {{ vswon_v }}
gswonhold vswon 0 vswon vswonheld 0
{% endif %}
{% endif %}
{% if held %}

* Hold VBP at its operating point during the transient. The 1 S hold is off for the op and turned on
* after it; a source through a resistor took twice the Newton iterations on its fA branch current.
vhold vbphold 0 dc {{ vbp_guess_v }}
ghold vbp 0 vbp vbphold 0
{% endif %}

* Drive each changing gate from the rail of its new state: a gate that turns on from VSWON, one that
* turns off from VDD. Every source is 0 in DC, so the op solves code {{ code_to }}, and the transient
* ramps from code {{ code_from }}; ngspice notes the choice in the log. The other gates sit on VSWON (on)
* or VDD (off).
{% for gate in gates %}
{{ gate.source }} {{ gate.net }} {{ gate.reference }} dc {{ gate.dc_v }} pwl({{ gate.ramp }})
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell }}
{% macro ramp(name, start_s, end_s, level) %}
let {{ name }} = vector(6)
let {{ name }}[0] = 0
let {{ name }}[1] = {{ level }}
let {{ name }}[2] = {{ start_s }}
let {{ name }}[3] = {{ level }}
let {{ name }}[4] = {{ end_s }}
let {{ name }}[5] = 0
{% endmacro %}

.control
set numdgt=12
save @r.xloadp.r_vg[i] @r.xloadn.r_vg[i] v({{ probe_node }}) v(vbp) v(vswon)

* Solve code {{ code_to }} for the final values
op
let final_ioutp = @r.xloadp.r_vg[i]
let final_ioutn = @r.xloadn.r_vg[i]
let final_vx = v({{ probe_node }})
let final_vbp = v(vbp)
let final_vswon = v(vswon)
let final_gm_sw = {{ on_switch }}[gm]
let final_gmb_sw = {{ on_switch }}[gmb]
let final_gds_sw = {{ on_switch }}[gds]
let final_vds_sw = {{ on_switch }}[vds]
let final_vdss_sw = {{ on_switch }}[vdss]
let rvg_ohm = @r.xloadp.r_vg[resistance]
let cvg_f = @c.xloadp.c_vg[capacitance]
print final_ioutp final_ioutn final_vx final_vbp final_vswon final_gm_sw final_gmb_sw final_gds_sw final_vds_sw final_vdss_sw rvg_ohm cvg_f
{% if held %}
alter vhold dc = final_vbp
alter ghold gain = 1
{% endif %}
{% if generator %}
{% if vswon_held %}
alter vswonhold dc = final_vswon
alter gswonhold gain = 1
{% endif %}

* Rewrite the ramps from the generator's level, which the deck cannot know before the op
{{ ramp("ramp_on", ramp_times.on[0], ramp_times.on[1], vdd_v ~ " - final_vswon") }}
{{ ramp("ramp_off", ramp_times.off[0], ramp_times.off[1], "final_vswon - " ~ vdd_v) }}
{% for gate in gates %}
alter @{{ gate.source }}[pwl] = ramp_{{ gate.turning }}
{% endfor %}
{% endif %}

* Run the event and print it on the grid
tran {{ grid_s }} {{ stop_s }} 0 {{ max_step_s }}
linearize @r.xloadp.r_vg[i] @r.xloadn.r_vg[i] v({{ probe_node }}) v(vbp) v(vswon)
let ioutp = @r.xloadp.r_vg[i]
let ioutn = @r.xloadn.r_vg[i]
let vx = v({{ probe_node }})
let vbpt = v(vbp)
let vswont = v(vswon)
let points = length(time)
print points
let k = 0
while k < points
  let time_$&k = time[k]
  let ioutp_$&k = ioutp[k]
  let ioutn_$&k = ioutn[k]
  let vx_$&k = vx[k]
  let vbp_$&k = vbpt[k]
  let vswon_$&k = vswont[k]
  print time_$&k ioutp_$&k ioutn_$&k vx_$&k vbp_$&k vswon_$&k
  unlet time_$&k ioutp_$&k ioutn_$&k vx_$&k vbp_$&k vswon_$&k
  let k = k + 1
end
.endc
.end
