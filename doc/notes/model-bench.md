# Model bench: parameters from block simulations

The real-number model (model/lerix_model.sv) takes every parameter from short block simulations
that `benches/model.py` runs at the corner being judged, on the same netlists as the transistor
benches (the extracted core, the other leaves from their schematics). The model then re-reads the
reread deck's pattern in Icarus with the controller, and its gain is compared with a transistor
re-read of the same pattern in the same run. `make model` runs it at the three corners.

| Parameter | Block simulation |
|---|---|
| GAIN | write-state AC of the channel, \|v(out) / v(in)\| at 100 Hz |
| C1, C_INPUT | the same AC: Re(Q / v(out)) at the BX rate, 1/(2π BX) = 1.66 MHz, and the current balance at INN there, through C_eff = C1 + (C1 + C_INPUT) / GAIN |
| C2 | the same AC with CS closed, less C1 |
| TAU_PR | 1/(2π f), f the low -3 dB corner of the write charge gain |
| TAU_WRITE | 1/(2π f), f the upper -3 dB corner of the write charge gain |
| SWING | core and bias with 1 pF a side, a 600 fC charge ramp of each sign: the output where the incremental charge gain is 10% below its top (the smaller sign) |
| T_WAKE | the same transient: PD release until the last of VBP, VBN, VCASP, VCASN and IPR is within 10% of its level at the end of the 2 us hold |
| C_CELL, I_LEAK | lerix_cell alone: AC current at 100 kHz with the word line closed, and the drop of a 20 fC level over 3.1 us with the bus at the opposite level |
| LATCH_G1..G3 | lerix_latch with lerix_bias, 1 pF on each output, LS and LR as in the re-read, eleven steps from -200 to +200 mV, cubic fit with an offset |
| ENC | benches/enc.py's estimate at the corner's temperature, 10 pF strip (printed, not applied: the gain run takes ENC = 0) |

C_INPUT comes out near 10.3 pF, below the 11.8 pF input node of the ENC estimate, because the
strip charge enters one side and the inputs move mostly in common mode, where the tail follows
the gates. It enters the gain only through C_INPUT / GAIN, about 0.5% of C1, so the difference is
below 0.01% of the gain. SWING is taken with the pseudo-resistor path open, since its own
large-signal current would bend the ramp long before the output stage does.

## Results

The figures come from `signoff sim signoff/lerix.toml model --corner C --samples 0` at ss_cold, tt
and ff_hot, run one after another with the core from its own extraction. The block figures are
the same as in the earlier `make model JOBS=1` run (10 min in all, 14 min of CPU), which had no
TAU_WRITE. Its model gains and errors are kept in the table for comparison.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C1 (fF) | 303.98 | 348.15 | 264.04 |
| C2 (fF) | 319.8 | 363.1 | 279.8 |
| C_INPUT (pF) | 10.29 | 10.28 | 10.36 |
| GAIN | 7131 | 9988 | 2817 |
| TAU_PR (us) | 16.87 | 26.50 | 10.50 |
| TAU_WRITE (ns) | 16.25 | 20.51 | 14.75 |
| SWING (mV) | 568 | 1095 | 351 |
| C_CELL (fF) | 702.6 | 803.4 | 609.6 |
| I_LEAK (fA) | 131 | 117 | 153 |
| LATCH_G1 | -0.902 | -0.903 | -0.902 |
| LATCH_G2 (1/V) | -1.1e-5 | -6.0e-5 | -3.0e-6 |
| LATCH_G3 (1/V^2) | -0.0109 | -0.0012 | 0.0014 |
| ENC (e) | 1427 | 1327 | 1542 |
| T_WAKE (us) | 0.82 | 1.68 | 0.52 |
| Model gain (mV/fC) | 6.721 | 5.836 | 7.574 |
| Model gain without TAU_WRITE (mV/fC) | 6.756 | 5.927 | 7.597 |
| Transistor gain (mV/fC) | 6.689 | 5.810 | 7.570 |
| Gain error (%, limit 3) | 0.47 | 0.44 | 0.05 |
| Gain error without TAU_WRITE (%) | 1.00 | 2.02 | 0.36 |
| Nonlinearity (%, stretch limit 1) | 0.005 | 0.0005 | 0.0008 |
| Bench wall time (s, 3 processes) | 214 | 185 | 201 |

The transistor gains are the reread bench's own figures at each corner (6.689 mV/fC at tt in
`signoff sim signoff/lerix.toml reread --corner tt --samples 0`), since the bench runs the reread
deck's pattern and measure on the same netlists.

