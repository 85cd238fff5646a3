* Gate-to-output delay and output transition of {{cell}} at {{corner}}, one transient a grid point.
* Gate pulse A stores 0; the data rises while the latch is closed, and opening edge B passes it to
* the output (output rises); the data falls while the latch is closed again, and opening edge C
* passes it (output falls). B and C rise at the slew under test; A and the closing edges are fast.
* The preamble runs pulse A and the data's rise from power-up; each point starts from the closed
* latch it recorded, the data already at its new value, its stimulus moved earlier so that pulse A
* and the rise lie before zero.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param load=1e-15 rc=1e-10 ra=1e-11 ff=1e-11 dr=1e-11 df=1e-11 high=1e-9
.param ta=1e-10 tb=5e-9 tc=10e-9 tdr=3e-9 tdf=8e-9
{{supplies}}
vgate gate 0 pwl({ta-1e-9} 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0
+ {tb} 0 {tb+rc} {vdd} {tb+rc+high} {vdd} {tb+rc+high+ff} 0
+ {tc} 0 {tc+rc} {vdd})
vdata data 0 pwl({tdr-1e-9} 0 {tdr} 0 {tdr+dr} {vdd} {tdf} {vdd} {tdf+df} 0)
cload out 0 {load}
{{instance}}
{{state}}
.control
set numdgt=15
set num_threads=1
{{preamble}}
{{points}}
echo end >> records.txt
.endc
.end
