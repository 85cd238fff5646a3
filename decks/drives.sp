* Norton drives from behavioural sources, which set no breakpoints: with reltol below 1e-9 ngspice
* fails on a voltage source's branch current, and the tiny steps after a pwl breakpoint fail to
* converge at level 4 on a netlist without wiring capacitance.
* Supply and stored data come up from t_on: at zero in the preamble, which starts with uic; before
* zero in a point, which starts from the recorded state with the clock idle.
.param r_drive=1 r_supply=0.01
.func ramp(t, t0, w) {t < t0 ? 0 : (t > t0 + w ? 1 : (t - t0) / w)}
Bsupply 0 vdd I = vdd / r_supply * ramp(time, t_on, t_power)
Rsupply vdd 0 {r_supply}
Bclock 0 clock I = vdd / r_drive * (ramp(time, t_first - clock_ramp/2, clock_ramp) - ramp(time, t_fall - clock_ramp/2, clock_ramp) + ramp(time, t_edge - clock_ramp/2, clock_ramp))
Rclock clock 0 {r_drive}
Bdata 0 data I = vdd / r_drive * ((1 - s) * ramp(time, t_on, t_power) + (2*s - 1) * ramp(time, t_switch - data_ramp/2, data_ramp))
Rdata data 0 {r_drive}
