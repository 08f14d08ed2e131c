Lerix hirange: an empty sample re-read after a large hit in high range
* With HIRANGE high, C2 is in during write and out during the re-read. A 20 fC hit in BX 30
* raises every later sample until a re-read resets the preamplifier. Re-reads: an empty sample
* from before the hit (edge 40, LAT 15, BX 24), the 20 fC sample (edge 52, LAT 21, BX 30), and
* an empty sample written after that re-read (edge 70, LAT 4, BX 65). If C2 came back still holding
* its share of the hit, the last sample would carry a false level. The figure is the difference of the two empty
* re-reads, referred to the input by the high-range gain that the 20 fC re-read measures.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Vhi his 0 {vddd}
Rhi his hirange 100
Vtrig trigs 0 PWL(0 0 {t0+39*bx+20n} 0 {t0+39*bx+21n} {vddd} {t0+40*bx+20n} {vddd} {t0+40*bx+21n} 0
+ {t0+51*bx+20n} 0 {t0+51*bx+21n} {vddd} {t0+52*bx+20n} {vddd} {t0+52*bx+21n} 0
+ {t0+69*bx+20n} 0 {t0+69*bx+21n} {vddd} {t0+70*bx+20n} {vddd} {t0+70*bx+21n} 0)
Rtrig trigs trig 100

* LAT 15, 21, 4
Vl4 lat4s 0 PWL(0 0 4424.82n 0 4425.82n {vddd} 6251.68n {vddd} 6252.68n 0)
Rl4 lat4s lat4 100
Vl3 lat3s 0 PWL(0 {vddd} 4424.82n {vddd} 4425.82n 0)
Rl3 lat3s lat3 100
Vl2 lat2s 0 {vddd}
Rl2 lat2s lat2 100
Vl1 lat1s 0 PWL(0 {vddd} 4424.82n {vddd} 4425.82n 0)
Rl1 lat1s lat1 100
Vl0 lat0s 0 PWL(0 {vddd} 6251.68n {vddd} 6252.68n 0)
Rl0 lat0s lat0 100

* Hits
Xhit farp lerix_hit q=20f t0={t0+30*bx+3n}

.save v(aoutp) v(aoutn) v(miss)
.control
set num_threads=1
tran 0.5n 7.55u
let vout = v(aoutp) - v(aoutn)
meas tran base1 find vout at=4.0814e-06
meas tran held1 find vout at=4.5621e-06
meas tran base2 find vout at=5.2352e-06
meas tran held2 find vout at=5.7159e-06
meas tran base3 find vout at=6.9659e-06
meas tran held3 find vout at=7.4466e-06
meas tran miss_max max v(miss)
let empty_before = held1 - base1
let level = held2 - base2
let empty_after = held3 - base3
let gain_mv_fc = (level - empty_before)*1e3/20
let memory_fc = abs(empty_after - empty_before)*1e3/gain_mv_fc
echo "hirange_gain_mv_fc = $&gain_mv_fc"
if miss_max < 0.5
  if gain_mv_fc > 2
    echo "memory_fc = $&memory_fc"
  end
end
.endc
.end
