* hungflop plain metastability point: {{cell}}, {{kit}} {{corner}}, offset {{offset}} s
* No loop and no summed corrections: the data time is one literal, and the state the point
* starts from is the one the search session recorded, written out.
{{models}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
.param clock_ramp={{clock_ramp}} data_ramp={{data_ramp}}
.param t_on={{t_before}} t_power={{t_power}} t_first={{t_before}} t_fall={{clock_fall}} t_edge={{clock_edge}}
.param t_switch={{t_switch}} s={{s}}

{{drives}}

{{instances}}

{{state}}

.options reltol={{reltol}} abstol={{abstol}} vntol={{vntol}} gmin={{gmin}}
.tran {{t_step}} {{t_stop}} 0 {{t_step}}

.control
set num_threads=1
set numdgt=15
run
meas tran completion when v(q)={{band}} cross=LAST from={{t_edge}}
meas tran final find v(q) at={{t_stop}}
echo -n "plain " >> records.txt
print completion >> records.txt
echo -n "plain " >> records.txt
print final >> records.txt
echo "end" >> records.txt
.endc
.end
