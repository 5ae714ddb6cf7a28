redbiquad design notes
======================

Filter
------

The filter is a loop of two parasitic-insensitive switched-capacitor integrators. Phase 1 is the high half of the
clock and phase 2 the low half. Integrator A (op-amp A, output v1) takes its charge in phase 2 and integrator B
(op-amp B, output vout) in phase 1, so vout holds still through phase 2, which is where the next stage and our own
benches sample it. rb_biquad exports ph2 and ph2b for the next stage's sampling switch. In the benches the next
stage is 1 pF behind a switch that closes on ph2, with a dump switch on ph1, so it loads op-amp B while B holds and
not while it integrates. A next stage that sampled at the end of phase 1, just after B has integrated, would also
take B's wideband noise of that phase straight to its sample (section Noise).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Sampled (phase, plates)
     - Dumped into
     - Role
   * - Cin
     - 5
     - phase 1, vin and vcm
     - A in phase 2
     - non-inverting input
   * - Cfb
     - 5
     - phase 1, both plates at vcm
     - A in phase 2, from vout
     - inverting feedback
   * - CQ
     - 7
     - phase 1, both plates at vcm
     - A in phase 2, from v1
     - damping
   * - C3
     - 5
     - phase 2, v1 and vcm
     - B in phase 1
     - non-inverting coupling
   * - CintA, CintB
     - 105 each, and 5 more each in sleep mode
     -
     -
     - integrating

One unit is a 6.92 um square cap_mim_m3_1 cell, about 100 fF. With a = Cin/CintA, f = Cfb/CintA, q = CQ/CintA and
c = C3/CintB, the update in each period is

.. math::

   v_1[n+\tfrac12](1+q) = v_1[n-\tfrac12] + a\,v_{in}[n] - f\,v_{out}[n], \qquad
   v_{out}[n+1] = v_{out}[n] + c\,v_1[n+\tfrac12]

which gives

.. math::

   H(z) = \frac{c\,a\,z}{(1+q)z^2 + (c f - 2 - q)z + 1}

with a DC gain of Cin/Cfb = 1. With 5, 7 and 105 units the -3 dB corner is 250.8 Hz at 32.768 kHz and 1 kHz is
attenuated by 24.4 dB (ideal capacitor ratios, infinite op-amp gain). The output sample held in phase 2 of period
n+1 answers the input sampled at the end of phase 1 of period n, so the fixed latency is one clock period. Against a
bilinear Butterworth with that latency the ideal loop differs by 1.42% of a step at most, which is the floor of the
``function`` rows (limit 3%).

Bottom plates (metal3) face the driven side of every switched capacitor and the op-amp output of each integrating
capacitor, and the summing-node switches open on the early phases (ph1, ph2) before the input-side switches
(ph1d, ph2d).

Calibration
-----------

While run is low the phase generator stops, and clear switches hold both plates of every sampling capacitor at vcm.
The op-amp under test has its inverting input on vcm (cm), and the other one sits in unity gain (fb), which also
discharges its integrating capacitor. The search runs MSB first, 18 periods a bit.

.. list-table::
   :header-rows: 1

   * - Period of a bit
     - fb
     - cm
     - rnd
     - latch_clk
     - Notes
   * - 0
     - 1
     - 0
     - 0
     - 0
     - unity-gain reset, trial code applied on its first edge
   * - 1 to 16
     - 0
     - 1
     - 1
     - 0
     - open loop
   * - 17
     - 0
     - 1
     - 1
     - 1
     - still open loop, the latch fires on its first edge
   * - next bit's 0
     - 1
     - 0
     - 0
     - 0
     - the decision is registered on its first edge

We keep the op-amp open loop through the latch period because closing fb on the edge that fires the latch would
pull the compared voltage towards vcm in tens of ns, a race that no bench can see with co-simulated logic. A higher
code lowers the op-amp output, so a latch answer of 1 (output above vcm) keeps the bit. The rounding unit adds half
a step in the other direction during every test, so the search ends on the nearest code rather than the one below
the crossing. After bit 0 one hold period in unity gain at the final code follows, and the bench reads the residual
offset over its last quarter.

rst_n resets the logic at once, but its release reaches the logic through two flip-flops on clk, so a release
close to a clock edge cannot start part of the logic one edge before the rest. Counting the period that the first
rising edge after the release starts as period 0, the synchroniser holds the logic in reset through periods 0 and
1, op-amp A takes periods 2 to 110, B takes 111 to 219, and run rises with done at the start of period 220. From the
release itself that is 220 to 221 periods, depending on where in a period rst_n rises. The filter bench releases
rst_n a quarter period before a rising edge and reads 220.25 (row ``calibration_time``, at most 256). In sleep
mode each bit has a second reset period (section Sleep mode).

The trim bench runs the power-up and the search of op-amp A alone, through the whole filter with the co-simulated
logic. It takes its windows from the logic's own edges rather than from fixed times: the first rise of cm_a ends
the reset period at code 100000, where the offset before trim is read, and the sixth fall of cm_a starts the hold
period, where the residual and the code are read. The run stops once sel_b rises, so a change in the sequence moves
the windows and the run's length with it, and a run takes about 20 s. Rows ``trim_residual`` (every corner) and
``trim_residual_mismatch`` (8 samples at tt) hold the residual to the specification's 0.6 mV. ``make mismatch``
runs the bench over 100 samples at tt and writes the mismatch record with the histogram of codes. On revision
ab0c9b5 the worst residual there is 0.190 mV, the offset before trim is -0.65 mV mean and 1.59 mV sigma, and the
codes run from 15 to 45, none at 0 or 63. Every change of the device list makes each seed draw a different sample:
before the input pair's dummies went into the schematic the record read a worst of 0.183 mV, -0.62 mV mean and
1.25 mV sigma, and before the switched banks of the sleep mode 0.187 mV, -0.80 mV mean and 1.48 mV sigma. The
hand figure for the sigma is 1.56 mV (the pair's 0.68 mV and the mirror's 1.4 mV at the input, in root sum of
squares).

Both benches kept their readings when the synchroniser went in, because they place their windows from the logic's
own edges. At tt the trim bench reads code 29, a residual of 0.134 mV and -0.634 mV before trim, and the filter
bench reads 220.25 periods, code 29 for both op-amps, residuals of 0.134 mV, -0.634 mV and -0.761 mV before trim
and a step error of 1.41%, the same as before apart from the one period (``signoff sim signoff/redbiquad.toml trim``
and ``filter``, ``--corner tt --samples 0``). The filter deck's step is placed at a fixed time, so it moved one
period later with run and still comes 100.75 periods after it.

Logic benches
-------------

The bench ``logic`` (scripts/logic_bench.py) compiles two testbenches of rb_cal with Icarus Verilog and runs them:
a self-checking search bench, whose count of failed checks is row ``logic_bench``, and a reset test, whose count of
unknown outputs is row ``logic_reset``. Both rows are held at zero. The script fails when Icarus is missing, when a
testbench does not compile or when a result line is missing or garbled.

