Lerix stability: preamplifier loops by Tian's double injection in every switch state
* The probe pair sits between the core's OTA outputs (OTAP, OTAN) and its feedback and CMFB-sense
* side (OUTP, OUTN), which also drives the pipeline and the latch. Antisymmetric injection gives
* the differential loop, symmetric injection the common-mode loop. Controls are DC levels.

.include $ROOT/cells/lerix_core.spice
.include $ROOT/cells/lerix_pipeline.spice
.include $ROOT/benches/lib/stimulus.sp

* Supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 0.6
Vpd pd 0 0

* Controls
Vis is 0 0
Vsr sr 0 0
Vcs cs 0 0
Vrs rs 0 0
Vsoft soft 0 0
Vls ls 0 0
Vlr lr 0 0
Vwl5 wl5 0 0
Rwlz wlz 0 100

* Strip and dummy
Xsp inp farp lerix_strip
Xsn inn farn lerix_strip

* Channel with the core opened at the OTA outputs
Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias
Xcore inp inn oap oan outp outn vcm pd is cs rs soft vbp vbn vcasp vcasn ipr vdda 0 vddd 0 lerix_core
Vzp outp oap dc 0 ac 0
Vzn outn oan dc 0 ac 0
Izp 0 oap dc 0 ac 0
Izn 0 oan dc 0 ac 0
Xpipe outp outn inp inn busp busn vcm is sr 0 wlz wlz wlz wlz wlz wl5 wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz wlz vddd 0 0 lerix_pipeline
Xlatch outp outn ls lr vlr aoutp aoutn vbp vdda 0 vddd 0 lerix_latch
Cwvbp vbp vdda 100f
Cwvbn vbn 0 100f
Cap aoutp 0 1p
Can aoutn 0 1p

.control
set num_threads=1
op
let hi = v(vddd)
set hi = "$&hi"
set pm_dm = 1000
set pm_cm = 1000
set dead = 0

* States: 1 write, 2 re-read with LS on, 3 re-read after LS opens, 4 hard reset (BX 1),
* 5 soft reset, 6 wake-up hold, 7 idle (IS on, no word line)
foreach state 1 2 3 4 5 6 7
  alter vis dc = 0
  alter vsr dc = 0
  alter vrs dc = 0
  alter vsoft dc = 0
  alter vls dc = 0
  alter vlr dc = 0
  alter vwl5 dc = 0
  if $state = 1
    alter vis dc = $hi
    alter vwl5 dc = $hi
  end
  if $state = 2
    alter vsr dc = $hi
    alter vwl5 dc = $hi
    alter vls dc = $hi
  end
  if $state = 3
    alter vsr dc = $hi
    alter vwl5 dc = $hi
  end
  if $state = 4
    alter vsr dc = $hi
    alter vrs dc = $hi
    alter vls dc = $hi
    alter vlr dc = $hi
  end
  if $state = 5
    alter vsoft dc = $hi
  end
  if $state = 6
    alter vrs dc = $hi
    alter vlr dc = $hi
  end
  if $state = 7
    alter vis dc = $hi
  end

  * modes: 1 differential, 2 common mode
  foreach mode 1 2
    if $mode = 1
      set sgn = -1
    else
      set sgn = 1
    end

    * voltage injection
    alter vzp acmag = 1
    alter vzn acmag = $sgn
    alter izp acmag = 0
    alter izn acmag = 0
    ac dec 20 1k 2g
    set pv = $curplot
    let tv = -(v(oap) + $sgn*v(oan))/(v(outp) + $sgn*v(outn))

    * current injection
    alter vzp acmag = 0
    alter vzn acmag = 0
    alter izp acmag = 1
    alter izn acmag = $sgn
    ac dec 20 1k 2g
    let ib = -(i(vzp) + $sgn*i(vzn))
    let ia = 2 - ib
    let ti = ia/ib
    let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)

    * A failed meas keeps the last state's value, so each result starts from a sentinel. A loop
    * with no unity crossing marks the run dead, and nothing is printed for it. The worse of the
    * first and the last crossing counts, in case the gain peaks back above one.
    let f_first = -1
    let f_last = -1
    let ph_first = 0
    let ph_last = 0
    let t_low = 0
    meas ac t_low find tmag at=1e3
    meas ac f_first when tmag=1 fall=1
    meas ac f_last when tmag=1 fall=LAST
    if f_first > 0
      meas ac ph_first find tph at=f_first
      meas ac ph_last find tph at=f_last
      let pm = 180 + ph_first
      if 180 + ph_last < pm
        let pm = 180 + ph_last
      end
      let fu_mhz = f_first/1e6
      if $mode = 1
        echo "dm_loop_gain_1k_$state = $&t_low"
        echo "dm_f_unity_mhz_$state = $&fu_mhz"
        echo "dm_pm_deg_$state = $&pm"
        if pm < $pm_dm
          set pm_dm = "$&pm"
        end
      else
        echo "cm_loop_gain_1k_$state = $&t_low"
        echo "cm_f_unity_mhz_$state = $&fu_mhz"
        echo "cm_pm_deg_$state = $&pm"
        if pm < $pm_cm
          set pm_cm = "$&pm"
        end
      end
    else
      echo "no unity crossing in state $state, mode $mode"
      set dead = 1
    end
    destroy $pv
    destroy $curplot
  end
end
if $dead = 0
  echo "phase_margin_deg = $pm_dm"
  echo "cm_phase_margin_deg = $pm_cm"
end
.endc
.end
