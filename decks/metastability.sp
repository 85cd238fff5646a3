* hungflop metastability bench: {{cell}}, {{kit}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}}
.param clock_ramp={{clock_ramp}} data_ramp={{data_ramp}}
.param t_power={{t_power}} t_first={{t_first}} t_fall={{t_fall}} t_edge={{t_edge}} t_data={{t_data}}
* s=1: data rises onto a stored 0; s=0: data falls onto a stored 1
.param s=1 u=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param t_switch={t_data + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + u}

* Norton drives from behavioural sources, which set no breakpoints: with reltol below 1e-9 ngspice
* fails on a voltage source's branch current, and the tiny steps after a pwl breakpoint fail to
* converge at level 4 on a netlist without wiring capacitance.
* The supply ramps up from zero (the transient starts with uic) and the first clock edge sets the state.
.param r_drive=1 r_supply=0.01
.func ramp(t, t0, w) {t < t0 ? 0 : (t > t0 + w ? 1 : (t - t0) / w)}
Bsupply 0 vdd I = vdd / r_supply * ramp(time, 0, t_power)
Rsupply vdd 0 {r_supply}
Bclock 0 clock I = vdd / r_drive * (ramp(time, t_first - clock_ramp/2, clock_ramp) - ramp(time, t_fall - clock_ramp/2, clock_ramp) + ramp(time, t_edge - clock_ramp/2, clock_ramp))
Rclock clock 0 {r_drive}
Bdata 0 data I = vdd / r_drive * ((1 - s) * ramp(time, 0, t_power) + (2*s - 1) * ramp(time, t_switch - data_ramp/2, data_ramp))
Rdata data 0 {r_drive}

{{instances}}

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
compose reltols values 1e-6 1e-7 1e-8 1e-9 1e-10 1e-11
compose abstols values 1e-15 1e-16 1e-17 1e-18 1e-19 1e-20
compose vntols values 1e-9 1e-10 1e-11 1e-12 1e-13 1e-14
compose gmins values 1e-15 1e-16 1e-17 1e-18 1e-19 1e-20
let cs = vector(8) * 0
* results of a point, kept in this plot
let t_end = 0
let v_end = 0
let fin = 0
let band = 0
let left = 0
let completion = 0
let delay = 0
{{program}}
echo "end" >> records.txt
.endc
.end