The search bench (tests/tb_rb_cal_search.sv) runs 200 seeded cases. Each case releases rst_n at a drawn point of a
period, runs both searches against the behavioural blocks below, and takes its sleep edges from one of the
scenarios in the second table. The first four cases of the first two scenarios put the offsets at both ends of
the trim range, at 1.4 times the ends and at zero, and the rest are drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Behaviour
     - Drawn for each case
   * - trim DAC
     - 63 unit currents, bit k being 2^k of them; a set bit lowers the output, so code c gives an imbalance of
       about (2c - 63) units. The rounding unit is a unit of its own, on the other side while rnd is high.
     - every unit 1 + N(0, 3.5%); one code step 0.26 to 0.36 mV at the input
   * - op-amp
     - in unity gain (fb) its output slews towards the input offset less the DAC's correction, leaving a rail in
       10 to 15 us at full bias and 36 to 48 us at half bias; open loop (cm) it integrates that input, reaching
       its gain after 16 periods, and clips at 0.9 V from vcm
     - input offset within +-12.5 mV (the range is about +-9.5 mV); gain 210 to 700, from the half-bias figure
       to the full-bias one
   * - latch
     - fires on the rising edge of latch_clk and holds its answer, which is 1 while the selected op-amp's output
       lies above the latch offset
     - offset within +-15 mV at the op-amp output

.. list-table::
   :header-rows: 1

   * - Sleep edges
     - Cases
   * - none
     - 28
   * - sleep high throughout
     - 28
   * - during reset
     - 24
   * - during the search of A
     - 24
   * - during the search of B
     - 24
   * - in a hold period
     - 24
   * - while running, into the other mode and back
     - 24
   * - two edges within the synchroniser's window
     - 24

The bench keeps its own account of the synchronisers and of every restart, and checks all fourteen outputs in
every period, from the first edge after the release to eight periods after the last done, against the sequences
of the Calibration and Sleep mode sections, with trial codes from a reference search that asks the same
behavioural blocks. It samples fclk in both halves of every period. Every period that differs is one failure, and
so is every fclk change away from a clock edge and every final code that differs from the code to which the
latch's answers lead. The bench also compares each final code with the nearest code, the one whose own DAC level
leaves the smallest residual (either of two equally near codes will do), and prints every final code off the
nearest as ``off_nearest_codes`` with the residuals of both codes and where the search's threshold between them
lay. That count is no failure of the logic, because a search that only reads its latch cannot see the latch's
offset or a DAC step, and no row holds it (see below).

The reset test (tests/tb_rb_cal_reset.sv) holds rst_n low from the start with clk, sleep and cmp unknown, steps
them through X, Z, 0 and 1, and counts every output bit that is X or Z, fclk and mode included. It then releases
rst_n three times, once with cmp unknown so that the trim codes go unknown, once with sleep unknown at the release
and once in sleep mode with fclk high, and each time asserts rst_n between edges with clk unknown and counts
again. The cycle test (tests/test_rb_cal.py, under pytest) checks the same sequences period by period at a few
fixed codes, with sleep edges in every stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Notes
   * - failures (row ``logic_bench``)
     - 0
     - 0 periods differ, 0 fclk faults, 143 calibrations restarted by a sleep edge
   * - off_nearest_codes
     - 14
     - 14 of the 400 final codes are one code off the nearest DAC level
   * - reset_unknowns (row ``logic_reset``)
     - 0
     - 264 checks
   * - failures with latch_clk one period early
     - 7008
     - 7007 periods differ and one final code leaves the latch's answers (tests/faults/cal_latch_early.patch,
       the planted logic fault)

The figures come from ``signoff sim signoff/redbiquad.toml logic --out DIR``, which takes about 8 s.

In all 14 searches that end off the nearest code the logic gave the codes that the latch's answers called for, and
it ended on a neighbour of the nearest code. The rounding unit puts the search's threshold one real unit from each
DAC level, but the midpoint between two levels lies half the real step away, and a latch offset over the op-amp's
gain moves the threshold further. An offset that falls between the threshold and the midpoint ends the search on
the other code, and the bench names the cause of each. In nine the latch offset alone is enough (at a gain of 210
a latch offset of 15 mV moves the threshold by up to 71 uV), in one the DAC alone, in two either of them, and two
need both. The worst of the 14 leaves 0.204 mV. These are terms that the offset budget already carries (DNL at the
carry, latch offset over gain), and the residual rows hold what they cost at every corner and on the mismatch
samples. The search's own claim to end on the nearest code holds only against the thresholds that its latch and
DAC really give.

Model
-----

The model (scripts/model.py) is the loop of the Filter section written as charge balances on the two summing
nodes, phase by phase, with real op-amps. Voltages are taken from vcm and capacitors are counted in unit cells. An
op-amp of DC gain A and offset vos (its output in unity gain) holds its summing node at s = vos - v/A, so a summing
node with charge Q, feedback capacitance Cf from the output v, input capacitors Cj with their bottom plates at bj
and the parasitic Cp settles where

.. math::

   Q = C_f (s - v) + \sum_j C_j (s - b_j) + C_p s, \qquad
   v = \frac{C_{tot}\, v_{os} - \sum_j C_j b_j - Q}{C_f + C_{tot}/A}, \qquad C_{tot} = C_f + \sum_j C_j + C_p

Within a phase the output moves from where it stood towards that value at the slew rate SR until the step left is
SR·τ, and then exponentially with τ = 1/(2π β GB), β = Cf/Ctot. Each phase gives it half a period less 100 ns.
In phase 1 integrator B takes the charge -C3·v1 that C3 sampled, A holds on CintA alone, and Cin samples the input.
In phase 2 integrator A takes -Cin·vin, with Cfb on vout and CQ on v1 as further feedback, and B holds. When
capacitors leave a summing node they take their charge at the summing-node voltage that the op-amp has reached.
With infinite gain and GB these updates are exactly the difference equation of the Filter section, and the ideal
capacitors give 250.8 Hz and 24.4 dB (tests/test_model.py). The frequency response is the linear part of one
period's update, x[n] = M x[n-1] + N vin[n], read off the model one state at a time, so it carries gain and GB
but neither slewing nor offset. The -3 dB corner is where the response falls to half its DC power.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - unit cells of Cin, Cfb, C3, CQ, CintA, CintB
     - rb_caps in the netlist that the bench simulates (m of each bank, every bank drawn from one cell), so a
       patched rb_caps moves the model
   * - Cp, each summing node
     - the op-amp's input capacitance that opamp_ac reads at its pin, with the 5 fF wire load that rb_biquad puts
       on the summing node, over one unit cell (the Cin bank that opamp_ac measures, over its 5 units), and in the
       250 Hz mode the 5 switched units that hang from the summing node to vcm; the bench prints it as
       summing_node_a_units and summing_node_b_units (6.50 at tt)
   * - A and GB of each op-amp
     - opamp_ac at the preset code: loop gain at 0.01 Hz and its unity crossing, into the switched load of each
       integrator
   * - vos of each op-amp
     - the operating point of opamp_ac at the preset code, which holds each op-amp in unity gain at DC
   * - rising and falling slew rates
     - the step run, benches/model_settle.sp: an integrator with CintA in feedback and CintB as input, stepped
       400 mV each way, over 20% to 60% of its swing
   * - settling (a check, not used)
     - the same run, op-amp A as it stands in phase 2 with 400 mV on Cin: the time until it stays within 0.1%
       of its step, the longer of both directions
   * - preset code
     - 29 for both op-amps, the code that the search finds at tt, at every corner

