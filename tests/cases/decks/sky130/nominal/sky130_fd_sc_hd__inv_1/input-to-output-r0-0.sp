* Rendered by `hungflop run` at commit 5ea9282 with 8 sessions (its run folder's deck.sp), paths made relative; UPDATE_DECKS=1 cargo test --release --test decks renders it again
* Input-to-output delay and output transition of sky130_fd_sc_hd__inv_1 at nominal (tt, 1.8 V, 25 C), one transient a grid point.
* The input rises, settles and falls; the output starts from its DC state.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "netlists/sky130/sky130_fd_sc_hd__inv_1.spice"
.temp 25
.param vdd=1.8
.param load=1e-15 rr=1e-10 rf=1e-10 tr=1e-10 tf=3e-9
vsupply_VGND VGND 0 0
vsupply_VNB VNB 0 0
vsupply_VPB VPB 0 {vdd}
vsupply_VPWR VPWR 0 {vdd}
vin in 0 pwl(0 0 {tr} 0 {tr+rr} {vdd} {tf} {vdd} {tf+rf} 0)
cload out 0 {load}
xcell in VGND VNB VPB VPWR out sky130_fd_sc_hd__inv_1
.control
set numdgt=15
set num_threads=1
* point 0: input slew 1.0000000000000001e-11 s, load 5.0000000000000004e-16 F
alterparam load = 5.0000000000000004e-16
alterparam rr = 1.6666666666666667e-11
alterparam rf = 1.6666666666666667e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 6.4666666666666671e-10
reset
tran 4.9999999999999999e-13 1.1933333333333333e-9 0 4.9999999999999999e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=6.4666666666666671e-10
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=6.4666666666666671e-10 targ v(out) val=9.0000000000000002e-1 rise=1 td=6.4666666666666671e-10
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=6.4666666666666671e-10 targ v(out) val=1.4400000000000002e0 rise=1 td=6.4666666666666671e-10
echo -n "delay point=0 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=0 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=0 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=0 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=0 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=0 " >> records.txt
print rise_transition >> records.txt

* point 1: input slew 2.3050600000000001e-11 s, load 1.3351700000000002e-15 F
alterparam load = 1.3351700000000002e-15
alterparam rr = 3.8417666666666665e-11
alterparam rf = 3.8417666666666665e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 7.1852786666666668e-10
reset
tran 6.6703400000000002e-13 1.3370557333333333e-9 0 6.6703400000000002e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=7.1852786666666668e-10
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=7.1852786666666668e-10 targ v(out) val=9.0000000000000002e-1 rise=1 td=7.1852786666666668e-10
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=7.1852786666666668e-10 targ v(out) val=1.4400000000000002e0 rise=1 td=7.1852786666666668e-10
echo -n "delay point=1 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=1 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=1 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=1 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=1 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=1 " >> records.txt
print rise_transition >> records.txt

* point 2: input slew 5.3132900000000002e-11 s, load 3.5653299999999999e-15 F
alterparam load = 3.5653299999999999e-15
alterparam rr = 8.8554833333333326e-11
alterparam rf = 8.8554833333333326e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 9.0247463333333338e-10
reset
tran 1.1130659999999999e-12 1.7049492666666667e-9 0 1.1130659999999999e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=9.0247463333333338e-10
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=9.0247463333333338e-10 targ v(out) val=9.0000000000000002e-1 rise=1 td=9.0247463333333338e-10
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=9.0247463333333338e-10 targ v(out) val=1.4400000000000002e0 rise=1 td=9.0247463333333338e-10
echo -n "delay point=2 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=2 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=2 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=2 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=2 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=2 " >> records.txt
print rise_transition >> records.txt

* point 3: input slew 1.2247400000000000e-10 s, load 9.5206200000000005e-15 F
alterparam load = 9.5206200000000005e-15
alterparam rr = 2.0412333333333331e-10
alterparam rf = 2.0412333333333331e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.3753605333333333e-9
reset
tran 2.3041240000000000e-12 2.6507210666666666e-9 0 2.3041240000000000e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.3753605333333333e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.3753605333333333e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.3753605333333333e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.3753605333333333e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.3753605333333333e-9
echo -n "delay point=3 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=3 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=3 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=3 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=3 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=3 " >> records.txt
print rise_transition >> records.txt

* point 4: input slew 2.8231099999999999e-10 s, load 2.5423199999999999e-14 F
alterparam load = 2.5423199999999999e-14
alterparam rr = 4.7051833333333319e-10
alterparam rf = 4.7051833333333319e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 2.5959103333333331e-9
reset
tran 5.4846400000000008e-12 5.0918206666666662e-9 0 5.4846400000000008e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=2.5959103333333331e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=2.5959103333333331e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.5959103333333331e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.5959103333333331e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.5959103333333331e-9
echo -n "delay point=4 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=4 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=4 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=4 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=4 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=4 " >> records.txt
print rise_transition >> records.txt

* point 5: input slew 6.5074299999999999e-10 s, load 6.7888299999999992e-14 F
alterparam load = 6.7888299999999992e-14
alterparam rr = 1.0845716666666666e-9
alterparam rf = 1.0845716666666666e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 5.7578696666666661e-9
reset
tran 1.3977660000000000e-11 1.1415739333333333e-8 0 1.3977660000000000e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=5.7578696666666661e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=5.7578696666666661e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=5.7578696666666661e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=5.7578696666666661e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=5.7578696666666661e-9
echo -n "delay point=5 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=5 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=5 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=5 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=5 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=5 " >> records.txt
print rise_transition >> records.txt

* point 6: input slew 1.5000000000000002e-9 s, load 1.8128400000000000e-13 F
alterparam load = 1.8128400000000000e-13
alterparam rr = 2.5000000000000001e-9
alterparam rf = 2.5000000000000001e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.3977040000000000e-8
reset
tran 1.9999999999999999e-11 2.7854079999999998e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.3977040000000000e-8
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.3977040000000000e-8 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.3977040000000000e-8
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.3977040000000000e-8 targ v(out) val=1.4400000000000002e0 rise=1 td=1.3977040000000000e-8
echo -n "delay point=6 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=6 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=6 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=6 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=6 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=6 " >> records.txt
print rise_transition >> records.txt

* point 7: input slew 2.3050600000000001e-11 s, load 2.4502499999999999e-15 F
alterparam load = 2.4502499999999999e-15
alterparam rr = 3.8417666666666665e-11
alterparam rf = 3.8417666666666665e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 7.8543266666666660e-10
reset
tran 8.9004999999999993e-13 1.4708653333333331e-9 0 8.9004999999999993e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=7.8543266666666660e-10
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=7.8543266666666660e-10 targ v(out) val=9.0000000000000002e-1 rise=1 td=7.8543266666666660e-10
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=7.8543266666666660e-10 targ v(out) val=1.4400000000000002e0 rise=1 td=7.8543266666666660e-10
echo -n "delay point=7 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=7 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=7 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=7 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=7 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=7 " >> records.txt
print rise_transition >> records.txt

* point 8: input slew 5.3132900000000002e-11 s, load 1.7471910000000000e-14 F
alterparam load = 1.7471910000000000e-14
alterparam rr = 8.8554833333333326e-11
alterparam rf = 8.8554833333333326e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.7368694333333335e-9
reset
tran 3.8943820000000002e-12 3.3737388666666670e-9 0 3.8943820000000002e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.7368694333333335e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.7368694333333335e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.7368694333333335e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.7368694333333335e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.7368694333333335e-9
echo -n "delay point=8 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=8 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=8 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=8 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=8 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=8 " >> records.txt
print rise_transition >> records.txt

* point 9: input slew 1.2247400000000000e-10 s, load 1.2458615000000000e-13 F
alterparam load = 1.2458615000000000e-13
alterparam rr = 2.0412333333333331e-10
alterparam rf = 2.0412333333333331e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 8.2792923333333337e-9
reset
tran 1.9999999999999999e-11 1.6458584666666666e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=8.2792923333333337e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=8.2792923333333337e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=8.2792923333333337e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=8.2792923333333337e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=8.2792923333333337e-9
echo -n "delay point=9 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=9 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=9 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=9 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=9 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=9 " >> records.txt
print rise_transition >> records.txt

* point 10: input slew 6.5074299999999999e-10 s, load 2.4502499999999999e-15 F
alterparam load = 2.4502499999999999e-15
alterparam rr = 1.0845716666666666e-9
alterparam rf = 1.0845716666666666e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.8315866666666666e-9
reset
tran 8.9004999999999993e-13 3.5631733333333331e-9 0 8.9004999999999993e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.8315866666666666e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.8315866666666666e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.8315866666666666e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.8315866666666666e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.8315866666666666e-9
echo -n "delay point=10 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=10 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=10 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=10 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=10 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=10 " >> records.txt
print rise_transition >> records.txt

* point 11: input slew 1.5000000000000002e-9 s, load 1.7471910000000000e-14 F
alterparam load = 1.7471910000000000e-14
alterparam rr = 2.5000000000000001e-9
alterparam rf = 2.5000000000000001e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 4.1483146000000003e-9
reset
tran 3.8943820000000002e-12 8.1966292000000015e-9 0 3.8943820000000002e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=4.1483146000000003e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=4.1483146000000003e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=4.1483146000000003e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=4.1483146000000003e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=4.1483146000000003e-9
echo -n "delay point=11 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=11 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=11 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=11 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=11 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=11 " >> records.txt
print rise_transition >> records.txt

* point 12: input slew 1.6525300000000001e-11 s, load 6.7888299999999992e-14 F
alterparam load = 6.7888299999999992e-14
alterparam rr = 2.7542166666666663e-11
alterparam rf = 2.7542166666666663e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 4.7008401666666667e-9
reset
tran 1.3977660000000000e-11 9.3016803333333324e-9 0 1.3977660000000000e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=4.7008401666666667e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=4.7008401666666667e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=4.7008401666666667e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=4.7008401666666667e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=4.7008401666666667e-9
echo -n "delay point=12 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=12 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=12 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=12 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=12 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=12 " >> records.txt
print rise_transition >> records.txt

* point 13: input slew 3.8091750000000003e-11 s, load 1.8128400000000000e-13 F
alterparam load = 1.8128400000000000e-13
alterparam rr = 6.3486249999999999e-11
alterparam rf = 6.3486249999999999e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.1540526249999999e-8
reset
tran 1.9999999999999999e-11 2.2981052499999998e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.1540526249999999e-8
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.1540526249999999e-8 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.1540526249999999e-8
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.1540526249999999e-8 targ v(out) val=1.4400000000000002e0 rise=1 td=1.1540526249999999e-8
echo -n "delay point=13 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=13 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=13 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=13 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=13 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=13 " >> records.txt
print rise_transition >> records.txt

* point 14: input slew 2.0239249999999998e-10 s, load 5.0000000000000004e-16 F
alterparam load = 5.0000000000000004e-16
alterparam rr = 3.3732083333333325e-10
alterparam rf = 3.3732083333333325e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 9.6732083333333325e-10
reset
tran 4.9999999999999999e-13 1.8346416666666664e-9 0 4.9999999999999999e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=9.6732083333333325e-10
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=9.6732083333333325e-10 targ v(out) val=9.0000000000000002e-1 rise=1 td=9.6732083333333325e-10
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=9.6732083333333325e-10 targ v(out) val=1.4400000000000002e0 rise=1 td=9.6732083333333325e-10
echo -n "delay point=14 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=14 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=14 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=14 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=14 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=14 " >> records.txt
print rise_transition >> records.txt

* point 15: input slew 4.6652700000000002e-10 s, load 1.3351700000000002e-15 F
alterparam load = 1.3351700000000002e-15
alterparam rr = 7.7754499999999992e-10
alterparam rf = 7.7754499999999992e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.4576551999999998e-9
reset
tran 6.6703400000000002e-13 2.8153104000000000e-9 0 6.6703400000000002e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.4576551999999998e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.4576551999999998e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.4576551999999998e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.4576551999999998e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.4576551999999998e-9
echo -n "delay point=15 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=15 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=15 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=15 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=15 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=15 " >> records.txt
print rise_transition >> records.txt

* point 16: input slew 1.0753715000000000e-9 s, load 3.5653299999999999e-15 F
alterparam load = 3.5653299999999999e-15
alterparam rr = 1.7922858333333332e-9
alterparam rf = 1.7922858333333332e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 2.6062056333333332e-9
reset
tran 1.1130659999999999e-12 5.1124112666666662e-9 0 1.1130659999999999e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=2.6062056333333332e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=2.6062056333333332e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.6062056333333332e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.6062056333333332e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.6062056333333332e-9
echo -n "delay point=16 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=16 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=16 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=16 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=16 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=16 " >> records.txt
print rise_transition >> records.txt

* point 17: input slew 1.6525300000000001e-11 s, load 1.7471910000000000e-14 F
alterparam load = 1.7471910000000000e-14
alterparam rr = 2.7542166666666663e-11
alterparam rf = 2.7542166666666663e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.6758567666666668e-9
reset
tran 3.8943820000000002e-12 3.2517135333333335e-9 0 3.8943820000000002e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.6758567666666668e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.6758567666666668e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.6758567666666668e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.6758567666666668e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.6758567666666668e-9
echo -n "delay point=17 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=17 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=17 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=17 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=17 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=17 " >> records.txt
print rise_transition >> records.txt

* point 18: input slew 3.8091750000000003e-11 s, load 1.2458615000000000e-13 F
alterparam load = 1.2458615000000000e-13
alterparam rr = 6.3486249999999999e-11
alterparam rf = 6.3486249999999999e-11
alterparam tr = 1.0000000000000000e-10
alterparam tf = 8.1386552499999994e-9
reset
tran 1.9999999999999999e-11 1.6177310500000001e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=8.1386552499999994e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=8.1386552499999994e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=8.1386552499999994e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=8.1386552499999994e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=8.1386552499999994e-9
echo -n "delay point=18 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=18 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=18 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=18 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=18 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=18 " >> records.txt
print rise_transition >> records.txt

* point 19: input slew 2.0239249999999998e-10 s, load 2.4502499999999999e-15 F
alterparam load = 2.4502499999999999e-15
alterparam rr = 3.3732083333333325e-10
alterparam rf = 3.3732083333333325e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 1.0843358333333332e-9
reset
tran 8.9004999999999993e-13 2.0686716666666667e-9 0 8.9004999999999993e-13
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=1.0843358333333332e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=1.0843358333333332e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.0843358333333332e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.0843358333333332e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.0843358333333332e-9
echo -n "delay point=19 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=19 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=19 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=19 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=19 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=19 " >> records.txt
print rise_transition >> records.txt

* point 20: input slew 4.6652700000000002e-10 s, load 1.7471910000000000e-14 F
alterparam load = 1.7471910000000000e-14
alterparam rr = 7.7754499999999992e-10
alterparam rf = 7.7754499999999992e-10
alterparam tr = 1.0000000000000000e-10
alterparam tf = 2.4258596000000000e-9
reset
tran 3.8943820000000002e-12 4.7517192000000000e-9 0 3.8943820000000002e-12
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=2.4258596000000000e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=2.4258596000000000e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.4258596000000000e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.4258596000000000e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.4258596000000000e-9
echo -n "delay point=20 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=20 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=20 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=20 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=20 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=20 " >> records.txt
print rise_transition >> records.txt

* point 21: input slew 1.0753715000000000e-9 s, load 1.2458615000000000e-13 F
alterparam load = 1.2458615000000000e-13
alterparam rr = 1.7922858333333332e-9
alterparam rf = 1.7922858333333332e-9
alterparam tr = 1.0000000000000000e-10
alterparam tf = 9.8674548333333332e-9
reset
tran 1.9999999999999999e-11 1.9634909666666666e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_fall find v(out) at=1.0000000000000000e-10
meas tran rest_rise find v(out) at=9.8674548333333332e-9
meas tran cell_fall trig v(in) val=9.0000000000000002e-1 rise=1 td=1.0000000000000000e-10 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.0000000000000000e-10
meas tran cell_rise trig v(in) val=9.0000000000000002e-1 fall=1 td=9.8674548333333332e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=9.8674548333333332e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.0000000000000000e-10 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.0000000000000000e-10
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=9.8674548333333332e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=9.8674548333333332e-9
echo -n "delay point=21 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=21 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=21 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=21 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=21 " >> records.txt
print fall_transition >> records.txt
echo -n "delay point=21 " >> records.txt
print rise_transition >> records.txt

echo end >> records.txt
.endc
.end
