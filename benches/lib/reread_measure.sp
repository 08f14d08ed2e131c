* Lerix re-read measure: the held steps of both re-reads and the gain over 4 fC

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
