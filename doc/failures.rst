Design failures
===============

Each failure met while building redbiquad, with its cause and fix. Runs are schematic simulations unless a note
says otherwise.

Op-amp and trim DAC
-------------------

Output stuck at a rail in the first run
   inp drove the diode side of the mirror, which is the inverting input through M6. The gates were swapped, so inn
   is on M1 (diode side) and inp on M2.

vbn left unconnected in the first rb_bias
   The diode joined the two ports with nothing between them. A 49 kOhm res_high_po now runs from iref to vbn and
   filters the line with the gates it feeds.

Phase margin 54.2 deg at ff_hot with I6 = 500 nA
   The kit's pfet reaches only about 17.5/V of gm/Id here (n near 2.2, not the 1.43 of the nfet), so 500 nA gave
   gm6 = 6.5 gm1. M7 was raised to 70 bias units, which holds gm6 at ten times gm1 as the procedure asks.
   Each op-amp now draws 882 nA at tt against the 600 nA of the architecture's power budget.

Phase margin 49 deg at the first cut
   An 80 um2 mirror put its pole near 350 kHz. The mirror was cut to 20 um2 (W=10 L=2).

Phase margin 60 deg with a 100 um2 input pair
   The pair's gate charge on the tail node carries the signal through the mirror pole. A 49 um2 pair (W=14 L=3.5)
   gained 3.3 deg and still gives about 1.5 mV untrimmed offset sigma.

Right-half-plane zero at ff_hot with Rz = 1/gm6
   Rz was raised to 91 kOhm, 1.2/gm6 at tt, which puts the zero in the left half-plane near 11 MHz at tt and
   near 6 MHz at ss_cold. It does not keep it there at ff_hot. A lone res_high_po of Rz's size reads 81.75 kOhm
   at res low and 70 C (90.5 kOhm at tt), and ``make sizing CORNER=ff RC=low VDD=1.98 TEMP=70`` reads gm6 =
   12.0 uS, so gm6 Rz is 0.98 and the zero is in the right half-plane near 100 MHz. At 500 times the unity-gain
   frequency it costs about 0.1 deg, so Rz was kept. A left half-plane zero at ff_hot would need Rz above
   83 kOhm there, about 92 kOhm at tt.

Singular operating point in opamp_ac
   The node between the integrating capacitor and the summing-node capacitor had no DC path. The bench gives it
   1 TOhm to vcm.

DAC sweep lost its vectors
   Each op in a control loop opens a new plot. The sweep keeps its results in the const plot.

Switches and phases
-------------------

Switch on-resistance of 0.2 to 2 MOhm at ss, 1.62 V, 0 C
   With nfet_01v8 and pfet_01v8 both devices are below threshold at vcm. The switch NMOS is nfet_01v8_lvt.

pfet_01v8 switch leaking about 5 nA at ff_hot with L=0.15
   L=0.25 in the switch and in every logic gate brings it to 0.4 pA.

Switch leakage 9.2 pA to ground at ff_hot (open)
   LVT leakage grows with width, so the on-resistance target (61 kOhm at ss_cold) and a few pA of leakage cannot both
   be met with these devices. The on-resistance was kept. The 9.2 pA flows only with a rail on one side of the
   switch; across a 0.5 V signal swing it is 0.04 pA.

No delay from a starved inverter with long always-on devices
   Their channel charge acted as a reservoir. Delays are a res_high_po RC into a long-channel receiver.

ph1d to ph2 gap of 9.5 ns, then 0.1 to 0.8 ns
   The receiver's low threshold made the rising delay short, and then only gate delays separated the phases. The
   receiver PMOS is three times wider (mid-supply threshold), the resistor is 560 kOhm, and the ph1d/ph2d sense
   inverters have an L=8 pull-up, which gives 5 to 13 ns.

