Lerix rise: preamplifier 10 to 90% rise for 4 fC, whole channel as load
* The core writes into the pipeline (all 32 cells and the bus) with the latch hanging on its
* outputs. The 4 fC hit arrives 3 ns into BX 25; the step is taken from OUTP - OUTN just before
* the hit to 3 ns before the next edge. A step outside 6.7 to 20 mV (half to one and a half
* times Q/C1) means the preamplifier is not working, and no figure is printed.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Rtrig trig 0 100
Rhi hirange 0 100
Rl4 lat4 0 100
Rl3 lat3 0 100
Rl2 lat2 0 100
Rl1 lat1 0 100
Rl0 lat0 0 100

* Hit
Xhit farp lerix_hit q=4f t0={t0+25*bx+3n}

.save v(xch.outp) v(xch.outn)
.control
set num_threads=1
tran 0.5n 2.6u
let vd = v(xch.outp) - v(xch.outn)
meas tran v_before find vd at=2.4548e-06
meas tran v_after find vd at=2.5450e-06
let step = v_after - v_before
let v10 = v_before + 0.1*step
let v90 = v_before + 0.9*step
meas tran t10 when vd=$&v10 rise=1 from=2.4548e-06
meas tran t90 when vd=$&v90 rise=1 from=2.4548e-06
let rise_ns = (t90 - t10)*1e9
let step_mv = step*1e3
echo "step_mv = $&step_mv"
if step_mv > 6.7
  if step_mv < 20
    echo "rise_ns = $&rise_ns"
  end
end
.endc
.end