The same charge balances cover the sleep mode. Only three things change with the mode: the clock of the phase
generator, the integrating capacitors and the capacitance on each summing node. The model reads the two switched
banks of rb_caps (xcia_sleep and xcib_sleep) as cint_a_sleep and cint_b_sleep. In sleep mode each bank is in
feedback beside its integrating capacitor, so CintA and CintB are 110 units. In the 250 Hz mode each bank hangs
from its summing node to vcm, so the model adds its 5 units to Cp of that op-amp. Each phase still gives the
op-amp half a period less 100 ns, which is 15.16 us on clk and 91.45 us on fclk in sleep mode. A second command
bench, model_sleep (scripts/model_bench.py --sleep), runs opamp_ac with the deck's line ``.param sleep=0`` changed
to ``.param sleep=1`` at the same preset code, builds both op-amps from it, and prints the sleep corner
(f3db_sleep_hz, row ``corner_freq_sleep``) with the op-amp figures it used (gain_a_sleep_db, gb_a_sleep_khz,
summing_node_a_sleep_units and the same for B). Slew and offset do not enter the corner, so the sleep mode has no
step run, and the comparison with the transistors stays in the 250 Hz mode. ``make model`` runs both benches.

With ideal op-amps the sleep mode gives a corner of 39.90 Hz and 24.5 dB of attenuation at 160 Hz, which stands to
40 Hz as 1 kHz stands to 250 Hz. Against the bilinear 40 Hz Butterworth at 5461.33 Hz, with one period of latency,
the ideal loop differs by 1.17% of a step at most, which is the floor of row ``function_sleep``, as 1.42% is that of
``function``. In the 250 Hz mode the 5 switched units on each summing node take 0.115 Hz off the corner at an
op-amp gain of 100, and less than 0.001 Hz at the drawn op-amp's 83.5 dB.

The model bench (``model``, scripts/model_bench.py) is one command bench that runs these block runs at the
corner on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and then the whole filter at the preset code
(benches/model_filter.sp). That deck has the filter bench's sources (vin through 10 kOhm, vcm through 1 kOhm, the
clock with 20 ns edges through 1 kOhm, iref with 1 GOhm beside it, the 1 pF next stage), but the trim pins and the
other logic pins are driven from sources through 1 kOhm, with no logic. It starts from its operating point with
both op-amps in unity gain and every sampling capacitor cleared, which is the model's zero state. The run pin
rises in the high half of period 2 and the reset switches open with it, so phase 2 of period 2 is the first phase
that runs, and the 200 mV step (1 us edge) falls 16 input samples later. The run stops just after the last output
sample that the comparison needs, 219 periods in all.

Both responses are sampled as in the filter bench: the input at the end of phase 1 and vout at the end of phase 2,
100 ns before each clock edge. The model is driven by the transistors' own input samples (vin less vcm) and its
first period is the clear state, so its first input sample is not taken. Each response is referred to the mean of
its own 16 output samples before the step, and step_error_pct is the largest difference over the 200 periods after
the step, as a share of the step. The bench also writes two tables into its run folder for the datasheet:
model_step.txt (period from the step, transistor mV, model mV) and model_response.txt (frequency, gain in dB).
``make model CORNER= VDD= TEMP= RC=`` runs the same code on the kit's models and the circuits with the op-amp's
folded extraction, and plots the response to build/model/.

The figures below come from the model bench and the bench model_sleep in the CI run of commit afa6744 (``signoff
run signoff/redbiquad.toml``, the same code as ``signoff sim signoff/redbiquad.toml model --corner C``), with the
op-amps as their folded extraction and the other blocks as schematics. The run times are from that run, where the
bench shared the 8 cores with the other benches.

.. list-table:: Model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f3db_hz, model (limit 240 to 260)
     - 250.74
     - 250.73
     - 250.74
   * - atten_1k_db, model (stretch, at least 22)
     - 24.44
     - 24.44
     - 24.44
   * - step_error_pct, model against transistors (limit 1)
     - 0.096
     - 0.049
     - 0.210
   * - gain_a_db, gb_a_khz (opamp_ac, code 29)
     - 83.47, 173.6
     - 82.23, 166.2
     - 83.71, 175.5
   * - summing_node_a_units (opamp_ac, code 29, with the 5 switched units)
     - 6.50
     - 6.34
     - 6.69
   * - f3db_sleep_hz, bench model_sleep (limit 38.4 to 41.6)
     - 39.89
     - 39.89
     - 39.89
   * - offset_a_signed_mv, the same for B
     - 0.132
     - 0.011
     - 0.234
   * - slew_rise_v_per_us, slew_fall_v_per_us
     - 0.087, 0.102
     - 0.078, 0.090
     - 0.098, 0.115
   * - settle_time_us, to 0.1%
     - 7.5
     - 6.5
     - 7.8
   * - bench run time on one thread
     - 154 s
     - 150 s
     - 181 s

The corner and the attenuation hardly move between corners, because they are set by unit counts. Finite gain takes
0.04 Hz off the ideal corner, and settling after more than 14 time constants a phase takes nothing measurable.
Most of the disagreement is a slow drift of the transistors' output before the step. Both start from the zero
state, but the transistors drift below the model over the 16 reference periods, by 0.2 mV at tt and 0.4 mV at
ff_hot, so the two reference levels differ, and after the step the difference settles to a constant. The
transistors behave as if the op-amps' offsets were smaller than opamp_ac reads them: driven with the same ff_hot
input samples and both offsets halved, the model agrees to 0.06%. We take it to be charge that the summing-node
and reset switches leave each period, which the model does not carry, but this has not been simulated on its own.

The planted fault tests/faults/caps_cq_five_units.patch draws CQ as 5 units. Applied to a copy and run at tt, the
bench model_sleep reads cq_units = 5 and gives 49.95 Hz, so row ``corner_freq_sleep`` fails, and the model bench
gives 313.89 Hz against row ``corner_freq``, while the model still agrees with the transistors to 0.11% because
both read the patched rb_caps. The fault is aimed at the sleep corner because its bench runs in seconds, while the
model bench's transistor run takes minutes at every corner.

Wire loads
----------

