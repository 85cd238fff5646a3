* Input capacitance of pin {{pin}} of {{cell}} at {{corner}}, by charge.
* The pin rises, falls, rises and falls; the second pair is measured: the charge the driving
* source delivers over each full swing, over the swing. Other inputs: {{held_text}}.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
{{supplies}}
{{held}}
vpin {{net}} 0 pwl(0 0 {{t1}} 0 {{t1_end}} {vdd} {{t2}} {vdd} {{t2_end}} 0
+ {{t3}} 0 {{t3_end}} {vdd} {{t4}} {vdd} {{t4_end}} 0)
{{instance}}
.control
set numdgt=15
set num_threads=1
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran charge_rise integ i(vpin) from={{t3}} to={{t4}}
meas tran charge_fall integ i(vpin) from={{t4}} to={{tstop}}
echo -n "charge pin={{pin}} " >> records.txt
print charge_rise >> records.txt
echo -n "charge pin={{pin}} " >> records.txt
print charge_fall >> records.txt
echo end >> records.txt
.endc
.end
