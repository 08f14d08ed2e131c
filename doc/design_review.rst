Lerix design review
===================

The plan was reviewed before design work, and again for a second set of cases, by readers who
had only the specification and the plan. Each finding below names the failing case, how serious it
is, what was changed, and the bench or test that covers it now. Where that test does not exist yet,
the row says so, and the missing part is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The crossed re-read inverts the core output, so +4 fC into INP gave a negative
       AOUTP - AOUTN step while the gain and function rows expect a positive one.
     - blocking
     - The latch is crossed too: OUTN feeds the P side (lerix_latch).
     - ``typ.reread_mv`` and ``reread.gain_mv_fc`` (positive limits); the sign test of the step
       measurement in ``tests/test_measure.py``.
   * - R2
     - A write pointer that counted only written BXs read the wrong sample after a re-read.
     - blocking
     - ``rtl/lerix_ctrl.sv`` counts every BX modulo 32, clears the flags of cells passed in dead
       time or power-down, and answers a trigger on an invalid cell or while BUSY with MISS.
     - ``tests/logic/tb_lerix_ctrl.sv`` (back-to-back triggers, LAT 1 and 31, wrap, PD); the
       channel bench's back-to-back trigger pairs; ``logic.failures``, the bench around the
       controller and the model (every LAT from 1 to 31, back-to-back triggers, triggers while
       BUSY, on invalid cells and in power-down, four pointer laps, PD with the clock stopped).
       The planted fault ``ctrl_read_address`` (the read address one BX too old) fails it.
   * - R3
     - Opening RS freezes sqrt(kT C_in) on C1, about 1400 e a side, which only the
       pseudo-resistor would remove.
     - blocking
     - A soft path (a long-channel switch across each C1, gate SOFT) stays on for 4 BX after every
       hard reset and leaves sqrt(kT C1).
     - The enc estimate carries the kT C1 term. The recorded run of 20 seeded transient-noise
       releases (``make reset-noise``, doc/notes/reset-noise.md, tt, schematic, with the cells
       before the OTA's noise rework) leaves 3755 e after RS alone and 839 e after SOFT, against
       311 e for kT C1: the OTA's own noise, frozen through the input capacitance, dominates.
       The estimate has carried that excess since F6.
   * - R4
     - The MIM corners and the pseudo-resistor decay in the re-read window pushed the gain out of
       its window at ss_cold.
     - blocking
     - 100 fF units (C1 3, Cs 7); the pseudo-resistor path opens with IS; open-loop gain near
       76 dB.
     - ``reread.gain_mv_fc`` at every corner and over 10 mismatch samples; ``model.gain_error_pct``,
       the real-number model's gain chain from block simulations at each corner against a
       transistor re-read (doc/notes/model-bench.md).
   * - R5
     - The rise budget assumed 10.6 pF on the input and one cell of load.
     - major
     - One input capacitance in every budget; the rise bench loads the core with all 32 cells,
       the bus and the latch; the cell driver closes late and opens fast.
     - ``rise.rise_ns`` at every corner (schematic; extracted once drawn).
   * - R6
     - With CL alone in series with the follower gate, LS opening left about 550 e on the held
       node.
     - major
     - A 0.2 pF hold capacitor Ch on each follower gate; the LR and LS terms are in the estimate.
     - ``enc.enc_e`` lists the latch terms.
   * - R7
     - After LR opens the output bandwidth triples, and the re-read noise with it.
     - major
     - LS also hangs a 1 pF band-limit capacitor CB on each output during BX 1 to 6.
     - ``enc.enc_e`` from re-read .noise runs with LR closed and open.
   * - R8
     - Off-cell leakage during the CDS window landed on C1, and the bus dump had one BX to
       settle.
     - major
     - SR closes at BX 1 under RS, LR opens at BX 3, the cell TGs are small with their gates
       driven 0.6 V past off.
     - ``channel.pattern_error_fc`` at every corner; the sequence in the controller testbench.
   * - R9
     - A dead symmetric core passes a wake figure taken at the first time within 1 mV, and a
       channel that never wrote shows no droop.
     - major
     - The wake bench starts from an unbalanced state and takes the latest of bias, common mode
       and differential settling; the droop bench prints nothing unless the cell first held
       20 fC within 20%.
     - ``wake.wake_us``, ``droop.droop_e``; the planted fault ``bias_pd_polarity`` must fail the
       wake row.
   * - R10
     - Writing "other cells at full scale" by repeated hits of one sign saturates the
       integrator.
     - major
     - Levels are written by hits of both signs; the droop bench holds the opposite full-scale
       level after the sample.
     - ``droop.droop_e``, ``channel.pattern_error_fc``.
   * - R11
     - The estimate missed the pseudo-resistor kT C1, the cell kT/C on write and the strip's
       50 ohm.
     - minor
     - The ENC estimate holds all three.
     - ``enc.enc_e`` with known-answer tests of kT/C and 4kTR in ``tests/test_noise.py``.

Second review
-------------

A second read of the plan raised four more cases. Each was checked on the built design with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With HIRANGE high, C2 is taken out at BX 1 still holding its share of the last hit. If it
       only came back when writing resumed, it would share that charge with the freshly reset
       C1, and every later sample would carry a false level until the pseudo-resistor decays it.
     - major
     - CS puts C2 back at BX 7, while RS is on, so its charge goes into the reset; CS stays high
       in power-down and wake-up with HIRANGE high.
     - The project's row ``hirange_memory`` (an empty sample re-read after a 20 fC re-read in
       high range, at most 0.4 fC): 0.075 fC at tt. The planted fault ``ctrl_c2_late`` returns
       C2 at BX 12 and gives 4.7 fC there.
   * - S2
     - Fitting gain and pedestal to the same pattern that is judged hides crosstalk between
       samples: with 10% of the previous sample added, +10/-10 fC reads fit perfectly at a gain
       of 0.9.
     - major
     - The channel bench takes gain and pedestal from two isolated levels and judges the pattern
       (+4 fC after -4, after +4, after an empty sample in a cell that last held -4, and -4 after
       +4) without a refit.
     - ``channel.pattern_error_fc`` at every corner; ``tests/test_measure.py``.
   * - S3
     - A cell emptied by a re-read kept its valid flag, so reading the same sample again with
       another LAT returned VALID with an output near 0 fC.
     - major
     - The controller clears the flag of the read cell when its word line opens at BX 7; the
       cell is valid again only once it is written.
     - ``tests/logic/tb_lerix_ctrl.sv`` reads the same sample twice by changing LAT and expects
       MISS.
   * - S4
     - A power-down with the clock stopped could be missed by a controller that samples PD on
       CLK, leaving old cells valid and RS open.
     - major
     - PD and RST_N enter the power-down state asynchronously and clear every valid flag; the
       release is synchronised to CLK.
     - ``tests/logic/tb_lerix_ctrl.sv`` (a whole PD pulse with CLK stopped); the powerdown
       bench stops the clock before it raises PD and needs RS closed afterwards.

