mebus driving-point admittance: {{ case }} {{ net }}
.include "{{ spice }}"

* net under test, driver port on drive, each sink on its own node
x{{ subckt }} drive {{ sinks|join(" ") }} {{ subckt }}
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set filetype=binary
ac dec {{ points_per_decade }} {{ low }} {{ high }}
write deck.raw i(vdrive)
quit
.endc
.end