## Feedback capacitance at the BX rate

**Seen.** With C_eff taken at the peak of the write charge gain (158 kHz at tt), the model read
6.946 mV/fC against 6.689 mV/fC on the transistors at tt, 3.8% high. Saving the core outputs and
the written cells in the transistor re-read showed the write step 1.6% and the re-read transfer 2.0%
below the model, with the latch within 0.3%.

**Cause.** The feedback capacitance in the write state depends on frequency. Solving the balance
at both inputs of the write AC for the feedback admittance gives 299.1 fF up to 100 kHz, rising to
304.4 fF from 1.5 MHz up. The step is the pseudo-resistor path's: with the PR devices and their
switches taken out of the schematic core the feedback is flat at 300.1 fF, and on the schematic the
step is 2.0 fF against 5.3 fF on the extraction. Grounding IPR or driving the strip differentially
changes nothing, so it is not the replica line or the common mode. A charge step written within a
BX, and re-read with the PR path open, sees the high-frequency value.

**Fix.** C_eff is the real part of Q / v(out) at 1/(2π BX), where the OTA's dominant pole leaves
only C1 + (C1 + C_INPUT) / GAIN in the real part. C1 rose from 299.8 to 304.0 fF at tt, and the
gain error fell from 3.8% to 1.0%.

## Write settling

**Seen.** With every step written in full at once, the model read 2.0% above the transistors at
ss_cold, against 1.0% at tt and 0.36% at ff_hot. The transistor level written by 4 fC at ss_cold
was 11.21 mV against 11.42 mV in the model (C_eff and one BX of pseudo-resistor decay). After the
-4 fC hit of the next BX the core output sat 0.16 mV above its drifting baseline, and 0.02 mV at tt.

**Cause.** The core output is still rising when the word line opens. The hit's charge centre
comes 10.5 ns after its clock edge, so a cell stores 85.65 ns after the hit. At ss_cold the
closed-loop write time constant is about 20 ns, which leaves 1.5 to 1.8% of the step out of the
cell. That is the 0.21 mV gap.

**Fix.** The model keeps the part of the injected steps that has not yet reached the output. It
decays with TAU_WRITE from the last injection, the next injection adds its own step, and a cell
leaving the write path stores the level less that part. A reset or power-down clears it. The latch
still follows the settled level, since it only sees the output many BX later.

TAU_WRITE is 1/(2π f), f the upper -3 dB corner of the write charge gain, taken from the same AC
as C1. We checked that the write response is close to first order before using the corner. At the
sweep point nearest the corner the charge gain is 0.700, 0.700 and 0.694 of its peak (ss_cold, tt,
ff_hot), where a single pole gives 0.699, 0.700 and 0.693, and its phase has turned by 47, 51 and
52 degrees against 46 for a single pole. Taking the charge
gain back to a step response (the sine integral of its real part), the part still missing
85.65 ns after a hit, against the model's own step, is as follows.

| Corner | AC step response | First order with TAU_WRITE |
|---|---|---|
| ss_cold | 1.70% | 1.54% |
| tt | 0.82% | 0.51% |
| ff_hot | 0.91% | 0.30% |

At ss_cold the two agree within 0.2% of the step. At tt and ff_hot the AC response has a slower
tail, which a single pole does not carry. We keep the -3 dB corner anyway. A time constant fitted
to the residue at 85.65 ns would take about 0.3% (tt) and 0.6% (ff_hot) more off the model gain,
which by that estimate puts ff_hot 0.56% below the transistors instead of 0.05% above. With the
corner the model stays above the transistors at every corner, by 0.47, 0.44 and 0.05%.

The logic bench (tests/logic/tb_lerix_channel.sv) keeps the default TAU_WRITE = 0, where the model
writes every step in full as before.

## A flipped re-read gave no figure

**Seen.** With the planted fault pipeline_reread_uncrossed applied to a copy, the model bench at tt
exited with an error instead of printing a gain error: the transistor re-read gave -6.76 mV/fC and
the gain error refused any transistor gain that was not positive. signoff counts a bench that
exits with an error as a crash, not as a caught fault.

**Fix.** The gain error is taken against the magnitude of the transistor gain, so a re-read of the
wrong sign is a live disagreement (200% for an exact flip); only a zero or missing gain gives no
figure. The same patched copy then printed 199.93% (`signoff sim signoff/lerix.toml model
--corner tt --samples 0`), and in the clean-clone CI run the fault gave 199.2 to 200.36% at the three
corners.