Review of the first cut
-----------------------

The first whole-channel cut was reviewed against the plan by reading its netlists, benches and
pending list, by rerunning the typ bench with the core nodes saved, and by operating points of the
bias and feedback blocks at each corner. A further read looked for faults between the parts. The
figures in the last column come from the runs named there, on the extracted core unless they say
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With no cell on the outputs (soft reset, wake-up hold, re-read after LS opens, idle) the
       output common mode rang at about 93 MHz. The stability bench probed only the states where a
       cell or the strip loads the outputs.
     - blocking
     - Each CMFB pair has a split tail with a 37 kOhm resistor between its sources, which cuts the
       common-mode gm about three times. The lightest state crosses near 30 MHz, and a heavier load
       only lowers the crossing (doc/notes/cm-loop-light-load.md).
     - ``stability.cm_phase_margin_deg`` over all seven switch states at every corner; the
       project's rows ``cm_quiet_typ`` and ``cm_quiet`` (peak-to-peak output common mode over the
       last BX of each soft reset, typ and channel benches).
   * - F2
     - A failed meas in the stability bench's loop kept the previous state's figures, so a dead
       state reported the margin of the state before it.
     - major
     - Each result starts from a sentinel, a state with no unity crossing prints no figure for the
       run, and the worse of the first and last crossing counts.
     - ``stability`` bench; the planted fault ``cmfb_shared_tail`` (both devices of each CMFB pair
       on one tail node) must fail ``stability_cm``.
   * - F3
     - At ss_cold the pseudo-resistor replica ran out of compliance and R·C1 reached about 270 us.
     - major
     - The replica and both resistors are built from one pfet_01v8_lvt unit with no body effect (32
       in parallel in the replica, four in series in each resistor), fed from an IPR mirror branch
       of its own (doc/notes/pseudo-resistor-compliance.md).
     - The project's row ``prbias_rc`` (R·C1 within 10 to 50 us at every corner).
   * - F4
     - In power-down the core's inputs and outputs floated, and the wake deck's operating point fell
       back to a transient one.
     - major
     - A small switch holds each output at VCM while PD is high, and the RS driver closes on PD, so
       each input follows (doc/notes/power-down-hold.md). Every whole-channel bench starts with PD
       high.
     - ``wake`` and ``powerdown`` at every corner and sample, with no transient fallback in their
       logs.
   * - F5
     - A CMFB pair's offset under mismatch kept one wake sample's common mode more than 5 mV from
       VCM for good.
     - major
     - The common mode must settle within 5 mV of its own final level, and the final level lie
       within 30 mV of VCM (doc/notes/wake-bench.md).
     - ``wake`` and ``wake_mismatch``.
   * - F6
     - The seeded reset-noise run left 839 e after SOFT while the estimate carried 311 e.
     - major
     - The estimate takes the reset term from a .noise run in the SOFT state, and the soft devices
       are slower (R·C1 95 ns at tt).
     - ``enc.enc_e``; the seeded run repeated on the final cells (doc/notes/reset-noise.md).
   * - F7
     - Counting the whole output noise of the SOFT state as frozen charge would add the plateau
       above the soft corner, which is never frozen.
     - blocking
     - The term is the charge frozen on the input node: C_in times the OTA's input noise,
       low-passed at 1/(2π R C1), with the strip's share and kT·C1 (doc/notes/enc-reset.md).
     - The known-answer test in ``tests/test_noise.py`` (5.8 nV/√Hz, 12 pF and 69 ns give 830 e
       within 2%); ``enc.enc_e``.
   * - F8
     - A power-down clamp discharges an imbalance set up in power-down, so the wake bench would
       pass a core that never pulls anything back.
     - blocking
     - The wake bench injects its differential and common-mode imbalance after PD falls, during
       the wake-up hold, and gives a figure only when both came back.
     - ``wake``; the planted fault ``bias_pd_polarity`` fails the wake row (caught in the
       clean-clone CI run of the current cells), and the same patch is also aimed at the startup
       row (``bias_pd_polarity_startup``).
   * - F9
     - Magic counts the met4 over met3 overlap inside each MIM unit as a capacitor between the
       unit's own plates, which the device model already holds.
     - blocking
     - C1 is not resized. The core is drawn with MIM units at 20% contact coverage and signed off
       on the project's own extraction, Magic's netlist less that term of each unit, computed from
       the layout by ``lerix/mimfix.py`` (doc/notes/mim-extraction.md).
     - The known-answer test in ``tests/test_mimfix.py`` on one generator unit; ``gain`` on the
       extracted core at every corner.
   * - F10
     - The stability bench built the core from its schematic blocks, and enc.py included the
       schematic core after the extracted one.
     - major
     - lerix_core keeps its OTA outputs (OTAP, OTAN) apart from the feedback and CMFB-sense side
       (OUTP, OUTN), joined in lerix_channel, so the probe sits between them on the extracted core.
       enc.py includes only the levels the netlist does not define and stops on a cell defined
       twice.
     - ``stability`` and ``enc`` on the extracted core; the tests of enc.py's netlist levels in
       ``tests/test_noise.py``.
   * - F11
     - A fault in a block the model simulates moves the model and the transistors alike, so the
       model row would not catch it.
     - major
     - The model's circuit fault is a slip in a part the model takes no parameter from: the
       pipeline's re-read switches wired uncrossed, so each bus returns to the input that its own
       output does not feed. The model's blocks (core, cell, latch, bias) are untouched, while the
       transistor re-read step changes sign (-6.76 mV/fC at tt in ``signoff sim`` of the reread
       bench on a patched copy).
     - The planted fault ``pipeline_reread_uncrossed`` must fail ``model_gain``.