Phases never started at ff and ss, 1.62 V, 70 C (crossings run)
   The enable flop's master lost its state on the falling clock edge after en rose, so run never came. ck falls
   a gate delay before ckn rises, and in that gap the slave's full-strength keeper drove the slave's input
   through both pass gates. The slave also took mst_n, the node that feeds the master's own nor, so the charge
   that the slave's node shared with it on opening reached the nor just as the master closed. The slave keeper
   is now weak (L=1), which cured ss, and the slave takes a buffered copy of mst_n (mst_o), which cured ff. Row
   ``phases_hot_low_supply`` holds the phases bench at 1.62 V and 70 C at every corner, and the planted fault
   tests/faults/phases_slave_on_master_node.patch puts the slave back on mst_n.

Runt phase when en falls just after a rising edge
   Gating the phases directly with en cut ph1 short. en is retimed by a flip-flop on the falling clock edge, and
   disable is synchronous too.

Latch and logic
---------------

Latch holding its last answer against 50 mV
   The SR latch's NAND gates loaded the StrongARM outputs differently with the stored state. Equal inverters now sit
   between those outputs and a NOR SR latch.

45 mV of latch offset at ss_cold from kickback
   Kickback into the mux switch on inp, against the stiff vcm on inn, was not common mode. Sampling switches onto
   equal 50 fF MIM capacitors open before the tail turns on, and the tail is weak (L=4). The offset is now 0.15 to
   0.45 mV.

Tail node pushed to 4 V through a long tail device
   An L=16 tail coupled the clock edge onto the tail node. The tail is L=4.

Random 1 mV latch decisions in its bench
   The default reltol with a 50 ns print step was too coarse near 0.9 V. The latch bench sets reltol=1e-5.

Search bench counting a tie as a missed code
   The first pass of the self-checking search bench counted 17 final codes off the nearest. Two of them were case
   3, whose offsets are zero and sit exactly on the midpoint of codes 31 and 32, where the two residuals are equal
   and opposite. The bench now accepts either of two equally near codes.

Search bench failing a logic that followed its latch
   The first count of the search bench took every final code off the nearest DAC level as a failure and read 15
   of 400, with every period as expected. In each of the 15 the logic ended where the latch's answers led it. The
   rounding unit moves the search's threshold by one real unit, not by half the real step between the two DAC
   levels, and the latch offset over the op-amp's gain moves it further, so an offset between that threshold and
   the true midpoint ends on the neighbouring code. No logic that only reads its latch can avoid that. The
   failures of row ``logic_bench`` are now the periods that differ and the final codes that differ from where the
   latch's answers lead, and the 15 codes are printed as ``off_nearest_codes``. The errors and the cases are kept
   as drawn. The worst residual among the 15 is 0.268 mV, within the 0.6 mV row.

Layout of the core
------------------

110 latch-up errors in the first trim DAC
   The unit array's n-diffusion lay more than 15 um from a substrate tap (LU.2). A p-tap strip now runs under
   each column's vss line.

Phase margin 52.0, 56.2 and 50.2 deg on the first extraction (tt, ss_cold, ff_hot)
   The schematic gave 63.5, 67.1 and 62.0 deg. The DAC's sink nets s0 to s5 ran as horizontal metal2 tracks
   0.42 um apart along every row of the unit array, which put 217 fF on s5 and 167 fF on s4, much of it to vu
   and to each other. The steering switches are in deep triode (about 11 kOhm), so that capacitance sits
   directly on the mirror node x or the first-stage output y. Coupling between the x side and the y side cost
   the most, about 0.07 deg a fF. Each sink net now runs down its column on metal3, 1.5 um from its
   neighbours, with s5 between two vss shields, and x and y are kept apart by vdd on the buses. s5 fell to
   66 fF and s4 to 62 fF (standalone extraction), and the margin came back to 59.9, 63.6 and 58.1 deg
   (``signoff run signoff/rb_opamp.toml``, extracted). With the bench's load switches then made rb_tgate, it
   reads 59.8, 62.5 and 58.0 deg.

