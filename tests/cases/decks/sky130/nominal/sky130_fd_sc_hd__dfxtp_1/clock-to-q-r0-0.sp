* Rendered by `hungflop run` at commit 5ea9282 with 8 sessions (its run folder's deck.sp), paths made relative; UPDATE_DECKS=1 cargo test --release --test decks renders it again
* Clock-to-output delay and output transition of sky130_fd_sc_hd__dfxtp_1 at nominal (tt, 1.8 V, 25 C), one transient a grid point.
* Rising clock edge A stores 0, edge B stores 1 (output rises), edge C stores 0 (output falls).
* B and C rise at the slew under test; A and the falling edges are fast. The data changes only
* while the clock is low, far from every rising edge.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "netlists/sky130/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.param vdd=1.8
.param load=1e-15 rc=1e-10 ra=1e-11 ff=1e-11 dr=1e-11 df=1e-11 high=1e-9
.param ta=1e-10 tb=5e-9 tc=10e-9 tdr=3e-9 tdf=8e-9
vsupply_VGND VGND 0 0
vsupply_VNB VNB 0 0
vsupply_VPB VPB 0 {vdd}
vsupply_VPWR VPWR 0 {vdd}
vclk clk 0 pwl(0 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0
+ {tb} 0 {tb+rc} {vdd} {tb+rc+high} {vdd} {tb+rc+high+ff} 0
+ {tc} 0 {tc+rc} {vdd})
vdata data 0 pwl(0 0 {tdr} 0 {tdr+dr} {vdd} {tdf} {vdd} {tdf+df} 0)
cload out 0 {load}
xcell clk data VGND VNB VPB VPWR out sky130_fd_sc_hd__dfxtp_1
.control
set numdgt=15
set num_threads=1
* point 0: input slew 1.0000000000000001e-11 s, load 5.0000000000000004e-16 F
alterparam load = 5.0000000000000004e-16
alterparam rc = 1.6666666666666667e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 5.3000000000000003e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 1.9800000000000002e-9
alterparam tc = 3.8600000000000003e-9
alterparam tdr = 9.6333333333333352e-10
alterparam tdf = 2.8433333333333336e-9
reset
tran 4.9999999999999999e-13 4.4066666666666668e-9 0 4.9999999999999999e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=1.9800000000000002e-9
meas tran rest_fall find v(out) at=3.8600000000000003e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.9800000000000002e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.9800000000000002e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=3.8600000000000003e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=3.8600000000000003e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.9800000000000002e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.9800000000000002e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=3.8600000000000003e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=3.8600000000000003e-9
echo -n "delay point=0 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=0 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=0 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=0 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=0 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=0 " >> records.txt
print fall_transition >> records.txt

* point 1: input slew 2.3050600000000001e-11 s, load 1.3104499999999998e-15 F
alterparam load = 1.3104499999999998e-15
alterparam rc = 3.8417666666666665e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 5.7862699999999997e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.0286270000000001e-9
alterparam tc = 3.9790050000000004e-9
alterparam tdr = 1.0119603333333335e-9
alterparam tdf = 2.9623383333333337e-9
reset
tran 6.6208999999999996e-13 4.5960496666666673e-9 0 6.6208999999999996e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.0286270000000001e-9
meas tran rest_fall find v(out) at=3.9790050000000004e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.0286270000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.0286270000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=3.9790050000000004e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=3.9790050000000004e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.0286270000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.0286270000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=3.9790050000000004e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=3.9790050000000004e-9
echo -n "delay point=1 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=1 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=1 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=1 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=1 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=1 " >> records.txt
print fall_transition >> records.txt

* point 2: input slew 5.3132900000000002e-11 s, load 3.4345500000000002e-15 F
alterparam load = 3.4345500000000002e-15
alterparam rc = 8.8554833333333326e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 7.0607300000000005e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.1560730000000001e-9
alterparam tc = 4.2840341666666668e-9
alterparam tdr = 1.1394063333333334e-9
alterparam tdf = 3.2673675000000001e-9
reset
tran 1.0869100000000001e-12 5.0786620000000001e-9 0 1.0869100000000001e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.1560730000000001e-9
meas tran rest_fall find v(out) at=4.2840341666666668e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.1560730000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.1560730000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=4.2840341666666668e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=4.2840341666666668e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.1560730000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.1560730000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=4.2840341666666668e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=4.2840341666666668e-9
echo -n "delay point=2 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=2 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=2 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=2 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=2 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=2 " >> records.txt
print fall_transition >> records.txt

* point 3: input slew 1.2247400000000000e-10 s, load 9.0016199999999997e-15 F
alterparam load = 9.0016199999999997e-15
alterparam rc = 2.0412333333333331e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.4900971999999998e-9
alterparam tc = 5.0676510666666668e-9
alterparam tdr = 1.4734305333333334e-9
alterparam tdf = 4.0509844000000002e-9
reset
tran 2.2003239999999999e-12 6.3118716000000001e-9 0 2.2003239999999999e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.4900971999999998e-9
meas tran rest_fall find v(out) at=5.0676510666666668e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.4900971999999998e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.4900971999999998e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.0676510666666668e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=5.0676510666666668e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.4900971999999998e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.4900971999999998e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=5.0676510666666668e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=5.0676510666666668e-9
echo -n "delay point=3 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=3 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=3 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=3 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=3 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=3 " >> records.txt
print fall_transition >> records.txt

* point 4: input slew 2.8231099999999999e-10 s, load 2.3592300000000000e-14 F
alterparam load = 2.3592300000000000e-14
alterparam rc = 4.7051833333333319e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.9155380000000000e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 3.3655380000000001e-9
alterparam tc = 7.0849276666666665e-9
alterparam tdr = 2.3488713333333335e-9
alterparam tdf = 6.0682609999999998e-9
reset
tran 5.1184599999999996e-12 9.4709840000000008e-9 0 5.1184599999999996e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=3.3655380000000001e-9
meas tran rest_fall find v(out) at=7.0849276666666665e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=3.3655380000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=3.3655380000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=7.0849276666666665e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=7.0849276666666665e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=3.3655380000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=3.3655380000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=7.0849276666666665e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=7.0849276666666665e-9
echo -n "delay point=4 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=4 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=4 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=4 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=4 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=4 " >> records.txt
print fall_transition >> records.txt

* point 5: input slew 6.5074299999999999e-10 s, load 6.1833099999999997e-14 F
alterparam load = 6.1833099999999997e-14
alterparam rc = 1.0845716666666666e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 4.2099859999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 5.6599860000000004e-9
alterparam tc = 1.2287876999999999e-8
alterparam tdr = 4.6433193333333337e-9
alterparam tdf = 1.1271210333333332e-8
reset
tran 1.2766620000000000e-11 1.7582434666666666e-8 0 1.2766620000000000e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=5.6599860000000004e-9
meas tran rest_fall find v(out) at=1.2287876999999999e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.6599860000000004e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=5.6599860000000004e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.2287876999999999e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.2287876999999999e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=5.6599860000000004e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=5.6599860000000004e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.2287876999999999e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.2287876999999999e-8
echo -n "delay point=5 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=5 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=5 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=5 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=5 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=5 " >> records.txt
print fall_transition >> records.txt

* point 6: input slew 1.5000000000000002e-9 s, load 1.6205800000000000e-13 F
alterparam load = 1.6205800000000000e-13
alterparam rc = 2.5000000000000001e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.0223479999999999e-8
alterparam ta = 1.0000000000000000e-10
alterparam tb = 1.1673479999999999e-8
alterparam tc = 2.5730293333333329e-8
alterparam tdr = 1.0656813333333331e-8
alterparam tdf = 2.4713626666666663e-8
reset
tran 1.9999999999999999e-11 3.8453773333333331e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=1.1673479999999999e-8
meas tran rest_fall find v(out) at=2.5730293333333329e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.1673479999999999e-8 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.1673479999999999e-8
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.5730293333333329e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=2.5730293333333329e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.1673479999999999e-8 targ v(out) val=1.4400000000000002e0 rise=1 td=1.1673479999999999e-8
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=2.5730293333333329e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=2.5730293333333329e-8
echo -n "delay point=6 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=6 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=6 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=6 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=6 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=6 " >> records.txt
print fall_transition >> records.txt

* point 7: input slew 2.3050600000000001e-11 s, load 2.3724999999999998e-15 F
alterparam load = 2.3724999999999998e-15
alterparam rc = 3.8417666666666665e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 6.4234999999999996e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.0923500000000001e-9
alterparam tc = 4.1064510000000003e-9
alterparam tdr = 1.0756833333333334e-9
alterparam tdf = 3.0897843333333337e-9
reset
tran 8.7450000000000006e-13 4.7872186666666673e-9 0 8.7450000000000006e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.0923500000000001e-9
meas tran rest_fall find v(out) at=4.1064510000000003e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=4.1064510000000003e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=4.1064510000000003e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.0923500000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=4.1064510000000003e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=4.1064510000000003e-9
echo -n "delay point=7 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=7 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=7 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=7 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=7 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=7 " >> records.txt
print fall_transition >> records.txt

* point 8: input slew 5.3132900000000002e-11 s, load 1.6296959999999999e-14 F
alterparam load = 1.6296959999999999e-14
alterparam rc = 8.8554833333333326e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.4778175999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.9278175999999996e-9
alterparam tc = 5.8275233666666665e-9
alterparam tdr = 1.9111509333333329e-9
alterparam tdf = 4.8108566999999998e-9
reset
tran 3.6593919999999998e-12 7.3938957999999998e-9 0 3.6593919999999998e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.9278175999999996e-9
meas tran rest_fall find v(out) at=5.8275233666666665e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.8275233666666665e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=5.8275233666666665e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.9278175999999996e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=5.8275233666666665e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=5.8275233666666665e-9
echo -n "delay point=8 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=8 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=8 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=8 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=8 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=8 " >> records.txt
print fall_transition >> records.txt

* point 9: input slew 1.2247400000000000e-10 s, load 1.1194555000000000e-13 F
alterparam load = 1.1194555000000000e-13
alterparam rc = 2.0412333333333331e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 7.2167330000000003e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 8.6667330000000017e-9
alterparam tc = 1.7420922666666667e-8
alterparam tdr = 7.6500663333333342e-9
alterparam tdf = 1.6404256000000001e-8
reset
tran 1.9999999999999999e-11 2.4841779000000004e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=8.6667330000000017e-9
meas tran rest_fall find v(out) at=1.7420922666666667e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.7420922666666667e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.7420922666666667e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=8.6667330000000017e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.7420922666666667e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.7420922666666667e-8
echo -n "delay point=9 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=9 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=9 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=9 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=9 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=9 " >> records.txt
print fall_transition >> records.txt

* point 10: input slew 6.5074299999999999e-10 s, load 2.3724999999999998e-15 F
alterparam load = 2.3724999999999998e-15
alterparam rc = 1.0845716666666666e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 6.4234999999999996e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.0923500000000001e-9
alterparam tc = 5.1526050000000005e-9
alterparam tdr = 1.0756833333333334e-9
alterparam tdf = 4.1359383333333339e-9
reset
tran 8.7450000000000006e-13 6.8795266666666668e-9 0 8.7450000000000006e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.0923500000000001e-9
meas tran rest_fall find v(out) at=5.1526050000000005e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.1526050000000005e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=5.1526050000000005e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.0923500000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=5.1526050000000005e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=5.1526050000000005e-9
echo -n "delay point=10 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=10 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=10 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=10 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=10 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=10 " >> records.txt
print fall_transition >> records.txt

* point 11: input slew 1.5000000000000002e-9 s, load 1.6296959999999999e-14 F
alterparam load = 1.6296959999999999e-14
alterparam rc = 2.5000000000000001e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.4778175999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.9278175999999996e-9
alterparam tc = 8.2389685333333340e-9
alterparam tdr = 1.9111509333333329e-9
alterparam tdf = 7.2223018666666665e-9
reset
tran 3.6593919999999998e-12 1.2216786133333333e-8 0 3.6593919999999998e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.9278175999999996e-9
meas tran rest_fall find v(out) at=8.2389685333333340e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=8.2389685333333340e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=8.2389685333333340e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.9278175999999996e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=8.2389685333333340e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=8.2389685333333340e-9
echo -n "delay point=11 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=11 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=11 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=11 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=11 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=11 " >> records.txt
print fall_transition >> records.txt

* point 12: input slew 1.6525300000000001e-11 s, load 6.1833099999999997e-14 F
alterparam load = 6.1833099999999997e-14
alterparam rc = 2.7542166666666663e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 4.2099859999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 5.6599860000000004e-9
alterparam tc = 1.1230847500000001e-8
alterparam tdr = 4.6433193333333337e-9
alterparam tdf = 1.0214180833333333e-8
reset
tran 1.2766620000000000e-11 1.5468375666666665e-8 0 1.2766620000000000e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=5.6599860000000004e-9
meas tran rest_fall find v(out) at=1.1230847500000001e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.6599860000000004e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=5.6599860000000004e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.1230847500000001e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.1230847500000001e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=5.6599860000000004e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=5.6599860000000004e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.1230847500000001e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.1230847500000001e-8
echo -n "delay point=12 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=12 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=12 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=12 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=12 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=12 " >> records.txt
print fall_transition >> records.txt

* point 13: input slew 3.8091750000000003e-11 s, load 1.6205800000000000e-13 F
alterparam load = 1.6205800000000000e-13
alterparam rc = 6.3486249999999999e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.0223479999999999e-8
alterparam ta = 1.0000000000000000e-10
alterparam tb = 1.1673479999999999e-8
alterparam tc = 2.3293779583333329e-8
alterparam tdr = 1.0656813333333331e-8
alterparam tdf = 2.2277112916666663e-8
reset
tran 1.9999999999999999e-11 3.3580745833333330e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=1.1673479999999999e-8
meas tran rest_fall find v(out) at=2.3293779583333329e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.1673479999999999e-8 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.1673479999999999e-8
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.3293779583333329e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=2.3293779583333329e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.1673479999999999e-8 targ v(out) val=1.4400000000000002e0 rise=1 td=1.1673479999999999e-8
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=2.3293779583333329e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=2.3293779583333329e-8
echo -n "delay point=13 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=13 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=13 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=13 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=13 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=13 " >> records.txt
print fall_transition >> records.txt

* point 14: input slew 2.0239249999999998e-10 s, load 5.0000000000000004e-16 F
alterparam load = 5.0000000000000004e-16
alterparam rc = 3.3732083333333325e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 5.3000000000000003e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 1.9800000000000002e-9
alterparam tc = 4.1806541666666671e-9
alterparam tdr = 9.6333333333333352e-10
alterparam tdf = 3.1639875000000004e-9
reset
tran 4.9999999999999999e-13 5.0479750000000002e-9 0 4.9999999999999999e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=1.9800000000000002e-9
meas tran rest_fall find v(out) at=4.1806541666666671e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.9800000000000002e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=1.9800000000000002e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=4.1806541666666671e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=4.1806541666666671e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=1.9800000000000002e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=1.9800000000000002e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=4.1806541666666671e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=4.1806541666666671e-9
echo -n "delay point=14 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=14 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=14 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=14 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=14 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=14 " >> records.txt
print fall_transition >> records.txt

* point 15: input slew 4.6652700000000002e-10 s, load 1.3104499999999998e-15 F
alterparam load = 1.3104499999999998e-15
alterparam rc = 7.7754499999999992e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 5.7862699999999997e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.0286270000000001e-9
alterparam tc = 4.7181323333333335e-9
alterparam tdr = 1.0119603333333335e-9
alterparam tdf = 3.7014656666666668e-9
reset
tran 6.6208999999999996e-13 6.0743043333333336e-9 0 6.6208999999999996e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.0286270000000001e-9
meas tran rest_fall find v(out) at=4.7181323333333335e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.0286270000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.0286270000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=4.7181323333333335e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=4.7181323333333335e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.0286270000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.0286270000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=4.7181323333333335e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=4.7181323333333335e-9
echo -n "delay point=15 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=15 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=15 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=15 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=15 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=15 " >> records.txt
print fall_transition >> records.txt

* point 16: input slew 1.0753715000000000e-9 s, load 3.4345500000000002e-15 F
alterparam load = 3.4345500000000002e-15
alterparam rc = 1.7922858333333332e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 7.0607300000000005e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.1560730000000001e-9
alterparam tc = 5.9877651666666669e-9
alterparam tdr = 1.1394063333333334e-9
alterparam tdf = 4.9710985000000003e-9
reset
tran 1.0869100000000001e-12 8.4861240000000005e-9 0 1.0869100000000001e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.1560730000000001e-9
meas tran rest_fall find v(out) at=5.9877651666666669e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.1560730000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.1560730000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.9877651666666669e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=5.9877651666666669e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.1560730000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.1560730000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=5.9877651666666669e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=5.9877651666666669e-9
echo -n "delay point=16 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=16 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=16 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=16 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=16 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=16 " >> records.txt
print fall_transition >> records.txt

* point 17: input slew 1.6525300000000001e-11 s, load 1.6296959999999999e-14 F
alterparam load = 1.6296959999999999e-14
alterparam rc = 2.7542166666666663e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.4778175999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.9278175999999996e-9
alterparam tc = 5.7665106999999992e-9
alterparam tdr = 1.9111509333333329e-9
alterparam tdf = 4.7498440333333325e-9
reset
tran 3.6593919999999998e-12 7.2718704666666659e-9 0 3.6593919999999998e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.9278175999999996e-9
meas tran rest_fall find v(out) at=5.7665106999999992e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=5.7665106999999992e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=5.7665106999999992e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.9278175999999996e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=5.7665106999999992e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=5.7665106999999992e-9
echo -n "delay point=17 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=17 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=17 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=17 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=17 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=17 " >> records.txt
print fall_transition >> records.txt

* point 18: input slew 3.8091750000000003e-11 s, load 1.1194555000000000e-13 F
alterparam load = 1.1194555000000000e-13
alterparam rc = 6.3486249999999999e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 7.2167330000000003e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 8.6667330000000017e-9
alterparam tc = 1.7280285583333335e-8
alterparam tdr = 7.6500663333333342e-9
alterparam tdf = 1.6263618916666669e-8
reset
tran 1.9999999999999999e-11 2.4560504833333332e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=8.6667330000000017e-9
meas tran rest_fall find v(out) at=1.7280285583333335e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.7280285583333335e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.7280285583333335e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=8.6667330000000017e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.7280285583333335e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.7280285583333335e-8
echo -n "delay point=18 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=18 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=18 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=18 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=18 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=18 " >> records.txt
print fall_transition >> records.txt

* point 19: input slew 2.0239249999999998e-10 s, load 2.3724999999999998e-15 F
alterparam load = 2.3724999999999998e-15
alterparam rc = 3.3732083333333325e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 6.4234999999999996e-10
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.0923500000000001e-9
alterparam tc = 4.4053541666666669e-9
alterparam tdr = 1.0756833333333334e-9
alterparam tdf = 3.3886875000000002e-9
reset
tran 8.7450000000000006e-13 5.3850250000000004e-9 0 8.7450000000000006e-13
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.0923500000000001e-9
meas tran rest_fall find v(out) at=4.4053541666666669e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.0923500000000001e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=4.4053541666666669e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=4.4053541666666669e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.0923500000000001e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.0923500000000001e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=4.4053541666666669e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=4.4053541666666669e-9
echo -n "delay point=19 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=19 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=19 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=19 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=19 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=19 " >> records.txt
print fall_transition >> records.txt

* point 20: input slew 4.6652700000000002e-10 s, load 1.6296959999999999e-14 F
alterparam load = 1.6296959999999999e-14
alterparam rc = 7.7754499999999992e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 1.4778175999999998e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.9278175999999996e-9
alterparam tc = 6.5165135333333332e-9
alterparam tdr = 1.9111509333333329e-9
alterparam tdf = 5.4998468666666666e-9
reset
tran 3.6593919999999998e-12 8.7718761333333332e-9 0 3.6593919999999998e-12
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=2.9278175999999996e-9
meas tran rest_fall find v(out) at=6.5165135333333332e-9
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=2.9278175999999996e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=6.5165135333333332e-9 targ v(out) val=9.0000000000000002e-1 fall=1 td=6.5165135333333332e-9
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=2.9278175999999996e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=2.9278175999999996e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=6.5165135333333332e-9 targ v(out) val=3.6000000000000004e-1 fall=1 td=6.5165135333333332e-9
echo -n "delay point=20 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=20 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=20 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=20 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=20 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=20 " >> records.txt
print fall_transition >> records.txt

* point 21: input slew 1.0753715000000000e-9 s, load 1.1194555000000000e-13 F
alterparam load = 1.1194555000000000e-13
alterparam rc = 1.7922858333333332e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam dr = 1.6666666666666667e-11
alterparam df = 1.6666666666666667e-11
alterparam high = 7.2167330000000003e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 8.6667330000000017e-9
alterparam tc = 1.9009085166666668e-8
alterparam tdr = 7.6500663333333342e-9
alterparam tdf = 1.7992418500000003e-8
reset
tran 1.9999999999999999e-11 2.8018104000000000e-8 0 1.9999999999999999e-11
* output at rest before each measured input edge
meas tran rest_rise find v(out) at=8.6667330000000017e-9
meas tran rest_fall find v(out) at=1.9009085166666668e-8
meas tran cell_rise trig v(clk) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=9.0000000000000002e-1 rise=1 td=8.6667330000000017e-9
meas tran cell_fall trig v(clk) val=9.0000000000000002e-1 rise=1 td=1.9009085166666668e-8 targ v(out) val=9.0000000000000002e-1 fall=1 td=1.9009085166666668e-8
meas tran rise_transition trig v(out) val=3.6000000000000004e-1 rise=1 td=8.6667330000000017e-9 targ v(out) val=1.4400000000000002e0 rise=1 td=8.6667330000000017e-9
meas tran fall_transition trig v(out) val=1.4400000000000002e0 fall=1 td=1.9009085166666668e-8 targ v(out) val=3.6000000000000004e-1 fall=1 td=1.9009085166666668e-8
echo -n "delay point=21 " >> records.txt
print rest_rise >> records.txt
echo -n "delay point=21 " >> records.txt
print rest_fall >> records.txt
echo -n "delay point=21 " >> records.txt
print cell_rise >> records.txt
echo -n "delay point=21 " >> records.txt
print cell_fall >> records.txt
echo -n "delay point=21 " >> records.txt
print rise_transition >> records.txt
echo -n "delay point=21 " >> records.txt
print fall_transition >> records.txt

echo end >> records.txt
.endc
.end
