# Lerix

Lerix is a one-channel silicon-strip readout macro on SKY130. A fully differential charge
preamplifier writes its output level into a 32-cell differential capacitor pipeline at every
10.4 MHz bunch crossing (BX, 96.15 ns). On a trigger, writing stops and the chosen cell is
connected back to the preamplifier's own inputs, so the same amplifier re-reads its sample with a
gain of Cs/C1^2 and an operating point that cancels by construction. A latch takes the re-read
step by correlated double sampling and a PMOS follower drives it out. A SystemVerilog controller
sequences the switches, and the macro powers down between beam periods.

```
strip 10p+50R -> INP -+              +- OUTP -IS- BUSP -+- 32 x lerix_cell (2 Cs to VSSA, 2 TG)
dummy 10p+50R -> INN -+  lerix_core  +- OUTN -IS- BUSN -+  BUSP, BUSN -CLAMP- VCM
                      | OTA + CMFB   |  BUSP -SR-> INN   BUSN -SR-> INP          (crossed re-read)
                      | C1 C2 PR RS  |  OUTN -LS- CL -> LP (Ch, LR to VLR) -> follower -> AOUTP
                      | SOFT         |  OUTP -LS- CL -> LN (Ch, LR to VLR) -> follower -> AOUTN
                                        LS also hangs CB on OUTP and OUTN      (crossed latch)
lerix_bias: constant-gm beta multiplier, start-up, PD gate -> every bias line
lerix_ctrl: CLK TRIG LAT[4:0] HIRANGE PD RST_N -> IS SR CS RS SOFT LS LR CLAMP WL[31:0] VALID MISS BUSY
```

## Results