Input pair drawn without mirror symmetry
   The first drawn pair had its end dummies on their own diffusion about 1.1 um from the last gate, against the
   0.29 um gate spacing inside the rows, so the outer fingers saw a different neighbourhood. Its inn and inp
   stubs were not mirrored, the metal2 drain tracks ran over the channels, and the mirror's n-well was nearer
   the top row than the bottom one. The extraction showed it: inn-x 1.94 fF against inp-y 1.77 fF, and inn-y
   0.77 fF against inp-x 1.10 fF. Each row was redrawn as one six-finger generator, ABBA over BAAB with a dummy
   at each end at the rows' own pitch. A 0.29 um gap leaves no room for a diffusion break, so each dummy shares
   the end strip, which is a drain (x in the top row, y in the bottom one). The drains leave along their own
   strips, never over a gate, inn enters from the left and inp from the right, the wiring is point-symmetric
   about the pair's centre, and the n-well's lower edge is a straight line 5.3 um from the top row's gates.
   In that redraw each dummy had its gate, drain and source tied to the shared drain, where LVS drops it. inn-x
   and inp-y read 2.19 and 2.21 fF, and inn-y and inp-x 0.49 and 0.50 fF, but the phase margin fell to 59.0,
   61.4 and 57.3 deg from 60.7, 63.2 and 58.9 deg (tt, ss_cold, ff_hot, ``signoff sim signoff/rb_opamp.toml
   opamp_ac``, extracted). About 1 deg of that was the dummies' inverted channel, which put their gate
   capacitance on x and y, and the rest the new wiring, x-y having grown from 2.2 to 3.6 fF.

   The dummies now have their outer strip strapped to the shared drain and their gate taken out to the pair's
   tap ring (vss), so each is an off device with drain and source on x or y. LVS counts them, and the schematic
   lists them as xd1 (two on x) and xd2 (two on y). Their gate contacts beside the channel, next to the inn and
   inp lines, are now on vss instead of x or y, which lowers the coupling too. inn-x and inp-y read 1.80 and
   1.81 fF, inn-y and inp-x 0.40 and 0.41 fF, and x-y 2.77 fF (``python3 scripts/coupling.py
   build/extracted/rb_opamp.spice`` after ``make layout``). The phase margin came back to 60.1, 62.6 and 58.4 deg (``signoff run signoff/rb_opamp.toml``). At
   the worst crossing (ss, 1.62 V, 0 C, low passives) it rose from 56.0 to 57.3 deg in the 250 Hz mode and from
   55.5 to 56.7 deg in sleep mode (``signoff sim benches/crossings.toml opamp_ac --corner ss_cold_low_rc --at
   sleep=0,1``).

Filter run 2.7 times longer on Magic's extraction
   With the drawn core, one filter run at tt took 596 s against 221 s on the schematic (``signoff sim``, one
   run each, same machine, other jobs running). Magic writes one netlist line a drawn device, 324 for each
   op-amp with 103 dummies among them. scripts/fold_extracted.py folds identical parallel units into kit
   devices with m and mult and drops shorted dummies, which leaves 46 transistors and all 188 capacitors, and
   the same run took 223 s against 201 s on the schematic. The phase margin on the folded netlist equals that
   on Magic's to 0.01 deg.

Model
-----

Model bench void in its first CI run
   The loop-gain bench gained an include file of its own (benches/loads.inc, the integrating-phase loads that it
   shares with the noise bench), and the model bench, which composes its decks from that bench, left the relative
   include in place. ngspice could not find it in the run folder, every model run failed, and corner_freq,
   model_agreement and attenuation_1k read nothing at all three corners. The model bench now resolves a bench's
   own includes beside the bench, and a test checks that every include of the composed deck names a file that
   exists.

