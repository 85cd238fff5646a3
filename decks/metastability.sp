* hungflop metastability bench: {{cell}}, {{kit}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
.param clock_ramp={{clock_ramp}} data_ramp={{data_ramp}}
* a point: supply up and clock idle from before zero, the edge under test at t_edge
.param t_on={{t_before}} t_power={{t_power}} t_first={{t_before}} t_fall={{clock_fall}} t_edge={{clock_edge}} t_data={{t_data}}
* s=1: data rises onto a stored 0; s=0: data falls onto a stored 1
.param s=1 u=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param t_switch={t_data + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + u}

{{drives}}

{{instances}}

* the recorded state a point starts from; the preamble sets it
{{state}}

.control
set num_threads=1
set numdgt=15
setplot const
let vdd = {{vdd}}
let high = 0.9 * vdd
let low = 0.1 * vdd
let half = 0.5 * vdd
let t_edge = {{t_edge}}
let t_stop = {{t_stop}}
let t_step = {{t_step}}
* accuracy levels 0 to 5
{{levels}}
let cs = vector(8) * 0
* results of a point, kept in this plot
let t_end = 0
let v_end = 0
let fin = 0
let band = 0
let left = 0
let completion = 0
let delay = 0
{{preamble}}
{{program}}
echo "end" >> records.txt
.endc
.end
