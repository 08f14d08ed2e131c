# Differential drift after the wake-up

**Seen.** Judged against its settled write-state level (doc/notes/wake-bench.md), the wake bench
missed the wake_mismatch row at ss_cold in seven of ten samples, at up to 43.97 us in sample 5, on
the extracted core as it stood (`signoff sim signoff/lerix.toml wake --corner ss_cold --samples 10`).
After writing resumed, the differential output moved by 0.4 to 1.4 mV over the first 4 us and then
returned with R·C1 towards a level that lay up to 4 mV from where the soft reset had left it. The
nominal runs stayed inside the 1 mV band, at ss_cold by only 0.055 mV (-0.94 mV at 5.5 us). The
same drift followed every re-read, and it sat in the typ bench's figure as a pedestal: 25.12 mV for
4 fC, where the reread bench's gain at tt gives 26.77 mV.

**Cause.** We reran the wake deck by hand with its tail to 60 us and the inputs, the strings'
inner nodes, IPR and the bias lines saved. Three effects add up.

1. The strings' inner nodes (prp1 to prp3, prn1 to prn3) were stranded. Only prp and prn were
   shorted to the inputs while IS was open, and the inner nodes were meant to follow through the
   units. After PD falls the replica lifts IPR to about 0.36 V before the bias's 58 nA sink is up
   (its gate, prgate, takes about 1.2 us to charge), and the sink then slews IPR down to 0.117 V by
   about 5 us at ss_cold. Until then the units are thousands of times above their write value, so
   the inner nodes kept the hold's swings and sat 150 to 195 mV above the inputs when IS closed.
   They emptied into the inputs as IPR came down, between 2 and 6 us.
2. The drawn halves took charge unequally. The isg and isb tracks ran only as far as the N
   side's IS switch, so they crossed the P string's exits (0.144 and 0.095 fF to each inner node)
   and none of the N string's. IPR ran between the input tracks, so every IPR exit crossed INP's
   track and every INN exit crossed IPR's: 16.15 against 15.77 fF. IPR still moves by 0.2 V after
   IS closes. With every inner node shorted (below), taking these capacitors out of the extracted
   netlist cut the nominal excursion at ss_cold from 0.54 to 0.21 mV.
3. The inputs keep the common mode that RS leaves them, because the strips hold it on 10 pF and
   only the pseudo-resistors, over seconds, move it. RS opened while the output common mode was
   still recovering from the windup of the wake-up hold, 6 to 33 mV from its own level at ss_cold.
   The two strings then carry that difference as a common current, and with mismatched units
   (about 10% in R) they need a differential output of the difference times their R mismatch to
   carry equal currents. The output went there with R·C1, in sample 9 at ss_cold from -0.26 mV
   at the end of the soft reset to a settled -4.13 mV.

**Fix.**

| Part | Change |
|---|---|
| lerix_feedback | A transmission gate from each inner node of both strings to its input, open with IS (NMOS on isb, PMOS on isg with its well on VCM, both W=0.42 L=0.15) |
| layout/lerix_core.tcl | The gates sit beside each string, so the isg and isb tracks run over both strings. IPR is the first track of every channel and runs its whole width, so every exit of either half crosses it, with VCM and VSSD between it and the drivers' tracks |
| lerix_ctrl | The wake-up wait NWAKE is 14 BX instead of 10, so RS opens after the common mode has come back |

In the extracted core IPR now couples 1.50 fF to INN and 1.49 fF to INP, at most 1 fF to any driver output, the two strings' inner
nodes take the same capacitance to isg, isb and IPR within 0.006 fF, and writing resumes 4 BX
later after a wake-up (first word line 21 edges after PD falls). The re-read sequence is unchanged,
and its reset gets the same gates.

**Attempts.** The first two were scratch runs of the wake deck with its tail, on hand-edited
extracted netlists. The third is the design as drawn.

| # | Design | Worst distance from the settled level from 2 us on |
|---|---|---|
| 1 | NMOS shorts (W=0.42 L=0.5) on the inner nodes alone, NWAKE 10 | 0.05 to 3.5 mV between the end of the soft reset and 60 us in ten ss_cold samples, still moving at 60 us; the common mode at RS opening was still 4 to 27 mV off |
| 2 | as 1, with the layout above and NWAKE 14 | 0.78 mV over ten tt samples and 0.87 mV over 30 (`signoff sim signoff/lerix.toml wake --corner tt --samples 30`, drawn) |
| 3 | as 2, the shorts as W=0.42 L=0.15 transmission gates, IPR's track kept from the drivers' | 0.55 mV at tt and 0.45 mV at ss_cold over the ten samples, 0.81 and 0.76 mV over 30 |

In attempt 2 the output stepped by up to 0.6 mV as IS closed and then moved on by 0.1 to 0.35 mV
over 2 us, the channel charge of the L=0.5 shorts leaving the inner nodes through the
mismatched units. The smaller gates with their complements reduce that part. What is left is
mostly the step as the soft reset opens: by hand estimate its L=20 um devices hold about 40 fC of
channel charge each and differ by about 0.1 fC under mismatch, a few tenths of a mV on C1.

**Runs** (extracted core, the final design).

| Run | Figure |
|---|---|
| `signoff sim signoff/lerix.toml wake` | wake 1.186 / 1.186 / 1.090 us at tt / ss_cold / ff_hot; wake_mismatch at most 1.2825 us over ten samples at tt and ss_cold |
| the same, `--corner ss_cold --samples 30` | at most 1.4748 us (sample 22, set by the common mode), every sample within 0.76 mV of its settled level from 2 us on |
| the same, `--corner tt --samples 30` | at most 1.2825 us, every sample within 0.81 mV of its settled level from 2 us on |
| `signoff sim signoff/lerix.toml typ --corner tt` | typ 26.74 mV, power 1.446 mW, cm_write_step 2.09 mV |
| channel bench at ss_cold over ten mismatch samples (`signoff sim` of a scratch configuration with a ten-sample copy of the function row, not part of CI) | pattern error 0.057 to 0.167 fC, fitted pedestals -0.56 to +0.99 mV; 0.059 fC with no mismatch |
| `signoff run signoff/lerix_core.toml` | SIGNOFF PASS |

**Common-mode spread.** The row wake_cm_spread judges the sigma of ten samples, and each change of
the drawn core changes the order of the extracted devices and so the mismatch each sample draws.
The same ten seeds gave 8.61 mV at ss_cold on the netlist of attempt 2 and 2.76 mV on the final
one. We read the write-state operating point of the core, bias and one cell over 200 seeds with a
scratch .op deck (its level matched the wake bench's cm_end_mv to 0.01 mV in the seeds compared):
4.70 mV on the core before the change, 5.24 mV on the netlist of attempt 2 and 4.04 mV on the final
one, at tt. The spread itself is about the same, but a ten-sample sigma of a 5.24 mV spread lands above 7.5 mV in
about 3% of draws, so the row passes or fails with the draw rather than with the design.
