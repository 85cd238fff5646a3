* Data-to-output delay and output transition of {{cell}} at {{corner}}, the latch held open, one
* transient a grid point. The data rises, settles and falls; the output follows it from its DC state.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param load=1e-15 rr=1e-10 rf=1e-10 tr=1e-10 tf=3e-9
{{supplies}}
vgate gate 0 {vdd}
vdata data 0 pwl(0 0 {tr} 0 {tr+rr} {vdd} {tf} {vdd} {tf+rf} 0)
cload out 0 {load}
{{instance}}
.control
set numdgt=15
set num_threads=1
{{points}}
echo end >> records.txt
.endc
.end