Settling time constant of the model's step run read 0.14 to 0.95 us
   The first step run put CintB on the summing node as the input capacitor, and a second one stepped Cin in the
   configuration of integrator A in phase 2. Both fitted a time constant to the time between 10% and 1% of the
   step left, and read 0.14 and 0.18 us, then 0.95 and 0.35 us for the two directions, against 1.8 and 1.0 us
   from β·GB. On a fast step the output first kicks the wrong way through the Miller capacitor, by 3.6 times the step
   in the phase-2 configuration, and then rings once, so the 1% band was crossed early on the recovery from the
   kick. The first configuration also loaded the op-amp with about 5 pF at β = 0.5, which no phase of the filter
   does. The step run now reads the slew rates from a 400 mV step over 20% to 60% of the swing, and the settling
   as the time until the output stays within 0.1% of the step in the phase-2 configuration (6.0 us at tt). The
   model takes its time constant from the loop-gain bench's GB.

Integration
-----------

Filter bench over its time budget (over 20 minutes at tt)
   Every clock edge costs 140 to 180 time points, mostly the phase generator's staggered transitions and the
   switches' glitches, and the next stage had its own phase generator. The next stage now samples on the filter's
   own ph1 and dumps on ph2 (rb_biquad exports them), which removes 96 transistors and all switching of the load
   during calibration.

Filter bench still over 8 minutes with the shared phases
   ngspice forces trtol to 1 whenever an XSPICE code model is present, so the d_cosim logic made every step four to
   seven times shorter than the truncation error needed. The filter and trim decks set ``xtrtol=7`` in their control
   blocks and the rig sets ``bypass=1``. At tt this moved the untrimmed offsets by under 6 uV and the step error by
   0.13 points (1.417% to 1.550%).

Step on the input ringing with trapezoidal integration
   At trtol 7 the trapezoidal rule rang from point to point on the input node behind the source's 10 kOhm
   (+-8 mV on vin), and the sampled input sat 6.5 mV off. The rig integrates with Gear.

Filter bench over 30 minutes in the sign-off run
   On the machine that runs CI, none of the eight filter runs that signoff starts together had finished after
   30 minutes. Three causes were measured on a 40-period deck of the running filter. The 0.5 us step ceiling forced
   61 points into every period, the trim DACs held 242 of the 540 transistors as separate unit devices, and Gear at
   trtol 7 took twice the Newton iterations of the trapezoidal rule. The step may now grow to 2 us between clock
   edges, each group of identical DAC units is one kit device with m and mult, and Gear runs at trtol 18.

Filter dead at ss_cold with the damped trapezoidal rule
   A damped trapezoidal rule (xmu 0.3) removed the ringing at half Gear's cost, but at ss_cold the phases never
   started. ngspice took one 3.5 ns step across the clock buffer's edge, and the integration error put 1.1 V on the
   feedback node of the enable flip-flop's slave, which flipped the flop on every rising edge. Other damping factors
   passed or failed at random, so the rig went back to Gear, whose error constant is 2.7 times the trapezoidal
   rule's. Gear at trtol 18 gives the same error tolerance as the trapezoidal rule at 7. At tt it ran in 405 s
   against 760 s at trtol 7, with the same trim codes within one step and a step error of 1.59% against 1.55%.

Offset measurements empty with a 5 us step ceiling
   ngspice's avg needs a time point inside its window, and the hold-period windows are 7 us long. The ceiling is
   2 us.

Mismatch runs of the filter rejected by the step measurement
   wrdata writes the last point of a step twice when ngspice cuts the step at a breakpoint, and the measurement
   rejected time that did not strictly rise. It now keeps the last of repeated time points and still rejects time
   that falls.

Device bypass on in the filter rig
   Bypass saved about 13% of a filter run, but at fs, 1.62 V, 0 C it flipped the enable flop of rb_phases on a
   clock edge and dropped a phase. Every deck now sets ``bypass=0``. With bypass off, the CI numerics (Gear,
   xtrtol 18) and a strict reference (xtrtol 7) agree to 0.001 points of step error at tt and at fs, 1.62 V,
   0 C (the numerics record).

