Design review
=============

The architecture (redbiquad architecture) was reviewed before any design work by reading it against the
specification and working concrete cases through both. A second reading of the architecture later raised the latch
case at the bottom of the table. Each case below held for the architecture as it then stood, and the design carries
the fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - A trim DAC built as one device a bit puts its six bits in six model bins with their own threshold and slope.
       At ss, 1.62 V, 0 C the lower bits sum to about 30 units against the MSB's 32, a 0.5 mV gap at the mid-code
       carry and a 0.61 mV residual.
     - serious
     - Every bit is 2^k identical unit devices of one W and L, and the diode that biases them is the same unit.
     - Bench ``dac`` sweeps all 64 codes at every corner and prints the largest step and DNL (row ``dac_dnl``);
       the offset rows at every corner.
   * - The offset budget assumed n UT = 34 mV. The kit's nfactor gives n = 1.43, so n UT is 42 mV at 70 C and one
       step is 0.32 mV. A search that ends below the crossing costs a whole step, about 0.7 mV on a mismatch sample.
     - serious
     - A rounding unit (half a step) is on during every open-loop test, so the search ends on the nearest code.
       Unit devices have at least 16 um2 of gate. The budget was redone at ff_hot (0.41 mV).
     - ``offset_a`` and ``offset_b`` at every corner, the 8-sample mismatch rows; ``dac`` prints ``rnd_lsb``.
   * - With a rising-edge search and 17-period bits the decision lands one period late, so the hold period carries
       the trial code with bit 0 set and op-amp B is never seen at its final code (-0.28 mV at 70 C read as
       +0.01 mV).
     - serious
     - 18-period bits, the decision registered on the edge that ends the latch period, then one hold period at the
       final code.
     - The cycle test of ``rb_cal`` (tests/test_rb_cal.py), which checks every period and the hold code;
       ``calibration_time``; residuals read in the hold periods.
   * - The sampling capacitors float for 210 periods while the phases are stopped. At ff_hot an off PMOS switch leaks
       0.2 to 1 nA onto a 0.5 pF plate, and the first phase after run dumps 9 to 43 mV into an integrator.
     - serious
     - ``rb_phases`` has a clear state, and clear switches hold both plates of every sampling capacitor at vcm while
       run is low. The step comes 100 periods after run.
     - Row ``run_excursion`` (at most 5 mV at every corner): the largest output sample from vcm in the first 100
       periods after run, read where the step measurement reads vout; ``function`` at ff_hot.
   * - The offsets of A and B reach the output with gains of 3.4 and 1.4 and build up from zero state with a 0.9 ms
       envelope. With the step 10 periods after run, 0.4 to 1.45% of the step falls inside the 200-period window.
     - serious
     - Step 100 periods after run. Responses are referred to the mean of the 16 samples before the step.
     - ``function_tt`` and ``function``; the model's agreement row when the model lands.
   * - A signed residual under a lone maximum would report a -0.7 mV op-amp as met.
     - minor
     - The bench prints magnitudes (``vos_a_mv``, ``vos_b_mv``) and the signed values under other names.
     - Offset rows.
   * - The power window overlapped up to 6 periods of calibration, in which the phases are stopped.
     - minor
     - Windows are placed from the measured run edge. Power is averaged over 32 periods ending 8 before the step.
     - ``power``.
   * - No bench produced the noise figure.
     - minor
     - A noise bench from .noise of each op-amp in its integrating configuration plus kT/C, printed as an estimate.
     - Bench noise (``benches/noise.sp`` with ``scripts/noise_estimate.py``) and its row ``output_noise``
       (stretch), which is missed and listed as open with its figure.
   * - The latch fired on the same edge that closed fb, cm and rnd. fb shorts Cint, so the open-loop output falls
       towards vcm (below a 15 mV latch offset in about 35 ns) while the latch decides, and the outcome hangs on a
       skew that no row bounds. The co-simulated logic changes every output at once, so a bench would not show it.
     - serious
     - The latch period is the last open-loop period of the bit: fb stays low and cm and rnd stay high while
       latch_clk is high, and the next bit's reset period follows. A bit keeps its 18 periods and the search its
       219 (limit 256).
     - The cycle test checks fb, cm, rnd and latch_clk in every period; ``calibration_time``.

