Lerix wake: release of the power-down pin, with an imbalance injected in the wake-up hold
* PD is high from the start, so the power-down hold defines the operating point, and falls at
* 301 ns. The cells start with their plates apart (lib/channel_bench.sp) until the bus clamp
* clears them. 4 ns after the release, with RS still closed and IS open, 3 pC into the strip and
* -1.5 pC into the dummy push the inputs, and the outputs tied to them by RS, apart in difference
* and in common mode. The figure is the latest of the bias at 90%, the output common mode within
* 5 mV of its final level and the differential output within 1 mV of its final level, from the
* release. Outputs are sampled where a cell would sample them, 3 ns before each clock edge, up to
* BX 45, so the first writes of 26 cells after the wake-up fall inside the window. No figure is
* printed unless the core pulled both imbalances back and its final common mode is within 30 mV
* of VCM.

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

* Imbalance in the wake-up hold
Xinj_p farp lerix_hit q=3p t0=305n
Xinj_n farn lerix_hit q=-1.5p t0=305n

.save v(xch.outp) v(xch.outn) v(xch.vbn) v(vcm)
.control
set num_threads=1
tran 0.5n 4.4u
let vd = v(xch.outp) - v(xch.outn)
let cm = (v(xch.outp) + v(xch.outn))/2 - v(vcm)
* Final levels at the last sampling instant, BX 45
meas tran vbn_end find v(xch.vbn) at=4.371825e-06
meas tran vd_end find vd at=4.371825e-06
meas tran cm_end find cm at=4.371825e-06
meas tran vd_low min vd from=305e-09 to=500e-09
meas tran cm_high max cm from=305e-09 to=500e-09
let vbn90 = 0.9*vbn_end
meas tran t_bias when v(xch.vbn)=$&vbn90 cross=LAST

* Outputs at the sampling instants, last one outside its band
let t_out = 0
let k = 3
while k < 46
  let ts = 48.075e-9 + k*96.15e-9 - 3e-9
  meas tran vd_k find vd at=$&ts
  meas tran cm_k find cm at=$&ts
  if abs(vd_k - vd_end) > 1e-3
    let t_out = ts
  end
  if abs(cm_k - cm_end) > 5e-3
    let t_out = ts
  end
  let k = k + 1
end

let t_settle = t_out + 96.15e-9
if t_bias > t_settle
  let t_settle = t_bias
end
let wake_us = (t_settle - 301e-9)*1e6
let t_bias_us = (t_bias - 301e-9)*1e6
let vd_swing_mv = (vd_end - vd_low)*1e3
let cm_swing_mv = (cm_high - cm_end)*1e3
let cm_end_mv = cm_end*1e3
echo "t_bias_us = $&t_bias_us"
echo "vd_swing_mv = $&vd_swing_mv"
echo "cm_swing_mv = $&cm_swing_mv"
echo "cm_end_mv = $&cm_end_mv"

* Pulled back from at least 100 mV apart and 20 mV of common mode, and near VCM at the end
if vd_swing_mv > 100
  if cm_swing_mv > 20
    if abs(cm_end) < 30e-3
      if t_out > 0
        echo "wake_us = $&wake_us"
      end
    end
  end
end
.endc
.end
