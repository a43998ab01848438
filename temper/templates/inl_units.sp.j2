* inl units: unit currents of fbdac4_array, one mismatch draw, each drain held {{ drop_v }} V below VDD
{{ models }}
.include {{ array }}
.option seed={{ seed }}
.temp {{ temperature_c }}

* Supply, reference and held drains
vdd vdd 0 dc {{ vdd_v }}
vss vss 0 dc 0
iref vbp 0 dc {{ iref_na }}n
{% for k in range(1, units + 1) %}
vx{{ k }} x{{ k }} 0 dc {{ drain_v }}
{% endfor %}

xdut vdd vss vbp {% for k in range(1, units + 1) %}x{{ k }} {% endfor %}fbdac4_array

.control
op
{% for k in range(1, units + 1) %}
let i{{ k }}_na = i(vx{{ k }}) * 1e9
echo "i{{ k }}_na = $&i{{ k }}_na"
{% endfor %}
.endc
.end
