* mebus leakage operating point: {{ kit }} {{ corner.name }} ({{ "%.2f"|format(corner.vdd) }} V, {{ corner.temp|int }} C), {{ cell }} {{ when }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ corner.temp }}
* Leakage at sleep is below a picoampere, so gmin and abstol sit far under the defaults.
* A disabled output between two off stacks floats on 1e-19 A at -40 C. The default
* stepping gives up there, and so does any op after an alter of the inputs, so each
* state is parsed and solved alone with finer steps.
.option {{ options }}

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
