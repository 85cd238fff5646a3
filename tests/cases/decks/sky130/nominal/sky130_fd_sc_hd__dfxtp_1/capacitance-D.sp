* Rendered by `hungflop run` at commit 5ea9282 with 8 sessions (its run folder's deck.sp), paths made relative; UPDATE_DECKS=1 cargo test --release --test decks renders it again
* Input capacitance of pin D of sky130_fd_sc_hd__dfxtp_1 at nominal (tt, 1.8 V, 25 C), by charge.
* The pin rises, falls, rises and falls; the second pair is measured: the charge the driving
* source delivers over each full swing, over the swing. Other inputs: CLK low.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "netlists/sky130/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.param vdd=1.8
vsupply_VGND VGND 0 0
vsupply_VNB VNB 0 0
vsupply_VPB VPB 0 {vdd}
vsupply_VPWR VPWR 0 {vdd}
vheld_clk clk 0 0
vpin data 0 pwl(0 0 1.0000000000000000e-10 0 3.0412333333333332e-10 {vdd} 1.8041233333333333e-9 {vdd} 2.0082466666666667e-9 0
+ 3.5082466666666669e-9 0 3.7123700000000001e-9 {vdd} 5.2123700000000003e-9 {vdd} 5.4164933333333335e-9 0)
xcell clk data VGND VNB VPB VPWR out sky130_fd_sc_hd__dfxtp_1
.control
set numdgt=15
set num_threads=1
tran 4.0824666666666660e-12 6.9164933333333337e-9 0 4.0824666666666660e-12
meas tran charge_rise integ i(vpin) from=3.5082466666666669e-9 to=5.2123700000000003e-9
meas tran charge_fall integ i(vpin) from=5.2123700000000003e-9 to=6.9164933333333337e-9
echo -n "charge pin=D " >> records.txt
print charge_rise >> records.txt
echo -n "charge pin=D " >> records.txt
print charge_fall >> records.txt
echo end >> records.txt
.endc
.end
