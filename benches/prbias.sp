Lerix prbias: pseudo-resistor time constant R.C1 from the real bias and core
* Each output is set 10 mV above and then below VCM with the input at VCM, with the IS switch
* closed and then open. R is the chord resistance 20 mV over the change in current, less what
* flows with IS open, so only a working resistor path gives a figure. C1 is the AC admittance from
* OUTP to INN with IS open, which holds C1 and everything else across it. The OTA's own outputs
* are left apart from the held feedback side, so the OTA only loads the bias lines.

.include $ROOT/cells/lerix_core.spice

* Supplies and controls
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 0.6
Vpd pd 0 0
Vis is 0 {vddd}
Vcs cs 0 0
Vrs rs 0 0
Vsoft soft 0 0

* Core nodes held by the bench
Vop outp 0 DC 0.61 AC 1
Von outn 0 DC 0.59
Vip inp 0 0.6
Vin inn 0 0.6

Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias
Xcore inp inn otap otan outp outn vcm pd is cs rs soft vbp vbn vcasp vcasn ipr vdda 0 vddd 0 lerix_core

.control
set num_threads=1

* IS closed, outputs 10 mV apart from VCM both ways
op
let ipr_v = v(ipr)
let i_rep_na = -i(vcm)*1e9
echo "ipr_v = $&ipr_v"
echo "replica_na = $&i_rep_na"
set irep = $&i_rep_na
set ip1 = $&i(vop)
set in1 = $&i(von)
alter vop dc=0.59
alter von dc=0.61
op
set ip2 = $&i(vop)
set in2 = $&i(von)

* IS open, the leakage path alone
alter vis dc=0
op
set ip3 = $&i(vop)
set in3 = $&i(von)
alter vop dc=0.61
alter von dc=0.59
op
let gp = ($ip2 - $ip1 - ($ip3 - i(vop)))/0.02
let gn = ($in1 - $in2 - (i(von) - $in3))/0.02
set gps = $&gp
set gns = $&gn

* C1 from OUTP to INN
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vin)))/(2*pi*1e6)
let c1_ff = c1*1e15
echo "c1_ff = $&c1_ff"

* A figure only with the replica current flowing and a positive conductance
let gp = $gps
let gn = $gns
let i_rep = $irep
if i_rep > 5
  if gp > 0
    let rc1_us = c1/gp*1e6
    echo "rc1_us = $&rc1_us"
  end
  if gn > 0
    let rc1_us = c1/gn*1e6
    echo "rc1_us = $&rc1_us"
  end
end
.endc
.end
