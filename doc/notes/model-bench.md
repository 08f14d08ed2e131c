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

The figures come from `make model JOBS=1`, which ran the corners one after another (10 min in
all, 14 min of CPU), with the core from its own extraction. Runs of single corners gave the same
figures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C1 (fF) | 303.98 | 348.15 | 264.04 |
| C2 (fF) | 319.8 | 363.1 | 279.8 |
| C_INPUT (pF) | 10.29 | 10.28 | 10.36 |
| GAIN | 7131 | 9988 | 2817 |
| TAU_PR (us) | 16.87 | 26.50 | 10.50 |
| SWING (mV) | 568 | 1095 | 351 |
| C_CELL (fF) | 702.6 | 803.4 | 609.6 |
| I_LEAK (fA) | 131 | 117 | 153 |
| LATCH_G1 | -0.902 | -0.903 | -0.902 |
| LATCH_G2 (1/V) | -1.1e-5 | -6.0e-5 | -3.0e-6 |
| LATCH_G3 (1/V^2) | -0.0109 | -0.0012 | 0.0014 |
| ENC (e) | 1427 | 1327 | 1542 |
| T_WAKE (us) | 0.82 | 1.68 | 0.52 |
| Model gain (mV/fC) | 6.756 | 5.927 | 7.597 |
| Transistor gain (mV/fC) | 6.689 | 5.810 | 7.570 |
| Gain error (%, limit 3) | 1.00 | 2.02 | 0.36 |
| Nonlinearity (%, stretch limit 1) | 0.005 | 0.0006 | 0.0008 |
| Bench wall time (s, 3 processes) | 193 | 213 | 193 |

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

## Write settling at ss_cold

The remaining 2.0% at ss_cold is the write step. The transistor level written by 4 fC is
11.21 mV against 11.42 mV in the model (C_eff and one BX of pseudo-resistor decay). The core output
is still rising when the word line opens, and after the -4 fC hit of the next BX the output sits
0.16 mV above its drifting baseline, which is the part of the first step that arrived too late
for the cell. At tt the same residue is 0.02 mV. The model writes a step in full at once, so it has
no term for this. A parameter for the closed-loop write time constant (from the upper -3 dB corner
of the write charge gain), with each stored level short by the last step times
exp(-(store time - hit time) / TAU_WRITE), would carry it. It is not in the model yet, because
every corner meets the 3% row without it.
