Lerix wake: release of the power-down pin, with an imbalance injected in the wake-up hold
* PD is high from the start, so the power-down hold defines the operating point, and falls at
* 301 ns. The cells start with their plates apart (lib/channel_bench.sp) until the bus clamp
* clears them. 4 ns after the release, with RS still closed and IS open, 3 pC into the strip and
* -1.5 pC into the dummy push the inputs, and the outputs tied to them by RS, apart in difference
* and in common mode. The clock stops after its edge at BX 45, so the controller stays in write
* with IS and one word line closed, and the run goes on in that state to 200 us. The settled
* levels come from this frozen tail, since the pseudo-resistors still move the differential
* output after the last clocked sample, with R.C1 of 13 to 39 us at the corners.
* benches/wake_post.py reads wake.dat and the constants echoed below (lerix/wake.py). Its figure
* is the latest of the bias at 90%, the output common mode within 5 mV and the differential
* output within 1 mV of their settled levels, from the release, with the outputs sampled 3 ns
* before each clock edge and at the same instants on through the tail. No figure is given unless
* the core pulled both imbalances back and its settled common mode is within 30 mV of VCM.

.include $ROOT/benches/lib/channel.sp
.param bx=96.15n t0=48.075n clock_edges=46 t_release=301n t_inject=305n

* Clock and pins
Vclk clks 0 PULSE(0 {vddd} {t0} 1n 1n {bx/2-1n} {bx} {clock_edges})
Rclk clks clk 100
Vrst rsts 0 PWL(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
Rrst rsts rst_n 100
Vpd pds 0 PWL(0 {vddd} {t_release-1n} {vddd} {t_release} 0)
Rpd pds pd 100
Rtrig trig 0 100
Rhi hirange 0 100
Rl4 lat4 0 100
Rl3 lat3 0 100
Rl2 lat2 0 100
Rl1 lat1 0 100
Rl0 lat0 0 100

* Imbalance in the wake-up hold
Xinj_p farp lerix_hit q=3p t0={t_inject}
Xinj_n farn lerix_hit q=-1.5p t0={t_inject}

* Constants of the measurement
.csparam release_s={t_release}
.csparam bx_s={bx}
.csparam first_edge_s={t0}
.csparam clock_edges={clock_edges}
.csparam sample_lead_s=3n
.csparam hold_start_s={t_inject}
.csparam hold_end_s=500n

.save v(xch.outp) v(xch.outn) v(xch.vbn) v(vcm)
.control
set num_threads=1
tran 0.5n 200u 0 100n
* Analysis time in the log
rusage time
let vd = v(xch.outp) - v(xch.outn)
let cm = (v(xch.outp) + v(xch.outn))/2 - v(vcm)
wrdata wake.dat vd cm v(xch.vbn)
echo "release_s = $&release_s"
echo "bx_s = $&bx_s"
echo "first_edge_s = $&first_edge_s"
echo "clock_edges = $&clock_edges"
echo "sample_lead_s = $&sample_lead_s"
echo "hold_start_s = $&hold_start_s"
echo "hold_end_s = $&hold_end_s"
.endc
.end
