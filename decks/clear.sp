* Clear arc of {{cell}} at {{corner}}: {{reset}} falls at the slew under test in each of the four
* states of clock and data, one transient a grid point; the table takes the slowest.
* Events, each from a stored 1: (1) clock low, data high; (2) clock high, data high;
* (3) clock high, data low; (4) clock low, data low. The clear is released, and the 1 stored
* again, between events with fast edges. The preamble runs from power-up to event 1; each point
* starts from the state it recorded, its stimulus moved earlier so that event 1 starts at zero.
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.param load=1e-15 rs=1e-10 ru=1e-11 ra=1e-11 ff=1e-11 dr=1e-11 df=1e-11 high=1e-9
.param ta=-1e-9 e1=1e-10 u1=1e-9 c1=2e-9 e2=3e-9 u2=4e-9 c2=5e-9 c3=6e-9 d1=7e-9 e3=8e-9
.param u3=9e-9 d2=10e-9 c4=11e-9 c5=12e-9 c6=13e-9 d3=14e-9 e4=15e-9
{{supplies}}
vclk clk 0 pwl({ta-1e-9} 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0
+ {c1} 0 {c1+ra} {vdd} {c2} {vdd} {c2+ff} 0 {c3} 0 {c3+ra} {vdd}
+ {c4} {vdd} {c4+ff} 0 {c5} 0 {c5+ra} {vdd} {c6} {vdd} {c6+ff} 0)
vdata data 0 pwl({ta-1e-9} {vdd} {d1} {vdd} {d1+df} 0 {d2} 0 {d2+dr} {vdd} {d3} {vdd} {d3+df} 0)
vreset reset_b 0 pwl({ta-1e-9} {vdd} {e1} {vdd} {e1+rs} 0 {u1} 0 {u1+ru} {vdd}
+ {e2} {vdd} {e2+rs} 0 {u2} 0 {u2+ru} {vdd} {e3} {vdd} {e3+rs} 0 {u3} 0 {u3+ru} {vdd}
+ {e4} {vdd} {e4+rs} 0)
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
