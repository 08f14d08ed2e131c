# Common-mode loop with 10 degrees of phase margin

**Seen.** The stability bench gave a common-mode phase margin of 10 deg at tt (13.6 deg at the
other corners) against 45 deg, with the loop crossing near 30 MHz. In the whole channel the output
common mode settled 25 mV above VCM, so the wake bench never saw it inside its 5 mV band and gave
4.17 us at every corner (limit 2 us). The differential loop was fine at 77 deg.

**Cause.** Half of each folding sink (64 um of L=2 gate) hung on the CMFB diode node. That node's
pole, with the output pole, sat inside the loop bandwidth. The x8 mirror gave too little loop gain
at DC to hold the common mode within a few mV, and more gain moved the crossing further past the
pole.

**Fix.** All of the sink current is now steered by the CMFB, in a small fast share on the diode
node and a large slow share behind an RC lag (a long res_high_po). The fast loop sees only the small
devices and keeps its phase, while the slow share holds the common mode at DC. The CMFB diode was
cascoded by VCASN like the sinks and degenerated like them, and the sense-side drains get a
matching dummy load. The cascode was later removed, because it wound the CMFB node up in the
wake-up hold (doc/notes/wake-cm-windup.md). In the signoff run of lerix.toml at the time the
common-mode margin was 54.1 to 54.8 deg and the differential margin 65.4 to 66.4 deg over the three
corners, and the wake figure was 0.61 to 1.67 us. With mismatch one sample of ten still settled
outside the 5 mV band, which was then listed in signoff/pending and has since been mended
(doc/notes/wake-bench.md).

**Still open.** A scratch Tian run of the same loop with no cell on the bus (the soft-reset and idle
states, which the stability bench does not test) gives about -3 deg at tt, and the wake bench
shows about 50 mV of common-mode ringing through the soft reset. The states are listed in
signoff/pending (cm-stability-idle). A further rework of the OTA and bias (a quarter of each sink
direct, three quarters behind the lag, 0.2 pF on each output) reached 45.9 to 49.7 deg there in
scratch runs and is kept on the branch ota-rework, but it has not been through the full sign-off
run yet.
