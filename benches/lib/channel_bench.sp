* Lerix channel bench: supplies, strip and dummy, output loads and the controller
* The deck adds the clock (clk), the pins (rst_n pd trig hirange lat4..lat0) and the hits on farp.
* The cells come from the deck: lib/channel.sp, or the netlist of a command bench.

.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/control.sp

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 0.6

* Strip on INP, matched dummy on INN
Xsp inp farp lerix_strip
Xsn inn farn lerix_strip

* Channel, the shared multiplexer's input and bus as load
Xch inp inn aoutp aoutn vcm pdc is sr cs rs soft ls lr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdda 0 vddd 0 lerix_channel
Cap aoutp 0 1p
Can aoutn 0 1p

* Power-down pin of the macro, driven like the controller's PD input
Rpdc pd pdc 100
Cpdc pdc 0 10f
