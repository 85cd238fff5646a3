* {{arc}} of {{cell}} at {{corner}}, data {{edge}}, by bisection on the separation of the data
* from the gate's closing edge.
* The gate opens (fast) and the latch passes the data, at {{stored}}; the data is then at
* {{moved}} while the latch is open, and the gate closes at the clock slew under test; the data
* edge under test moves to {{final}} at a separation of k quanta from the closing edge's 50 percent
* point, {{side}} it.
* Criterion: a separation passes when the output ends at the value the latch must store and its
* delay from the data's move to the stored value, to the output's last 50 percent crossing, is at
* most {{growth}} times that at the longest separation.
* The preamble opens the gate from power-up; each bisection step starts from the open latch it
* recorded, its stimulus moved earlier so that the opening lies before zero.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param load={{load}} quantum={{quantum}} k=0
.param rg=1e-11 fg=1e-10 ta=1e-10 tb=6e-9 tbm=6.05e-9
.param te=3e-9 de=1e-11 dt=1e-11 at=0.5
.param tt={tbm {{direction}} k*quantum}
{{supplies}}
vgate gate 0 pwl({ta-1e-9} 0 {ta} 0 {ta+rg} {vdd} {tb} {vdd} {tb+fg} 0)
vdata data 0 pwl({te-1e-9} {{stored_level}} {te} {{stored_level}} {te+de} {{moved_level}}
+ {tt-at*dt} {{moved_level}} {tt+(1-at)*dt} {{final_level}})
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
