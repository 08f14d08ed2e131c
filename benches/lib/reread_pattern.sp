* Lerix re-read pattern: clock, pins, LAT and the 4 fC hits of the reread deck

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
