# Output common mode spread under mismatch

**Seen.** With mismatch, the wake bench's final output common mode (cm_end_mv, the output common
mode less VCM) ran from -24.3 to +13.3 mV over the ten tt samples, with a sigma of 11.82 mV and a
mean of -1.63 mV (`signoff sim signoff/lerix.toml wake --corner tt --samples 10`, extracted core as
landed). The wake bench gives no figure beyond 30 mV, so four sigma must fit within 30 mV, which
means a sigma of at most 7.5 mV.

**Trace.** We used a scratch deck of the core and bias alone, with the strips on the inputs, 1 pF on
each output, IS high and PD low, and read the output common mode from an operating point. A gate
source in series with each transistor shifted its threshold by the kit's one-sigma mismatch
(A/sqrt(WL), with the matching constants of models_global.spice), and each res_high_po was
lengthened by its own sigma (body and head terms), one device at a time. The table gives the shift
of the output common mode (schematic core, tt). Every device not listed moved it by less than
0.2 mV.

| Device | Size | Sigma | Output CM shift (mV) |
|---|---|---|---|
| XMcd, CMFB diode | 7.5/0.5 lvt | 2.8 mV | -9.77 |
| XMct1b, XMct2b, VCM-side CMFB tails | 4/1 | 2.9 mV | -5.80 each |
| XMtail, OTA tail | 224/1 | 0.39 mV | +1.58 |
| XRd1, XRd2, diode degeneration | 1.41/9.64 | 0.67% | -1.35 each |
| XMca2, XMcb2, VCM-side CMFB inputs | 40/0.5 lvt | 2.4 mV | -1.22 each |
| XMca1, XMcb1, output-side CMFB inputs | 40/0.5 lvt | 2.4 mV | +1.19 each |
| XMsn, XMsp, slow sinks | 80/0.5 lvt | 0.86 mV | +0.96 each |
| XMfn, XMfp, fast sinks | 48/0.5 lvt | 1.1 mV | +0.75 each |
| XMct1a, XMct2a, output-side CMFB tails | 4/1 | 2.9 mV | -0.75 each |
| XMnsrc (bias), VCASN source | 4/1 | 2.9 mV | -0.63 |
| XMpln, XMplp, PMOS loads | 16/1 | 1.5 mV | +0.45 each |

