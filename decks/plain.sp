* hungflop plain metastability point: {{cell}}, {{kit}} {{corner}}, offset {{offset}} s
* No loop and no summed corrections: the data time is one literal.
{{models}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
.param clock_ramp={{clock_ramp}} data_ramp={{data_ramp}}
.param t_first={{t_first}} t_fall={{t_fall}} t_edge={{t_edge}}
.param t_switch={{t_switch}} s={{s}}

* Norton drives, as in the search bench
.param r_drive=1 r_supply=0.01
Isupply 0 vdd {vdd/r_supply}
Rsupply vdd 0 {r_supply}
Iclock 0 clock pwl(0 0 {t_first-clock_ramp/2} 0 {t_first+clock_ramp/2} {vdd/r_drive}
+ {t_fall-clock_ramp/2} {vdd/r_drive} {t_fall+clock_ramp/2} 0
+ {t_edge-clock_ramp/2} 0 {t_edge+clock_ramp/2} {vdd/r_drive})
Rclock clock 0 {r_drive}
Idata 0 data pwl(0 {vdd*(1-s)/r_drive} {t_switch-data_ramp/2} {vdd*(1-s)/r_drive}
+ {t_switch+data_ramp/2} {vdd*s/r_drive})
Rdata data 0 {r_drive}

{{instances}}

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