The architecture was read again before the drawn core, the model, the logic's benches and the flow, by working
cases through the part not yet built. The cases below held for the architecture as it then stood. The first of them came from
simulation of the first landing.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - At fs, 1.62 V, 0 C the filter deck with device bypass on and Gear at xtrtol 18 lost phase 1 in period
       505: the step error read 2.02% and the DC gain -0.069 dB, against 1.413% and -0.007 dB with bypass off.
     - serious
     - Device bypass off in every deck. The filter deck's numerics are checked against a strict reference
       (xtrtol 7) at tt and at fs, 1.62 V, 0 C.
     - The numerics record (``make sim`` and ``make sim STRICT=1`` at both corners).
   * - Magic's extraction is one netlist line a drawn device, so each op-amp grows from 46 instances to over
       200 and a filter run takes about twice as long, which puts CI past 30 minutes.
     - serious
     - One filter run on the extraction is timed first. It took 2.7 times the schematic run, so the filter
       benches simulate the extraction folded by scripts/fold_extracted.py, which has its own tests.
     - Design failures, section Layout of the core (run times); tests/test_fold_extracted.py; signoff's check
       of the folded netlist against the schematic.
   * - The CI budget divided core-minutes by 8, but filter runs go in rounds of 8 and faults run last on 8/N
       cores each, so a fault that reruns the model's transistor run takes two more rounds.
     - serious
     - Faults are aimed at short benches: the circuit fault in rb_phases at the phases bench, the layout fault
       at LVS of the drawn core, the model fault (CQ of 7 units drawn as 5) at the model's corner, and the logic
       fault (latch_clk a period early) at the logic bench, which runs in seconds. The model bench's transistor
       run covers only the 219 periods that its row needs. Since the sleep mode the model fault is aimed at
       corner_freq_sleep of bench model_sleep, one loop-gain run and the model, which took the sleep bench's
       runs off the end of CI.
     - Whole CI time on 8 cores, measured at each landing.
   * - The trim bench places its windows at fixed times after the release of rst_n, which a two-flop
       synchroniser would move by one period.
     - serious
     - The trim bench reads the offset before trim at the first rise of cm_a, and the residual and the code in
       the hold period that the sixth fall of cm_a starts. It stops where sel_b rises, so its length follows
       the logic too.
     - Rows ``trim_residual`` (every corner) and ``trim_residual_mismatch`` (8 samples); the mismatch record
       (``make mismatch``, 100 samples); the cycle test (tests/test_rb_cal.py) with the two-flop synchroniser,
       which moves the calibration to 220.25 periods.
   * - Dummies that share a diffusion with a unit's drain are extra devices on x or y, and LVS fails.
     - minor
     - Every dummy sits on its own diffusion with drain, gate and source on its rail. The input pair's dummies
       were later redrawn at finger pitch as off devices that the schematic lists (last table below).
     - lvs of signoff/rb_opamp.toml.
   * - Once rb_opamp has its layout, a fault patched into its schematic moves no figure, and a layout fault that
       only breaks the common centroid passes every check.
     - minor
     - The model fault is a slip in rb_caps. The layout fault is a wiring slip, caught by LVS.
     - The model fault tests/faults/caps_cq_five_units.patch (corner_freq_sleep reads 49.95 Hz at tt); the layout
       fault tests/faults/layout_dac_drops_crossed.patch (lvs).
   * - ``make layout`` runs LVS and fails on a mismatch, so a layout fault built by it counts as no catch.
     - minor
     - ``make layout-gds`` draws without LVS and serves as the fault's build.
     - The layout fault.
   * - .noise over 0.5 to 250 Hz gives only the baseband part of each op-amp's noise. The wideband part sampled
       over the closed-loop bandwidth adds about 13 uV in band.
     - minor
     - The noise bench adds a sampled term for each integrator and calls the whole figure an estimate. The
       sampled terms reach the output with the integrators' offset gains (3.4 and 1.4), so they come to 70.8
       and 37.8 uV at tt rather than 13 uV, and the op-amps' flicker noise adds 55.0 and 24.4 uV.
     - Row output_noise (stretch): the noise bench, 106.4 uV at tt.

