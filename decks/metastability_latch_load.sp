* the load closes half a period after the latch under test, as the synchronizer's second latch,
* whose gate the kit inverter drives: here the clock's complement, a Norton drive like the others
Bclock_n 0 clock_n I = vdd / r_drive * (ramp(time, t_on, t_power) - ramp(time, t_first - clock_ramp/2, clock_ramp) + ramp(time, t_fall - clock_ramp/2, clock_ramp) - ramp(time, t_edge - clock_ramp/2, clock_ramp))
Rclock_n clock_n 0 {r_drive}
