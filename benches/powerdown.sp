Lerix powerdown: analog supply current with PD high and the clock stopped
* PD is high from the start, so the power-down hold defines the operating point. The channel wakes
* at 301 ns and writes until 3.0 us, when the clock stops low. PD rises at 3.2 us with no clock, so
* the controller must enter power-down on its own. The VDDA current is averaged from 5.0 to
* 6.0 us. No figure is printed unless the channel drew its active current first.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock stops low after edge 30
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx} 31)
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0 3.2u 0 3.201u {vddd})
Rpd pds pd 100
Rtrig trig 0 100
Rhi hirange 0 100
Rl4 lat4 0 100
Rl3 lat3 0 100
Rl2 lat2 0 100
Rl1 lat1 0 100
Rl0 lat0 0 100

.save i(vdda) v(rs) v(busy)
.control
set num_threads=1
tran 1n 6u
meas tran i_active avg i(vdda) from=2.5e-06 to=2.9e-06
meas tran i_down avg i(vdda) from=5e-06 to=6e-06
meas tran rs_down find v(rs) at=5e-06
let i_active_ua = -i_active*1e6
let idd_ua = -i_down*1e6
echo "i_active_ua = $&i_active_ua"
if i_active_ua > 300
  if rs_down > 0.5
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