Schematics carry estimated wire capacitance to vss, named cw_NET, until the core is drawn. The rule is 0.1 fF per um
of estimated route: a net inside a block gets 1 fF, a net between neighbouring blocks 5 fF (summing nodes, the
switch nodes of each sampling capacitor, the latch input), and a net that runs across the core 20 fF (the phase and
clear lines, vcm, vbn and the op-amp outputs). Each cap_mim_m3_1 carries 1% of its value from its bottom plate to
vss for the metal3 plate's own parasitic.

rb_opamp and rb_trimdac carry none, because they are drawn and the sign-off benches and ``make sim`` simulate
their extraction. ``make sizing`` reads their schematics, because it sets the hand sizing beside the schematic's
operating point.

Op-amp
------

The op-amp is sized by the classic two-stage procedure ("Basic Two-stage unbuffered Op-Amp Example", J P Silver,
Sections 3 and 6) carried into weak inversion, where gm = Id/(n UT). `make sizing` prints every step beside the
operating point that ngspice gives at the corner asked for. At tt the main numbers are:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - Cc
     - 1.0 pF
     - above 0.22 CL for CL = 2.5 pF
   * - I5
     - 100 nA
     - SR Cc with SR = 0.1 V/us (10 bias units of 10 nA)
   * - gm1
     - 1.30 uS
     - 2 pi GB Cc for GB = 215 kHz, at gm/Id = 26/V (IC 0.025), W/L = 14/3.5
   * - M3, M4
     - W/L = 10/2
     - input common mode up to 1.1 V at ss, 1.62 V, 0 C (VSG3 0.964 V)
   * - M5
     - W/L = 4 (10 units)
     - input common mode down to 0.7 V (Vdsat 97 mV)
   * - gm6, I6
     - 13.2 uS, 755 nA
     - ten times gm1; the pfet reaches only 17.5/V of gm/Id (n about 2.2)
   * - Rz
     - 91 kOhm
     - 1.2/gm6 at tt, zero in the left half-plane near 11 MHz; at ff_hot gm6 Rz is 0.98 and the zero sits in
       the right half-plane near 100 MHz, 500 times the unity-gain frequency (0.1 deg)
   * - A0
     - 85.3 dB
     - A1 = 160, A2 = 114 from the operating point

The kit's pfet is the surprise here. Its subthreshold slope is about 130 mV/decade at 0.1 to 1 uA, so n is about
2.2 rather than the 1.24 that its nfactor suggests, and the second stage needs 755 nA instead of the 490 nA that an
n of 1.43 would give to keep gm6 at ten times gm1. With 500 nA the phase margin was 54.2 deg at ff_hot. Each op-amp with its DAC draws
882 nA at tt.

The trim DAC steers 63 identical units (W/L = 2/9, 18 um2, about 0.19 nA each at tt) between the two mirror nodes,
bit k being 2^k units. Its bias diode is 20 of the same unit, fed from one vbn unit through a 6:2 pfet mirror, so
Iu is about iref/500 and every unit sits in the same model bin at every corner. One code step is 2 Iu/gm1, 0.30 mV at
tt, and the range is about +-9.4 mV. Because gm1 is Id/(n UT), the step follows absolute temperature while the
threshold mismatch that it cancels hardly moves, so the residual holds only at the supply and temperature of the
search that found the code. A higher code lowers the output. The rounding unit adds one unit on the other
side (half a step) during each open-loop test.

In the schematic each group of identical units (a bit, the diode, the mirror halves, the tail and the second-stage
sink) is one kit device with m and mult set to the number of units. m puts the units in parallel, and mult makes the
kit draw the mismatch of the whole group, the spread of its summed current. This keeps the filter deck at 376
transistors instead of 540, which matters for its run time.

Layout of the core
------------------

The drawn core is rb_opamp with its trim DAC, 122.5 um by 154.8 um (18,973 um2). Two Magic scripts draw it from
the kit's device generators and our own wires: layout/rb_trimdac.tcl draws the DAC as the cell rb_trimdac, and
layout/rb_opamp.tcl draws the op-amp above it and wires the two together through a metal3 bus a net. ``make
layout`` writes build/layout/rb_opamp.gds, runs signoff's LVS and extraction, and folds the extracted netlist
(see Extraction below). ``make layout-png`` renders the plot below.

.. image:: rb_opamp_layout.png

.. list-table::
   :header-rows: 1

   * - Group
     - Drawn as
   * - M1, M2
     - four fingers each of W=3.5 L=3.5 in two rows, ABBA over BAAB, each row one six-finger generator whose
       end fingers are dummies with their gates on vss, the wiring point-symmetric about the pair's centre
   * - M3, M4
     - interdigitated fingers with end dummies, in an n-well with its tap ring
   * - M5, M7
     - 80 units of W=1.2 L=3 in one array, the 10 units of M5 in the middle, dummies around
   * - M6
     - fingers of W=30 L=2 in total
   * - Cc, Rz
     - one 22.2 um cap_mim_m3_1 away from the pair, and the kit's res_high_po serpentine (six legs, l=90)
   * - DAC units
     - 84 units of W=2 L=9 in a 5 by 17 array, each bit point-symmetric about bit 0 in the middle, the diode's
       20 units spread over all columns, a ring of dummies and a p-tap strip down every column
   * - DAC mirror
     - six diode and two output pfet units of W=2 L=6 as AABAABAA, with end dummies
   * - switches
     - one slice a bit (inverter, then the steering pair on its shared sink node) under the array

Every dummy but the pair's sits on its own diffusion with drain, gate and source on its rail, so LVS drops it.
The pair's dummies sit at the rows' own 0.29 um gate spacing, where no diffusion break fits, so each shares the
end strip of its row. That strip is a drain (x in the top row, y in the bottom one). The dummy's outer strip is
strapped to the same drain, and its gate contact away from the channel runs straight out on metal1 to the pair's
tap ring, which is vss. Each dummy is therefore an off device with drain and source on x or y, which LVS counts,
and the schematic lists the two on x as xd1 and the two on y as xd2. As first drawn, with the gate on the drain
as well, the channel was inverted and put its gate capacitance on x and y. Moving the gates to vss raised the
phase margin at tt from 59.03 to 60.14 deg (``signoff sim signoff/redbiquad.toml opamp_ac --corner tt``).
The drains leave on metal2 along their own strips to metal3 collectors above and below the rows, the tail
crosses between the rows on metal3, inn enters from the left and inp from the right, and every wire of the pair
has its mirror image about the pair's centre with x and y and inn and inp exchanged. The mirror's n-well has a
straight lower edge 5.3 um from the top row's gates. The extracted coupling of the inputs to the drains then
matches within a few per cent:

.. list-table:: Extracted wiring capacitance of the pair (fF), ``python3 scripts/coupling.py build/extracted/rb_opamp.spice`` after ``make layout``
   :header-rows: 1

   * - inn-x
     - inp-y
     - inn-y
     - inp-x
     - inn-inp
     - x-y
   * - 1.80
     - 1.81
     - 0.40
     - 0.41
     - 3.15
     - 2.77