Two trim runs of 100 without a figure
   The trim bench stopped as soon as sel_b passed 0.8 V, and in two samples (sample 5 among them) the last
   point before the stop sat between 0.8 V and 0.9 V, so the measure of sel_b's edge at half the supply found no
   crossing and the run was void. The stop level is now 1.3 V, above half of the highest supply and below the
   lowest.

Next stage sampling vout while op-amp B integrated
   The benches' next stage sampled vout on ph1, at the end of the phase in which B integrates, while the design
   notes and the noise estimate read vout in phase 2, where it holds. Read at the end of phase 1, each output
   sample also carries B's wideband noise of that phase and of the phase before it, which the estimate did not
   count. The next stage now samples on ph2 and is dumped on ph1, so it loads B while B holds, and opamp_ac gained
   a third loop for B holding in phase 2 with that load. The noise bench runs .noise on B holding too, and the
   estimate takes B's two phases apart (design notes, section Noise).

Summing-node copies with a fixed gate estimate
   opamp_ac put 0.15 pF on each copy of a summing node for the input pair's gate, the model took 1.5 units for
   the same capacitance, and the model's step run added another 0.15 pF beside a real op-amp's own gate. A larger
   pair would have left the copies at 0.15 pF while the real node carried several pF. opamp_ac now reads each
   op-amp's input capacitance at its pin and puts it on the copy, the model bench takes each summing node from
   that reading, and the step run carries only the op-amp's own gate. At tt the drawn op-amp reads 146 fF, close
   to the old estimate, and the phase margin of A moved by 0.006 deg (``signoff sim`` of opamp_ac at tt).

Logic flow
----------

Slacks of 0.0000 ns in the first post-route timing session
   ``sta::worst_slack_cmd`` returns seconds, and formatting that with four decimals printed zero at both corners.
   The session now prints each slack through ``sta::format_time``, in the Liberty's ns.

No power of the fast corner in the first parse of the flow's report
   The final report carries a line "Corner: NAME" in every timing path as well as above each power table, so the
   parser took a path's corner line for a table and found no Total row under it. Only a corner line directly
   followed by the power table's header counts now, and the case in tests/cases/flow_finish.rpt keeps a path's
   corner line ahead of the tables.

KLayout settings written to /.klayout in a run with HOME empty
   The flow's GDS step runs KLayout, which makes its settings folder in the home folder, and with HOME empty
   that was the root of the file system. The script gives the flow's tools a home folder and a Qt run-time
   folder of their own inside the run folder.

Sleep mode
----------

Marked nets tied to a constant in synthesis
   The first sleep logic marked the nets of fclk's gate with ``(* keep *)``. The flow's synthesis dropped the
   attribute and tied those nets to a constant without an error. The attribute is gone, and the gate is the kit's
   integrated clock gate cell, instantiated under SYNTHESIS.

No clock gating check on fclk's gate
   With a plain AND gate between clk and fclk OpenSTA inferred no clock gating check, because the gate's output
   leaves the block without reaching a flop, so nothing bounded the skew between clk at the gate flop and at the
   gate. The kit's clock gate cell brings its own setup and hold arcs against clk.

mode known in the reset test with sleep unknown
   After a release with sleep at X, Icarus kept mode at a known level, because an if whose condition is unknown
   takes its else branch in simulation, so the reset test could not show an unknown mode. The reset test now makes
   a release of its own with sleep unknown and one in sleep mode with fclk high, and counts mode and fclk with the
   other outputs.

A repeated bank in rb_caps overwrote the first
   The model's reading of rb_caps checked for a repeated bank by the instance name, which it had already turned
   into the capacitor's name, so the check never fired and a second xcia line silently replaced the first. It now
   checks the capacitor's name, and a case with a repeated bank must fail.

Step measurement test passing with either output edge
   The test that the output is taken at the end of phase 2 put a constant 300 mV on vout in phase 1, which the
   reference level before the step cancelled, so it passed with either edge. The synthetic waveform now puts the
   offset on every other period, and the wrong edge reads 75%.

