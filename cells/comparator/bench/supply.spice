* supply: the cell's supply current in its three static states.
* idle_current_inp_low   EN low, bus input at 0 V (the idle state)
* idle_current_inp_high  EN low, bus input at VDD
* active_current_below   EN high, bus below the threshold (during a conversion)
* active_current_above   EN high, bus above the threshold
* The current is that of the VDD pin, the cell's only supply; the cell has no
* bias pin (its bias is made inside and gated by EN). OUT drives two
* sky130_fd_sc_hd__inv_1 on a supply of their own.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VEN  en 0 0
VIN  inp 0 0
X0 inp inn en out vdd 0 comparator
XLa out 0 0 vddl vddl la sky130_fd_sc_hd__inv_1
XLb out 0 0 vddl vddl lb sky130_fd_sc_hd__inv_1
.control
op
let ia = -i(VDD)
echo "RESULT idle_current_inp_low $&ia"
alter VIN dc=@VDD@
op
let ib = -i(VDD)
echo "RESULT idle_current_inp_high $&ib"
alter VIN dc=0
alter VEN dc=@VDD@
op
let ic = -i(VDD)
echo "RESULT active_current_below $&ic"
alter VIN dc=@VDD@
op
let id = -i(VDD)
echo "RESULT active_current_above $&id"
.endc
.end