The sink nets s0
to s5 run down the columns on metal3 with 1.5 um between tracks, and s5 runs between two vss shields. This
matters more than it looks: the steering switches are in deep triode, so every fF on a sink net sits on the
mirror node x or the first-stage output y, and capacitance between the x side and the y side costs about three
times as much phase margin as capacitance to ground (Design failures, section Layout of the core). x, y and the supplies
reach the DAC on separate metal3 buses with vdd between x and y.

The bench opamp_ac loads each op-amp with the filter's own parts as they stand in its phases: op-amp A integrating
in phase 2, op-amp B integrating in phase 1, and op-amp B holding in phase 2, when vout drives Cfb into A's summing
node and the next stage's 1 pF. The loads are built from rb_tgate switches driven through rb_drv, the capacitors of
an rb_caps instance, the latch mux and the latch's input, and the estimated wire loads of rb_biquad
(benches/loads.inc). The loop is broken at the inverting input, so the figure is the loop gain at unity feedback,
and each loop has its own op-amp and bias. A copy of the summing node carries the capacitors that reach it and the
op-amp's own input capacitance, which the bench reads first: it runs the loops with bare copies, takes the current
into each op-amp's inverting input at that loop's unity-gain frequency, puts the capacitance that it gives on the
copy, and runs the loops again. The drawn op-amp reads 145 fF at tt, flat within 1% from 1 kHz to 1 MHz, so a
change of the input pair moves the copy with it. The bench prints gain and phase margin of each loop under its own
name (a, b and b_hold), and the rows take the worst. A is the worst, because CQ and C3 hang on v1 in phase 2, and
B holding comes next, within 0.05 deg of it.

The bench opamp_reset closes each op-amp as it stands in the reset period of its own search: fb closed, cm open,
the phases stopped with every sampling capacitor held at vcm by its clear switches, the integrating capacitor
shorted by fb, the latch mux on the op-amp's output and, for B, the next stage behind its open switch. The loop is
broken and the input capacitance read as in opamp_ac, and the loop gain is taken from the signal that reaches
the summing-node copy through the fb switch. Rows reset_pm_a and reset_pm_b hold it to 55 deg (section Sleep mode
gives the figures of both modes). The reset loop keeps more margin than the integrating ones because the other
capacitors sit on vcm behind open switches.

The extraction adds 914 fF of wiring. The phase margin of op-amp A falls from 64.2, 66.3 and 62.7 deg on the
schematic to 60.1, 62.6 and 58.4 deg on the extraction (tt, ss_cold, ff_hot), and the DC gain from 84.6 to
83.5 dB at tt (``signoff sim signoff/rb_opamp.toml opamp_ac``, with and without ``--schematic``). The design
failures, section Layout of the core, give how each revision of the drawing moved it.

Extraction
----------

Magic writes one netlist line a drawn device, which makes each op-amp 322 transistors instead of 48 and a
filter run about 2.7 times longer. The filter benches therefore simulate our own netlist,
build/layout/rb_opamp_folded.spice, which scripts/fold_extracted.py writes from signoff's extraction. It merges
identical parallel units (same model, W, L, gate and body, and the same two nets on drain and source) into one
kit device with m and mult, which is the schematic's own convention, so each group draws the mismatch of its
summed current. It drops a dummy whose drain, gate and source sit on its body or on a supply rail, and keeps
every other device and every capacitor. The pair's dummies (drain and source on x or y, gate on vss) are kept,
and the two on x fold into one device with m=2 and mult=2, as do the two on y, which matches the schematic.
signoff holds that netlist to the schematic and to Magic's capacitance. The configuration signoff/rb_opamp.toml
judges the drawn core on Magic's own extraction.

Numerics
--------

Every deck runs with device bypass off. The filter and trim decks integrate with Gear at xtrtol 18, and the
strict reference for them is the same deck at xtrtol 7 (``make sim STRICT=1``). The numerics record compares the
two at tt and at fs, 1.62 V, 0 C, where bypass once dropped a phase. They give the same trim codes and offsets,
and their step errors differ by 0.001 points at most, while the strict reference takes about twice as long.

Crossings
---------

Each block's shortest bench and the filter run outside CI at the crossings of the specification's ranges (``make
crossings``): slow and cold at 1.98 V, slow and hot at 1.62 V, fast and hot at
1.62 V and fast and cold at 1.98 V (each with low and with high passives), slow transistors with low passives and
fast ones with high passives, and both skewed processes at both ends. The benches are opamp_ac, opamp_reset,
dac, tgate, phases, latch, trim, filter and sleep. The first pass, on the schematic, found the phases dead at ss and ff, 1.62 V,
70 C, and rb_phases was mended (Design failures, section Switches and phases). Row ``phases_hot_low_supply`` now
holds that case in CI.

The crossings record holds every figure of the last pass, on revision ab0c9b5 (the redrawn input pair with its
dummies off) with the drawn op-amp as its folded extraction. The sleep bench and the sleep mode's op-amp rows run
there too (``make crossings``, 25 minutes on 8 cores). Every row is met at every crossing. The lowest phase margin
is 57.3 deg with slow transistors and low passives, where the unity-gain reset keeps 63.8 deg, and 56.7 and
65.4 deg at the same crossing in sleep mode. The lowest open-loop gain is 80.5 dB at sf, 1.62 V, 0 C (80.8 dB in sleep mode). The
step error stays between 1.41% and 1.45% in the 250 Hz mode and between 1.15% and 1.20% in sleep mode. The power
in sleep mode, which the specification holds at typical only, reaches 1.99 uW at 1.98 V, against 1.79 uW at tt.

Sleep mode
----------

A level input, sleep, selects a 40 Hz corner for sleep monitoring. Three things change together, and nothing else
does:

.. list-table::
   :header-rows: 1

   * - Quantity
     - 250 Hz mode (sleep low)
     - Sleep mode (sleep high)
   * - fclk, the clock of rb_phases
     - clk, 32.768 kHz
     - clk/6, 5461.33 Hz, 50% duty
   * - CintA, CintB in feedback
     - 105 units each
     - 110 units each
   * - bias of both op-amps and DACs
     - 10 nA a unit on vbn
     - 5 nA a unit
   * - unity-gain reset periods before each open-loop test
     - 1
     - 2

Cin, Cfb, CQ and C3 stay as they are, so Q stays 5/7 and the ideal loop's corner is 39.90 Hz. The phases are six
times longer, so half the gain-bandwidth still settles with margin, and in weak inversion the trim step in volts
(2 Iu/gm1) does not depend on the bias. The logic drives one level, mode, high in sleep mode, which reaches the
analog through its own rb_drv like every other logic input and sets the capacitor banks and the bias. mode changes
only while run is low, with the phases stopped and both op-amps in unity gain.

Switched units
~~~~~~~~~~~~~~

