Lerix reread: re-read gain of the whole channel, 4 fC
* A +4 fC hit in BX 31 leaves a 4 fC level in the sample of BX 31, and a -4 fC hit in BX 32 takes
* the preamplifier back. The trigger at edge 40 (LAT 8) re-reads BX 31, the one at edge 53 (LAT 22)
* re-reads the empty BX 30 before the hit. The gain is the difference of the two held steps over
* 4 fC, so the pedestal drops out. The empty sample is taken before the hit, because the one after
* the -4 fC hit still holds the part of the +4 fC level that the pseudo-resistor decayed in one BX
* (1% at R.C1 of 10 us), which would read the gain high.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Vtrig trigs 0 PWL(0 0 {t0+39*bx+20n} 0 {t0+39*bx+21n} {vddd} {t0+40*bx+20n} {vddd} {t0+40*bx+21n} 0
+ {t0+52*bx+20n} 0 {t0+52*bx+21n} {vddd} {t0+53*bx+20n} {vddd} {t0+53*bx+21n} 0)
Rtrig trigs trig 100
Rhi hirange 0 100

* LAT 8 (01000), then LAT 22 (10110) from BX 45
Vl4 lat4s 0 PWL(0 0 {t0+45*bx+20n} 0 {t0+45*bx+21n} {vddd})
Rl4 lat4s lat4 100
Vl3 lat3s 0 PWL(0 {vddd} {t0+45*bx+20n} {vddd} {t0+45*bx+21n} 0)
Rl3 lat3s lat3 100
Vl2 lat2s 0 PWL(0 0 {t0+45*bx+20n} 0 {t0+45*bx+21n} {vddd})
Rl2 lat2s lat2 100
Vl1 lat1s 0 PWL(0 0 {t0+45*bx+20n} 0 {t0+45*bx+21n} {vddd})
Rl1 lat1s lat1 100
Rl0 lat0 0 100

* Hits
Xhit1 farp lerix_hit q=4f t0={t0+31*bx+3n}
Xhit2 farp lerix_hit q=-4f t0={t0+32*bx+3n}

.save v(aoutp) v(aoutn) v(valid) v(miss)
.control
set num_threads=1
tran 0.5n 6.6u
let vout = v(aoutp) - v(aoutn)

* First re-read: BX 1 at edge 40, LR opens at edge 42, held after edge 45
meas tran base1 find vout at=4.0814e-06
meas tran held1 find vout at=4.5621e-06
* Second re-read: BX 1 at edge 53
meas tran base2 find vout at=5.3313e-06
meas tran held2 find vout at=5.8121e-06
meas tran n_miss max v(miss)
let step1 = held1 - base1
let step2 = held2 - base2
let gain_mv_fc = (step1 - step2)*1e3/4
let step_level_mv = step1*1e3
let step_empty_mv = step2*1e3
echo "step_level_mv = $&step_level_mv"
echo "step_empty_mv = $&step_empty_mv"
if n_miss < 0.5
  echo "gain_mv_fc = $&gain_mv_fc"
end
.endc
.end
