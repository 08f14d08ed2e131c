Lerix droop: a 20 fC sample held for 3.1 us while the other cells hold the opposite full scale
* A +20 fC hit in BX 31 and a -40 fC hit in BX 32 leave +20 fC in the sample of BX 31 and -20 fC
* in the next 31 samples. The trigger at edge 63 with LAT 31 stops writing before the cell comes
* round again. The cell's differential voltage is read just after its word line falls and
* 3.1 us later, before the re-read connects it, and the loss is referred to the input by the
* cell's own 20 fC level. No figure is printed unless the cell first held 20 fC within 20%.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Vtrig trigs 0 PWL(0 0 {t0+62*bx+20n} 0 {t0+62*bx+21n} {vddd} {t0+63*bx+20n} {vddd} {t0+63*bx+21n} 0)
Rtrig trigs trig 100
Rhi hirange 0 100
Vlat lats 0 {vddd}
Rl4 lats lat4 100
Rl3 lats lat3 100
Rl2 lats lat2 100
Rl1 lats lat1 100
Rl0 lats lat0 100

* Hits
Xhit1 farp lerix_hit q=20f t0={t0+31*bx+3n}
Xhit2 farp lerix_hit q=-40f t0={t0+32*bx+3n}

* The sample of BX 31 sits in cell 29 (the pointer starts two edges after RST_N rises)
.save v(xch.xpipe.xc29.sp) v(xch.xpipe.xc29.sn) v(wl29)
.control
set num_threads=1
tran 0.5n 6.3u
let vc = v(xch.xpipe.xc29.sp) - v(xch.xpipe.xc29.sn)
* Every word line is closed on the clamped bus in power-down, so the write is its second fall
meas tran t_w when v(wl29)=0.9 fall=2
meas tran v_start find vc at=3.1279e-06
meas tran v_end find vc at=6.2279e-06
let v0_mv = v_start*1e3
let droop_e = abs(v_end - v_start)/v_start*20e-15/1.602e-19
echo "v_start_mv = $&v0_mv"
let t_w_ns = t_w*1e9
echo "t_w_ns = $&t_w_ns"
if abs(t_w_ns - 3124.9) < 10
  if v0_mv > 53.3
    if v0_mv < 80
      echo "droop_e = $&droop_e"
    end
  end
end
.endc
.end
