* Timed path of the two-stage synchronizer of {{cell}} at {{corner}}, wired as its mapped netlist.
* Net out is the first stage's output and the second stage's data pin (wire first of the mapped
* netlist), clk the clock and data the asynchronous input; cload is the capacitor added beside
* the second stage's pin, or at a grid point of the tables the whole load of the first stage,
* which then runs alone. Rising clock edge A stores 0 in the first stage, B stores 1 (out rises),
* C stores 0 (out falls). B and C rise at the slew under test; A and the falling edges are fast.
* The input changes only while the clock is low, far from every rising edge. Drives, options,
* measurements and the start from a recorded state are those of the clock-to-Q bench.
{{models}}
{{includes}}
.temp {{temp}}
.param vdd={{vdd}}
.param load=1e-15 rc=1e-10 ra=1e-11 ff=1e-11 dr=1e-11 df=1e-11 high=1e-9
.param ta=1e-10 tb=5e-9 tc=10e-9 tdr=3e-9 tdf=8e-9
{{supplies}}
vclk clk 0 pwl({ta-1e-9} 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0
+ {tb} 0 {tb+rc} {vdd} {tb+rc+high} {vdd} {tb+rc+high+ff} 0
+ {tc} 0 {tc+rc} {vdd})
vdata data 0 pwl({tdr-1e-9} 0 {tdr} 0 {tdr+dr} {vdd} {tdf} {vdd} {tdf+df} 0)
cload out 0 {load}
{{instances}}
{{state}}
.control
set numdgt=15
set num_threads=1
{{preamble}}
{{point}}
echo end >> records.txt
.endc
.end
