* mebus output capacitance by AC admittance: {{ kit }} {{ corner.name }} ({{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp|int }} C)
{% for line in model_lines %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ corner.temp }}

* disabled drivers, output held at mid-rail by a source that also carries the AC drive
{% for line in circuit %}
{{ line }}
{% endfor %}

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
write deck.raw {{ save|join(" ") }}
quit
.endc
.end
