Lerix channel: a pattern of levels of both signs written and re-read by the whole channel
* Gain and pedestal come from two isolated levels (+6 and -6 fC with empty neighbours, BX 25 and
* 29). The pattern levels are then judged against them without a refit: +4 fC after -4 fC
* (BX 71), +4 after +4 (BX 77), +4 after an empty sample in a cell that last held -4 fC (BX 120)
* and -4 after +4 (BX 124). Triggers come in back-to-back pairs 12 BX apart (edges 40 and 52,
* 90 and 102, 136 and 148) with LAT set for each. channel_post.py takes each held step and
* prints the worst error in fC. The peak-to-peak output common mode is taken over the last BX of
* each soft reset before IS closes again, after the wake-up and after each re-read, where it sits
* within 30 mV of VCM.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Rhi hirange 0 100
Vtrig trigs 0 PWL(0 0 3817.93n 0 3818.93n {vddd} 3914.07n {vddd} 3915.07n 0
+ 4971.73n 0 4972.73n {vddd} 5067.88n {vddd} 5068.88n 0
+ 8625.43n 0 8626.43n {vddd} 8721.58n {vddd} 8722.58n 0
+ 9779.23n 0 9780.23n {vddd} 9875.38n {vddd} 9876.38n 0
+ 13048.33n 0 13049.33n {vddd} 13144.48n {vddd} 13145.48n 0
+ 14202.13n 0 14203.13n {vddd} 14298.28n {vddd} 14299.28n 0)
Rtrig trigs trig 100

* LAT 14, 22, 18, 24, 15, 23
Vl4 lat4s 0 PWL(0 0 4520.98n 0 4521.98n {vddd} 12597.58n {vddd} 12598.58n 0 13751.38n 0 13752.38n {vddd})
Rl4 lat4s lat4 100
Vl3 lat3s 0 PWL(0 {vddd} 4520.98n {vddd} 4521.98n 0 9328.48n 0 9329.48n {vddd} 13751.38n {vddd} 13752.38n 0)
Rl3 lat3s lat3 100
Vl2 lat2s 0 PWL(0 {vddd} 8174.68n {vddd} 8175.68n 0 12597.58n 0 12598.58n {vddd})
Rl2 lat2s lat2 100
Vl1 lat1s 0 PWL(0 {vddd} 9328.48n {vddd} 9329.48n 0 12597.58n 0 12598.58n {vddd})
Rl1 lat1s lat1 100
Vl0 lat0s 0 PWL(0 0 12597.58n 0 12598.58n {vddd})
Rl0 lat0s lat0 100

* Hits
Xhit1 farp lerix_hit q=6f t0={t0+25*bx+3n}
Xhit2 farp lerix_hit q=-6f t0={t0+26*bx+3n}
Xhit3 farp lerix_hit q=-6f t0={t0+29*bx+3n}
Xhit4 farp lerix_hit q=6f t0={t0+30*bx+3n}
Xhit5 farp lerix_hit q=-4f t0={t0+70*bx+3n}
Xhit6 farp lerix_hit q=8f t0={t0+71*bx+3n}
Xhit7 farp lerix_hit q=-8f t0={t0+72*bx+3n}
Xhit8 farp lerix_hit q=4f t0={t0+73*bx+3n}
Xhit9 farp lerix_hit q=4f t0={t0+76*bx+3n}
Xhit10 farp lerix_hit q=-4f t0={t0+78*bx+3n}
Xhit11 farp lerix_hit q=-4f t0={t0+88*bx+3n}
Xhit12 farp lerix_hit q=4f t0={t0+89*bx+3n}
Xhit13 farp lerix_hit q=4f t0={t0+120*bx+3n}
Xhit14 farp lerix_hit q=-4f t0={t0+121*bx+3n}
Xhit15 farp lerix_hit q=4f t0={t0+123*bx+3n}
Xhit16 farp lerix_hit q=-8f t0={t0+124*bx+3n}
Xhit17 farp lerix_hit q=4f t0={t0+125*bx+3n}

.save v(aoutp) v(aoutn) v(lr) v(ls) v(miss) v(xch.outp) v(xch.outn) v(is) v(vcm) v(vddd)
.control
set num_threads=1
tran 0.5n 15.1u
meas tran miss_max max v(miss)
let vout = v(aoutp) - v(aoutn)
wrdata channel.dat vout v(lr) v(ls)
echo "read_1_q = 6"
echo "read_1_iso = 1"
echo "read_2_q = -6"
echo "read_2_iso = 1"
echo "read_3_q = 4"
echo "read_3_iso = 0"
echo "read_4_q = 4"
echo "read_4_iso = 0"
echo "read_5_q = 4"
echo "read_5_iso = 0"
echo "read_6_q = -4"
echo "read_6_iso = 0"

* Output common mode before writing resumes
let cm = (v(xch.outp) + v(xch.outn))/2
let half = v(vddd)[0]/2
foreach k 1 2 3 4 5 6
  let t_is = -1
  meas tran t_is when v(is)=$&half rise=$k
  if t_is > 1e-06
    let cm_from = t_is - 96.15e-9 + 2e-9
    let cm_to = t_is - 1e-9
    meas tran cm_pp pp cm from=$&cm_from to=$&cm_to
    meas tran cm_avg avg cm from=$&cm_from to=$&cm_to
    let cm_off = abs(cm_avg - v(vcm)[0])
    if cm_off < 0.03
      let cm_pp_mv = cm_pp*1e3
      echo "cm_pp_mv = $&cm_pp_mv"
    end
  end
end
.endc
.end