rb_caps holds a bank of 5 units beside each Cint (xcia_sleep and xcib_sleep). Its top plate is the summing node in
both modes, and only its bottom plate is switched, by static rb_tgate switches in rb_biquad: to the op-amp's output
(v1 or vout) in sleep mode and to vcm in the 250 Hz mode. No switch touches a summing node, so a mode change
injects no charge there. In the 250 Hz mode the bank hangs from the summing node to vcm and carries no signal
charge, but it lowers the feedback factor (0.906 to 0.871 for A), which costs about 2 deg of phase margin and, by
the same token, narrows the band over which each op-amp's wideband noise is sampled. The static gate itself costs
0.006 deg (0.09 deg in sleep mode) against a bank wired straight to its node. Switching units in rather than out
keeps the output's load in sleep mode close to that of the 250 Hz mode, because the bank then sits in parallel
with Cint.

Bias switch
~~~~~~~~~~~

rb_bias switches a second diode of the same 10 units in beside the first. The 100 nA reference still flows, each
diode takes half of it, and every mirror on vbn halves. The switch (W/L = 1/0.5) sits in the second diode's drain,
where its drop only moves a saturated drain. In the source it would subtract from the gate-source voltage and cost
up to 0.6% of the halving. In a scratch deck of both diodes and a 10-unit mirror the drain switch takes under 0.01%
off the halving at the three corners and leaks about 2.5 pA at ff_hot while open. Each op-amp with its DAC draws
444 nA in sleep mode against 882 nA in the 250 Hz mode at tt.

Logic
~~~~~

sleep goes through two flops on clk, like the release of rst_n, and both synchronisers leave reset together. At
the first edge after the release the logic starts in the mode that the synchroniser holds, and from then on every
change of the synchronised level is handled like a reset release: run and done fall, mode takes the new level, and
both op-amps are trimmed again from code 100000 before run rises. A sleep edge during calibration restarts the
search at the latest level. The search always runs on clk, with 19 periods a bit in sleep mode (two reset periods,
16 open loop, the latch period), because at half bias the first stage needs 36 to 48 us to leave a rail. Note that
every search rails its output in the bit 4 test, which starts 16 code steps (about 4.8 mV) from the crossing: in
sleep mode at tt v1 reaches 1.797 V during op-amp A's search (trim bench at sleep=1).

.. list-table::
   :header-rows: 1

   * - Step (clk periods)
     - 250 Hz mode
     - Sleep mode
   * - synchroniser after the release of rst_n
     - 2
     - 2
   * - op-amp A: six bits and the hold period
     - 109
     - 115
   * - op-amp B: the same
     - 109
     - 115
   * - from the release of rst_n, or from a sleep edge, to run
     - 220 to 221
     - 232 to 233

fclk is clk, or the output of a divide-by-6 counter, passed through a gate. The gate is a flop on the falling edge
of clk that rst_n clears at once, so fclk is low and known during reset, and it is the one falling-edge flop of the
logic. It opens on the falling edge before run rises, so the first rising edge of fclk comes with run, and the
divider is held while run is low. The divider holds on the edge that lowers run, so no fclk edge comes with the fall
of run, and the gate closes on the falling edge of the period after run falls, so rb_phases sees a last falling
edge with its enable already low and clears its own enable flop. The multiplexer between clk and the divider changes
only while the gate is closed, so a mode change never reaches fclk as a short pulse. In the 250 Hz mode this lets
two more clock pulses through after run falls, and in sleep mode the last high half of fclk lasts 2 to 4 periods
instead of 3. The filter restarts from zero state after every calibration, so neither reaches the output.

Sleep bench
~~~~~~~~~~~

