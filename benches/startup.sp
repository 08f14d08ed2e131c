Lerix startup: bias reference after a supply ramp and after a power-down release
* The reference current is read through a bench mirror on VBN (one VBN unit, drain at {vdd}).
* start_ramp_us is negative when the reference is up before the ramp reaches 90%.

* Supplies ramp from 0.1 to 1.1 us
Vdda vdda 0 PWL(0 0 100n 0 1.1u {vdd})
Vddd vddd 0 PWL(0 0 100n 0 1.1u {vddd})
Vcm vcm 0 0.6

* PD high from 4 to 7 us
Vpd pds 0 PWL(0 0 4u 0 4.005u {vddd} 7u {vddd} 7.005u 0)
Rpd pds pd 100
Cpd pd 0 10f

.include $ROOT/cells/lerix_core.spice

Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias

* Loads: core with its inputs at VCM and every switch open, latch current sources, wires
Xcore vcm vcm outp outn outp outn vcm pd 0 0 0 0 vbp vbn vcasp vcasn ipr vdda 0 vddd 0 lerix_core
Cop outp 0 1.5p
Con outn 0 1.5p
XMlp lfp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XMln lfn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
Rlp lfp 0 10k
Rln lfn 0 10k
Clr vlr 0 0.4p
Cwvbp vbp vdda 100f
Cwvbn vbn 0 100f

* Bench mirror
XMmir md vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsup sup 0 {vdd}
Vam sup md 0

.save v(vdda) v(vddd) v(pd) i(vam)
.control
set num_threads=1
tran 2n 10u

* Supply ramp
meas tran vdda_end find v(vdda) at=3u
meas tran vddd_end find v(vddd) at=3u
let ramp90 = 0.9*vdda_end
let pd_half = 0.5*vddd_end
meas tran t_ramp90 when v(vdda)=$&ramp90 rise=1
meas tran t_ramp5u when i(vam)=5e-6 rise=1
meas tran i_run1 avg i(vam) from=3.5u to=3.95u

* Power-down and release
meas tran i_off avg i(vam) from=6.5u to=6.95u
meas tran t_release when v(pd)=$&pd_half fall=1 td=6.9u
meas tran t_pd5u when i(vam)=5e-6 rise=1 td=7u
meas tran i_run2 avg i(vam) from=9.5u to=9.95u

let start_ramp_us = (t_ramp5u - t_ramp90)*1e6
let start_pd_us = (t_pd5u - t_release)*1e6
let start_us = start_ramp_us
if start_pd_us gt start_ramp_us
  let start_us = start_pd_us
end

* Figures only from a reference that settles, turns off under PD and settles again
let settled = (i_run1 gt 5e-6) and (i_run1 lt 30e-6) and (i_run2 gt 5e-6) and (i_run2 lt 30e-6) and (i_off lt 0.1e-6)
if settled
  echo "start_ramp_us = $&start_ramp_us"
  echo "start_pd_us = $&start_pd_us"
  echo "start_us = $&start_us"
end
.endc
.end