Logic bench resolving relative RTL paths in its run folder
   scripts/logic_bench.py took a relative ``--rtl`` path against the run folder and failed to find the file. It
   now resolves the path before it changes folder.

Output noise (stretch row)
--------------------------

The first three attempts below are schematic runs of the noise bench, ``signoff sim CONFIG noise --corner
tt,ss_cold,ff_hot --samples 0``, where CONFIG is signoff/redbiquad.toml without the drawn core's [[cell]] entry,
on a copy of circuits/ with the edits listed; opamp_ac and the filter ran the same way where named. They were run
before the next stage moved to phase 2, with the estimate of that revision. Figures are uV rms at tt with the
range over the three corners. On the unchanged schematic the same runs read 106.8 uV (102.5 to 117.7): opamp_a
54.6, opamp_b 24.2, sampled_a 71.5, sampled_b 38.3, kT/C 35.4. None of the edits is in the design.

Attempt 1, flicker noise: input pair and mirror at four times the area
   The band's input-referred noise is 15.9 uV, shared almost equally by the flicker noise of M1, M2, M3 and M4.
   The pair went to W=28 L=7 and the mirror to W=20 L=4 (same W/L). opamp_a fell to 30.1 uV and opamp_b to
   13.6 uV, but sampled_a rose to 77.1 uV, and the sum read 99.8 uV (90.9 to 113.0). The larger gates put the
   mirror pole near the unity-gain frequency: phase margin 50.2 deg at tt and 47.8 deg at ff_hot, below the 55
   deg of opamp_pm.

Attempt 2, sampled wideband noise: Cc four times, the bias line filtered
   The sampled term is the op-amp's output noise above half the clock. Cc of 2 pF and 4 pF cut sampled_a from
   71.5 to 60.5 and 54.8 uV, not the halving that kT/Cc predicts, because the largest parts above 16 kHz come from
   the bias diode on vbn, M7, Rz and M6, which Cc does not shape. With Cc = 4 pF, rb_bias's resistor at 1 MOhm
   (l=980) and 10 pF MIM on vbn, sampled_a read 47.3 and sampled_b 26.1 uV, and the sum 88.0 uV (88.0 to 94.7).
   Phase margin rose to 84 deg and the unity-gain frequency fell from 194 to 51 kHz.

Attempt 3, all of the above with the capacitor array at twice the area
   With attempts 1 and 2 together and rb_caps' unit cell at 9.79 um square (its bottom-plate loads doubled), the
   terms read opamp_a 29.8, opamp_b 13.4, sampled_a 38.7, sampled_b 21.6 and kT/C 25.2 uV, and the sum 60.6 uV
   (59.6 to 66.3), the best figure. Phase margin was 76.0 deg at ff_hot. The filter bench on the same copy met
   every row at tt and ss_cold: step error 1.420% and 1.424%, power 3.41 uW, dc_gain -0.007 dB. It is not in the
   design: it misses the row by 2.4 times, changes the sizes that the architecture fixes for the drawn core (Cc,
   the input pair, the unit cell), and needs the same review as any change of the architecture.

