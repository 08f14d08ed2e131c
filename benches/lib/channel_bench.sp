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
Xch inp inn aoutp aoutn vcm pdc is sr cs rs soft ls lr clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdda 0 vddd 0 lerix_channel
Cap aoutp 0 1p
Can aoutn 0 1p

* Power-down pin of the macro, driven like the controller's PD input
Rpdc pd pdc 100
Cpdc pdc 0 10f

* Cell plates at power-up
* A cell's plates are reached only by capacitors and off switches until the clamp closes, so they
* start where a long power-down could have left them: every P plate low (0.05 to 0.825 V) and
* every N plate high (0.975 to 1.75 V), in 25 mV steps in a scrambled order. Mixed on the bus
* without the clamp they would leave 0.9 V of difference in every cell.
.ic v(xch.xpipe.xc0.sp)=0.050 v(xch.xpipe.xc0.sn)=1.750
.ic v(xch.xpipe.xc1.sp)=0.325 v(xch.xpipe.xc1.sn)=1.575
.ic v(xch.xpipe.xc2.sp)=0.600 v(xch.xpipe.xc2.sn)=1.400
.ic v(xch.xpipe.xc3.sp)=0.075 v(xch.xpipe.xc3.sn)=1.225
.ic v(xch.xpipe.xc4.sp)=0.350 v(xch.xpipe.xc4.sn)=1.050
.ic v(xch.xpipe.xc5.sp)=0.625 v(xch.xpipe.xc5.sn)=1.675
.ic v(xch.xpipe.xc6.sp)=0.100 v(xch.xpipe.xc6.sn)=1.500
.ic v(xch.xpipe.xc7.sp)=0.375 v(xch.xpipe.xc7.sn)=1.325
.ic v(xch.xpipe.xc8.sp)=0.650 v(xch.xpipe.xc8.sn)=1.150
.ic v(xch.xpipe.xc9.sp)=0.125 v(xch.xpipe.xc9.sn)=0.975
.ic v(xch.xpipe.xc10.sp)=0.400 v(xch.xpipe.xc10.sn)=1.600
.ic v(xch.xpipe.xc11.sp)=0.675 v(xch.xpipe.xc11.sn)=1.425
.ic v(xch.xpipe.xc12.sp)=0.150 v(xch.xpipe.xc12.sn)=1.250
.ic v(xch.xpipe.xc13.sp)=0.425 v(xch.xpipe.xc13.sn)=1.075
.ic v(xch.xpipe.xc14.sp)=0.700 v(xch.xpipe.xc14.sn)=1.700
.ic v(xch.xpipe.xc15.sp)=0.175 v(xch.xpipe.xc15.sn)=1.525
.ic v(xch.xpipe.xc16.sp)=0.450 v(xch.xpipe.xc16.sn)=1.350
.ic v(xch.xpipe.xc17.sp)=0.725 v(xch.xpipe.xc17.sn)=1.175
.ic v(xch.xpipe.xc18.sp)=0.200 v(xch.xpipe.xc18.sn)=1.000
.ic v(xch.xpipe.xc19.sp)=0.475 v(xch.xpipe.xc19.sn)=1.625
.ic v(xch.xpipe.xc20.sp)=0.750 v(xch.xpipe.xc20.sn)=1.450
.ic v(xch.xpipe.xc21.sp)=0.225 v(xch.xpipe.xc21.sn)=1.275
.ic v(xch.xpipe.xc22.sp)=0.500 v(xch.xpipe.xc22.sn)=1.100
.ic v(xch.xpipe.xc23.sp)=0.775 v(xch.xpipe.xc23.sn)=1.725
.ic v(xch.xpipe.xc24.sp)=0.250 v(xch.xpipe.xc24.sn)=1.550
.ic v(xch.xpipe.xc25.sp)=0.525 v(xch.xpipe.xc25.sn)=1.375
.ic v(xch.xpipe.xc26.sp)=0.800 v(xch.xpipe.xc26.sn)=1.200
.ic v(xch.xpipe.xc27.sp)=0.275 v(xch.xpipe.xc27.sn)=1.025
.ic v(xch.xpipe.xc28.sp)=0.550 v(xch.xpipe.xc28.sn)=1.650
.ic v(xch.xpipe.xc29.sp)=0.825 v(xch.xpipe.xc29.sn)=1.475
.ic v(xch.xpipe.xc30.sp)=0.300 v(xch.xpipe.xc30.sn)=1.300
.ic v(xch.xpipe.xc31.sp)=0.575 v(xch.xpipe.xc31.sn)=1.125
