* mebus output capacitance by AC admittance: {{ kit }} {{ corner.name }} ({{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp|int }} C)
{% for line in model_lines %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ corner.temp }}

* disabled drivers, output held by a source that also carries the AC drive
{% for line in circuit %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for bias in biases %}
* output at {{ bias }} V
{% for source in sources %}
alter {{ source }} dc = {{ bias }}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% if not loop.first %}
set appendwrite
{% endif %}
write deck.raw {{ save|join(" ") }}
destroy all
{% endfor %}
rusage netloadtime netparsetime
quit
.endc
.end