Attempt 4, the low-noise revision: rescaled array, a pair of 25 times the area, Cc of 8 pF, filtered bias
   The array keeps H(z) with Cin = Cfb = 15, CQ = 7, CintA = 105, C3 = 5 and CintB = 315 units of a 200 fF cell
   (91.3 pF at tt), which lowers the offset gains to 2.47 and 0.47 and kT/C to 11.0 uV. The input pair and the
   mirror are 25 times today's area (W=70 L=17.5 and W=50 L=10), rb_bias has 1 MOhm and 10 pF on vbn, and Cc is
   8 pF while the filter runs. This attempt was run with the estimate that reads vout in phase 2, with B's two
   phases apart, and the unchanged schematic reads 108.4 uV (104.2 to 119.3) with it. The revision reads 24.3 uV
   (22.9 to 27.1): opamp_a 12.1, opamp_b 3.9, sampled_a 15.5, sampled_b 8.3, kT/C 11.0. That is the best of the
   four attempts and still a miss at ff_hot. It also fails where the filter needs it:

   - The pair puts 3.07 pF of gate on each summing node (opamp_ac, read at the pin). At Cc = 1 pF, which the
     one-period reset and the 16-period open-loop test of the search are sized for, the unity-gain reset of
     calibration keeps 6.5, 11.9 and 1.8 deg of phase margin (A; B 0.7 deg at ff_hot) and the integrating loops
     -3.4, 1.6 and -7.4 deg (bench opamp_reset, written for this trial, and opamp_ac).
   - At Cc = 8 pF the gain-bandwidth is 24.3 kHz, 1.5 and 2.1 closed-loop time constants a phase for A and B. The
     model bench's step run no longer settles to 0.1% within its window, so the bench gives no figure as signoff
     runs it. With that check left out, the model and the transistors differ by 1.28% against the 1% of
     model_agreement, and the transistors' own step error is 1.93% (1.50% on the unchanged schematic, both at
     preset code 29).
   - Kept at 8 pF through calibration, the op-amp slews at I5/Cc = 12.5 mV/us, so leaving a rail takes about
     72 us against the 30.5 us reset period, and the open-loop gain after 16 periods falls to about
     gm1 16T/Cc = 80, which makes the 15 mV latch offset a 0.19 mV term of the offset budget. These are hand
     figures: no calibration at 8 pF or 1 pF was simulated.

   With today's op-amp, Cc of 4 pF and the rescaled array the sum reads 50.6 uV (50.6 to 54.1). That design
   meets every filter row at tt (step error 1.42%, offsets 0.14 mV, calibration in 220.25 periods, 3.41 uW), the
   model row at tt (0.13%) and the op-amp rows at the three corners, but it misses the row by twice and its array
   is about five times today's. Every figure of this attempt is from the schematic, and the noise trial record in
   doc/records/ holds the patches, the commands and all the runs.

Why the row is out of reach within this architecture
   The architecture is a two-stage Miller op-amp, one size for calibration and for running, trimmed by an
   open-loop search with a one-period unity-gain reset and 16 open-loop periods a bit, in the LDI biquad at
   32.768 kHz. Within it the estimate has three kinds of term, and the fourth attempt takes each as far as
   stability and settling allow. Power is not what stops it: every attempt ran at today's 882 nA an op-amp.

   - kT/C falls with the array's area alone, since a Miller op-amp's gain-bandwidth does not depend on its load.
     But at ff_hot the fourth attempt's op-amp terms alone come to 24.1 uV (13.5, 4.4, 17.2 and 9.2 uV in root
     sum of squares), so the row would need kT/C under 6.6 uV, an array of about 330 pF, and then still the
     op-amp terms as they are.
   - The flicker terms fall with the pair's area, and 25 times the area already puts 3 pF on each summing node.
     That op-amp is stable only with a large Cc: 62 deg at 8 pF and -7.4 deg at 1 pF at ff_hot.
   - The sampled terms fall with the gain-bandwidth, and at 24.3 kHz the integrators already settle only 1.5 to
     2.1 time constants a phase. The model alone drifts from the Butterworth below that (1.80% at
     20 kHz and 2.33% at 15 kHz against 1.42% for the ideal loop), and the transistors' step error is already
     1.93%.

   So the row needs at least the op-amp of the fourth attempt, and this search cannot calibrate that op-amp as it
   stands: at 1 pF it has no phase margin in its reset, and at 8 pF each reset needs two to three periods instead
   of one while the open-loop gain after 16 periods leaves the offset budget 0.05 mV of room (hand figures, not
   simulated). Even calibrated, it misses the row at ff_hot and the model row at tt. Chopping the op-amp removes
   its flicker noise without area and is the way for a later architecture. The row stays open and printed with
   its figure.
