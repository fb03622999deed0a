* mebus dc operating points: {{ kit }} {{ corner.name }} ({{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp|int }} C)
{% for line in model_lines %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ corner.temp }}

{% for line in circuit %}
{{ line }}
{% endfor %}

.control
set num_threads=1
op
write deck.raw all
rusage netloadtime netparsetime
quit
.endc
.end