Logic bench
-----------

The self-checking bench around the controller and the model was run against the plan's trigger
and power-down rules.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The logic bench around the model found that a trigger while PD is high, or in the two BX
       after PD falls, got no MISS, although BUSY is high and the plan refuses such a trigger with
       a MISS pulse.
     - minor
     - MISS has its own register, reset only with the write pointer (doc/notes/miss-in-power-down.md).
     - ``logic.failures`` and ``tests/logic/tb_lerix_ctrl.sv`` (triggers in power-down and in the
       two BX after it).

Review of the drawn core
------------------------

The landed design, with its core drawn and extracted, was reviewed by rerunning the CI on a clean
clone, the typ bench at tt with the bus, the switch controls and one cell's plates saved, and the
wake bench with the cells' plates started at the rails. A reading of the bus-clamp fix by hand
calculation followed (F15 to F19). Figures come from ``signoff sim`` runs on the extracted core
unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F12
     - The pipeline cells float in power-down and the benches started them at ngspice's operating
       point (0.90 V). In the typ run at tt every first write after power-down moved the output
       common mode by up to 128.2 mV. With the plates started at the rails the wake figure was
       4.07 us at tt, and at ss_cold five of ten mismatch samples missed 2 us.
     - blocking
     - A clamp from each bus to VCM in the pipeline, closed with every word line while PD is high
       or the controller is not yet awake, with IS open. The word lines open at the first edge
       after the release, and the clamp holds the bus alone through the wake-up and each soft
       reset and opens as IS closes (doc/notes/pipeline-wake-clamp.md). Write edges now move the
       common mode by 2.09 mV at tt, and the wake-up over mismatch takes at most 1.282 us at
       tt and ss_cold (clean-clone CI run).
     - ``wake`` and ``wake_mismatch`` at tt and ss_cold with the cells started apart; the
       project's row ``cm_write_step`` (typ, at most 10 mV); ``tests/logic/tb_lerix_ctrl.sv``
       (clamp and word lines in power-down and at the release).
   * - F13
     - The high-range residue was 0.198 fC on the drawn core against 0.005 fC on the schematic,
       with the cause not traced.
     - major
     - The CS driver's csg track stopped in the middle of the C2-switch and pseudo-resistor row
       while csb ran on, so the N string's inner nodes crossed csb alone and took about 0.24 fC
       at each CS edge, which leaked into INP over microseconds. Both tracks of each driver now
       run equally far (doc/notes/hirange-residue.md), 0.025 fC at tt in the clean-clone CI run. A smaller effect of about
       0.1 fC remains, not traced.
     - ``hirange_memory`` on the extracted core.
   * - F14
     - Under mismatch the output common mode settled 24.3 mV below to 13.3 mV above VCM at tt
       (sigma 11.8 mV), against the wake bench's 30 mV window.
     - major
     - Traced to the CMFB diode and the VCM-side tails, whose offsets reached the output about 3.5
       times larger through the degenerated pairs. The CMFB runs at twice the current with
       5.5 kOhm between the split tails, and a quarter of each sink is fast, so the light-load
       crossing stays where it was (doc/notes/cm-offset-mismatch.md). Sigma is 2.60 mV at tt and 2.76 mV at ss_cold in the
       clean-clone CI run.
     - The project's row ``wake_cm_spread`` (sigma of the wake bench's final common mode over ten
       samples at tt and ss_cold, at most 7.5 mV); ``stability_cm`` at every corner.
   * - F15
     - Holding the cells through the outputs' power-down hold would let them go two to three BX
       before the controller leaves power-down, while the outputs wind up.
     - blocking
     - IS stays open in power-down, and the pipeline's own clamp holds the cells until the
       controller has opened their word lines.
     - as F12.
   * - F16
     - Through the 23 to 39 kOhm hold switches, 26 pF a side at ss_cold would take about 6 us to
       come within 3 mV of VCM, against 300 ns of power-down in the benches.
     - blocking
     - The clamp is 0.71 kOhm at ss_cold (0.35 kOhm at ff_hot), so a plate at a rail is within
       1 mV in under 0.2 us. Power-down current and droop hold (0.042 uA and 1.25 e at ff_hot).
     - ``wake`` with 300 ns of power-down; ``powerdown`` and ``droop`` at ff_hot.
   * - F17
     - The wake bench injected its imbalance while the cells still hung on the outputs, so it
       spread over about 35 pF a side.
     - major
     - IS is open until the soft reset ends, so the imbalance stays on the core: the outputs swing
       379 mV apart and 259 mV up in common mode at tt.
     - ``wake.vd_swing_mv`` and ``wake.cm_swing_mv``, printed in every run.
   * - F18
     - Cells started at the rails alternately mix to 0.9 V on both buses with no difference, so
       such a bench passes a clamp that never closes.
     - major
     - The channel bench starts every P plate low and every N plate high (0.05 to 0.825 V and
       0.975 to 1.75 V), so unclamped cells keep 0.9 V of difference.
     - The planted fault ``pipeline_clamp_off`` must fail ``wake`` (4.07 us at tt on a patched
       copy).
   * - F19
     - Cells cleared to exactly VCM still step the output common mode at each first write, by up
       to the output's own offset from VCM.
     - minor
     - F14 narrows that offset. Clearing to the output's settled level instead was not taken. At
       tt every write edge moves the common mode by at most 2.09 mV, and it is flat again by the
       end of the BX.
     - The project's rows ``cm_write_step`` and ``wake_cm_spread``.
   * - F28
     - Under mismatch the output drifted up to 4 mV after the wake-up, and the bench took its last
       sample as the settled level.
     - blocking
     - String nodes shorted in reset, symmetric IS and IPR wiring, 14-BX wait.
     - ``wake`` and ``wake_mismatch`` against the settled level.
