* static rout: {{ cell }} cell at {{ corner }}, output at {{ vout_v }} V
{{ models }}
.temp {{ temperature_c }}
.include {{ cell_file }}
.option reltol=1e-6 abstol=1e-16

* Supply, master diode and the unit's gate biases
vdd vdd 0 {{ vdd_v }}
iref vbp 0 {{ iunit_na }}n
{% for half in range(halves) %}
xmaster{{ half }} vbp vbp vdd vdd {{ device }} w={{ half_w_um }}u l={{ l_um }}u ng=1
{% endfor %}
vgp vgp 0 {{ vswon_v }}
vgn vgn 0 {{ vdd_v }}
{% if vbc_v is not none %}
vbc vbc 0 {{ vbc_v }}
{% endif %}

* Outputs: OUTP carries the unit and the AC test voltage
voutp outp 0 dc {{ vout_v }} ac 1
voutn outn 0 {{ vout_other_v }}
{% if vbc_v is none %}
xcell vdd vbp vgp vgn outp outn fbdac4_unit
{% else %}
xcell vdd vbp vbc vgp vgn outp outn fbdac4_unit_cascoded
{% endif %}
.nodeset v(vbp)={{ vbp_guess_v }}

.control
op
let iout_na = i(voutp) * 1e9
echo "iout_na = $&iout_na"

* Output resistance at a frequency where no capacitance of the cell counts
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let rout_ohm = 1 / abs(i(voutp))
echo "rout_ohm = $&rout_ohm"
.endc
.end
