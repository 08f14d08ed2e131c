Lerix typ: whole channel at tt, 4 fC written and re-read, active power
* PD is high from the start and the controller is reset at 6 ns (d_cosim acts on edges only).
* PD is released at 300 ns. After the wake-up a 4 fC hit arrives in BX 31 and a trigger at the
* edge of BX 36 with LAT 4 re-reads that sample. The re-read step is the held AOUTP - AOUTN
* against the latch baseline taken before LR opens in BX 38. The peak-to-peak output common mode
* is taken over the last BX of each soft reset, before IS closes again: after the wake-up and
* after the re-read. The cells start apart (lib/channel_bench.sp), so every write from BX 19 to 35
* is a cell's first write after power-down, and the output common mode's largest move at those
* edges is printed.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} 300n {vddd} 301n 0)
Rpd pds pd 100
Vtrig trigs 0 PWL(0 0 {t0+35*bx+20n} 0 {t0+35*bx+21n} {vddd} {t0+36*bx+20n} {vddd} {t0+36*bx+21n} 0)
Rtrig trigs trig 100
Rhi hirange 0 100
Rl4 lat4 0 100
Rl3 lat3 0 100
Vl2 lat2s 0 {vddd}
Rl2 lat2s lat2 100
Rl1 lat1 0 100
Rl0 lat0 0 100

* Hit
Xhit farp lerix_hit q=4f t0={t0+31*bx+3n}

.save v(aoutp) v(aoutn) v(valid) v(vdda) v(vddd) i(vdda) i(vddd) v(xch.outp) v(xch.outn) v(is)
.control
set num_threads=1
tran 0.5n 4.65u

* Re-read step
let bx = 96.15e-9
let t0 = 48.075e-9
let vout = v(aoutp) - v(aoutn)
meas tran base find vout at=3.6968e-06
meas tran held find vout at=4.1775e-06
meas tran t_valid when v(valid)=0.9 rise=1
let reread_mv = (held - base)*1e3

* Active power while writing, BX 24 to 30
meas tran ia avg i(vdda) from=2.356e-06 to=2.933e-06
meas tran id avg i(vddd) from=2.356e-06 to=2.933e-06
let power_mw = -(ia*v(vdda)[0] + id*v(vddd)[0])*1e3

* Output common mode before writing resumes
let cm = (v(xch.outp) + v(xch.outn))/2
let half = v(vddd)[0]/2
let t_wake = -1
let t_read = -1
meas tran t_wake when v(is)=$&half rise=1
meas tran t_read when v(is)=$&half rise=2
let wake_from = t_wake - bx + 2e-9
let wake_to = t_wake - 1e-9
let read_from = t_read - bx + 2e-9
let read_to = t_read - 1e-9

* Output common mode at each write edge, where a word line moves with IS closed, against its level
* 3 ns before the edge. The edge where IS closes and SOFT opens carries no cell, and its figure is
* printed on its own.
let t_stop = -1
meas tran t_stop when v(is)=$&half fall=1
let cm_step = -1
let cm_resume = -1
let k = 1
while k < 48
  let te = t0 + k*bx
  let kind = 0
  if te > t_wake + bx/2
    if te < t_stop - 5e-9
      let kind = 1
    end
  end
  if te > t_read + bx/2
    if te < 4.65e-06 - bx
      let kind = 1
    end
  end
  if abs(te - t_wake) < 5e-9
    let kind = 2
  end
  if abs(te - t_read) < 5e-9
    let kind = 2
  end
  if kind > 0
    let t_before = te - 3e-9
    let t_end = te + bx - 3e-9
    let cm_before = 0
    let cm_max = 1
    let cm_min = -1
    meas tran cm_before find cm at=$&t_before
    meas tran cm_max max cm from=$&te to=$&t_end
    meas tran cm_min min cm from=$&te to=$&t_end
    let move = abs(cm_max - cm_before)
    if abs(cm_min - cm_before) > move
      let move = abs(cm_min - cm_before)
    end
    if kind eq 1
      if move > cm_step
        let cm_step = move
      end
    else
      if move > cm_resume
        let cm_resume = move
      end
    end
  end
  let k = k + 1
end

if t_valid < 4.1e-06
  echo "reread_mv = $&reread_mv"
end
if reread_mv > 10
  echo "power_mw = $&power_mw"
  if t_wake > 1e-06
    if t_read > 4.4e-06
      meas tran cm_wake pp cm from=$&wake_from to=$&wake_to
      meas tran cm_read pp cm from=$&read_from to=$&read_to
      let cm_pp_mv = cm_wake*1e3
      echo "cm_pp_mv = $&cm_pp_mv"
      let cm_pp_mv = cm_read*1e3
      echo "cm_pp_mv = $&cm_pp_mv"
      if t_stop > t_wake + 10*bx
        let cm_step_mv = cm_step*1e3
        let cm_resume_mv = cm_resume*1e3
        echo "cm_step_mv = $&cm_step_mv"
        echo "cm_resume_mv = $&cm_resume_mv"
      end
    end
  end
end
.endc
.end