The architecture's sleep mode was read before it was built, by working cases through it with short runs on copies
of the project's own decks. The cases below held for the sleep mode as the architecture then described it, which
switched 23 units out of each Cint at clk/8.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - At half bias Rz stays at 91 kOhm while 1/gm6 doubles, and 23 units switched out of each Cint hang on the
       summing node, so the output's series load rises from 1.1 to 2.5 pF. The phase margin in sleep mode comes
       to about 53 deg once the extraction's 4 deg are taken off, in the integrating loads and in the unity-gain
       reset of calibration.
     - serious
     - fclk is clk/6 and 5 units are switched into each Cint in sleep mode (110 units), so the output's load
       hardly changes.
     - Rows opamp_gain_sleep, opamp_pm_sleep, reset_pm_a_sleep and reset_pm_b_sleep (extracted, every corner).
   * - While rst_n is low the mode is the 250 Hz one, so a clock multiplexer passes clk straight to fclk, and the
       reset test, which drives clk through X and Z, sees fclk unknown.
     - serious
     - fclk is gated low by a flop on the falling edge of clk that rst_n clears at once, and the multiplexer
       changes only while the gate is closed.
     - Row logic_reset; row logic_bench, which checks fclk in both halves of every period.
   * - At half bias the first stage leaves a rail in 36 to 48 us against a 30.5 us reset period, which at
       ss_cold leaves 224 to 233 mV after a test that railed, about 2 code steps at the next decision. The
       open-loop gain after 16 periods falls to about 70%.
     - minor
     - Two reset periods a bit in sleep mode (calibration 232 to 233 periods). The search bench's op-amp slews
       at the half-bias rate and its gain range widens to 210 to 700.
     - Rows offset_a_sleep, offset_b_sleep, trim_residual_sleep_mismatch and recalibration_time_sleep; row
       logic_bench; the trim runs with an injected offset of 4 mV and -4 mV that rails bit 5's test (design
       notes, section Sleep bench).
   * - rb_phases' enable flop assumes that en changes while its clock is high. With a free-running divider,
       run can change while fclk is low or falling, and one alignment in six races the flop.
     - minor
     - The divider is held while run is low, so the first fclk edge comes with run, and the gate closes one clk
       period after run falls.
     - Row function_sleep, whose bench runs the first periods after run at every corner; the cycle test's
       checks of fclk at every edge.
   * - done falls two to three clk periods after a sleep edge, vout swings rail to rail during B's search, and
       the 40 Hz output needs about 100 fclk periods after run before it is valid.
     - minor
     - mode is a pin of the IP beside done, and the datasheet gives the time to a valid output in each mode.
     - The datasheet's table of modes.
   * - No transistor run covered the return from sleep mode to the 250 Hz mode, and no offset at sleep bias ran
       on mismatch samples.
     - minor
     - The sleep bench lowers sleep again at its end. The trim bench takes the mode, with a row on 8 samples.
     - Rows recalibration_time_wake, offset_a_wake, offset_b_wake and trim_residual_sleep_mismatch.
   * - Splitting each Cint changes the lines of rb_caps that the planted CQ fault's patch takes as context, so
       the patch would no longer apply.
     - minor
     - The fault's patch is regenerated against the new rb_caps.
     - The model fault (corner_freq_sleep).

