* hungflop plain metastability point: {{cell}}, {{kit}} {{corner}}, offset {{offset}} s
* No loop and no summed corrections: the data time is one literal.
{{models}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
.param clock_ramp={{clock_ramp}} data_ramp={{data_ramp}}
.param t_power={{t_power}} t_first={{t_first}} t_fall={{t_fall}} t_edge={{t_edge}}
.param t_switch={{t_switch}} s={{s}}

* Drives as in the search bench
.param r_drive=1 r_supply=0.01
.func ramp(t, t0, w) {t < t0 ? 0 : (t > t0 + w ? 1 : (t - t0) / w)}
Bsupply 0 vdd I = vdd / r_supply * ramp(time, 0, t_power)
Rsupply vdd 0 {r_supply}
Bclock 0 clock I = vdd / r_drive * (ramp(time, t_first - clock_ramp/2, clock_ramp) - ramp(time, t_fall - clock_ramp/2, clock_ramp) + ramp(time, t_edge - clock_ramp/2, clock_ramp))
Rclock clock 0 {r_drive}
Bdata 0 data I = vdd / r_drive * ((1 - s) * ramp(time, 0, t_power) + (2*s - 1) * ramp(time, t_switch - data_ramp/2, data_ramp))
Rdata data 0 {r_drive}

{{instances}}

.options reltol={{reltol}} abstol={{abstol}} vntol={{vntol}} gmin={{gmin}}
.tran {{t_step}} {{t_stop}} 0 {{t_step}} uic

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
