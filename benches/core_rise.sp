Lerix core_rise: drawn core alone, 10 to 90% rise for 4 fC, loaded as in the channel during write
* The core is wired as in lerix_channel, biased by lerix_bias, with the pipeline (all 32 cells,
* WL0 on) and the latch as its load, all from their schematics. Controls are PWL sources at
* {vddd}: PD raised after 5 ns as in the channel benches, the wake-up hold with RS and LR closed,
* the soft reset, then writing.
* A step outside 6.7 to 20 mV (half to one and a half times Q/C1) means the preamplifier is not
* working, and no figure is printed.

.include $ROOT/cells/lerix_core.spice
.include $ROOT/cells/lerix_bias.spice
.include $ROOT/cells/lerix_cell.spice
.include $ROOT/cells/lerix_pipeline.spice
.include $ROOT/cells/lerix_latch.spice
.include $ROOT/benches/lib/stimulus.sp
.param bx=96.15n tpd=0.3u twake={tpd + 10*bx} twrite={twake + 4*bx} thit=2.3u

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 0.6

* Strip on INP, matched dummy on INN
Xsp inp farp lerix_strip
Xsn inn farn lerix_strip

* Core, bias and the write-state load, wired as in lerix_channel
Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias
Xcore inp inn outp outn outp outn vcm pd is cs rs soft vbp vbn vcasp vcasn ipr vdda 0 vddd 0 lerix_core
Xpipe outp outn inp inn busp busn vcm is sr 0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddd 0 0 lerix_pipeline
Xlatch outp outn ls lr vlr aoutp aoutn vbp vdda 0 vddd 0 lerix_latch
Cwvbp vbp vdda 100f
Cwvbn vbn 0 100f
Cap aoutp 0 1p
Can aoutn 0 1p

* Controls: PD from 6 ns to tpd; RS and LR held through the wake-up, SOFT for 4 BX, then IS and WL0
Vpd pd 0 PWL(0 0 5n 0 6n {vddd} {tpd} {vddd} {tpd+1n} 0)
Vrs rs 0 PWL(0 {vddd} {twake} {vddd} {twake+1n} 0)
Vlr lr 0 PWL(0 {vddd} {twake} {vddd} {twake+1n} 0)
Vsoft soft 0 PWL(0 0 {twake+2n} 0 {twake+3n} {vddd} {twrite} {vddd} {twrite+1n} 0)
Vis is 0 PWL(0 0 {twrite+2n} 0 {twrite+3n} {vddd})
Vwl wl0 0 PWL(0 0 {twrite+2n} 0 {twrite+3n} {vddd})
Vcs cs 0 0
Vsr sr 0 0
Vls ls 0 0

* Hit
Xhit farp lerix_hit q=4f t0={thit}

.save v(outp) v(outn)
.control
set num_threads=1
tran 0.5n 2.45u
let vd = v(outp) - v(outn)
meas tran v_before find vd at=2.299e-06
meas tran v_after find vd at=2.39e-06
let step = v_after - v_before
let v10 = v_before + 0.1*step
let v90 = v_before + 0.9*step
meas tran t10 when vd=$&v10 rise=1 from=2.299e-06
meas tran t90 when vd=$&v90 rise=1 from=2.299e-06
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
