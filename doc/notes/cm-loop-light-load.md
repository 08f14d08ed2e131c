# Common-mode loop unstable with no cell on the outputs

**Seen.** In the typ run at tt (schematic) the output common mode rang at about 93 MHz, up to
100 mV peak to peak and growing, in the soft reset after the wake-up and from LS opening through
the soft reset of a re-read. The stability bench then probed only write, re-read with LS on and
the hard reset, where a cell or the strip loads the outputs, and read 54 deg. With every switch
state probed (`signoff sim signoff/lerix.toml stability`, schematic) the common-mode margin was
-5.6 deg at tt, -7.0 deg at ss_cold and 5.5 deg at ff_hot, in the re-read after LS opens, with
-2.9 deg in the soft reset and 8.9 deg in the idle state (IS on, no word line).

**Cause.** The common-mode loop crossed near 100 MHz when only C1 and wire (about 0.4 pF a side)
load the outputs, past the folding-node pole (the NMOS cascode carries only 38 uA into about 2 pF)
and the CMFB diode pole. A cell on the outputs (write) or the strip through RS moved the crossing
down to 7 to 50 MHz, so the margin came from the load, and the lightest states had none. Load
capacitance alone would need about 1 pF a side, which takes the ss_cold rise to about 60 ns.

**Fix.** Each CMFB pair now has a split tail with a 37 kOhm res_high_po between the two sources.
The degeneration cuts the common-mode transconductance about three times, with no DC drop, so the
lightest state crosses near 30 MHz. A heavier load only lowers the crossing. The same runs give a
worst common-mode margin of 55.5 deg at tt, 54.6 deg at ss_cold and 55.2 deg at ff_hot, over all
seven states (write, re-read with LS on and off, hard reset, soft reset, wake-up hold, idle). The
differential margins did not move (63.7 to 64.4 deg, worst in the wake-up hold). In the typ run
the peak-to-peak output common mode over the last BX of each soft reset is 0.05 mV, against
77 mV with the planted fault cmfb_shared_tail (both devices of each pair on one tail node).

**Trade-off.** The heavy states (hard reset and wake-up hold, where the strip hangs on the outputs
through RS) cross at only 2 to 3 MHz. There the slow share of the sinks behind the RC lag costs
phase, and their margin falls as the degeneration grows: at tt the wake-up hold has 55.5 deg with
37 kOhm and 58.1 deg with 18 kOhm, while the state after LS opens has 59.4 and 42.2 deg.
The value was chosen between the two ends.
