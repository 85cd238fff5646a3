* {{arc}} of {{cell}} at {{corner}}, data {{edge}}, by bisection on the data-to-clock separation.
* Rising clock edge A (fast, as is the clock's fall) stores {{stored}}; the data then moves to
* {{captured}} long before edge B, which rises at the clock slew under test,
* and its edge under test moves to {{final}} at a separation of k quanta from B's 50 percent point.
* Criterion: a separation passes when {{criterion}}.
* The preamble runs edge A and the data's first move from power-up; each bisection step starts
* from the state it recorded, its stimulus moved earlier so that both lie before zero.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param load={{load}} quantum={{quantum}} k=0
.param rc=1e-10 ra=1e-11 ff=1e-11 high=1e-9 ta=1e-10 tb=6e-9 tbm=6.05e-9
.param te=3e-9 de=1e-11 dt=1e-11 at=0.5
.param tt={tbm {{direction}} k*quantum}
{{supplies}}
vclk clk 0 pwl({ta-1e-9} 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0 {tb} 0 {tb+rc} {vdd})
vdata data 0 pwl({te-1e-9} {{stored_level}} {te} {{stored_level}} {te+de} {{captured_level}}
+ {tt-at*dt} {{captured_level}} {tt+(1-at)*dt} {{final_level}})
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
