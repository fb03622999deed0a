* mebus {{ phase }} transients: {{ kit }} {{ corner.name }} ({{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp|int }} C)
{% for line in model_lines %}
{{ line }}
{% endfor %}
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ corner.temp }}
.option klu method=gear reltol={{ reltol }} abstol=1e-14 chgtol=1e-17

* devices under test, one per load, each on its own supply
{% for line in circuit %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for row in rows %}
* row {{ loop.index0 }}: {{ row.label }}
{% for line in row.alters %}
{{ line }}
{% endfor %}
save {{ row.save|join(" ") }}
tran {{ row.tstep }} {{ row.tstop }} 0 {{ row.tmax }}
rusage trantime tranpoints
{% if not loop.first %}
set appendwrite
{% endif %}
write deck.raw {{ row.save|join(" ") }}
destroy all
{% endfor %}
rusage netloadtime netparsetime
quit
.endc
.end
