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
dummy 10p+50R -> INN -+  lerix_core  +- OUTN -IS- BUSN -+
                      | OTA + CMFB   |  BUSP -SR-> INN   BUSN -SR-> INP          (crossed re-read)
                      | C1 C2 PR RS  |  OUTN -LS- CL -> LP (Ch, LR to VLR) -> follower -> AOUTP
                      | SOFT         |  OUTP -LS- CL -> LN (Ch, LR to VLR) -> follower -> AOUTN
                                        LS also hangs CB on OUTP and OUTN      (crossed latch)
lerix_bias: constant-gm beta multiplier, start-up, PD gate -> every bias line
lerix_ctrl: CLK TRIG LAT[4:0] HIRANGE PD RST_N -> IS SR CS RS SOFT LS LR WL[31:0] VALID MISS BUSY
```

## Results

The figures below come from the clean-clone run of `.ci/run`, which runs `signoff run
signoff/lerix.toml` with the drawn core simulated from its own extraction (Magic's netlist less the
MIM plate term, see below). lerix_bias, lerix_latch and lerix_cell are simulated from their
schematics. Worst is the value nearest the limit over the row's corners (and mismatch samples where
it has them), and the margin is its distance from the limit. That run ended SIGNOFF PASS on
lerix_core.toml and SIGNOFF FAIL on lerix.toml, because the planted bias fault aimed at the wake
row could catch nothing while that row already missed at ss_cold. The same fault is now also aimed
at the startup row, and its wake entry stands in `signoff/pending` with the other misses.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Whole circuit: 4 fC written and re-read, differential output step | 22.4 to 31.6 mV | 25.38 mV | tt | 13% | extracted core |
| Whole circuit: worst input-referred error of a written and re-read pattern | at most 0.4 fC | 0.066 fC | tt | 83% | extracted core |
| Active power, all transistor supplies | at most 1.5 mW | 1.361 mW | tt | 9.3% | extracted core |
| ENC with a 10 pF strip, estimate | at most 2000 e | 1595 e | tt, 85 C (1449 e at 27 C) | 20% | extracted core |
| ENC with a 10 pF strip, stretch | at most 1500 e | 1595 e | tt, 85 C | missed (stretch) | extracted core |
| Preamplifier 10 to 90% rise for 4 fC | at most 50 ns | 42.89 ns | ss_cold | 14% | extracted core |
| Re-read gain, differential | 5.6 to 7.9 mV/fC | 7.658 mV/fC | ff_hot (5.834 at ss_cold) | 3.1% | extracted core |
| Re-read gain over 10 mismatch samples | 5.6 to 7.9 mV/fC | met | tt | | extracted core |
| Stored-sample droop, input-referred | at most 1000 e | 1.27 e | ff_hot | 99% | extracted core |
| Stored-sample droop over 10 mismatch samples | at most 1000 e | met | ff_hot | | extracted core |
| Wake-up to within 1 mV of the settled differential output | at most 2 us | 2.725 us | ss_cold | **missed** | extracted core |
| Wake-up over 10 mismatch samples | at most 2 us | 1.667 us | tt, every sample | 17% | extracted core |
| Analog power-down current, clock stopped | at most 2 uA | 0.040 uA | ff_hot | 98% | extracted core |
| Preamplifier loop phase margin, every switch state | at least 60 deg | 60.40 deg | tt, wake-up hold | 0.7% | extracted core |
| Common-mode loop phase margin, every switch state | at least 45 deg | 51.54 deg | ss_cold | 15% | extracted core |
| Bias reference start, after power-up and power-down | at most 1 us | 0.017 us | ss_cold | 98% | schematic bias |
| Pseudo-resistor R.C1 (own row) | 10 to 50 us | 39.18 us | ss_cold (13.09 at ff_hot) | 22% | extracted core |
| High range: empty sample after a 20 fC re-read (own row) | at most 0.4 fC | 0.223 fC | tt | 44% | extracted core, `signoff sim` |
| Output common mode before writing resumes, typ (own row) | at most 5 mV | 0.53 mV | tt | 89% | extracted core, `signoff sim` |
| Output common mode before writing resumes, pattern (own row) | at most 5 mV | met | every corner | | extracted core |
| Model, logic and flow rows | | not measured | | | not built yet |

The rows marked met without a figure passed in that run, whose log keeps only the failing items;
their figures were not kept. The two rows marked `signoff sim` were rerun on the same commit with
`signoff sim signoff/lerix.toml hirange typ`. The high-range figure is 0.005 fC on the schematic
and 0.223 fC on the drawn core; the cause is not traced yet (on the drawn core c2p and c2n keep
17.5 fF each to their own output). The wake row misses at ss_cold: the common-mode loop winds up in the
wake-up hold, and on the drawn core the slow return of the inputs turns into a differential drift
(doc/notes/wake-cm-windup.md). The differential margin of 60.4 deg is the wake-up hold's, where
the loop crosses near 48 MHz with the strip on the outputs through RS.

## Drawn core

lerix_core (the OTA with its CMFB, C1, C2, the pseudo-resistors, the reset switches and the
power-down hold) is drawn by layout/lerix_core.tcl from the kit's Magic generators and signed off
by `signoff run signoff/lerix_core.toml`, which ends SIGNOFF PASS. The figures below come from that
run, all on the extracted core.

| Item | Figure |
|---|---|
| Size | 180.6 x 273.2 um, lerix_core.area_um2 49360 |
| DRC | clean in the kit's KLayout deck and in Magic |
| LVS | 109 devices (parallel ones as one), 64 nets and 21 ports match |
| MIM plate term removed (own extraction) | 20.975 fF, 1.748 fF in each of 12 units |
| Wiring capacitance kept | 4417.1 fF of the 4438.1 fF in Magic's netlist |
| Rise for 4 fC, core alone with the write-state load (limit 50 ns) | 33.9 ns at tt, 41.5 ns at ss_cold, 31.8 ns at ff_hot |
| Planted fault layout_c1_swap (a C1 unit on the wrong output) | caught by LVS |

signoff/lerix.toml simulates the same own extraction in every bench that holds the core. On the
final layout, with the 0.135 pF hold capacitor that centres the gain window
(`signoff sim signoff/lerix.toml BENCH --corner C --samples 0`, extracted core):

| Bench and corner | Figure |
|---|---|
| reread, ss_cold | 5.834 mV/fC (limit at least 5.6), empty sample -1.19 mV |
| reread, tt | 6.742 mV/fC, empty sample -1.66 mV |
| reread, ff_hot | 7.658 mV/fC (limit at most 7.9), empty sample -1.81 mV |
| stability, tt | 60.40 deg differential (wake-up hold, limit 60), 57.06 deg common mode; 63.77 and 55.54 deg on the schematic (--schematic) |
| rise, ss_cold | 42.89 ns (limit 50) |

![lerix_core](doc/lerix_core.png)

The extracted netlist that every figure uses is the project's own: Magic's capacitance-only
extraction less the capacitor that Magic adds between the two plates of each MIM unit, which the
device model already holds (doc/notes/mim-extraction.md). C1 is not resized for it. The re-read
gain at ss_cold is the tight row; what the layout costs there is in
doc/notes/core-extracted-gain.md. LVS compares the layout with the core's three cells as written
by `make layout` (doc/notes/core-layout.md).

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
core, the SKY130 kit under `PDK_ROOT`, and Python 3.11 with numpy, scipy, pytest and matplotlib.

## Make targets

| Target | Runs |
|---|---|
| `make typ` | typ bench at tt |
| `make corners` | channel, reread, rise, droop, powerdown, stability, startup and prbias at their corners |
| `make mc` | the mismatch benches (reread and wake at tt, droop at ff_hot, 10 fixed seeds) |
| `make wake` | wake bench at every corner |
| `make enc CD=10p` | the noise estimate at 27 and 85 C, with the strip capacitance given |
| `make reset-noise` | the recorded run of 20 seeded transient-noise resets (doc/notes/reset-noise.md); not part of CI |
| `make layout` | build/gds/lerix_core.gds from layout/lerix_core.tcl (Magic, about 5 s), and the LVS schematic |
| `make pex` | the core's own extraction, build/pex/lerix_core.spice: Magic's netlist less the MIM plate term (about 6 s) |
| `make layout-picture` | doc/lerix_core.png from the built GDS |
| `make crossings` | the block benches at the crossings (crossings/lerix_crossings.toml), written to doc/notes/crossings.md; not part of CI |
| `make model`, `make logic`, `make flow` | not built yet; each fails and names `signoff/pending` |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lerix_ota, lerix_feedback, lerix_core, lerix_cell, lerix_pipeline, lerix_latch, lerix_bias, lerix_channel |
| `rtl/` | lerix_ctrl.sv, the controller |
| `benches/` | plain ngspice decks, the d_cosim wrapper, and the two Python benches (enc, channel post-processing) |
| `layout/` | lerix_core.tcl, the Magic script that draws the core, and picture.py for its PNG |
| `lerix/` | Python measurement and noise code, and mimfix.py, the core's own extraction |
| `signoff/` | lerix.toml, lerix_core.toml (the drawn core), the locked limits, and the pending list |
| `crossings/` | the configuration that runs the block benches at the crossings, outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/`, the controller testbench in `tests/logic/` |
| `doc/` | design_review.rst and the design notes in `doc/notes/` |