The bench ``sleep`` (benches/sleep.sp, on the filter bench's rig) covers both mode changes in one run. It releases
rst_n with sleep low, lets the 250 Hz filter run for 20 periods, raises sleep, and reads the recalibration time
and the offsets at sleep bias. 100 fclk periods after run it steps vin by 200 mV in the middle of fclk's low half,
and its post script (scripts/step_error.py --mode sleep) samples the input at each fall of fclk and the output at
the next rise and compares them with the bilinear 40 Hz Butterworth at 5461.33 Hz over 200 fclk periods. Power is
the mean supply power over 8 fclk periods that end 8 before the step. Once the last output sample is taken it
lowers sleep and reads the recalibration time and the offsets in the 250 Hz mode again. The windows are placed
from measured edges: the offsets in the last quarter of each hold period, which for A ends where sel_b rises and for
B where run rises. One run takes about 9 minutes on one thread at tt alone, and 8.0 to 8.4 minutes in the CI run
of commit afa6744, where it shares the cores with the other benches. Its three runs start once the first round of
filter runs has freed their cores and end last, so they set the makespan of CI. The trim bench takes the mode as
the parameter sleep, which holds sleep high from power-up, for row ``trim_residual_sleep_mismatch`` on 8
samples. The figures below are those of the CI run of commit afa6744 (transistors, op-amps extracted).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - ss_cold
     - ff_hot
   * - step error against 40 Hz, % (function_sleep, at most 3)
     - 1.17
     - 1.16
     - 1.20
   * - DC gain, dB (dc_gain_sleep)
     - -0.006
     - -0.008
     - -0.002
   * - residual offsets of A and B at sleep bias, mV (offset_a_sleep, offset_b_sleep)
     - 0.134, 0.134
     - 0.013, 0.013
     - 0.110, 0.110
   * - residual offsets after the return, mV (offset_a_wake, offset_b_wake)
     - 0.134, 0.134
     - 0.013, 0.013
     - 0.120, 0.120
   * - clk periods from the rise of sleep to run (recalibration_time_sleep)
     - 232.4
     - 232.4
     - 232.4
   * - clk periods from the fall of sleep to run (recalibration_time_wake)
     - 220.4
     - 220.4
     - 220.4
   * - supply power in sleep mode, uW (power_sleep, at most 2 at tt)
     - 1.79
     - 1.60
     - 1.99

The step error sits at the ideal loop's own 1.17% (section Model), and the corner from the model is 39.89 Hz at
every corner (row ``corner_freq_sleep``). At tt the trim bench finds code 29 for op-amp A in both modes.

The hard case for the two reset periods of a bit is a test whose output rails. With its offset of about 0.6 mV
op-amp A's first test does not rail, so a run on a copy of the project put a source of 4 mV, then of -4 mV, in
series with A's non-inverting input:

.. code-block:: sh

   sed -i 's/^xopa vdd vss vcm sa v1 /xopa vdd vss vcm_inj sa v1 /' circuits/rb_biquad.spice
   sed -i 's/^xopa vdd vss vcm_inj sa v1 \(.*\)$/&\nvinj vcm_inj vcm 4m/' circuits/rb_biquad.spice
   signoff sim signoff/redbiquad.toml trim --corner C --at sleep=1 --out DIR

The trim deck of that copy also measured v1 during bit 5's test and v1 - vcm at the end of each of the two reset
periods that follow it. The -4 mV runs took ``--samples 0``, and the 4 mV runs also ran the 8 mismatch samples,
whose worst residuals were 0.173 mV at tt and 0.082 mV at ss_cold. The copy was of revision b96bd17, with the
op-amps as the folded extraction of the drawn core:

.. list-table::
   :header-rows: 1

   * - Source, corner
     - offset before trim, mV
     - v1 during bit 5's test, V
     - v1 - vcm after the first reset period, mV
     - after the second, mV
     - final code
     - residual, mV
   * - 4 mV, tt
     - 3.37
     - up to 1.786
     - -1.0
     - -1.6
     - 43
     - -0.061
   * - 4 mV, ss_cold
     - 3.35
     - up to 1.578
     - -0.6
     - -0.8
     - 44
     - 0.112
   * - -4 mV, tt
     - -4.63
     - down to 0.000
     - 9.5
     - -0.2
     - 16
     - 0.043
   * - -4 mV, ss_cold
     - -4.65
     - down to 0.008
     - 1.4
     - -0.8
     - 14
     - -0.074

Every run rails in bit 5's test, and each search ends within 0.12 mV. A test that rails low leaves 9.5 mV after
one reset period at tt, which the second period removes, so the second period is what keeps the next decision
clean.

Loads in each mode
~~~~~~~~~~~~~~~~~~

opamp_ac, opamp_reset, noise and dac carry ``.param sleep=0``. At 0 the switched units sit on vcm and the bias is
full, and at 1 the units join each Cint and rb_bias runs at half current. Rows with ``at = {sleep = 1}`` make
signoff append ``.param sleep=1``. On the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - ss_cold
     - ff_hot
   * - phase margin of the worst integrating loop, 250 Hz mode, deg (opamp_pm)
     - 60.1
     - 62.6
     - 58.4
   * - phase margin of the worst integrating loop, sleep mode, deg (opamp_pm_sleep)
     - 59.6
     - 61.4
     - 58.7
   * - open-loop gain, sleep mode, dB (opamp_gain_sleep)
     - 83.2
     - 82.2
     - 83.6
   * - phase margin of A's unity-gain reset, 250 Hz mode, deg (reset_pm_a)
     - 67.7
     - 69.4
     - 66.1
   * - phase margin of A's unity-gain reset, sleep mode, deg (reset_pm_a_sleep)
     - 68.9
     - 70.3
     - 67.8
   * - unity-gain frequency of loop A, sleep mode, kHz
     - 91.8
     - 87.9
     - 93.2
   * - trim step at sleep bias, mV (250 Hz mode)
     - 0.300 (0.302)
     - 0.260 (0.263)
     - 0.356 (0.357)

B's reset loop is within 0.03 deg of A's. In the 250 Hz mode the reset loses more to the banks than the
integrating loops do (3.3 to 4.0 deg), because fb ties the output to the summing node and the bank's 0.5 pF then
loads the output. In sleep mode the bank's bottom plate is on the output itself. The phase margin in sleep mode
stays within 1.3 deg of the 250 Hz mode's because the output's load hardly changes, and the schematic reads 63.9,
65.2 and 63.3 deg there, so the extraction costs about 4 deg in both modes. The figures come from ``signoff sim
signoff/redbiquad.toml opamp_ac opamp_reset dac --corner tt,ss_cold,ff_hot --at sleep=0,1`` on the revision with
the pair's dummies off, and the schematic's from the same command for opamp_ac with ``--schematic``.

Noise
-----

ngspice has no periodic noise analysis, so the output noise is an estimate, made by the noise bench from three
kinds of term. The deck (benches/noise.sp) runs .noise on each op-amp closed through the filter's own capacitors
and switches as they stand in its phases (A integrating in phase 2, B integrating in phase 1 and B holding in
phase 2, the loads of bench opamp_ac), and measures each capacitor of an rb_caps instance at the corner. Its post
script (scripts/noise_estimate.py) folds the results through the loop's own difference equations, for the output
sample that the next stage takes at the end of phase 2. The terms are:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - tt (uV rms, 0.5 to 250 Hz)
   * - op-amp A, op-amp B
     - input-referred .noise density over the band, which at low frequency reaches the output with the offset
       gains 3.4 and 1.4
     - 55.0, 24.4
   * - sampled A, sampled B
     - output noise above half the clock, referred to the summing node, sampled once in each phase and folded
       into 0 to 16.4 kHz as white noise
     - 66.1, 37.3
   * - kT/C
     - 2kT C a period for each switched capacitor (Cin, Cfb and CQ into A, C3 into B)
     - 35.4
   * - sum
     - root sum of squares
     - 103.1

A slow error e on a summing node is the same in both phases and enters its integrator as k e[n] - e[n-1], where k
is one plus the switched capacitance over Cint, because the integrating capacitor holds its charge through the
other phase. Wideband noise gives a fresh sample in each phase, and what the next stage sees depends on which
phase it samples. v1 is read only at the end of phase 2 (by C3 and CQ), so A's error at the end of its holding
phase cancels and only its integrating error counts, with the same k e[n] - e[n-1]. For B, take e1 at the end of
its integrating phase 1 and e2 at the end of its holding phase 2. Charge on CintB gives

.. math::

   v_{out}[n] = v_{out}[n-1] + c\,v_1 + (k_B - 1)\,e_1[n] + e_2[n] - e_2[n-1]

at the end of phase 2, so B's integrating error enters with the small weight k_B - 1 = C3/CintB and its holding
error as a difference. Read at the end of phase 1 instead, the sample would be this one plus e1[n] - e2[n], white
and at full size, which is why the next stage samples in phase 2 (section Filter). The estimate takes e1 and e2
from B's .noise in each configuration (188 and 179 uV rms on the summing node at tt), and A's integrating error
from its own (166 uV rms).

The figures come from ``signoff sim signoff/redbiquad.toml noise --corner tt,ss_cold,ff_hot`` on revision
5eac54b, with the op-amps extracted. The sum is 98.1 uV at ss_cold and 113.6 uV at ff_hot, so the stretch row
output_noise (25 uV) is missed by four times. The switched banks of the sleep mode took it from 107.9 uV at tt,
because they lower each feedback factor and with it the band over which the wideband noise is sampled. kT/C alone
gives 35 uV, the figure of the array's hand estimate, but the op-amps add more. Their input-referred noise over the band is 16.4 uV rms
at tt, nearly all flicker noise, and the loop passes it to the output like an offset, three and a half times over
for A. Their wideband noise folds into the band with the same gains. The poly resistor Rz makes its thermal noise
in .noise (a lone res_high_po of Rz's size at tt reads 38.7 nV/sqrt(Hz), which is 4kTR for its 90.5 kOhm). The
sampled terms take the op-amp's whole output noise as an error of the summing node, which is pessimistic above
the loop's bandwidth.

Four attempts at the row were run on schematic copies (the design failures, section Output noise, and the noise
trial record). The fourth, the low-noise revision, pulls every lever that this architecture has at once: the
capacitor array rescaled with the same H(z) to about 92 pF with offset gains of 2.47 and 0.47, the input pair and
mirror at 25 times the area, Cc of 8 pF and a filtered bias line. It reads 24.3 uV at tt and 27.1 uV at ff_hot,
and it cannot be calibrated. The section of the design failures explains why the row is out of reach within this
architecture. None of the attempts is in the design, which stays as drawn and signed off.

Logic flow
----------

``scripts/flow.py`` takes rb_cal through the kit's stock OpenROAD-flow-scripts flow on sky130hd, from the RTL
to a routed, filled block, and then times the routed block on its own. The design configuration and constraints
are flow/config.mk and flow/rb_cal.sdc. The flow and the script read only the top name and the ports, so a change
inside rb_cal needs no change here. Yosys reads the SystemVerilog through its built-in read_slang
(``SYNTH_HDL_FRONTEND = slang``). The run lives in $SIGNOFF_DIR/orfs under signoff, or in build/flow/orfs when
the script is run by hand, and never in $FLOW_HOME.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - sky130hd, NUM_CORES = 2
   * - Repair corners (CORNERS = slow fast)
     - slow: ss_100C_1v60, fast: ff_n40C_1v95, from the kit's sky130_fd_sc_hd Liberty
   * - HOLD_SLACK_MARGIN
     - 0.2 ns
   * - OR_SEED
     - 7
   * - Floorplan
     - CORE_UTILIZATION 30%, CORE_MARGIN 4 um, PLACE_DENSITY 0.55, which gives an 86.9 um square die
   * - Synthesis
     - ABC's area script, with ABC_CLOCK_PERIOD_IN_PS set, because the flow's own reading of the SDC misses a period
       given through a variable

The two corners bracket the specification's 1.62 to 1.98 V and 0 to 70 C, and are signoff's own defaults for
sky130hd. The constraints describe the analog around the logic:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 30517.578125 ns (32.768 kHz)
     - the filter clock
   * - cmp
     - input delay 2 ns min, 500 ns max
     - the latch answers within a few hundred ns of latch_clk (row ``latch_decision``, at most 100 ns), and never
       before latch_clk has left the logic
   * - rst_n
     - 100 ns max delay from the port, no removal check
     - the chip's reset is asynchronous to clk, so only the reset net's own delay is bounded
   * - sleep
     - as rst_n
     - asynchronous to clk, into its own two-flop synchroniser
   * - fclk
     - 100 ns max delay from the clk edge that launches each of its edges, min output delay 0
     - its edges come from both edges of clk (see below)
   * - every output
     - 5 fF load, settled within 100 ns of the clock edge (output delay of the period less 100 ns)
     - each drives one rb_drv input (about 3 fF of gate and its wire)
   * - every input
     - driven by sky130_fd_sc_hd__buf_2
     - a small driver

After routing the script opens the routed block in a fresh OpenROAD session for each corner, with only that
corner's Liberty loaded, the flow's extracted parasitics (OpenRCX with the platform's one set of rules) and the
SDC above. check_setup must find no unconstrained path, and then the worst setup and hold slacks are read with
``set_timing_derate -early 0.95`` and ``-late 1.05``. The detailed router's violation count comes from the flow's
own metrics. A missing tool, a failed step or a report that can't be read stops the script with an error, and no
figure is printed.

fclk is timed as an output and not as a clock. Nothing in rb_cal runs on it, so a generated clock would time
nothing more, and a clock multiplexer and a divider are where the clock tree builder has its traps. Its edges come
from both edges of clk, from the gate flop on the falling edge and from the divider on the rising edge, so an
output delay referred to the rising edge would misjudge the falling-edge launches by half a period, and the max
delay gives each edge the 100 ns budget of the other outputs from its own launching edge. In synthesis clk
reaches the multiplexer through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), whose enable is the
gate flop, so a skew between clk at the flop and at the gate cannot cut or add a pulse, and OpenSTA times the
enable against clk through the cell's own setup and hold arcs. A plain AND gate would get no such check, because
OpenSTA infers no clock gating check for a gate whose output leaves the block without reaching a flop. Outside
synthesis a model of the cell stands in for it, and flow/config.mk notes that synthesis depends on that cell.

The flow run of the sleep-mode logic (bench flow) gave these figures in 107 s on 2 cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, 5% derate
     - 97.20 ns
     - 99.04 ns
   * - Worst hold slack, 5% derate
     - 0.440 ns
     - 0.208 ns
   * - Router violations
     - 0
     -

The setup slack is the 100 ns output budget less about 3 ns, and the worst path now ends at fclk, so the logic
itself has the whole 30.5 us period to spare. The hold slacks are set by the reset synchroniser. The block has 380
cells (45 flops and the clock gate) on 2834 um2, in a 94.2 um square die. Before the sleep mode it had 284 cells on
2129.5 um2, and a first run on the RTL before its synchroniser had 332 cells
(75 of them well taps, 37 flops, 8 in the clock tree) on 2304.7 um2, and its hold slack (0.88 and 0.28 ns) was
set by a state flop feeding itself through two gates.

The logic's power comes from OpenSTA's report_power in the flow's final report, which assumes its default
activity: every input other than clk toggles 0.1 times a clock period with a duty of 0.5, the toggles spread
through the logic and the flops, and the clock net toggles twice a period. The script also reads the routed block
at typical (tt_025C_1v80, the flow's own Liberty), once with that activity and once with every input held still,
which is the state after calibration, where only the clock runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Activity
     - Power
   * - slow, 1.60 V, 100 C (flow's report)
     - OpenSTA's default
     - 1930 nW
   * - fast, 1.95 V, -40 C (flow's report)
     - OpenSTA's default
     - 223 nW
   * - typical, 1.8 V, 25 C
     - OpenSTA's default
     - 141.2 nW
   * - typical, 1.8 V, 25 C
     - clock only
     - 131.9 nW

On the first run, before the synchroniser, 48.4 nW of the 98.4 nW that the clock alone took at typical went to
the clock tree and 49.5 nW to the flops' clock pins, leakage was about 1 nW, and 95% of the slow figure was
leakage. The slow figure is at 100 C, 30 C above the specification's range, so its leakage is an upper bound. The
logic draws no current in the transistor benches, where it is co-simulated, so neither the filter's ``power`` row
nor ``power_sleep`` includes these 132 nW, and the datasheet adds them. The clock runs at 32.768 kHz in both
modes. The clock-only figure holds every input still with sleep low, so the divider that counts in sleep mode is
not in it, and no figure of the logic in sleep mode was read.

The script prints the figures as setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,
hold_slack_fast_ns and route_violations, which rows ``flow_setup_slow`` to ``flow_route`` hold, and as
power_slow_nw, power_fast_nw, power_tt_nw, power_tt_idle_nw, cells and area_um2, which no row holds.