The figures below come from a clean-clone run of `.ci/run` (42 min 44 s on 8 cores, 252 CPU-min), which runs
`signoff run` on signoff/lerix.toml and signoff/lerix_core.toml with the drawn core simulated from
its own extraction (Magic's netlist less the MIM plate term, see below). lerix_bias, lerix_latch and
lerix_cell are simulated from their schematics. Worst is the value nearest the limit over the row's
corners (and mismatch samples where it has them), and the margin is its distance from the limit.
That run ended SIGNOFF PASS on both configurations, and every planted fault of both
configurations (seven and one) was caught. `signoff/pending` then held no unmet row, only the
three blocks not drawn yet (lerix_pipeline, lerix_latch and lerix_bias, run from their schematics). The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives every row at each corner.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Whole circuit: 4 fC written and re-read, differential output step | 22.4 to 31.6 mV | 26.74 mV | tt | 15% | extracted core |
| Whole circuit: worst input-referred error of a written and re-read pattern | at most 0.4 fC | 0.0595 fC | ss_cold | 85% | extracted core |
| Active power of the channel, transistor supplies (controller apart: 96.4 uW, routed netlist; 1.543 mW in all) | at most 1.5 mW | 1.446 mW | tt | 3.6% | extracted core |
| ENC with a 10 pF strip, estimate | at most 2000 e | 1551 e | tt, 85 C (1409 e at 27 C) | 22% | extracted core |
| ENC with a 10 pF strip, stretch | at most 1500 e | 1551 e | tt, 85 C | missed (stretch) | extracted core |
| Preamplifier 10 to 90% rise for 4 fC | at most 50 ns | 42.78 ns | ss_cold | 14% | extracted core |
| Re-read gain, differential | 5.6 to 7.9 mV/fC | 5.824 mV/fC | ss_cold (7.561 at ff_hot) | 4.0% | extracted core |
| Re-read gain over 10 mismatch samples | 5.6 to 7.9 mV/fC | 6.832 mV/fC | tt, sample 10 | 14% | extracted core |
| Stored-sample droop, input-referred | at most 1000 e | 1.25 e | ff_hot | 99% | extracted core |
| Stored-sample droop over 10 mismatch samples | at most 1000 e | 1.28 e | ff_hot | 99% | extracted core |
| Wake-up to within 1 mV of the settled differential output | at most 2 us | 1.186 us | tt and ss_cold (1.090 at ff_hot) | 41% | extracted core |
| Wake-up over 10 mismatch samples, tt and ss_cold | at most 2 us | 1.282 us | tt (3 samples) and ss_cold (4 samples) | 36% | extracted core |
| Analog power-down current, clock stopped | at most 2 uA | 0.042 uA | ff_hot | 98% | extracted core |
| Preamplifier loop phase margin, every switch state | at least 60 deg | 66.23 deg | tt | 10% | extracted core |
| Common-mode loop phase margin, every switch state | at least 45 deg | 50.55 deg | ss_cold | 12% | extracted core |
| Bias reference start, after power-up and power-down | at most 1 us | 0.017 us | ss_cold | 98% | schematic bias |
| Model re-read gain against the transistors | at most 3% | 0.53% | ff_hot (0.45% tt, 0.16% ss_cold) | 82% | model against the extracted core |
| Nonlinearity over ±20 fC on the model, stretch | at most 1% | 0.004% | tt | 99% | model |
| Controller bench around the model, failures | 0 | 0 | | | RTL and model, Icarus |
| Controller reset test, unknown outputs | 0 | 0 | | | RTL, Icarus |
| Controller route violations | 0 | 0 | | | routed netlist |
| Controller setup slack, slow and fast, 5% derate | at least 0 ns | 8.779 ns | slow | | routed netlist |
| Controller hold slack, slow and fast, 5% derate | at least 0 ns | 0.156 ns | fast | | routed netlist |
| Pseudo-resistor R.C1 (own row) | 10 to 50 us | 39.22 us | ss_cold (13.16 at ff_hot) | 22% | extracted core |
| High range: empty sample after a 20 fC re-read (own row) | at most 0.4 fC | 0.025 fC | tt | 94% | extracted core |
| Output common mode before writing resumes, typ (own row) | at most 5 mV | 0.05 mV | tt | 99% | extracted core |
| Output common mode before writing resumes, pattern (own row) | at most 5 mV | 0.08 mV | ss_cold | 98% | extracted core |
| Output common mode move at each write edge, typ (own row) | at most 10 mV | 2.09 mV | tt | 79% | extracted core |
| Output common mode at the end of the wake bench, sigma over 10 mismatch samples (own row) | at most 7.5 mV | 2.76 mV | ss_cold (2.60 at tt) | 63% | extracted core |

signoff names every netlist "schematic" in its figure table; the core in those benches is the
extracted one, as lerix.toml lists it with its layout. Every bench of the whole channel starts the
cells' plates apart by .ic (P plates low, N plates high), where a long power-down could have left
them, and the pipeline's bus clamp clears them before writing starts
(doc/notes/pipeline-wake-clamp.md). While IS is open every node of the pseudo-resistor strings is
shorted to its input, and the controller holds RS closed for 14 BX after its two-BX wake-up
synchroniser, so writing resumes with the output where the pseudo-resistors hold it
(doc/notes/wake-drift.md). The wake bench judges the output against the level where a 200 us tail
in the write state settles. Over 30 mismatch samples (`signoff sim signoff/lerix.toml wake --corner
ss_cold --samples 30`, and the same at tt) the wake-up takes at most 1.475 us at ss_cold and 1.282
us at tt, and every sample from 2 us on stays within 0.76 mV (ss_cold) and 0.81 mV (tt) of its
settled level. Three rows need care. Active power rose from 1.376 to 1.446 mW when the common-mode
feedback was doubled in current to narrow the output common mode under mismatch
(doc/notes/cm-offset-mismatch.md). The re-read gain at ss_cold is 4.0% above its lower limit
(doc/notes/core-extracted-gain.md). The common-mode spread row is the sigma of ten samples, whose
draw changes with the drawn core's device order: the same seeds gave 8.61 mV on an intermediate
netlist of the pseudo-resistor mend and 2.76 mV on the drawn one, against 4.04 mV over 200 seeds of
an operating-point deck (doc/notes/wake-drift.md).

## Model and logic

model/lerix_model.sv is a real-number model of the channel, driven by the controller's switch
lines. The model bench (`make model`) takes every parameter from block simulations at the corner
it judges (the core's write-state AC for C1, C2, the open-loop gain, R·C1 and the write settling;
the cell alone for its capacitance and leakage; the latch and follower over +-200 mV; the core and
bias for the output bound and the wake-up; the noise estimate for the ENC), runs the model with the
controller in Icarus, and compares its re-read gain with a transistor re-read of the same pattern
on the extracted core (doc/notes/model-bench.md). The planted fault pipeline_reread_uncrossed, the
pipeline's re-read switches wired uncrossed, takes the transistor gain to -6.68 mV/fC at tt while the
model's blocks are untouched, and fails the row with 199.65 to 200.33% at the three corners in the CI run.

The logic bench (`make logic`) runs lerix_ctrl with the model as the channel in Icarus: every LAT
from 1 to 31, back-to-back triggers, triggers while BUSY, on invalid cells and in power-down, the
same sample read twice, four pointer laps, high range, PD with the clock stopped, and each re-read
level against the injected charge within the model's noise. A reset test starts every register at
X and counts unknown output bits after reset. The planted fault ctrl_read_address (the read address
one BX too old) fails the bench with 192 failed checks.

## Crossings

Each block's shortest bench was run once outside CI at the seven crossings
(`make crossings`, on the extracted core before the pseudo-resistor strings' reset gates and the
IPR track moved; it was not rerun on the present core). Every figure is within its row's limit there. The
tightest are the differential margin, 62.77 deg at ss, 85 C, 1.62 V with res and cap high, the
common-mode margin, 47.34 deg at ss, -30 C, 1.62 V with res and cap low, and the re-read gain,
5.788 mV/fC at ff, 85 C, 1.98 V with res and cap high (doc/notes/crossings.md). The first run on
the drawn core missed the differential margin at four crossings (56.69 deg at worst), which the
narrower NMOS cascodes mended.

## Drawn core

lerix_core (the OTA with its CMFB, C1, C2, the pseudo-resistors, the reset switches and the
power-down hold) is drawn by layout/lerix_core.tcl from the kit's Magic generators and signed off
by `signoff run signoff/lerix_core.toml`, which ends SIGNOFF PASS. The figures below come from that
run, all on the extracted core.

| Item | Figure |
|---|---|
| Size | 207.6 x 269.7 um, lerix_core.area_um2 55986 |
| DRC | no violation |
| LVS | 158 devices and 21 ports match |
| MIM plate term removed (own extraction) | 20.975 fF, 1.748 fF in each of 12 units |
| Wiring capacitance kept | 4640.1 fF of the 4661.1 fF in Magic's netlist |
| Rise for 4 fC, core alone with the write-state load (limit 50 ns) | 35.99 ns at tt, 42.73 ns at ss_cold, 33.74 ns at ff_hot |
| Planted fault layout_c1_swap (a C1 unit on the wrong output) | caught by LVS |

signoff/lerix.toml simulates the same own extraction in every bench that holds the core. In the
same CI run the re-read gain was 5.824, 6.725 and 7.561 mV/fC at ss_cold, tt and ff_hot, and the
stability bench gave 66.23 deg differential and 54.72 deg common mode at tt.

![lerix_core](doc/lerix_core.png)

The extracted netlist that every figure uses is the project's own: Magic's capacitance-only
extraction less the capacitor that Magic adds between the two plates of each MIM unit, which the
device model already holds (doc/notes/mim-extraction.md). C1 is not resized for it. The re-read
gain at ss_cold is the tight row; what the layout costs there is in
doc/notes/core-extracted-gain.md. LVS compares the layout with the core's three cells as written
by `make layout` (doc/notes/core-layout.md).

## Controller flow

lerix_ctrl goes through the kit's stock ORFS flow on sky130hd (`make flow`, and the flow bench in
signoff/lerix.toml). The flow repairs and times two corners, slow (ss_n40C_1v60) and fast
(ff_n40C_1v95), with the 5% derate of flow/constraint.sdc, and flow/run_flow.py reads its
figures from the flow's own metrics. It then runs the routed netlist in Icarus with the kit's cell
models for 500 BX of writing with a trigger every 50 BX, and reports the power at the typical
library with that activity. The figures come from the CI run under Results (about 3 min on 2
cores).

