Design review
=============

The plan was reviewed before any design work by reading the specification and the plan and working concrete cases
through them. A second reading of the plan later raised the latch case at the bottom of the table. Each case below
held for the plan as it then stood, and the design carries the fix. No limit was eased.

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
     - ``output_noise`` (stretch), not built yet and listed as open.
   * - The latch fired on the same edge that closed fb, cm and rnd. fb shorts Cint, so the open-loop output falls
       towards vcm (below a 15 mV latch offset in about 35 ns) while the latch decides, and the outcome hangs on a
       skew that no row bounds. The co-simulated logic changes every output at once, so a bench would not show it.
     - serious
     - The latch period is the last open-loop period of the bit: fb stays low and cm and rnd stay high while
       latch_clk is high, and the next bit's reset period follows. A bit keeps its 18 periods and the search its
       219 (limit 256).
     - The cycle test checks fb, cm, rnd and latch_clk in every period; ``calibration_time``.
