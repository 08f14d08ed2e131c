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

Every figure below comes from `signoff run signoff/lerix.toml`, the run that CI makes, and every
one is from the schematic: lerix.toml does not list the drawn core yet, so nothing there is
extracted. Worst is the worst value over the row's corners (and mismatch samples where it has
them); a missed or unmeasured row stands in `signoff/pending` with its reason. The last verdict was SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Whole circuit: 4 fC written and re-read, differential output step | at least 22.4, at most 31.6 | 27.041 | mV | tt | met on the schematic |
| Whole circuit: worst input-referred error of a written and re-read pattern | at most 0.4 | 0.054832 | fC | ff_hot | met on the schematic |
| Active power, all transistor supplies | at most 1.5 | 1.3603 | mW | tt | met on the schematic |
| ENC with a 10 pF strip, estimate from the extracted OTA | at most 2000 | 1637 | e | tt temp=85 | met on the schematic |
| ENC with a 10 pF strip, stretch | at most 1500 | 1637 | e | tt temp=85 | missed on the schematic (stretch) |
| Preamplifier 10 to 90% rise for 4 fC | at most 50 | 38.3 | ns | ss_cold | met on the schematic |
| Re-read gain, differential, C1 only in re-read | at least 5.6, at most 7.9 | 7.7421 | mV/fC | ff_hot | met on the schematic |
| Re-read gain over mismatch samples | at least 5.6, at most 7.9 | 6.8883 | mV/fC | tt sample 5 | met on the schematic |
| Stored-sample droop over 3.1 us after 20 fC, other cells at full scale, input-referred | at most 1000 | 1.2625 | e | ff_hot | met on the schematic |
| Stored-sample droop over mismatch samples | at most 1000 | 1.2793 | e | ff_hot sample 7 | met on the schematic |
| Wake-up from power-down to within 1 mV of the settled differential output | at most 2 | 1.6671 | us | ss_cold | met on the schematic |
| Wake-up over mismatch samples | at most 2 | 4.167 | us | tt sample 9 | missed on the schematic |
| Analog power-down current, clock stopped | at most 2 | 0.036625 | uA | ff_hot | met on the schematic |
| Preamplifier loop phase margin, worst of write, re-read and reset | at least 60 | 65.433 | deg | tt | met on the schematic |
| Common-mode loop phase margin | at least 45 | 54.085 | deg | tt | met on the schematic |
| Bias reference reaches half its design current after power-up and after power-down | at most 1 | 0.017427 | us | ss_cold | met on the schematic |
| Model re-read gain against the transistors | at most 3 | - | % | - | not measured |
| Nonlinearity over +-20 fC on the model, share of full scale | at most 1 | - | % | - | not measured (stretch) |
| Controller self-checking bench around the model, failures | at most 0 | - |  | - | not measured |
| Controller reset test in Icarus, unknown outputs | at most 0 | - |  | - | not measured |
| Controller routed on sky130_fd_sc_hd, router violations | at most 0 | - |  | - | not measured |
| Controller worst setup slack at slow and fast corners, 5% derate | at least 0 | - | ns | - | not measured |
| Controller worst hold slack at slow and fast corners, 5% derate | at least 0 | - | ns | - | not measured |
| High range: an empty sample re-read after a 20 fC re-read, input-referred | at most 0.4 | 0.044469 | fC | tt | met on the schematic |

The wake mismatch row misses in one of its ten samples: sample 9 takes 4.17 us, because with
mismatch its output common mode settles more than 5 mV from VCM; the other nine settle in 1.28 to
1.67 us. The high-range row is the project's own (a design-review case), not one of the specification's.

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