The root sum of squares is 13.4 mV. The same deck with the kit's mismatch on (seeds 1 to 20,
extracted core) gave a sigma of 10.4 mV, and the wake bench 11.8 mV, so the table accounts for the
spread. The diode and the two VCM-side tails alone give 90% of the variance. All three inject an
error current into the CMFB diode node, and the pairs must move the output to cancel it. At 10 uA a
side and 37 kOhm between the split tails, the pairs' common-mode transconductance was about 0.05 mS
against the degenerated diode's 0.15 mS, so an offset at the diode node reached the output about
3.5 times larger (9.77 mV for the diode's 2.8 mV). The sinks sit behind the diode's gain and matter
far less. The degeneration that holds the light-load crossing down is therefore the cause, as
suspected, but through the diode and the tails rather than the sinks.

**Fix.** The ratio of the pairs' transconductance to the diode's has to rise while the loop keeps
its crossing. The CMFB pairs, their tails, the diode and the sense-side dummy now run at twice the
current (20 uA a side, two 4/1 tail fingers each, 80/0.5 inputs, a 15/0.5 diode), which halves the
diode-to-sink ratio and makes the diode's and the tails' own spread smaller. The resistor between
the split tails went from 37 to 5.5 kOhm (two 0.35/10 um snakes in parallel). To keep the
light-load crossing where it was, the fast share of each sink is now a quarter (32 of 128 um, with
two of the eight resistor units) and the slow share behind the RC lag three quarters. The diode's
resistor is two parallel pairs in series, the same value at twice the current with half the spread
of one unit. The extra 40 uA costs about 70 uW at tt.

**Attempts.** Three designs were drawn and extracted (`make layout pex`), after a screening of
variants on the schematic with the scratch decks (sensitivity sum and the stability bench's deck).

| # | Design | Sensitivity sum (schematic, tt) | Scratch sigma, extracted, tt | CM margin, extracted, ss_cold | Kept |
|---|---|---|---|---|---|
| 1 | CMFB at twice the current, 11 kOhm between the tails | 6.2 mV | 7.24 mV (20 seeds) | 45.19 deg (tt 49.99, ff_hot 61.07) | no, 0.2 deg of margin |
| 2 | as 1, 13 kOhm | 6.95 mV | 7.17 mV (40 seeds) | not run (51.0 deg on the schematic) | no, spread too close to 7.5 mV |
| 3 | as 1, 5.5 kOhm, fast share a quarter of the sink | 4.3 mV | see below | 49.75 deg (tt 54.01, ff_hot 55.50) | yes |

The margins of attempts 1 and 3 are from `signoff sim signoff/lerix.toml stability --corner ss_cold`
(and tt, ff_hot). In attempts 1 and 2 the margin is lost in the light states (the re-read after LS
opens, the soft reset and the idle state), where the stronger pairs raised the crossing. Attempt 3
moves that crossing back down by the smaller fast share. The heavy states (hard reset, wake-up
hold), which cross near 2 MHz, then see more of the lag's pole and zero, but with the higher
common-mode gain they still keep more margin than the light states did before.

Screened on the schematic only, the other variants were: the CMFB at twice the current with
21 kOhm (sensitivity sum 10.1 mV), the CMFB at its old current with 25 kOhm and a quarter of the
sink fast (9.4 mV), with 9 kOhm and an eighth of the sink fast (31.6 deg in the heavy states),
at twice the current with 6 kOhm and the old split (40.7 deg at ss_cold in the re-read after LS
opens), and at twice the current with 13 kOhm and a quarter of the sink fast (46.8 deg in the
heavy states). A single 0.35/6 snake for the 7 kOhm version of attempt 3 failed Magic's poly resistor
contact rules (licon.1c), hence the two parallel 10 um units.

**After.** On the extracted core with attempt 3 (`signoff sim signoff/lerix.toml wake --corner tt
--samples 10` and the same at ss_cold):

| Sample | cm_end_mv, tt | wake_us, tt | cm_end_mv, ss_cold | wake_us, ss_cold |
|---|---|---|---|---|
| nominal | -0.51 | 1.667 | -0.58 | 1.667 |
| 1 | 8.14 | 1.379 | 7.79 | 1.667 |
| 2 | -6.47 | 1.667 | -6.62 | 1.667 |
| 3 | 2.47 | 1.571 | 2.24 | 1.667 |
| 4 | -2.66 | 1.186 | -2.30 | 1.667 |
| 5 | 2.14 | 1.667 | 1.60 | 2.629 |
| 6 | 7.26 | 1.667 | 6.78 | 2.917 |
| 7 | 3.84 | 1.667 | 3.86 | 1.667 |
| 8 | 7.46 | 1.571 | 7.33 | 1.667 |
| 9 | -3.52 | 1.667 | -4.38 | 1.667 |
| 10 | -1.82 | 1.667 | -2.56 | 2.821 |
| mean of 10 | 1.69 | | 1.37 | |
| sigma of 10 | 5.12 | | 5.15 | |

The sigma went from 11.82 to 5.12 mV at tt and is 5.15 mV at ss_cold, under 7.5 mV at both. Every
tt sample wakes within 1.667 us as before. At ss_cold three samples (5, 6 and 10) took 2.63, 2.92
and 2.82 us in these runs, which predate the pipeline's bus clamp. With the clamp, in the clean-clone
CI run of signoff/lerix.toml, every sample meets 2 us and the row wake_cm_spread reads a sigma of
5.11 mV at tt and 5.31 mV at ss_cold (final levels -0.9 to +15.1 mV and +0.9 to +17.8 mV).

| Row | Before | After | Run |
|---|---|---|---|
| stability_cm, worst state | 48.33 deg (clean-clone CI run) | 49.75 deg (ss_cold), 54.01 (tt), 55.50 (ff_hot) | `signoff sim signoff/lerix.toml stability` |
| stability | | 66.11 to 66.67 deg | same |
| power, tt | 1.376 mW | 1.446 mW | `signoff sim signoff/lerix.toml typ --corner tt` |
| function_typ, tt | | 25.17 mV | same |
| rise | 42.73 ns (ss_cold) | 43.06 ns (ss_cold), 36.77 (tt), 34.34 (ff_hot) | `signoff sim signoff/lerix.toml rise` |
| gain | 5.81 to 7.57 mV/fC | 5.80 (ss_cold), 6.70 (tt), 7.55 (ff_hot) mV/fC | `signoff sim signoff/lerix.toml reread` |
| enc, 10 pF | 1427 e (27 C), 1580 e (85 C) | 1409 e (27 C), 1558 e (85 C) | `signoff sim signoff/lerix.toml enc` |

The worst common-mode margin is still in the re-read after LS opens at ss_cold. The heavy states
now sit at 55.5 to 58.6 deg. The gain over mismatch samples (gain_mismatch) was not rerun, and
the gain at ss_cold keeps 3.6% of margin as before.

**Left open.** The scratch deck's operating point sits 7 to 11 mV above VCM at nominal, against
-0.5 to 1 mV at the end of the wake bench, so the settled level depends a little on the state the
channel is in. That was not traced, and the spread was read from the wake bench. Power now has
54 uW of room at tt. The core grew from 49360 to 55986 um2. The planted fault cmfb_shared_tail was
rewritten for the new sizes. On the schematic in the scratch stability deck it gives 43.73 deg at
ss_cold and 46.63 deg at tt, so it fails stability_cm by a small margin.
