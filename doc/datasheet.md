# Lerix datasheet

Lerix is a one-channel readout macro for silicon-strip trackers on SKY130, built from 1.8 V
devices. A fully differential charge preamplifier writes its output level into a 32-cell
differential capacitor pipeline at every 10.4 MHz bunch crossing (BX, 96.15 ns). On a trigger the
chosen cell is connected back to the preamplifier's own inputs, so the same amplifier re-reads
its sample with a gain of Cs/C1^2 and an operating point that cancels by construction. A latch
takes the re-read step by correlated double sampling, and a PMOS follower on each side drives it
out. A controller on sky130_fd_sc_hd sequences the switches, and the macro powers down between
beam periods.

```
              +-------------------------------- Lerix ---------------------------------+
 strip -> INP |--+                +- OUTP -IS- BUSP -+- 32 cells (2 x 0.7 pF, 2 TG)       |
 dummy -> INN |--+  preamplifier  +- OUTN -IS- BUSN -+                                    |
              |  | OTA, CMFB      |  BUSP -SR-> INN   BUSN -SR-> INP    (crossed re-read) |
              |  | C1, C2, PR, RS |  OUTN -LS- CL -> Ch, follower -> AOUTP                |
              |  | soft reset     |  OUTP -LS- CL -> Ch, follower -> AOUTN (crossed latch)|
              |  bias: constant-gm reference, start-up, power-down gate                  |
              |  controller: CLK TRIG LAT HIRANGE PD RST_N -> switches, VALID MISS BUSY    |
              +---------------------------------------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP | analog in | strip input (10 pF strip with 50 ohm in the benches) |
| INN | analog in | input of the matched dummy capacitance |
| AOUTP, AOUTN | analog out | held re-read level, differential; each drives 1 pF |
| VCM | analog in | common-mode reference of the outputs, 0.6 V (range below) |
| CLK | digital in | BX clock, 96.15 ns |
| RST_N | digital in | asynchronous reset, low active; clears the write pointer |
| PD | digital in | power-down, high active; works with the clock stopped |
| TRIG | digital in | trigger, sampled on the rising CLK edge |
| LAT[4:0] | digital in | latency in BX, 1 to 31 |
| HIRANGE | digital in | high range: C2 in parallel with C1 while writing |
| VALID | digital out | high once the held level is a new re-read, until the next re-read starts |
| MISS | digital out | one-BX pulse for a trigger that starts no re-read; none while RST_N is low and in the two BX after it rises, and with the clock stopped it keeps its last value |
| BUSY | digital out | high during a re-read, power-down and wake-up |
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | switch drivers and controller, same range |

The digital pins switch between VSSD and VDDD. Positive charge into INP gives a positive
AOUTP - AOUTN step.

## Operation

**Write.** In every BX exactly one word line is high and its cell follows the preamplifier
output. The cell driver opens the old cell before the new one closes, so each word line is high
for at least 85 ns. A cell keeps the preamplifier level, so a hit raises every later sample until
the pseudo-resistor decays it (R·C1 between 10 and 50 us). The write pointer counts every BX,
modulo 32.

**Trigger.** TRIG is sampled on the rising CLK edge. The chosen cell is the one written LAT BX
before the trigger BX. If that cell was not written in a whole BX (dead time, wake-up, power-down)
or has already been read, or if BUSY is high, MISS pulses for one BX and nothing else happens.
Otherwise the re-read takes 12 BX (1.15 us of dead time):

| BX | Action |
|---|---|
| 1 | writing stops (IS and the pseudo-resistor path open); RS, SR, LS and LR close |
| 2 | RS opens |
| 3 | LR opens: the latch holds its baseline |
| 4 | the chosen cell connects to the inputs, and its charge moves onto C1 |
| 6 | LS opens: the re-read step is held on Ch; VALID rises |
| 7 | the cell and SR open, RS closes |
| 8 | RS opens, the soft reset and the bus clamp close |
| 12 | the soft reset and the bus clamp open, writing resumes, BUSY falls |

VALID rises 5 BX after the trigger edge, at the start of BX 6, and the held level stays on
AOUTP - AOUTN until the next accepted trigger. The step is measured against the latch's own baseline, so the pedestal is the
empty-sample step (a few mV, untrimmed).

**High range.** With HIRANGE high, C2 is in parallel with C1 while writing and is taken out for the
re-read, so the gain falls to Cs/(C1 (C1 + C2)), about half. C2 returns under the hard reset of
BX 7, so a large high-range hit leaves no trace in later samples.

**Power-down and wake-up.** PD high turns the bias off, holds the outputs at VCM, closes the
reset across C1 and marks every cell invalid. Every word line closes with a clamp from each bus to
VCM, so when writing starts every cell holds VCM on both plates, whatever a long power-down left
on it. After PD falls the controller opens the word lines, waits 14 BX, runs the soft reset of
BX 8 to 12 and resumes writing, and the clamp opens as writing resumes. The first word line closes
21 clock edges after PD falls. The wait lets the common mode settle from the hold before RS opens,
since the inputs keep the common mode RS leaves them. While IS is open every node of the
pseudo-resistor strings is shorted to its input, so writing resumes with the output where the
pseudo-resistors hold it. The wake-up to within 1 mV of the settled differential output takes at
most 1.28 us at every corner and over the ten mismatch samples at tt and ss_cold.

## Results

Each line gives the worst figure at each corner, over its mismatch samples where the row has them,
and the margin of the worst one to its limit. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-30 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The figures come from the
clean-clone CI run named below the table, which runs `signoff run` on signoff/lerix.toml and
signoff/lerix_core.toml.

<!-- results table: written by python -m lerix.datasheet -->
| Row | Limit | Unit | ss_cold | tt | ff_hot | Margin | Netlist |
|---|---|---|---|---|---|---|---|
| Whole circuit: 4 fC written and re-read, differential output step | at least 22.4, at most 31.6 | mV |  | 26.74 |  | 15.4% | extracted core |
| Whole circuit: worst input-referred error of a written and re-read pattern | at most 0.4 | fC | 0.0595 | 0.01567 | 0.02615 | 85.1% | extracted core |
| Active power, all transistor supplies | at most 1.5 | mW |  | 1.446 |  | 3.6% | extracted core |
| ENC with a 10 pF strip, estimate from the extracted OTA | at most 2000 | e |  | 1551 (worst of 2) |  | 22.4% | extracted core |
| ENC with a 10 pF strip, stretch | at most 1500 | e |  | 1551 (worst of 2) |  | missed by 3.4% | extracted core |
| Preamplifier 10 to 90% rise for 4 fC | at most 50 | ns | 42.78 | 36.01 | 33.78 | 14.4% | extracted core |
| Re-read gain, differential, C1 only in re-read | at least 5.6, at most 7.9 | mV/fC | 5.824 | 6.725 | 7.561 | 4.0% | extracted core |
| Re-read gain over mismatch samples | at least 5.6, at most 7.9 | mV/fC |  | 6.832 (worst of 10) |  | 13.5% | extracted core |
| Stored-sample droop over 3.1 us after 20 fC, other cells at full scale, input-referred | at most 1000 | e |  |  | 1.251 | 99.9% | extracted core |
| Stored-sample droop over mismatch samples | at most 1000 | e |  |  | 1.28 (worst of 10) | 99.9% | extracted core |
| Wake-up from power-down to within 1 mV of the settled differential output | at most 2 | us | 1.186 | 1.186 | 1.09 | 40.7% | extracted core |
| Wake-up over mismatch samples, whatever the pipeline cells held before power-down | at most 2 | us | 1.282 (worst of 10) | 1.282 (worst of 10) |  | 35.9% | extracted core |
| Analog power-down current, clock stopped | at most 2 | uA |  |  | 0.04226 | 97.9% | extracted core |
| Preamplifier differential loop phase margin, worst over every switch state (write, re-read with the latch on and off, hard and soft reset, wake-up hold, idle) | at least 60 | deg | 66.75 | 66.23 | 66.81 | 10.4% | extracted core |
| Common-mode loop phase margin, worst over every switch state (write, re-read with the latch on and off, hard and soft reset, wake-up hold, idle) | at least 45 | deg | 50.55 | 54.72 | 55.43 | 12.3% | extracted core |
| Bias reference reaches half its design current after power-up and after power-down | at most 1 | us | 0.01742 | 0.01031 | 0.007138 | 98.3% | schematic bias |
| Model re-read gain against the transistors | at most 3 | % | 0.1564 | 0.4531 | 0.5306 | 82.3% | model against the extracted core |
| Nonlinearity over +-20 fC on the model, share of full scale (stretch) | at most 1 | % | 0.0006861 | 0.004466 | 0.0007323 | 99.6% | model |
| Controller self-checking bench around the model, failures | at most 0 |  |  | 0 |  | 0 | RTL and model, Icarus |
| Controller reset test in Icarus, unknown outputs | at most 0 |  |  | 0 |  | 0 | RTL, Icarus |
| Controller routed on sky130_fd_sc_hd, router violations | at most 0 |  |  | 0 |  | 0 | routed netlist |
| Controller worst setup slack at slow and fast corners, 5% derate | at least 0 | ns |  | 8.779 |  | 8.78 ns | routed netlist |
| Controller worst hold slack at slow and fast corners, 5% derate | at least 0 | ns |  | 0.1559 |  | 0.156 ns | routed netlist |
| High range: an empty sample re-read after a 20 fC re-read, input-referred | at most 0.4 | fC |  | 0.02517 |  | 93.7% | extracted core |
| Pseudo-resistor time constant R.C1, small signal, each side | at least 10, at most 50 | us | 39.22 | 22.65 | 13.16 | 21.6% | extracted core |
| Output common mode, peak to peak over the last BX before writing resumes, after the wake-up and after a re-read | at most 5 | mV |  | 0.04784 (worst of 2) |  | 99.0% | extracted core |
| Output common mode, peak to peak over the last BX before writing resumes, after the wake-up and after each re-read of the pattern | at most 5 | mV | 0.07587 (worst of 6) | 0.04782 (worst of 6) | 0.01615 (worst of 6) | 98.5% | extracted core |
| Output common mode, largest move in a BX against its level 3 ns before the edge, over every edge of the typ run where a word line moves with IS closed | at most 10 | mV |  | 2.093 |  | 79.1% | extracted core |
| Output common mode less VCM at the end of the wake bench, spread over mismatch samples | at most 7.5 | mV | 2.763 (sigma of 10) | 2.603 (sigma of 10) |  | 63.2% | extracted core |
<!-- end of results table -->

The run is a clean-clone `.ci/run` (42 min 44 s on 8 cores, 252 CPU-min), which runs `signoff run` on both
configurations. Its verdict was SIGNOFF PASS on lerix.toml and on lerix_core.toml, and every planted fault of both
configurations (seven and one) was caught. On lerix_core.toml the drawn core alone rises in 42.73 ns at ss_cold
(33.74 ns at ff_hot) with the write-state load. signoff marks these transistor
rows "schematic"; the core in them is the extracted one. The netlist column names what each row
simulates: lerix_bias, lerix_latch and lerix_cell are from their schematics, and the model rows
compare the model with a transistor re-read on the extracted core. Every bench of the whole
channel starts its cells' plates apart by .ic (P plates low, N plates high), so the wake-up rows
hold whatever the cells held before power-down.

Rows with little margin:

- Active power is 1.446 mW at tt against 1.5 mW, after the common-mode feedback was doubled in
  current to narrow the output common mode under mismatch.
- The re-read gain at ss_cold is 5.824 mV/fC against 5.6 mV/fC.
- The ENC stretch row (1500 e) is missed at 85 C (1551 e); the binding 2000 e row is met.
- The output common-mode spread (wake_cm_spread) is a sigma of ten samples, and the draw of those
  samples changes whenever the drawn core's device order does. Over 200 seeds of a scratch
  operating-point deck its sigma is 4.04 mV at tt, and ten samples read above 7.5 mV in a few
  percent of draws (doc/notes/wake-drift.md).

## Re-read transfer and the model

![Re-read transfer](plots/reread_transfer.png)

The real-number model (model/lerix_model.sv) carries the write gain Q/C1 with the OTA's finite
gain, the pseudo-resistor decay, each cell's capacitance and leakage, the re-read transfer, the
latch divider and follower as a cubic over the swing, the output bound, the write noise as the
ENC estimate drawn from a seeded generator, and the bias settling time after PD falls. Every
parameter comes from block simulations that the model bench runs at the corner it judges, and
the model's gain is compared with a transistor re-read of the same pattern in the same run. The
curves above are the model's; the dots are the transistor re-reads of 4 fC. The model's
nonlinearity over +-20 fC comes from the latch and follower curve and the output bound, the only
large-signal terms it takes from the transistors; the preamplifier's own gain is taken as
constant over the swing.

| Parameter | Block simulation | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| C1 (fF) | write-state AC, charge gain at the BX rate | 348.4 | 304.5 | 264.7 |
| C2 (fF) | the same with CS closed, less C1 | 364.0 | 320.6 | 280.6 |
| Input node (pF) | the same, current balance at INN | 10.28 | 10.29 | 10.37 |
| OTA open-loop gain | the same, output over input at 100 Hz | 9982 | 7031 | 2662 |
| R·C1 of the pseudo-resistor (us) | low corner of the write charge gain | 32.0 | 19.5 | 11.8 |
| Write settling (ns) | high corner of the write charge gain | 21.3 | 16.9 | 15.7 |
| Output bound (mV, differential) | core with 1 pF a side, charge ramps | 1012 | 1142 | 338 |
| Cell capacitance (fF a side) | lerix_cell, AC with the word line closed | 803.4 | 702.6 | 609.6 |
| Cell leakage (fA, differential) | lerix_cell, 20 fC level over 3.1 us | 114.0 | 131.5 | 151.4 |
| Latch and follower, linear term | lerix_latch, eleven steps over +-200 mV | -0.9028 | -0.9021 | -0.9018 |
| Latch and follower, cubic term (1/V^2) | the same | -0.0012 | -0.0109 | 0.0014 |
| ENC (e) | the noise estimate at the corner's temperature | 1302 | 1409 | 1515 |
| Bias settling after PD falls (us) | core and bias, last line within 10% | 1.69 | 0.81 | 0.54 |
| Model gain (mV/fC) | the model in Icarus with the controller | 5.815 | 6.695 | 7.521 |
| Transistor gain (mV/fC) | the whole channel, reread pattern | 5.824 | 6.725 | 7.561 |
| Gain error (%, limit 3) | | 0.16 | 0.45 | 0.53 |

The figures come from the model bench in the clean-clone CI run named under the results table.
The pseudo-resistor's R·C1 here is the write transfer's low corner; the project's prbias row
measures it small-signal on the replica (22.6 us at tt). The output bound is taken with the
pseudo-resistor path open and a lumped load; why it spreads so much over the corners was not
traced, and it lies far beyond the +-20 fC range (about +-70 mV written, +-175 mV re-read). The
gain run takes the ENC as zero; the logic bench runs the model with its noise on.

## Noise

![ENC against strip capacitance](plots/enc_strip.png)

The ENC is an estimate from .noise of the channel in fixed write, re-read and soft-reset states
(ngspice has no periodic noise analysis), weighted by the way the pipeline samples each state. It
grows by about 53 e per pF of strip at 27 C. The points come from `make enc-sweep` (2, 5, 10, 15
and 20 pF, tt, extracted core). A 20 pF strip misses the 2000 e limit at 85 C (2074 e).

## Wake-up

![Wake-up at tt](plots/wake.png)

The plot is the wake bench at tt on the extracted core (`signoff sim signoff/lerix.toml wake
--corner tt`, then `python3 -m lerix.plots wake` on its run folder), over the clocked part of the
run. PD falls at 0.3 us. The cells start with
their plates apart and the bus clamp clears them in power-down. The bench injects an imbalance of
3 pC and -1.5 pC into the strip and dummy during the wake-up hold, with IS open, and the core pulls
both back while RS is closed. RS opens near 1.78 us, and the clamp opens and writing resumes near
2.17 us, where the common mode dips by about 25 mV for 20 ns as the soft reset opens. The clock
stops after BX 45 and the run goes on in write to 200 us, and the dotted lines are the levels
where that tail settles. The bench's figure, 1.186 us from the release, is the latest of the bias,
the common mode and the differential output coming for good within their bands of those levels at
the cells' sampling instants. At every later clock edge the word-line switching moves the common mode
by about 2 mV for a few nanoseconds, and it is flat again well before the sampling instant.

## Common-mode voltage range

VCM sets the output common mode and, through the pseudo-resistors, the inputs'. The reread bench
was rerun with VCM from 0.45 to 0.75 V at each corner (`make vcm-sweep`, extracted core). The
re-read gain stays within its row (5.6 to 7.9 mV/fC) from 0.50 to 0.70 V at every corner. At 0.45 V
the gain falls to 3.48 mV/fC at ff_hot, and at 0.75 V to 5.44 mV/fC at ss_cold; which device runs
out of room first at each end was not traced.

| VCM (V) | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.45 | 5.828 | 6.462 | 3.480 |
| 0.50 | 5.840 | 6.635 | 6.199 |
| 0.55 | 5.837 | 6.693 | 7.260 |
| 0.60 | 5.824 | 6.725 | 7.561 |
| 0.65 | 5.795 | 6.749 | 7.670 |
| 0.70 | 5.716 | 6.772 | 7.726 |
| 0.75 | 5.441 | 6.789 | 7.761 |

Re-read gain in mV/fC. The datasheet's figures are all taken at VCM = 0.6 V.

## Power

| Part | Power at tt | Run |
|---|---|---|
| Channel: bias, preamplifier, pipeline and latch drivers, followers (VDDA and VDDD) | 1.446 mW | typ bench, extracted core |
| Controller, 588 cells of sky130_fd_sc_hd | 0.096 mW | flow bench: the routed netlist, activity from 500 BX of writing with a trigger every 50 BX |
| Total | 1.543 mW | |

The specification's power row counts the transistor supplies of the channel, 1.446 mW against
1.5 mW. The controller's share comes from the routed netlist at the typical library with the
switching activity of a gate-level run; the flow's own report, with OpenROAD's default activity,
gives 176 uW at its fast corner. In
power-down, with the clock stopped, the analog supplies draw 0.042 uA at ff_hot (powerdown bench).

## Area

Only the core is drawn so far. The other blocks are estimates from their devices and a spacing
allowance, and the controller's figure is the die of its ORFS run.

| Block | Area (um2) | Source |
|---|---|---|
| Core: OTA, CMFB, C1, C2, pseudo-resistors, resets | 55986 | drawn, 207.6 x 269.7 um (signoff's lerix_core.area_um2) |
| Pipeline: 32 cells, bus, write and re-read switches | about 43000 | estimate: 448 MIM units of 6.92 um at a 9.5 um pitch, with the switches and drivers |
| Latch and followers | about 4000 | estimate: CL, CB and Ch of both sides as MIM units, switches and followers |
| Bias | about 1500 | estimate |
| Controller | 16900 | ORFS die of 130 x 130 um (core 11911 um2), flow bench |
| Total | about 121000 | |

## Layout of the core

![lerix_core](lerix_core.png)

The core (the OTA with its CMFB, C1, C2, the pseudo-resistors, the reset switches and the
power-down hold) is drawn by layout/lerix_core.tcl from the kit's Magic generators: the input pair
as a common-centroid array with dummies inside a guard ring, the CMFB pairs likewise, and C1 and C2
as interleaved MIM units with dummy units. It passes the kit's DRC and netgen LVS, and every
transistor row simulates the core from its own extraction (Magic's capacitance-only netlist less
the MIM plate term that the device model already holds).