| Figure | Value |
|---|---|
| Router violations (flow_route, at most 0) | 0 |
| Worst setup slack (flow_setup, at least 0) | 8.779 ns at slow |
| Worst hold slack (flow_hold, at least 0) | 0.156 ns at fast |
| Cells, taps and fill left out | 588, of which 96 are registers |
| Die and core | 130 x 130 um (16900 um2), core 11911 um2 |
| Power at tt, activity of normal writing | 96.4 uW |
| Power, the flow's default activity | 176.4 uW at fast |

The setup figure is the bound that the SDC puts on RST_N and PD, a tenth of the BX from the pin
to the synchronisers' clear pins (doc/notes/controller-flow.md). The controller maps to more
than twice the 200 cells of the plan, mostly for the 32 word-line registers, the 32 valid flags and their decoders. The word-line
registers are set rather than cleared by the power-down reset, since every word line closes on the
clamped bus in power-down.

## Set-up

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make typ` | builds the controller's d_cosim library and runs the whole channel at tt: a 4 fC hit written and re-read, and the active power |
| `make check` | runs the Python and controller tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`. The benches also need ngspice 45 with XSPICE d_cosim and
`ngspice vlnggen`, Verilator 5, Icarus Verilog, Yosys, Magic, Netgen and KLayout for the drawn
core, OpenROAD and the ORFS flow under `FLOW_HOME` (default /opt/orfs/flow) for the controller,
the SKY130 kit under `PDK_ROOT`, and Python 3.11 with numpy, scipy, pytest and matplotlib.

## Make targets