The noise analysis was read again, first on its own and then with a low-noise revision of the design, by working
cases through the project's own benches on schematic copies. The cases below held for the analysis and the
revision as they then stood.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - The case that the noise row is out of reach took about 14 uW from fixed capacitor ratios, fixed settling
       time constants and a second-stage current that follows the load. Ratios rescaled with the same H(z)
       lower the offset gains from 3.4 and 1.4 to 2.47 and 0.47, and a Miller op-amp's gain-bandwidth does not
       depend on its load.
     - serious
     - The 14 uW case is withdrawn. The rescaled array, a pair of 25 times the area, Cc of 8 pF and a filtered
       bias line were run together as the fourth attempt, and the case now rests on what stops each of them.
     - Row output_noise (stretch); the noise trial record; design failures, section Output noise.
   * - With the pair at 25 times the area (about 3 pF of gate on the summing node) and Cc of 1 pF, the unity-gain
       reset of calibration has a few degrees of phase margin and the integrating loops none at ff_hot.
     - serious
     - Not adopted. Nothing had shown the reset's stability at all, so bench opamp_reset now reads it on the
       drawn core at every corner.
     - Rows reset_pm_a and reset_pm_b; the noise trial record (1.8 deg for A at ff_hot on the revision).
   * - A Cc switched from 1 pF in calibration to 8 pF while running leaves its idle plate either loading the
       first stage or dumping charge onto it when run rises.
     - serious
     - Not adopted, and no switched Cc was drawn or simulated.
     - None.
   * - At a gain-bandwidth of 24 kHz the integrators settle about two time constants a phase, and the model no
       longer follows the transistors.
     - serious
     - Not adopted.
     - The noise trial record: model against transistors 1.28% at tt (limit 1%), the step run unsettled.
   * - The estimate read vout at the end of phase 2 while the benches' next stage sampled it at the end of phase
       1, where B's wideband noise of both phases reaches the sample directly.
     - serious
     - The next stage samples on ph2 and loads B while it holds. The noise bench runs .noise on B holding too,
       and the estimate takes B's two phases apart.
     - Row output_noise; opamp_ac's loop b_hold in rows opamp_gain and opamp_pm; tests/test_noise_estimate.py
       against a period-by-period run of the loop.
   * - opamp_ac put a fixed 0.15 pF on each summing-node copy and the model a fixed 1.5 units, which a larger
       pair (3 pF) would break.
     - minor
     - opamp_ac reads each op-amp's input capacitance at its pin before it measures the loops, and the model
       bench takes each summing node from that reading.
     - opamp_ac and the model bench (summing_node_a_units, summing_node_b_units); tests/test_model.py and
       tests/test_model_bench.py.

The landing with every binding row met was read again against its circuits, its drawn core, its scripts and its
documents, and tried as a new user would meet it. The cases below held for that landing.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - The design notes said that Rz keeps the zero in the left half-plane at ff_hot, but gm6 Rz is 0.98 there
       (gm6 12.0 uS, Rz 81.75 kOhm at res low and 70 C), so the zero is in the right half-plane near 100 MHz.
     - minor
     - The notes and the comment beside Rz say so. Rz is kept, because the zero sits 500 times above the
       unity-gain frequency and costs about 0.1 deg.
     - ``make sizing CORNER=ff RC=low VDD=1.98 TEMP=70``; row ``opamp_pm`` at ff_hot.
   * - scripts/fold_extracted.py dropped every device whose drain, gate and source share a net, whatever its
       body, so ``X0 x x x vss nfet`` lost its gate and junction capacitance on x.
     - minor
     - A device is dropped only when that net is its body or a supply rail.
     - tests/test_fold_extracted.py with tests/cases/fold_shorted.spice and fold_signal_dummy.spice.
   * - The drawn pair was not mirror-symmetric: dummies 1.1 um from the last gate against a 0.29 um gate
       spacing, the mirror's n-well nearer one row, metal2 drain tracks over the channels, and inn-x 1.94 fF
       against inp-y 1.77 fF, inn-y 0.77 fF against inp-x 1.10 fF.
     - minor
     - The pair is redrawn with its dummies at the rows' pitch, sharing the row's end drain with their gates on
       vss and listed in the schematic, the drains along their own strips, the wiring point-symmetric, and the
       well 5.3 um from the gates. It costs about 0.6 deg of phase margin.
     - ``lvs`` and ``drc`` in signoff/rb_opamp.toml; rows ``opamp_pm`` and ``opamp_pm_sleep``; the coupling
       table of the design notes, section Layout of the core.
   * - The datasheet named the commit checked out when it was written, not the one whose sign-off run it
       read, and some figures of the README disagreed with their runs or with each other.
     - minor
     - ``make signoff`` writes the revision that it runs beside the reports, and the datasheet reads it from
       there. The README gives no row figures and points to the datasheet.
     - tests/test_datasheet.py (revision read, garbled and missing).
   * - Tried as a new user: step_error.py ended in a traceback on a failed step time, a wrong PDK_ROOT failed
       inside Magic without naming PDK_ROOT, ``make model`` printed bare figures with no corner and a name
       that reads as the filter's step error, and ``make layout`` printed no LVS result.
     - minor
     - Each now says what it read and what is wrong, or names the corner, the figure's meaning and netgen's
       verdict.
     - tests/test_step_error.py, tests/test_makefile.py, tests/test_model_bench.py, tests/test_lvs_result.py.
   * - No document said that a code found at 0 C and held at 70 C can leave more than 0.6 mV.
     - minor
     - The datasheet and the design notes now say so.
     - None. Every bench searches and reads at one corner.