| Target | Runs |
|---|---|
| `make typ` | typ bench at tt |
| `make corners` | channel, reread, rise, droop, powerdown, stability, startup and prbias at their corners |
| `make mc` | the mismatch benches (reread at tt, wake at tt and ss_cold, droop at ff_hot, 10 fixed seeds) |
| `make wake` | wake bench at every corner |
| `make enc CD=10p` | the noise estimate at 27 and 85 C, with the strip capacitance given |
| `make enc-sweep` | the noise estimate at 2, 5, 10, 15 and 20 pF, logs kept in build/enc_sweep for the datasheet's plot |
| `make vcm-sweep` | the reread bench at each corner, rerun with VCM from 0.45 to 0.75 V (build/vcm_sweep/table.md) |
| `make reset-noise` | the recorded run of 20 seeded transient-noise resets (doc/notes/reset-noise.md); not part of CI |
| `make layout` | build/gds/lerix_core.gds from layout/lerix_core.tcl (Magic, about 5 s), and the LVS schematic |
| `make pex` | the core's own extraction, build/pex/lerix_core.spice: Magic's netlist less the MIM plate term (about 6 s) |
| `make layout-picture` | doc/lerix_core.png from the built GDS |
| `make crossings` | the block benches at the crossings (crossings/lerix_crossings.toml), written to doc/notes/crossings.md; not part of CI |
| `make model` | the model bench at every corner: block simulations give the model's parameters, the model re-reads in Icarus, and a transistor re-read is compared (about 3 min a corner, three ngspice runs at a time) |
| `make logic` | the controller with the channel model, and its reset test, in Icarus |
| `make flow` | the controller through the ORFS flow in build/flow (about 3 min on 2 cores), and its figures |
| `make datasheet` | the results table of doc/datasheet.md from the last `signoff run` of lerix.toml |
| `make plots` | the datasheet's plots, from that run's model bench, from `make enc-sweep` and from a wake run at tt |

## CI time

Minutes of each bench in the clean-clone CI run named under Results, summed over its runs. Each
ngspice deck runs on one thread, and its time is that of its log less that of its deck in the
run folder, so these are CPU minutes, a little high where eight decks shared the 8 cores. The
whole run took 42 min 44 s and 252 CPU-min.

| Bench | Runs | CPU (min) |
|---|---|---|
| reread (3 corners, 10 mismatch samples at tt) | 13 | 56.1 |
| droop (ff_hot, 10 mismatch samples) | 11 | 47.1 |
| wake (3 corners, 10 mismatch samples at tt and ss_cold) | 23 | 35.7 |
| channel | 3 | 30.2 |
| model (ten decks a corner, three at a time) | 3 | 20.9 |
| hirange | 1 | 5.2 |
| rise | 3 | 5.0 |
| typ | 1 | 3.3 |
| stability | 3 | 3.0 |
| startup | 3 | 2.2 |
| powerdown | 1 | 1.7 |
| enc (four decks a temperature) | 2 | 1.5 |
| prbias | 3 | 0.3 |
| logic (Icarus) | 1 | under 0.1 |
| flow (ORFS on 2 cores, wall time) | 1 | 3.8 |
| lerix_core.toml: core_rise | 3 | 3.2 |
| lerix_core.toml: DRC, LVS and the extraction | 1 | under 0.5 |
| Planted faults of lerix.toml: pipeline_reread_uncrossed, pipeline_clamp_off, bias_pd_polarity, cmfb_shared_tail, ctrl_c2_late, bias_pd_polarity_startup, ctrl_read_address (with their builds) | 7 | 17.4, 6.9, 6.0, 6.2, 4.4, 2.5, 0.2 |
| Planted fault of lerix_core.toml: layout_c1_swap | 1 | 0.2 |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lerix_ota, lerix_feedback, lerix_core, lerix_cell, lerix_pipeline, lerix_latch, lerix_bias, lerix_channel |
| `rtl/` | lerix_ctrl.sv, the controller |
| `model/` | lerix_model.sv, the real-number model of the channel |
| `flow/` | the controller's ORFS configuration, SDC and per-corner report hook, and run_flow.py |
| `benches/` | plain ngspice decks and their shared parts in `benches/lib/`, the d_cosim wrapper, the model's re-read testbench, and the Python benches (enc, model, channel post-processing) |
| `layout/` | lerix_core.tcl, the Magic script that draws the core, and picture.py for its PNG |
| `lerix/` | Python measurement and noise code, and mimfix.py, the core's own extraction |
| `signoff/` | lerix.toml, lerix_core.toml (the drawn core), the locked limits, and the pending list |
| `crossings/` | the configuration that runs the block benches at the crossings, outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/`, the controller testbenches in `tests/logic/` |
| `doc/` | datasheet.md with its plots in `doc/plots/`, design_review.rst, and the design notes in `doc/notes/` |
