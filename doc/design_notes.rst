Design notes
============

These notes keep each design failure met on the way to the first cut, with
its cause and its fix, and the figures that size the next steps. Each figure
names the run that made it. Runs marked *scratch* were made outside the
project's benches, in a throw-away deck around the project's circuit files
with ideal bench sources for the bias, and are not kept. Every other run can
be repeated with the command given.

First core
----------

The first core was simulated alone at tt (1.8 V, 27 C) with ideal bias
sources: a 100 uA reference diode for the tails, 1.2 V on the PMOS load gates,
0.9 V on vb_cap and vtune, and a 10 mV tone on the tail gate.

IF at the drains cancels
   With the RF 40 MHz above the LO, the differential drains carried 5.3 mV (I)
   and 6.9 mV (Q) of IF, while the pair sources carried 15.7 mV and 15.2 mV
   (*scratch*, 80 ns transient). The tail current crosses the timing
   capacitor in alternate directions, so the capacitor current and the
   differential drain current are the same current. Its IF part must average
   to nearly zero over a cycle, and the drains keep only a residue. We take
   the IF at the pair sources, across the timing capacitor, and the IF
   buffers became PMOS source followers to suit the source common mode of
   about 0.75 V.

Frequency hardly follows the tail current
   With the reference at 70, 100 and 140 uA the LO read 2.278, 2.346 and
   2.400 GHz, an exponent a of 0.075 (*scratch*, 40 ns transients). The cell
   runs quasi-linear at 2.4 GHz, where the frequency is set by the pair's gm,
   the loads and the capacitances rather than by a current slewing a fixed
   swing. Biasing the PMOS loads from a fixed current instead of the tail
   reference did not help, because the loads carry only about 40 uA: with
   the load gates at 0.85 and 0.95 V the exponent stayed near 0.1, and at
   0.85 V the core stopped at 70 uA (*scratch*). On the whole receiver the
   codes 0 and 63 (60 and 138.75 uA) read 2.266 and 2.465 GHz, a = 0.10
   (*scratch* run of the trim bench on the integrated receiver with a
   stand-in for the LNA). A DAC on the tail current alone cannot cover a
   spread of about 13 % each way at that exponent. This stays open.

Slow frequency settling
   The MOSCap gates were first biased through 37 kohm behind 290 fF of
   coupling, a 10 ns time constant. At enable the pair sources fall by about
   0.6 V and the coupling capacitors carry that step onto the MOSCap gates,
   so the LO drifted from 2.41 to 2.32 GHz over the first 30 ns
   (*scratch*). The bias resistor is now about 4 kohm (about 1 ns).

   On the integrated receiver the LO still drifted by 1.7 % between 15 and
   100 ns (*scratch*). Three bias nodes recovered slowly from the kick that
   the core's start puts on them:

   - vb_cap fell from 0.91 to 0.64 V as the four coupling capacitors drew
     charge from its 2 pF, and its 90 kohm source needed about 270 ns to
     recover. It now has about 20 pF of MOS gate capacitance.
   - rf_tail fell by about 40 mV through the tail devices' gate-drain
     capacitance and recovered through R2 (20 kohm) in about 20 ns. R2 is
     now about 2 kohm.
   - vbp_load fell by about 80 mV through the coupling capacitors and
     recovered through a 10 uA diode in about 15 ns. The diode now carries
     50 uA and the node has 2 pF to vdd.

   After these changes the LO read 2.4272 GHz at 4.8 ns and 2.4231 GHz from
   50 ns on, 0.17 % apart (*scratch*, 100 ns run at code 32).

Start-up kick
   The benches start the oscillator from a seeded random current at one
   output of each cell instead of any initial condition. A .noise run of the
   core held balanced, with a current source on one cell output as the
   input, gave an input-referred noise current of 12 pA/rtHz at 1 GHz and
   33 pA/rtHz near 3.2 GHz (*scratch*). The bench source steps every 25 ps
   with 2 uA rms, a white density of about 14 pA/rtHz up to 20 GHz.

Core conversion gain
   With the IF taken at the sources the core gives -1.0 dB from the tail gate
   to the source IF on the whole receiver at tt (chain bench, core_gain_db),
   against 8 dB in the plan, and the chain reaches 10.9 dB. We tried these
   changes one at a time on the whole receiver at code 32, with vtune set by
   the chain bench (*scratch* copies of the chain bench without the trim):

   .. list-table::
      :header-rows: 1

      * - Change
        - LO (GHz)
        - Core gain (dB)
        - Chain (dB)
      * - none
        - 2.407
        - -1.04
        - 10.9
      * - coupling resistors 20 kohm (corner near 80 MHz)
        - 2.300
        - -0.26
        - 11.8
      * - coupling 290 fF and 20 kohm (corner near 27 MHz)
        - 2.300
        - -0.30
        - 11.2
      * - RL 1.5 times, timing capacitor smaller
        - 2.401
        - -1.15
        - 10.7
      * - pair half as wide
        - 2.419
        - -4.52
        - 7.5
      * - pair and switches half as wide
        - 2.536
        - -1.92
        - 9.6
      * - pair twice as wide
        - 2.128
        - -0.53
        - 12.1
      * - switches twice as wide
        - 2.347
        - -4.55
        - 7.7
      * - tail twice as wide at l = 0.3 um
        - 2.408
        - +0.48
        - 8.8 (LNA gain 9.2 dB)
      * - IF buffer low-pass capacitor halved (kept)
        - 2.419
        - -0.81
        - 11.7 (buffer -0.48 dB)
      * - that, with coupling resistors 20 kohm and a smaller timing capacitor
        - 2.418
        - -0.64
        - 11.9
      * - that, with R2 at 6 kohm
        - 2.417
        - -0.61
        - 12.0 (IF purity fell to 32 dB)

   None of these moves the core by more than 1.5 dB at the same LO, and the
   wider tail costs more LNA gain than it gives. We kept only the smaller
   low-pass capacitor in the IF buffer, which still rejects the LO by 48 dB.
   A larger R2 gains 0.2 dB of LNA gain but lets the enable kick on rf_tail
   decay slowly enough to spoil the IF purity. The first scratch core, whose
   coupling had its corner at 26 MHz and whose MOSCap bias was 37 kohm, gave
   +3.8 dB at 2.34 GHz. The source impedance at the IF and the coupling at
   the IF set the gain, and this is the first item of the next issue.

LNA
---

DC-coupled feedback does not close at ss
   At ss, 1.62 V and -20 C the CS and follower gate-source voltages add up
   to 0.81 V + 0.74 V, which leaves about 70 mV for the load drop (*scratch*
   operating point of the LNA with a stand-in tail load). The feedback is
   AC-coupled through 5 pF in series with Rfb, and the CS gate is biased
   from a replica through 5.9 kohm.

Replicas that do not track at ss and ff
   The kit's corner threshold shift depends on the total width of an
   instance, so a 1/32 copy drawn as one narrower device carried 3 % less
   than a unit of the stage at ss and ff (*scratch*). The CS stage, its
   switches and the follower are therefore written as m copies of one unit
   device, and the hold replica uses single units. For the same reason k
   vbn units drawn as one device with nf = k do not carry exactly k times
   50 uA at ss and ff.

Enable kick on held bias nodes
   Each switch that turns on at enable takes channel and overlap charge
   from a bias node that is held only through a high impedance. Three small
   MIM capacitors from the enable drivers return that charge to the CS gate,
   the cascode gate and vbn. With them the LNA output and rf_tail settle
   within 1 % in 6.2 to 9.3 ns on the whole receiver (lna_enable, signoff
   run).

Noise set-up
   Before trusting lna_noise we checked the .noise set-up once: a divider
   of two 50 ohm resistors gave 0.644 nV/rtHz at its output, and a
   res_high_po of about 1.3 kohm gave 4.63 nV/rtHz, so the kit's poly
   resistors make thermal noise (*scratch*, tt, 1 GHz). lna_noise uses a
   noiseless 50 ohm source and adds the source noise at 290 K, so the figure
   follows the standard definition at every corner temperature. Its output is
   rf_tail with the whole receiver attached, so any noise that the core
   sends back into rf_tail at its DC operating point is counted too.

LNA gain
--------

The first cut gave 13.3, 14.7 and 11.2 dB from rf_in to rf_tail at tt, ss
and ff (lna_ac, signoff run). The bench takes the ratio of two node
voltages, so the figure is the CS transconductance times the impedance at
out, and the feedback sets only the match. The second cut raises ff, the
lowest corner, above 14.5 dB. It keeps the topology and changes these
parts:

- The follower gate is AC-coupled from out through 0.7 pF and biased from
  ib_lna through 7.9 kohm, so the load no longer has a tap and the load
  drop no longer has to leave room for the follower and its sink. The load
  went from 175 to 252 ohm.
- The CS is 432 um in 36 units at 3.8 mA, half the first cut's current
  density (the bias diode is twice as wide), and its gm rises from 44 to
  62 mS at tt.
- The cascode gate sits 0.41 V above the CS gate instead of 0.35 V, which
  lowers the CS output conductance, and the load switch is 1.7 times wider
  to give that headroom back to the cascode.
- The follower runs at twice the current density for less load on out,
  Rfb is 124 ohm and cfb is 3.2 pF.

Where the gain went
   At tt the first cut turned 47 mS of gm times the gate swing into only
   35 mS of current into out: the CS output conductance at 0.3 V of Vds
   took 15 %, the CS switch node 6 % and the cascode 8 %. out saw 175 ohm
   in parallel with 250 fF, of which 156 fF are the core's tail gates
   through C2 (*scratch* AC runs of the whole receiver with sense sources
   in the LNA). The load could not grow, because the tap that biased the
   follower gate also set the sink's headroom at ss.

Attempts
   Gain at 2.41 GHz from *scratch* AC runs of the whole receiver, one
   change at a time unless stated:

   .. list-table::
      :header-rows: 1

      * - Change
        - tt (dB)
        - ss (dB)
        - ff (dB)
        - Note
      * - none (first cut)
        - 13.30
        - 14.69
        - 11.17
        - S11 -8.05 dB at ss
      * - CS twice as wide at the same current
        - 14.80
        - 16.49
        - 12.42
        - kept
      * - longer lower load resistors (load 197 ohm)
        - 13.75
        - 15.05
        - 11.66
        - the tap passes less of out to the follower, S11 -7.1 dB at ss
      * - CS at l = 0.25 um
        - 10.88
        -
        -
        - gate and drain capacitance
      * - cascode at l = 0.3 um
        - 12.64
        -
        -
        - less CS Vds
      * - CS switch twice as wide
        - 13.00
        -
        -
        - more capacitance at the cascode source
      * - follower gate AC-coupled, load 250 ohm
        - 14.33
        - 15.31
        - 12.38
        - kept
      * - both, with the cascode gate 0.45 V above the CS gate
        - 16.14
        - 17.25
        - 13.95
        - kept at 0.41 V for the cascode at ss
      * - and the CS at 36 units
        - 16.54
        - 17.71
        - 14.24
        - kept
      * - and the follower at half the width
        - 16.83
        - 18.04
        - 14.49
        - kept
      * - cin 2 pF instead of 4.1 pF
        - 16.95
        - 18.46
        - 14.07
        - the gate node is capacitive at ff
      * - C2 3.2 pF instead of 2.1 pF
        - 16.90
        -
        - 14.52
        - 0.08 dB at ff for 11 fF more on out
      * - CS switch removed
        - 17.62
        - 18.83
        - 15.31
        - not buildable as it is, see below

   Removing the CS switch is worth about 1.1 dB, but the power-down would
   then have to switch the cascode gate. Charging that gate from ib_lna at
   every enable takes about four times the charge that xckick_cascode
   returns now, and the residue would move out by more than 1 %.

Low-frequency loop
   The AC coupling adds a second high-pass pole to the feedback loop, and
   the loop gain reaches 15 dB near 50 MHz. With 20 kohm on the follower
   gate the low-frequency unity crossing sat near 2 MHz with 48 deg of
   margin at ss. With 490 kohm the margin was 75 deg, but the closed loop
   then had a mode near 1 MHz that held out outside 1 % for 55 ns at ss.
   7.9 kohm puts the corner at 29 MHz, and the margin at ss is 71 deg
   (lna_loop, signoff run).

Enable settling
   With the first cut's kick capacitors the new LNA settled in 165 to
   300 ns (lna_enable, signoff run). An error on the CS gate now moves out
   by 16 times at tt, against 8 before, and out sits lower. In gate
   millivolts the 1 % window is about three times tighter. We made the gate bias
   resistor 1.5 kohm instead of 5.9 kohm and cfb 3.2 pF instead of 5 pF,
   which brings the gate recovery to about 20 ns. The follower drain rises
   from about fb to vdd at enable and kicks the follower gate through its Cgd,
   and fb passes that kick on to the CS gate through cfb, so a fourth
   capacitor (xckick_follower) was added. With the follower gate at vdd,
   the sink drain rose by up to 1.1 V at enable, and a least-squares fit of
   the kick capacitors found no set that held both ff at 1.62 V and 85 C and
   ss at 1.98 V and -20 C within 20 ns. Biasing the follower gate from ib_lna puts fb near 0.4 V.
   The four capacitors were then fitted together by a minimax fit of the
   settling error over tt, ss, ff and those two points (*scratch*
   transients of the lna_enable deck).

Results
   From the signoff runs of lna_ac, lna_noise, lna_loop and lna_enable.
   The LNA current is the current into the LNA's vdd pin at tt (*scratch*
   operating point), and ib_lna adds 50 uA from the bias block.

   .. list-table::
      :header-rows: 1

      * - Point
        - Gain (dB)
        - S11 (dB)
        - NF (dB)
        - PM (deg)
        - Settling (ns)
      * - tt
        - 17.27
        - -19.2
        - 5.16
        - 78.9
        - 8.1
      * - ss (1.62 V, -20 C)
        - 18.13
        - -12.8
        - 4.13
        - 71.4
        - 7.1
      * - ff
        - 14.73
        - -20.9
        - 6.47
        - 96.9
        - 11.7
      * - ff at 1.62 V and 85 C
        - 13.88
        - -16.3
        - 6.62
        - 101.4
        - 14.4

   The LNA draws 4.74 mA (8.54 mW) at tt, against 4.35 mA (7.84 mW) for
   the first cut by the same measure. At ss, 1.62 V and -20 C the tightest
   device is the cascode, with 0.24 V of Vds over 0.13 V of Vdsat, and the
   sink has 0.38 V over 0.20 V. The bias block's ib_lna mirror keeps
   0.42 V of headroom at ss, against 0.44 V before, and ib_lna now also
   biases the follower gate, which draws no current.

Open points
   - ff at 1.62 V and 85 C reads 13.9 dB, below 14.5 dB.
   - At ss, 1.62 V and 85 C the cascode has only 4 mV over Vdsat, the gain
     is 12.9 dB, S11 is -7.5 dB and out settles in 87 ns. At tt, 1.62 V and
     85 C out settles in 83 ns (*scratch*). A minimax fit that also covers
     these two points leaves 1.1 times the 1 % window, so the four kick
     capacitors cannot cover them. The first cut at ss, 1.62 V and 85 C
     read -4.9 dB of S11, with the sink 15 mV over Vdsat (*scratch*).
   - On the whole chain at tt the conversion gain is 15.4 dB against
     11.5 dB with the first cut, the IF purity is 37.9 dB against 53.0 dB,
     the I/Q phase error is 0.12 deg against 0.01 deg and the supply power
     is 14.3 mW against 13.5 mW (chain, signoff run at tt only). The cause
     of the lower purity has not been looked into. The LNA puts about 4 dB
     more RF on rf_tail, and its settling residue after enable is larger.

Bias, DAC and IF buffer
-----------------------

DAC steps at the corners
   With units of w=1 l=2 the width-dependent corner shift gave 0.15 LSB of
   DNL at ss. Units of w=2 l=4 halve it, to +0.063 LSB at ss and -0.045 LSB
   at ff, with the output at 0.9 V and 1.62 V supply (*scratch* DAC sweep of
   all 64 codes). 20 fixed-seed mismatch samples stayed monotonic, with a
   worst DNL of 0.24 LSB.

Tail mirror ratio
   The tail reference diode sits at about 0.8 V, while the core's tail drain
   sits at 0.65 to 0.7 V, so the 10:1 mirror with l = 0.15 um delivers about
   0.9 mA rather than 1 mA at mid code (0.76 mA with the drain at 0.4 V in
   the bias block's own bench). The trim absorbs this at tt.

IF buffer enable kick
   With the enable switch at the follower's drain, out rose to vdd in
   power-down and the enable edge kicked the low-pass node, and through the
   input resistor the core, by about 1 V. The switch now sits between the
   current source and out, so out falls toward the input in power-down and
   the kick is about 0.16 V (*scratch* buffer transient). Each buffer keeps
   its 50 uA source diode flowing in power-down, 200 uA for the four, because
   an 11 uA diode made out settle in 15 to 27 ns.

Trim on capacitance
-------------------

The tail current is now fixed at 1.4 mA per cell (a 140 uA reference) and
the trim acts on capacitance. Each pair source carries three trim sub-banks
and one tuning bank of cap_var_lvt. Every sub-bank is AC-coupled to the
source through a 20 um MIM and biased through 80 kohm (64 kohm since the
enable settling work below) from a tap of a res_high_po ladder. The trim DAC's current through 16 kohm makes vtrim
(20 mV per code at tt), which sits on the n-wells of the trim sub-banks. The
figures below are from *scratch* core-alone runs with ideal bias sources
unless a bench is named.

MOSCap quality at 2.41 GHz
   An AC run of single cap_var_lvt devices at 2.41 GHz (*scratch*) gave the
   capacitance ratio and Q below. The kit's resistance model peaks inside the
   C-V step, so Q there is 2 to 4 whatever the width. Long devices have the
   best ratio and the worst Q, and the poly resistance of a wide device
   grows as w/l. A single w=80 varactor stopped the oscillation, so the banks
   repeat units of w=16 l=0.5 or smaller.

   .. list-table::
      :header-rows: 1

      * - Unit (um)
        - Ratio
        - Q below the step
        - Q inside the step
        - Q above the step
      * - w=10 l=1
        - 7.6
        - 37
        - 1 to 2
        - 3
      * - w=2 l=1
        - 5.7
        - 64
        - 1 to 2
        - 4 to 5
      * - w=8 l=0.5
        - 5.6
        - 42
        - 3 to 4
        - 5 to 6
      * - w=16 l=0.5
        - 5.9
        - 18
        - 2 to 3
        - 3

One gate bias gives uneven steps
   With one gate bias for the whole trim bank, 48 units of w=4 l=0.5 behind
   a 40 um MIM moved the LO from 2.00 to 3.45 GHz, but 37 % of it fell
   between vtrim 0.2 and 0.4 V, about 2 % per code (*scratch*). Three
   sub-banks biased 0.3 V apart spread the step over the vtrim span.

Drain banks stop the oscillation
   A bank on the drains moves the LO more per fF than one on the sources
   (25 fF at each drain lowered it 8.6 %, against 4.9 % for 50 fF at each
   source), but the drain pole then cuts the loop gain. With a tuning bank of
   four w=8 units on each drain the core stopped at most vtrim and vtune
   points (*scratch*). Both banks stay on the sources.

Too little timing capacitance stops the oscillation
   With the timing MIM at 4 um (32 fF) and most of the capacitance in the
   banks to ground, the core did not start at the highest bank capacitance
   (*scratch*). The timing MIM stays at 5 um.

Solver time and a diverging varactor
   The default solver's time grew as the square of the number of varactor
   instances on one gate node: 8, 16, 32 and 48 units took 12, 29, 106 and
   309 s for 30 ns (*scratch*). KLU took 42 s where Sparse took 106 s, and the
   receiver decks select it. At code 0 a run of the receiver stopped at
   80 fs with "timestep too small" on a varactor's internal node and
   cosh out of range. Gear integration runs it and moves the LO at code 32 by
   0.02 % against the trapezoidal rule, so every transient deck selects
   ``method=gear``.

Hold in power-down
   In power-down a PMOS header cuts each cell's drain current, the foot
   switch cuts the tail, and two switches tie the pair sources to hold. The
   replica that makes hold is a tenth of a half cell. The running sources sit
   about 0.14 V above the balanced point, so the replica's load is lighter
   than RL by the factor that puts hold on the running average. With a 140 mV
   offset the LO was 5 % low at 20 ns and still 0.5 % low at 120 ns, and with
   a 3.5 mV offset 0.28 % low at 20 ns (*scratch*, 150 ns runs at tt). The
   final replica lands within 0.5 mV (tt), 0.2 mV (ss) and 2 mV (ff) of the
   running average.

Drift and tuning
   On the receiver at a fixed code (42) the LO drifted -0.2 % (1.62 V,
   -20 C), -1.6 % (1.62 V, 85 C), +2.1 % (1.98 V, -20 C) and -0.3 % (1.98 V,
   85 C), a span of 3.7 % against 10.7 % on the first cut, and vtune 0.3 to
   1.5 V moved it -4.3 % and +13.8 % about vtune 0.9 V (*scratch* runs with
   the tuning bank on a 1.26 V tap). The ladder's taps fall by 0.4 to
   0.7 mV/K, which moves the banks toward less capacitance when hot. The
   tuning tap was then lowered to about 1.16 V to give more range below
   vtune 0.9 V.

Where the down-converted current goes
   A core-alone run at tt with 2.27 mV at rf_tail, 40 MHz above the LO, and
   0 V sources around cell I (*scratch*, 110 ns) gave these IF parts:

   .. list-table::
      :header-rows: 1

      * - Current or voltage
        - IF amplitude
      * - RF current in the tail (gm times the tone)
        - about 23 uA at the RF
      * - switch currents, s1 less s2
        - 1.08 uA
      * - pair currents, m1 less m2
        - 0.79 uA
      * - banks of one source
        - 0.11 uA
      * - timing MIM
        - 0.03 uA
      * - IF buffer inputs
        - 0.02 uA
      * - source difference
        - 1.90 mV (-1.6 dB from rf_tail)

   Only about 5 % of the RF tail current comes out of the switches at the
   IF, because the cell switches softly at 2.4 GHz. Three quarters of that
   returns through the pair devices to the drains, and the capacitors take
   little. The IF at the sources is therefore the switch IF current times
   about 1.75 kohm of differential source impedance, which the pair devices
   set. A larger swing switches harder, so the gain follows RL and the tail
   current, and wider switches lose it:

   .. list-table::
      :header-rows: 1

      * - Change from the core above
        - LO at vtrim 0.65 V (GHz)
        - Core gain (dB)
      * - none
        - 2.475
        - -1.56
      * - pair twice as wide
        - 2.152
        - -1.29
      * - RL 1.5 times
        - 2.114
        - +0.32
      * - switches twice as wide
        - 2.283
        - -6.39
      * - switches half as wide
        - 2.540
        - -0.46
      * - tail current 1.28 times
        - 2.510
        - -0.59
      * - RL 1.5 times, switches half as wide
        - 2.175
        - +1.04

   We took half-width switches and a larger swing. Because the larger RL
   costs frequency that the extracted wiring also takes, the swing comes from
   1.5 times the tail current at the first RL instead. On the receiver at tt
   the chain then gave 13.4 dB (LNA 12.7, core +1.1, buffer -0.5 dB) at
   14.5 mW (``signoff sim signoff/astriq.toml chain --corner tt --schematic``).

Figures for the next step
-------------------------

All figures are from the schematic at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Value
     - Run
   * - Exponent a of frequency against tail current
     - 0.083: codes 0 and 63 (about 61 and 140 uA in the tail reference)
       read 2.313 and 2.479 GHz
     - ``signoff sim signoff/astriq.toml trim --corner tt``
   * - Drift at a fixed code (27) and vtune 0.9 V
     - +2.3 % at -20 C and 1.62 V, +4.4 % at -20 C and 1.98 V, -6.3 % at
       85 C and 1.62 V, -3.7 % at 85 C and 1.98 V
     - ``signoff sim signoff/astriq.toml reach --corner tt``
   * - Tuning range at those four points
     - about 5.5 % each, almost all of it between vtune 0.3 and 0.9 V,
       because vb_cap sits at 0.9 V
     - same run
   * - Untrimmed frequency at mid code, 1.8 V, 27 C
     - -15.4 % at ss, +25.0 % at ff (+0.46 % at tt)
     - ``signoff sim signoff/astriq.toml trim --corner ss,ff``
   * - Lowest tail drain voltage over the IF window at ss
     - 0.465 V at code 32 (0.67 V at tt, 0.90 V at ff)
     - ``signoff sim signoff/astriq.toml quadrature --corner tt,ss,ff --samples 0``
   * - Time of one run of the whole receiver
     - 11.4 s for 30 ns, 27.8 s for 100 ns at tt on one core, timed while a
       sign-off run loaded the other cores
     - ``astriq.receiver.simulate`` timed in a script
   * - Runs that CI makes
     - 98 transients of the whole receiver and 12 LNA deck runs, 2 minutes
       24 seconds on 8 cores in a clean clone
     - ``signoff run signoff/astriq.toml``

The spread at 1.8 V and 27 C is -15 % to +25 %, against a trim range of
7 % at the exponent measured. With a of about 0.08 no tail-current range
that keeps the cell oscillating can cover it, so the next issue must give
the frequency a stronger dependence on the trimmed current (for example a
swing fixed independently of the current, which moves the cell toward true
relaxation), or trim another element.

Drawn core
----------

The drawn core (17850 um2) matches the schematic in LVS and is clean in
KLayout's kit deck. Magic flags licon.16 on every varactor gate, which the
kit's own varactor PCell also fails, so that item is a tool row in the
pending list. The extracted wiring moved the LO about 18 % below the
schematic's. The gate nodes of the banks carried 20 to 23 fF each, the load
nets about 17 fF and the drains 14 to 16 fF. On the extracted core the
receiver's codes 0 and 63 read 1.745 and 2.752 GHz at tt, 1.602 and
2.474 GHz at ss and 1.990 and 3.182 GHz at ff (*scratch* runs of the
receiver with the extracted netlist), so the trim still reaches 2.41 GHz at
every corner, but the span at ss is 1.54 against the 1.60 of the plan.

Conversion gain on the extracted core
   The chain gave 8.9 dB at ff on the extracted core, with the core at
   -4.4 dB (``signoff sim signoff/astriq.toml chain``). Attempts so far:

   - first cut, tuning bank bias 4 kohm: core -1.0 dB (schematic);
   - banks biased through 80 kohm: core -1.2 dB (schematic), so the bias
     resistor was not what limited this core;
   - larger swing (1.5 times the tail current) and half-width switches:
     core +1.1 dB and chain 13.4 dB on the schematic at tt, but -4.4 dB on
     the extracted core at ff.

   The row stays open. The next step is a layout with less wiring on the
   drain, load and bank gate nets, which a scratch run put at about 4 dB.

Varactor divergence
   With the extracted core, some runs printed "out of range for cosh" from a
   cap_var_lvt, and the benches stopped on that error line. Earlier notes
   took it for a divergence on the first time step, and a tighter reltol, a
   1e12 ohm node shunt, gmin 1e-15, the trapezoidal rule and the sparse
   solver each cured some decks and not others (*scratch*). For a while a run
   that KLU stopped this way ran again with the sparse solver, but in the CI
   run of commit 1f76083 the tuning reach run at ss, -20 C, 1.98 V and vtune
   0.3 V failed with both solvers.

   Cause: the logs of that run (``signoff sim signoff/astriq.toml reach
   --corner ss --at temp=-20 --at vdd=1.98``) show that the error comes from
   the plain Newton solve of the operating point, which ngspice tries first
   from an all-zero guess. One iterate put at least 178 V across a varactor
   (1421 times the smaller of the model's two C-V slopes, 0.125 V), the
   model's log(cosh()) overflowed, and ngspice went on to dynamic gmin
   stepping, which converged. Both the KLU and the sparse run then ran the
   whole 30 ns transient and wrote all their data. The error line was real,
   but the run had not failed.

   The first fix was to start every operating point from gmin stepping
   (``.option noopiter``). On that deck cut to 1 ns, the operating point
   matched the one that gmin stepping had reached after the error in all 548
   node voltages, and no error line was printed (*scratch*). But the next
   ``signoff sim`` of the same point then stopped in its trim run at code
   46: the operating point converged, and on the first time step Newton put
   at least 850 V across a varactor (6806 slopes), again and again, down to
   a 5e-24 s step ("timestep too small" at 40 fs). That deck had run
   cleanly with KLU and the plain Newton solve. So the overflow comes both
   ways, and which deck shows it changes with any small change of the
   matrix or of the path to the operating point.

   Fix: a run that prints the overflow is repeated with the next of four
   settings: KLU, KLU with noopiter, the sparse solver, and the sparse solver
   with noopiter. A run is taken only when its log holds no error line
   (``astriq.ngspice.run_transient``, with tests), and every try's deck and
   log stay in the run's folder. In the CI run of commit be2afc0, five of
   the receiver's transients printed the overflow, in six tries. The three
   tuning reach runs at ss, -20 C and 1.98 V printed it in the operating
   point and ran cleanly with KLU and noopiter, which gave that point a
   margin of 2.68 %. The vtune 1.5 V run at ss, 85 C and 1.98 V stopped
   on its first time step with both KLU settings and ran with the sparse
   solver, and the LO run of mismatch sample 18 ran on its second try.
   Plain KLU stays first because the rows met so far were read with it, and
   the next note shows how far a figure can move with the path to the
   operating point.

   In the CI run of commit e2021f3, with the merged varactors of the note on
   simulation time, the code 0 runs of the trim bench at tt and ff stopped
   on their first time step ("Timestep too small" at 2.4e-21 s, at a node
   of the ladder mirror and at a varactor's inner node) with no overflow
   printed, so the bench gave no value at those corners. A run that stops
   before 1 fs is now tried again as well, judged from the whole log
   because the error message names five problem lines at most. The code 0
   run at tt ran on its second try in ``signoff sim signoff/astriq.toml
   trim --corner tt`` and in the CI run of commit c5fc8ab, and the one at ff
   on its third.

Function figure scatter
   With KLU and noopiter first, ``signoff sim signoff/astriq.toml chain
   --corner tt`` gave a function figure of 0.76 MHz against the 0.5 MHz limit,
   where the CI run of commit f60eb70, with plain KLU, had given 0.414 MHz.
   With plain KLU first again, the same ``signoff sim`` gave 0.414 MHz once
   more, with trim code 37. The chain run with noopiter was then repeated
   with the tone at half, the same and twice its level (-66, -60 and
   -54 dBm) and compared with the run without the tone
   (*scratch*, tt, code 37, vtune 0.939 V, mean of the cycle-by-cycle LO
   difference over 50 to 100 ns):

   .. list-table::
      :header-rows: 1

      * - Tone
        - LO shift
        - 40 MHz FM of the LO
        - LO shift over 20 to 50 ns
      * - -66 dBm
        - -0.17 MHz
        - 0.30 MHz peak
        - +0.44 MHz
      * - -60 dBm
        - +1.16 MHz
        - 0.99 MHz peak
        - +2.87 MHz
      * - -54 dBm
        - +0.09 MHz
        - 0.88 MHz peak
        - +0.11 MHz

   The shift does not grow with the tone's level, so at -60 dBm the function
   figure is set less by a steady pull than by how the tone disturbs the LO
   while it is still settling from enable (the LO rises by about 10 MHz
   between 15 and 65 ns) and by the FM at the IF that the 50 ns window does
   not average out. A tone source of zero amplitude gave the quiet run's LO
   exactly. The table's runs used trtol 1000 and had 25338 to 25342 time
   points each, against 25339 for the chain run with the default trtol,
   and the first set of runs with the default trtol scattered as much
   (+2.09, +0.75 and +1.20 MHz), so the time grid is not the cause. The row
   is met in the CI run of commit be2afc0 (0.414 MHz at tt) by one draw of
   this scatter, and its margin is not known. It stays open in the pending
   list (``function_scatter``).

   A later window does not help. The chain runs at tt (code 37, vtune
   0.938 V, merged varactors of the next note) were repeated for 200 ns
   without the tone, with it at -66, -60 and -54 dBm, and at -60 dBm with
   noopiter (*scratch*). Read over 10 ns windows, the quiet LO rose from
   2417.1 MHz at 10 ns to 2427.2 MHz at 60 ns and fell to 2422.8 MHz by
   150 ns. The four tone runs followed the same course, 0.1 to 4.0 MHz
   above it from 70 ns on and in no order of the tone's level. Over 150 to
   200 ns their LO shifts were +2.8, +2.2 and +3.2 MHz at -66, -60 and
   -54 dBm and +3.1 MHz with noopiter, each larger than over 50 to 100 ns.
   Over that course rf_tail, the tail drain and the source common mode
   moved by less than 0.3 mV, the I/Q lead stayed at
   92.7 to 92.9 degrees and the LO amplitude within 0.1 %; vtrim went from
   793.4 mV at 10 ns to 789.7 mV at 150 ns, and the bank gates carried
   1 to 2 mV of wander in their 10 ns means.

   The same decks were then run for 100 ns with diagnostic changes that are
   not in the design (*scratch*, tt, code 37). The table gives the LO
   shift over 50 to 100 ns of each tone run from the quiet run of the same
   variant, at -66, -60 and -54 dBm:

   .. list-table::
      :header-rows: 1

      * - Variant
        - LO shifts (MHz)
      * - as drawn (200 ns runs above)
        - +1.37, +0.15, +0.81; +1.42 at -60 dBm with noopiter
      * - vtrim held at 789.9 mV by an ideal source
        - -0.03 at -60 dBm with noopiter
      * - 1 pF from the trim wells (wtrim) to vss
        - +1.70, +1.54, +1.74
      * - 2 pF from wtrim to vss
        - +1.08, -0.19, +1.44
      * - 5 pF from wtrim to vss
        - -0.21, -0.34, -0.16
      * - 5 pF from vtrim to vss
        - -0.52, +0.81, -0.09
      * - wells on vtrim without their 5 kohm, vtrim on 16 kohm and 5 pF
        - +0.81, +1.33, +0.48; the quiet run with noopiter read +0.31

   With vtrim held, the quiet LO still rose by 11 MHz to 80 ns and fell by
   3 MHz to 180 ns, so vtrim does not set that course, but the tone run then
   followed the quiet one within 0.15 MHz in every 10 ns window. So the
   runs part through vtrim, whose 26 kohm source the trim wells load; the
   wells also couple 2.4 fF from each source. A capacitor on the wells
   narrowed the scatter only at 5 pF, in a single set of runs, and the wells
   straight on a 5 pF vtrim did not, so no change was made. A vtrim of low
   impedance at all frequencies, a buffer whose offset then enters the trim
   law, is the next step.

Time step
   The receiver's transients cap the time step at 4 ps, and most steps of a
   run sit at the cap, so the cap sets its time. On the tuning reach deck at
   ss, -20 C, 1.98 V and vtune 0.3 V (30 ns, KLU, LO read over 15 to 30 ns;
   *scratch*), 4, 6 and 8 ps gave 2.34547, 2.34427 and 2.34197 GHz in 67,
   47 and 43 s, so a 6 ps cap would have cut the transients' time by about
   30 %.
   ``signoff sim signoff/astriq.toml chain --corner tt`` with it gave a
   function figure of 0.63 MHz, which is inside the scatter of the previous
   note, so that run tells nothing of the step. The cap stays at 4 ps, the
   step with which the rows were met.

Simulation time
   The CI runs of commits be2afc0 and 78bffff took 50.5 and 44.2 minutes, of
   which the receiver's transients took about 14100 s of one core each
   (file times of the second run's decks and logs). With ``rusage all`` on a
   15 ns run of the receiver at tt and code 37 (*scratch*), 28.9 s of
   analysis held 20.9 s of device evaluation, 2.5 s of factoring and 0.6 s
   of solving, over 4092 time points and 15849 iterations. With the 60
   varactors of the extracted core replaced by fixed 20 fF capacitors, the
   same run took 8.4 s, with 5.4 s of evaluation. So the 60 cap_var_lvt, each
   a charge expression with log(cosh()) and a bias-dependent gate resistance,
   took about three times the evaluation time of the rest of the receiver.

   The units of one bank share all three nets, and ngspice applies an
   instance's m to every element inside the kit's subcircuit. In an AC run
   of the kit's model, one unit with m=4 drew the same current as four units
   to six digits at gate biases of 0, 0.6 and 1.2 V
   (``tests/test_merge_varactors.py``). ``tools/merge_varactors.py`` writes
   Magic's netlist of the core with each bank's units as one instance with
   m, 16 instances in place of 60, and copies every other line, all of
   Magic's wiring capacitance with it. The receiver's configuration names
   that netlist as the core's extracted netlist; the sign-off command checks
   that it matches the schematic. The core configuration still simulates
   Magic's netlist as written.

   On the 60 ns trim run at tt and code 37 (*scratch*), Magic's netlist took
   95 s and read the LO at 2397.44 MHz, the merged one 56 s and
   2397.07 MHz (-0.016 %). The difference is the time step's: the same bank
   merged with the kit's own vm multiplier and the two fixed 0.15 fF
   terminal capacitors added back, the same equations, read 2396.58 MHz.
   Merging the transistors' fingers instead saved 7 % (88 against 95 s on
   that run), but the kit scales its corner threshold shift with the width
   of an instance, so a merged transistor is not the device that Magic
   extracts, and the fingers stay apart.

   In a mismatch sample the units of a bank now share one draw at the
   unit's sigma, which is twice the sigma of a bank of four independent
   units (1.7 times for the tuning bank's three). The quadrature bench thus
   overstates the banks' part of the phase error.

   The CI run of commit c5fc8ab took 25.5 minutes against 44.2 minutes for
   commit 78bffff, with about 7400 s of receiver transients against 14100 s
   (file times of its decks and logs). Its figures moved little: conversion
   gain 12.17, 13.02 and 8.73 dB against 12.14, 13.04 and 8.93 dB, I/Q phase
   error 2.61, 2.13 and 2.62 degrees against 3.11, 2.14 and 2.31, and
   function 0.256, 0.183 and 0.308 MHz against 0.414, 0.224 and 0.273 MHz at
   tt, ss and ff.

Enable settling on the extracted core
-------------------------------------

The last sign-off run read the trimmed LO over 15 to 30 ns after enable,
but its own 400 ns start-up runs showed the LO still rising after that:
2398.9 MHz at 20 ns and 2412.7 MHz at 380 ns at tt, and 2473.6 against
2493.7 MHz at ss, where the trimmed LO thus settled 3.5 % above
2.41 GHz while the trim bench read 0.9 % (startup and trim, sign-off run of commit 93b6849).
The mismatch samples drifted by up to 4 % within 60 ns at mid code, which
left 12 of 20 quadrature runs with a fit window that the record did not
cover. A receiver run of 200 ns with the main nodes saved (*scratch*, at
the trimmed codes) showed three causes:

vbp_load kicked at enable
   The rails and drains rise at enable and kick vbp_load through the load
   gates and the coupling capacitors, by 40 mV at tt and 64 mV at ss, and
   the 50 uA diode took about 20 ns to bring it back. The load diode is now
   20 units at 200 uA, copied 1:4 from the same NMOS diode, and vbp_load is
   back within 1 mV at 10 ns (*scratch*). It costs 0.27 mW.

Hold offset on the extracted core
   The hold replica was trimmed on the schematic. On the extracted core the
   running sources sat 20 mV (tt), 25 mV (ss) and 21 mV (ff) above hold, and
   that step reached the bank gates through the coupling MIMs. The replica
   load is now l = 1.25 um instead of 1.7 um, and the sources run within
   2 mV of hold at the three corners (*scratch*, extracted core).

Slow ladder taps
   The ladder carried 10 uA, so its upper taps sat behind 60 to 70 kohm, and
   the four bank gates on one tap could only relax together through it. A
   deck of the bias block with the sixteen bank gates modelled (their R_b,
   MIM and varactors, the sources and wells held) and 16 fC put on every
   gate at once (*scratch*, tt) gave the slowest relaxations below. The
   ladder now carries 160 uA on the same current density in its diode, and
   the bank resistors are 64 kohm, the shortest that keeps 2 pi 40 MHz R_b
   C_ac at 10.3 at ff, where both R_b (57 kohm) and C_ac (0.72 pF) are
   lowest. The ladder costs 0.27 mW more.

   .. list-table::
      :header-rows: 1

      * - Ladder and R_b
        - Gates on vb_trim1
        - Gates on vb_trim3
        - Gates on vb_tune
      * - 10 uA, 80 kohm
        - 128 ns
        - 427 ns
        - 363 ns
      * - 160 uA, 80 kohm
        - 81 ns
        - 123 ns
        - 113 ns
      * - 160 uA, 64 kohm
        - 71 ns
        - 108 ns
        - 101 ns

   The wider ladder resistors (w = 5.73 um) spread differently over the
   corners: with the same taps at tt, the upper taps sit 19 mV higher at ss
   and 22 mV lower at ff than before (*scratch* operating points).

After the three changes the sources and taps are within 2 mV of their final
values by 30 ns, and the
LO at the trimmed code read over 15 to 30 ns lies 0.18 % (tt), 0.35 % (ss)
and 0.1 % (ff) below its value at 80 to 120 ns (*scratch*, 150 ns runs of the
receiver with the extracted core). What is left follows rf_tail, which
enable pulls about 3.5 mV low and which recovers in about 15 ns as the
LNA output recovers behind C2. The trim bench now reads its error over the
last 20 ns of a 150 ns run at the chosen code, and the start-up bench
prints how far the 15 to 30 ns reading lies from its final LO
(``short_reading_offset_pct``).

Bias time constants
   Every bias node that enable disturbs, with the time constant in which it
   recovers. The slowest, the bank gates on the upper taps at ss, sets the
   start-up run at 650 ns, five times 128 ns.

   .. list-table::
      :header-rows: 1

      * - Node
        - Time constant
        - From
      * - bank gates on vb_trim3 and vb_tune, with their taps
        - 108 ns (tt), 128 ns (ss), 88 ns (ff)
        - the bank deck above, at each corner (*scratch*)
      * - bank gates on vb_trim1 and vb_trim2
        - 71 ns (tt), 83 ns (ss), 60 ns (ff) on vb_trim1
        - the bank deck above (*scratch*)
      * - vtrim
        - about 34 ns: (10 + 16) kohm times 1.3 pF. The first filter,
          (50 + 16) kohm times 3.3 pF, took about 210 ns
        - sizes
      * - rf_tail and tail_ref
        - about 15 ns, following the LNA output behind C2
        - the receiver run above (*scratch*)
      * - LNA bias nodes and output
        - within 1 % in 12 ns or less at tt, ss and ff
        - lna_enable, signoff run
      * - vbp_load
        - within 1 mV at 10 ns
        - the receiver run above (*scratch*)
      * - wtrim, wtune
        - about 2 ns: 5 kohm times their 0.27 and 0.06 pF of wiring, behind
          vtrim and the vtune pin
        - sizes and the extracted netlist
      * - vbn
        - about 1.4 ns: 1.4 kohm times 1 pF
        - sizes
      * - hold
        - held by the replica in power-down and off the sources once enabled
        - the circuit

Ladder source on vbp_dac
   The first 160 uA ladder source was 128 DAC units (w = 256 um, l = 4 um)
   on vbp_dac. Their 8 pF or so of gate slowed vbp_dac, which also feeds the
   LNA reference, and the LNA then settled in 38.6 ns at ss against 20 ns
   (lna_enable, full sign-off run of the working tree before commit
   5478fca). The ladder source now has its own PMOS diode,
   fed by an NMOS copy of the load bias's diode, and the LNA settles in
   3.2 ns at ss (``signoff sim signoff/astriq.toml lna_enable --corner ss``).
   Units of l = 1 um or 0.5 um on vbp_dac would have loaded it less, but
   they carried 1.2 to 1.4 times the current and halved the taps'
   temperature coefficient (*scratch* operating points), so they were not
   used.

Trim procedure at ss
   On the extracted receiver at ss the procedure ran codes 32, 50, 47 and
   46 and stopped at 46, 0.88 % above 2.41 GHz by its own 15 to 30 ns
   readings and 1.38 % by the settled reading (trim, the same run). The LO
   at ss bends sharply near the target: 0.95 % per code from code 32 to 46
   and 0.27 % per code from 46 to 50, so the secant through codes 32 and 50
   overshot. The procedure was replayed on that run's readings at tt, ss
   and ff (*scratch*, ln f interpolated linearly between the measured
   codes) for design slopes from 4e-3 to 1.6e-2 per code and curvatures
   from -3e-4 to 1e-4. A slope of 7.0e-3 with a curvature of +5e-5 found
   the best code at all three corners (37, 45 and 30), where the law fitted
   at tt alone (7.2e-3 and -1.8e-5) missed ss by one code. The trim runs now
   last 60 ns and read the LO over 40 to 60 ns, after the tail bias has
   recovered.

Mismatch samples still drift
   In mismatch sample 2 at tt (mid code) rf_tail started 32 mV below its
   power-down value at 5 ns and rose by 31 mV over the first 80 ns, and the LO
   with it from 2.19 to 2.29 GHz. The ladder, vbp_load and hold changes left
   this unchanged (*scratch*, 120 ns runs with that sample's seed). Whether the
   LNA's output level at enable causes it in that sample has not been
   checked. The quadrature bench now places its tone 40 MHz above
   the LO read over its fit window, in a run identical to the tone run.
   With that bench 17 of the 20 samples gave a value (the same run): a mean
   of +1.2 degrees and a sigma of 8.6 degrees, -24.8 to +27.1 degrees at
   3 sigma against the stretch row's 5 degrees. Cell I led cell Q by 82 to
   102 degrees in all 17, so none flipped the sequence. Samples 2, 3 and 18
   gave no IF tone within 25 % of 40 MHz, because their LO still moved over
   the fit window. In the CI run of commit f60eb70 all 20 gave a value, from
   -20.5 to +26.3 degrees at 3 sigma, with cell I leading by 78 to 99
   degrees. No change of the coupling was tried in this revision.

Settling within 20 ns of enable
-------------------------------

The landed core's bank gates relaxed through their 64 kohm resistors in 71
to 128 ns, so the start-up runs lasted 650 ns and the LO over 15 to 30 ns
sat 0.76 % below its final value at ss. We first traced what moves after
the enable edge, in 200 ns receiver runs of the landed extracted core at
the trimmed codes, 1.8 V and 27 C, with the main nodes saved (*scratch*,
tt code 37 and ss code 46):

- rf_tail dips by 16 mV at 0.8 ns, when the tail devices form their
  channels, comes back to 4 mV low within 2 ns through R2 and then creeps
  up over 50 ns with the LNA output, which rings down over about 50 ns
  after its own enable kick (the low-frequency loop of the AC-coupled
  feedback). The pair sources follow the tail current, 7 mV high at 5 ns,
  and the bank gates follow the sources through their MIMs.
- vtrim rises by 3 to 4 mV through the trim wells and decays with
  26 kohm times 1.3 pF.
- The bank gates, and the ladder taps that they push current into, carry
  what is left for 100 ns.

With rf_tail held by an ideal source (a diagnostic run) the LO over 15 to
30 ns lay within 0.16 % (tt) and 0.05 % (ss) of its value at 100 ns, so
rf_tail was the main lever.

Tail servo in place of R2
   R2 at 10 kohm made rf_tail worse, not better. The kick then decays with
   R2 times C2 (23 ns), and C2 passes the LNA output's slow settling on to
   rf_tail as that time constant times its slope. rf_tail was still 3 to
   4 mV low at 15 to 20 ns and the LO 0.5 % low at tt (*scratch*), also with
   R2 shorted by the one-shot and with the LNA's bias chain at four times
   its current, which settled ib_lna but not the LNA output. Shorting the
   LNA's two bias resistors during the one-shot did not settle its output
   either.

   rf_tail now takes its DC from tail_ref through a transconductor (bias
   block, tail servo): a symmetrical OTA whose output is the difference of
   its two drain currents, so its offset does not depend on its tail
   current. It senses rf_tail through 20 kohm, because with the sensing gate
   on rf_tail directly its mirrors still passed about 1 mS at 2.41 GHz and
   the LNA gain in the chain fell from 16.1 to 15.6 dB at tt (``signoff sim
   signoff/astriq.toml chain --corner tt``, first servo). A first servo with
   pfet_01v8 mirrors sat at 0.1 V (that device's threshold is near 1 V at
   l = 0.5 um), and a five-transistor OTA with lvt devices had 5 to 23 mV of
   offset, because its tail source ran out of headroom at ss. The
   symmetrical OTA holds rf_tail 0.6 to 2.4 mV above tail_ref at seven
   supply, temperature and process points (*scratch* operating points). Its
   loop has 41 to 42 dB of DC gain and a phase margin of 65 to 71 degrees
   (``signoff sim signoff/astriq.toml tail_loop --corner tt,ss,ff``, project
   row tail_servo_stability). It costs 0.36 mW.

   The tail nodes themselves cannot be held at their running values in
   power-down as the sources are: a tail device whose gate sits at rf_tail
   conducts as soon as its drain is above its source, so its channel charge
   must change at enable, and the servo takes that charge up instead.

vtrim
   The vtrim filter capacitor is 10 pF instead of 1.3 pF, which keeps the
   well kick within 0.8 mV and holds vtrim stiff at the IF.

Bank bypass
   A one-shot in the core (an RC delay of 24 kohm and 0.4 pF into a NOR with
   en_n, and two inverters) ties each bank gate to its ladder tap for the
   first 6 ns (ff) to 10 ns (ss) after en, while the amplitude builds. The
   switches had to stay small. LO over 5 ns windows against its value at
   100 ns, trimmed codes (*scratch*):

   .. list-table::
      :header-rows: 1

      * - Bypass
        - tt at 15 / 20 / 30 ns
        - ss at 15 / 20 / 30 ns
        - Note
      * - none (servo, 10 pF on vtrim)
        - -0.02 / -0.02 / 0.00 %
        - -0.25 / -0.22 / -0.15 %
        - gates 2 to 3 mV high at ss for 100 ns
      * - switches of 1 to 8 um, pulse 12 to 17 ns (R2 10 kohm)
        - LO -13 % during the pulse
        - taps +29 mV at release
        - channel charge of the switches; settled in 90 ns
      * - switches at a tap of R_b, 2.5 kohm from the gate
        - +0.13 / +0.05 / +0.01 %
        - -0.05 / -0.12 / -0.13 %
        -
      * - NMOS 1 um, PMOS 4 um
        - +0.27 / +0.13 / +0.04 %
        - +0.09 / -0.05 / -0.11 %
        - taps +20 mV at release
      * - pulse 10 to 17 ns
        - +0.37 / +0.16 / +0.03 %
        - +0.26 / +0.01 / -0.10 %
        - the release at ss falls into the window
      * - NMOS 0.42 um, TG 0.42 and 2 um, PMOS 1 um at the gate (kept)
        - +0.12 / +0.04 / +0.01 %
        - -0.05 / -0.11 / -0.11 %
        -

   A strong switch loads the cell at the LO, so the amplitude jumps when
   it opens, and its channel charge kicks the tap, which then feeds the
   gates for a few ns. A single MOS across a node with 100 mV of LO swing
   also pumps its DC by a few mV whatever its width, so trim1's NMOS
   leaves its gates up to 7 mV high, relaxing through R_b over 100 ns at
   a small share of the LO.

   With the PMOS switches the plain Newton solve of the operating point
   overflowed a varactor in most runs, and the sparse solver's try then
   took 2.6 times as long. A ``.nodeset`` on the one-shot's outputs
   (pulse and bypass low, bypass_n high, as in both power-down and
   operation) removes it in the receiver, core and LNA testbenches.

Bias time constants after the change
   From 150 ns runs of the receiver with the extracted core at the trimmed
   codes, 1.8 V and 27 C (*scratch*, the netlist of the chain bench's
   run):

   .. list-table::
      :header-rows: 1

      * - Node
        - After the edge
        - LO share from 15 ns
      * - bank gates
        - tied to their taps for 6 to 10 ns; then up to 7 mV (trim1) and
          4 mV (trim2) above final, relaxing through R_b in 70 to 130 ns
        - within 0.1 %
      * - ladder taps
        - kicked 10 to 15 mV by the switches at release, back within 3 mV
          in 10 ns and 1 mV in 20 ns
        - through the gates only
      * - rf_tail
        - within 1 mV from 5 ns (servo loop crossing near 90 MHz); a last
          0.8 mV over 100 ns follows the LNA output at tt
        - about 0.05 %
      * - tail_ref, vbp_dac
        - within 0.5 mV; vbp_dac moves 0.7 mV at ss for about 50 ns, kicked
          through vbn by the LNA's sink at enable
        - about 0.02 %
      * - vbn
        - 3.8 mV low at ss, back within 0.5 mV in 30 ns
        - through vbp_dac
      * - LNA output, ib_lna, follower gate
        - 4 to 6 mV over about 50 ns, the LNA's low-frequency loop
        - through the servo only
      * - vtrim
        - within 0.8 mV
        - within 0.03 %
      * - vbp_load
        - within 1 mV at 10 ns
        -
      * - pair sources
        - within 3 mV at 15 ns and 1 mV at 50 ns
        - through the gates

   The LO over 15 to 30 ns lies +0.10 % (tt), -0.15 % (ss) and +0.04 % (ff)
   from the final value of the start-up bench's 100 ns run, whose final
   values come from its last 20 ns (startup bench, CI run of commit
   bb35390). Against a 150 ns run the offset at tt is +0.13 %. The
   start-up time is now 9.2 ns (tt), 12.0 ns (ss) and 7.5 ns (ff) (the same
   run), against
   2.1 to 2.7 ns before, because the LO runs 1 to 3 % low while the bypass
   holds the gates; it stays within the specification's 20 ns.

R2 and the LNA gain in the chain
   The chain bench's lna_gain_db with R2 at about 2 kohm was 16.1, 17.1 and
   13.7 dB at tt, ss and ff (CI run of commit c5fc8ab), and with the servo
   it is 16.36, 17.28 and 13.95 dB (CI run of commit bb35390). lna_ac gives 16.46 dB at tt with R2 and 16.68 dB with
   the servo on the same extracted core (``signoff sim ... lna_ac --corner
   tt``), and S11 is -16.8, -11.5 and -18.6 dB at tt, ss and ff.

Function figure after the change
   ``make level`` (the extracted core, trimmed at tt to code 37) gives LO
   shifts between the tone and quiet runs of +0.002, -0.012 and -0.118 MHz
   at -66, -60 and -54 dBm, within the 0.25 MHz aim, and they now follow
   the level (-0.30 MHz at -50 dBm, -3.1 MHz at -40 dBm). The scatter of
   the landed design (-0.17 to +2.09 MHz) is gone with the stiff vtrim
   and the settled bias.

Tuning reach
   vtune 0.3 to 1.5 V must cover the drift at the trimmed code with 3 % to
   spare on each side at the twelve reach points. With three tuning units
   the worst points were ss at 1.62 V and 85 C (1.25 % above 2.41 GHz at
   vtune 1.5 V), ff at 1.62 V and 85 C (2.0 %) and ss at 1.98 V and -20 C
   (2.9 % below at 0.3 V), from 30 ns runs read over 15 to 30 ns at codes
   near the trim (*scratch*). Attempts:

   - four tuning units: every point but ss, 1.62 V, 85 C reached 3 %, but
     code 63 at ss gave 2.3966 GHz, below 2.41 GHz, so the trim range row
     would fail at ss (*scratch*);
   - four tuning units and three in trim3 (kept): code 63 at ss gives
     2.4212 GHz (trim range margin 0.47 %), and the worst reach point is
     ss, 1.62 V, 85 C at 1.86 % (CI run of commit bb35390);
   - that, with the tuning tap 33 mV higher: code 63 at ss fell to
     2.3961 GHz (*scratch*).

   At ss the LO at the trimmed code drifts from +2.7 % (1.98 V, -20 C) to
   -4.9 % (1.62 V, 85 C), a span of 7.6 %, against a tuning range of about
   16 %, and every unit of tuning capacitance that widens the range also
   pulls code 63 at ss toward 2.41 GHz. The 3 % at that point needs a
   smaller drift or more trim range at ss, and stays open in the pending
   list. Drift and range at each point (reach bench, ``signoff sim
   signoff/astriq.toml reach`` on the commit before bb35390, whose margins
   the CI run of bb35390 repeated to the last digit):

   .. list-table::
      :header-rows: 1

      * - Point
        - Drift at vtune 0.9 V
        - vtune 0.3 / 1.5 V (GHz)
        - Margin
      * - tt, 1.62 V, -20 C
        - +0.55 %
        - 2.2595 / 2.6310
        - 6.24 %
      * - tt, 1.98 V, -20 C
        - +1.54 %
        - 2.3021 / 2.6845
        - 4.48 %
      * - tt, 1.62 V, 85 C
        - -2.70 %
        - 2.1548 / 2.5237
        - 4.72 %
      * - tt, 1.98 V, 85 C
        - -1.28 %
        - 2.2016 / 2.5913
        - 7.52 %
      * - ss, 1.62 V, -20 C
        - +2.09 %
        - 2.2565 / 2.6710
        - 6.37 %
      * - ss, 1.98 V, -20 C
        - +2.70 %
        - 2.3036 / 2.7293
        - 4.42 %
      * - ss, 1.62 V, 85 C
        - -4.86 %
        - 2.0847 / 2.4548
        - 1.86 %
      * - ss, 1.98 V, 85 C
        - -3.95 %
        - 2.1333 / 2.5221
        - 4.65 %
      * - ff, 1.62 V, -20 C
        - -0.14 %
        - 2.2802 / 2.5730
        - 5.38 %
      * - ff, 1.98 V, -20 C
        - +0.86 %
        - 2.3151 / 2.6168
        - 3.94 %
      * - ff, 1.62 V, 85 C
        - -2.31 %
        - 2.1999 / 2.5001
        - 3.74 %
      * - ff, 1.98 V, 85 C
        - -0.58 %
        - 2.2447 / 2.5640
        - 6.39 %

Start-up under mismatch
   ``make startup-mismatch`` runs the start-up bench at ss (1.62 V, -20 C)
   over 20 fixed-seed mismatch samples (``tables/startup_mismatch.txt``).
   Each sample trims for itself, to codes 41 to 55. The nominal point
   settles in 12.0 ns with the 15 to 30 ns reading 0.15 % below its final
   LO. Over the samples the start-up time is 11.3 to 41.2 ns, and samples
   7, 12, 13 and 20 take 41.2, 35.0, 29.1 and 27.3 ns, beyond the
   specification's 20 ns, which binds only the nominal point. Their 15 to
   30 ns readings lie -1.5 to +1.1 % from the final LO, and every sample
   ends in the designed sequence (cell I leads by 84.8 to 96.4 degrees).

   Mechanism (150 ns runs of samples 7 and 20 with the bias and LNA nodes
   saved, *scratch*): in power-down the LNA output sits on its hold
   replica, a 1/36 copy of the CS stage and a 1/8 copy of the follower,
   and in these samples the replica's own mismatch puts it 100 to 230 mV
   from the output's running value (sample 7: 607 mV held, 380 mV at
   130 ns and still falling; sample 20: 431 mV held, 526 mV at 130 ns).
   The output then walks to its running value through the LNA's
   low-frequency loop over more than 100 ns, at up to 4 mV/ns, and C2
   passes that slope to rf_tail, where the servo's 1.2 mS leaves an error
   of C2 times the slope over its transconductance: rf_tail sat 11 mV below
   its final value at 15 ns in sample 7 and 2 mV above it in sample 20, and
   the tail current and the LO follow. This is the mechanism of the landed
   design's sample 2 as well, whose rf_tail started 32 mV low: R2 then
   passed the same slope. The fix belongs to the LNA's hold (a replica that
   matches the stage, with larger and longer devices, or no output hold
   for the servo to absorb) and is open in the pending list.

Simulation time after the change
   The CI run of commit bb35390 on a clean clone took 22.4 minutes on
   8 cores (155 minutes of CPU time), with 1194 s in the receiver's spec
   check and 122 s in the core's, against 25.5 minutes for commit c5fc8ab
   with the trim shared through a cache. Every bench now trims for itself,
   and the shorter runs pay for it: 30 ns for each trim, tuning and reach
   run instead of 60 ns, 70 ns for the chain's runs instead of 100 ns and
   100 ns for the start-up run instead of 450 to 650 ns. With the
   one-shot's starting guess 3 transients needed a second solver try.

Gain on the extracted core
--------------------------

The drawn core lost about 4 dB of conversion gain against its schematic, and
ff lost another 3 dB against tt. Before changing the core we took the
extracted receiver apart with current probes. Every run in this section is a
*scratch* transient of the whole receiver with Magic's netlist of the core
(commit aaeb278 unless a change is named), a -60 dBm tone 40 MHz above the LO
read from a 30 ns run without it, and 0 V sources in series with the tail,
switch and pair fingers of both cells. Figures are fitted over the last two
IF periods of a 70 ns run. The codes are those that the CI run of commit
bb35390 trimmed to (37, 48 and 29 at tt, ss and ff, vtune 0.9, 0.817 and
0.927 V), and the chain's gain falls by about 1.45 dB for every 10 % that the
LO rises at a fixed circuit, so variants are compared at the same LO,
interpolated in ln f between two codes.

Where the down-converted current goes
   Commutation is the IF current out of the switches (the difference of the
   two switch currents) over 2/pi of the tail's RF current, and the source IF
   impedance is the source IF voltage over that current.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematic tt
        - Extracted tt
        - Extracted ss
        - Schematic ff
        - Extracted ff
      * - Code, LO (GHz)
        - 20, 2.505
        - 37, 2.412
        - 48, 2.379
        - 12, 2.490
        - 29, 2.420
      * - Tail current, mean (mA)
        - 0.90
        - 0.89
        - 0.73
        - 1.04
        - 1.07
      * - Tail RF transconductance (mS)
        - 5.9
        - 6.4
        - 5.8
        - 6.3
        - 6.9
      * - Commutation
        - 17 %
        - 28 %
        - 32 %
        - 11 %
        - 22 %
      * - Source IF impedance (ohm)
        - 1690
        - 596
        - 593
        - 2122
        - 612
      * - Core gain (dB)
        - +0.86
        - -3.25
        - -3.20
        - -0.34
        - -4.39
      * - LNA gain in the chain (dB)
        - 16.37
        - 16.35
        - 17.28
        - 14.14
        - 13.95
      * - Chain (dB)
        - 16.75
        - 12.54
        - 13.34
        - 13.38
        - 9.12

   The tail carries 0.73 to 1.07 mA, not the 1.4 mA that its comment gave.
   Its diode reference sits at about 0.85 V of Vds while the tail's drain
   sits 0.3 to 0.7 V up, and at l = 0.15 um the drain-induced shift of the
   threshold takes a third of the current. The tail's RF transconductance
   is 5.8 to 6.9 mS, not 14 mS. Neither is the gain's limit. A tail 12 %
   stronger (the reference 19 % wider, with regular-threshold switches)
   read the same gain at the same LO within 0.1 dB at ff.

   The loss is in how the cell turns the commutated current into a source
   voltage. The schematic commutates even less of the tail's RF current than
   the drawn core, 11 to 17 %, but its sources present 1.7 to 2.1 kohm. The
   drawn core commutates 22 to 32 % into about 600 ohm.

What sets the source IF impedance
   With the switch current counted as it leaves the source, a resistor
   would read 180 degrees between the source IF voltage and the switch IF
   current. The extracted core reads 75 to 105 degrees in every run, so its
   impedance is almost wholly reactive, and the schematic reads 130 to
   139 degrees. At 40 MHz
   600 ohm is about 6.6 pF across the sources, far more than the banks
   present at the IF (the four banks on a source, each a 0.8 pF MIM in series with its
   varactors, present 4 to 11 kohm at 40 MHz). The IF current that the switches
   pass leaves through the pair on the extracted core (the pair's IF
   current is 90 to 93 % of the switches', against 67 to 77 % on the
   schematic), and it reaches the drains, whose IF voltage is 590 to 770 ohm times the pair's IF
   current, close to RL. The
   sources themselves do not follow RL: RL 25 % longer moved the source IF
   impedance from 454 to 471 ohm. The impedance follows the capacitance on
   the cell's fast nets instead, from 2.1 kohm with none (the schematic) to
   612 ohm with Magic's, and 824 ohm with only the bank gates' wiring
   removed. We read it as the cell's timing: an IF imbalance of the switch
   currents is integrated into the time each source takes to reach the
   point where the pair turns over, and the faster the cell moves its nodes
   at the LO, the more of that timing shows as source voltage. We have not
   put this in a closed form.

Switches over a cycle
   s1's gate is m1's drain and its drain m1's source. Its region over the
   last two IF periods, from its own Vth and Vdsat in the run:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Vgs (V)
        - Vth (V)
        - Off
        - Triode
        - Saturation
      * - tt, lvt switches
        - 0.64 to 1.21
        - 0.66
        - 8 %
        - 48 %
        - 45 %
      * - ss, lvt switches
        - 0.68 to 1.21
        - 0.74
        - 19 %
        - 45 %
        - 36 %
      * - ff, lvt switches
        - 0.60 to 1.18
        - 0.53
        - 0 %
        - 52 %
        - 48 %
      * - tt, regular switches
        - 0.70 to 1.24
        - 0.81
        - 27 %
        - 28 %
        - 44 %
      * - ss, regular switches
        - 0.74 to 1.23
        - 0.86
        - 29 %
        - 30 %
        - 41 %
      * - ff, regular switches
        - 0.68 to 1.23
        - 0.75
        - 23 %
        - 25 %
        - 52 %

   With lvt switches at ff (85 C) the threshold falls to 0.53 V, below the
   lowest Vgs of the cycle, and both switches conduct all the time, in
   triode for half of it. Regular-threshold switches turn off for a quarter
   of each cycle at every corner.

Wiring, net by net
   Magic's capacitance was removed from one group of nets at a time (ff,
   gain at 2.42 GHz interpolated between two codes):

   .. list-table::
      :header-rows: 1

      * - Nets
        - Magic's capacitance per net
        - Core gain
        - Chain gain
      * - drains lo_*
        - 17 fF
        - +0.73 dB
        - +0.69 dB
      * - loads load_*
        - 17 fF
        - +0.61 dB
        - +0.56 dB
      * - bank gates
        - 15 fF, and 35 fF to the source
        - +0.78 dB
        - +0.66 dB
      * - sources if_*
        - 30 fF outside the bank gates
        - +0.50 dB
        - +0.58 dB
      * - tails and feet
        - 18 and 19 fF
        - +0.19 dB
        - +0.43 dB (at code 29, same LO)
      * - all of them (the schematic)
        -
        - about +4 dB
        - about +4 dB

   The 35 fF from each bank gate to its source is Magic's count of the MIM's
   met4 top plate over its met3 bottom plate (the capm layer does not
   shield it in the tech file), in parallel with the 0.8 pF MIM. Removing
   just that part moved the gain by 0.1 dB at ff.

Resistor corner and temperature
   At ff (1.98 V), with the chain's LNA and core read separately at
   2.42 GHz:

   .. list-table::
      :header-rows: 1

      * - Change from ff
        - LNA
        - Core
        - Chain
      * - typical resistors instead of low
        - +0.49 dB
        - +0.39 dB
        - +0.87 dB
      * - 27 C instead of 85 C
        - +1.4 dB
        - +2.0 dB
        - +3.4 dB

   The resistor corner is worth less than 1 dB. The temperature is the
   larger part, in both stages. The LNA's CS runs near weak inversion, so
   its gm at a fixed current falls as 1/T. In the core, mobility and the
   switches' threshold fall together, so the cell is slower and its
   switches never turn off.

What a faster cell would need
   At a fixed circuit the chain loses about 1.45 dB for every 10 % of LO.
   To reach 13 dB at ff with the LNA held at its tt gain, the core needs
   about -2.6 dB there against -4.39 dB, so the cell must run as if its LO
   were about 12 % lower against its own speed: about 12 % less capacitance
   for the same transconductance on its drain, load and source nets, which
   is most of Magic's wiring on them, or another lever of the same size.
   The switches' threshold is one: regular-threshold switches gave
   +0.9 dB at ff, +0.75 dB at tt and +0.8 dB at ss at the same LO. These
   did not help at the same LO: a 25 % longer RL (+0.1 dB), a 12 % stronger
   tail (+0.1 dB), switches 1.5 times wider (+0.15 dB), switches at
   l = 0.25 um (-0.5 dB), coupling MIMs of 50 fF (+0.17 dB, but 3.7 degrees
   of I/Q error) and PMOS loads half as wide (5.5 degrees of I/Q error).

The LNA's parts
   lna_ac on the extracted receiver, one change at a time (*scratch* AC runs):

   .. list-table::
      :header-rows: 1

      * - Change
        - tt
        - ff
      * - none
        - 16.80 dB
        - 14.21 dB
      * - CS switch shorted
        - +1.14 dB
        - +1.15 dB
      * - tail servo disconnected (rf_tail on 100 Mohm)
        - +0.08 dB
        - +0.06 dB
      * - typical resistors
        -
        - +0.56 dB
      * - 27 C
        -
        - +1.49 dB
      * - low resistors
        - -0.71 dB
        -
      * - 85 C
        - -1.76 dB
        -

   The running core loads the LNA by 0.31, 0.21 and 0.26 dB more than
   lna_ac's operating point at tt, ss and ff (chain lna_gain_db against
   lna_ac gain_db, CI run of commit bb35390). The CS switch is the one part
   worth more than a few tenths of a dB. Without it the power-down must
   turn the cascode off at its gate, which was tried on top of the
   constant-gm bias (LNA without its CS switch, below).

Core changes for gain
   Three changes were tried on the extracted receiver, each from the
   account above (*scratch* runs as above, gain at the same LO):

   - Regular-threshold switches (nfet_01v8 in place of the lvt device, same
     size). At ff their threshold sits at 0.75 V against 0.53 V, so they
     turn off for a quarter of each cycle, commutation rises from 22 to
     34 % and the source IF impedance falls from 612 to 454 ohm. The core
     gained 0.9 dB at ff, 0.75 dB at tt and 0.8 dB at ss. The tail's lowest
     drain voltage fell by only 30 mV (0.31 V at ss). Kept. The hold
     replica's switch became a regular device with them, and its load
     resistor went from 1.25 to 1.15 um, because the running sources
     sat 5, 13 and -2 mV from hold at tt, ss and ff and the start-up
     reading at ss had moved to -0.22 %.
   - A first redraw of the cells (lean gate and comb bars, the coupling
     MIMs contacted by a 0.5 um met4 strip, a wider load channel) took the
     drain nets from 17 to 13 fF and the load nets from 17 to 14 fF, and
     the area from 18911 to 19228 um2. It gained about 0.15 dB at ff and
     0.1 dB at tt at the same LO. Kept.
   - A second redraw stacked the cells about a horizontal axis, so that the
     load rows face each other. It took the drain nets to 10.5 fF, the load
     nets to 7.8 fF, the tails to 9 fF and the feet to 10 fF, but it put
     more on rf_tail (50 against 37 fF), the bank lines and the well nets
     (1915 fF of wiring against 1683 fF), grew the area to 24555 um2 and
     lost the switches' common centroid. At the same LO it lost 0.3 dB at
     ff and about 0.7 dB at tt against the first redraw, although every
     pair coupling of the drain nets had fallen. We did not find the
     cause, and the first redraw stays.

   Wiring per net, from Magic's netlist of each drawing (fF, total to all
   other nets):

   .. list-table::
      :header-rows: 1

      * - Net
        - Landed
        - First redraw (kept)
        - Stacked (not kept)
      * - lo_ip, lo_in
        - 16.9, 17.2
        - 12.9, 13.4
        - 10.6, 10.4
      * - load_ip, load_in
        - 17.0, 17.4
        - 13.9, 14.4
        - 7.8, 7.7
      * - if_ip outside the bank gates
        - 31.3
        - 31.3
        - 27.6
      * - tail_i, foot_i
        - 18.2, 19.0
        - 18.2, 19.0
        - 9.0, 10.1
      * - rf_tail
        - 37
        - 37
        - 50
      * - all nets
        - 1693
        - 1683
        - 1915

LNA bias from a constant-gm reference (not kept)
   The LNA lost 2.6 dB from tt to ff, mostly to temperature: its CS runs
   near weak inversion, so at a fixed current its gm falls as 1/T. We tried
   a beta multiplier (K = 8, commit 150e8a6, since reverted) in place of the fixed 50 uA into ib_lna. Its
   narrow NMOS was the LNA's bias diode unit at the CS current density, with
   a 1.7 kohm res_high_po in the load resistors' width, so that the CS gm
   times RL held over temperature and the resistor corner. Eight tenths of
   its current and 8 DAC units from iref (10 uA) fed ib_lna; with all of it
   from the reference, ss fell 0.9 dB below tt and its S11 was -9.4 dB. It
   had no enable, started through a PMOS that lifted its cascode gates
   until three mirror units out-pulled a weak NMOS, and from all nodes at
   0 V reached 1 % of its current in 9.9, 11.7 and 9.3 ns at tt, ss and ff.
   The LNA decks gave:

   .. list-table::
      :header-rows: 1

      * - Figure (lna_ac, lna_noise, lna_loop, lna_enable)
        - tt
        - ss
        - ff
      * - ib_lna (uA)
        - 52.0
        - 39.7
        - 71.4
      * - CS current (mA), before and after
        - 3.78, 3.79
        - 3.68, 2.93
        - 3.99, 5.20
      * - Gain (dB), before and after
        - 16.68, 16.69
        - 17.49, 16.37
        - 14.21, 15.83
      * - S11 (dB), before and after
        - -16.8, -16.9
        - -11.5, -10.0
        - -18.6, -31.2
      * - NF (dB), before and after
        - 5.17, 5.16
        - 4.14, 4.53
        - 6.49, 5.96
      * - Loop phase margin (deg), after
        - 77.7
        - 75.1
        - 87.3
      * - Enable settling (ns), after
        - 1.37
        - 1.31
        - 10.65

   ff still read 0.86 dB below tt. With an ideal current in its place the
   ff gain peaked near 15.8 dB between 70 and 76 uA and fell above 80 uA,
   so current alone could not close the rest: at equal gm times RL about
   0.36 dB went in the gate swing over rf_in, 0.15 dB from gate to out and
   0.13 dB in the C2 divider. At ss, 1.62 V and -20 C the cascode had
   0.52 V over its 0.12 V Vdsat, and the follower sink, 0.29 V over 0.20 V,
   was the tightest device. At ff, 1.62 V and 85 C the cascode kept only
   40 mV over Vdsat (0.29 V before), and at ss, 1.62 V and 85 C S11 was
   -6.5 dB as before. The LNA current moved 7 to 8 % between 1.62 and
   1.98 V. Over 40 mismatch samples of the bias block ib_lna spread by
   5.5, 6.5 and 4.7 % (one sigma) at tt, ss and ff, mostly from the single
   narrow NMOS, which was about 0.45 dB of LNA gain per sigma at tt by the
   slope of the current sweep (an estimate). All figures in this note are
   from ``signoff sim`` runs of the LNA decks and *scratch* decks of the
   bias block.

   On the whole chain (``signoff sim signoff/astriq.toml chain --corner
   tt,ss,ff`` with the changed core) it gave 13.35, 12.44 and 11.72 dB at
   tt, ss and ff, with the LNA at 16.38, 15.92 and 15.54 dB in the chain,
   against 13.54 and 10.09 dB at ss and ff with the fixed bias (the same
   command on commit bc29194). But the
   function figure went to 0.57 MHz at ss and 0.52 MHz at ff, over the
   0.5 MHz row, against 0.29 and 0.03 MHz with the fixed bias, and the IF
   purity at ff fell from 39.6 to 27.1 dB. At ff the LO wandered by
   6 MHz between 10 and 40 ns after enable. A *scratch* run with the nodes
   saved showed the LNA output 31 mV below its power-down hold (20 mV with
   the fixed bias, whose ff current is lower) and rf_tail rising 4.7 mV
   over the reading window as the output recovered through C2. A 1.6 pF
   capacitor on vbp_dac, whose DAC units had moved to the reference,
   changed nothing. At ss the output hold matched within 0.3 mV and the
   cause of the larger figure was not found. The fixed bias stays, and the
   reference waits for an output hold that tracks the LNA's current.

LNA without its CS switch (not kept)
   On top of the constant-gm bias of the previous note we removed the CS
   switch (commit 9b145d7, later merged and reverted, see the next note). The cascode gate
   got its own node, fed from ib_lna through a pass gate that is on when
   enabled (a 240 um pfet_01v8 in a well on ib_lna and a 60 um lvt NMOS),
   pulled to vss in power-down by a 1 um NMOS. Copies of both pass devices
   on the opposite enable phase return their channel charge at enable, and
   xckick_cascode grew from 22 to 100 fF to charge the gate. The bias diode
   chain and the hold replica lost their switch units with it. The LNA
   decks (``signoff sim``) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - lna_ac gain (dB), with the switch and without
        - 16.71, 17.65
        - 16.37, 17.30
        - 15.86, 16.79
      * - S11 (dB), without
        - -18.9
        - -13.0
        - -18.4
      * - NF (dB), without
        - 5.07
        - 4.44
        - 5.87
      * - Loop phase margin (deg), without
        - 76.9
        - 74.4
        - 86.0
      * - Enable settling (ns), with and without
        - 1.33, 5.85
        - 1.31, 6.89
        - 10.6, 17.7

   The 0.93 dB is there at every corner, but ff settles 2.3 ns inside the
   20 ns row and ff at 1.62 V and 85 C takes 28.9 ns. A small pass gate
   without an RF ground on the cascode gate lost 3 dB at tt, and a 6 pF
   MIM across it took about 20 ns to equalize. The hold replica of the LNA
   output lost its switch unit with the CS stage, and the chain bench
   (``signoff sim``, constant-gm bias and no CS switch) gave 14.32, 13.33
   and 12.72 dB at tt, ss and ff, with the function figure at 0.32, 0.57
   and 0.15 MHz. ff met the gain row, and ss missed the function row.

Core hold replica and the function figure (not kept)
   With that LNA, ss still read 0.57 MHz. Its LO rises by about 3 MHz over
   the 20 to 70 ns reading window in every variant, because the pair
   sources run about 9 mV above the core's power-down hold at ss, and the
   step reaches the bank gates through their MIMs and relaxes through
   64 kohm. The IF fit over two periods reads that drift as a frequency
   error. A shorter replica load lifts hold at every corner, which helps ss
   and costs ff (``signoff sim signoff/astriq.toml chain --corner ss,ff``
   in scratch work trees):

   .. list-table::
      :header-rows: 1

      * - Replica load
        - Function at ss (MHz)
        - Function at ff (MHz)
        - Gain at ss and ff (dB)
      * - 1.15 um
        - 0.571
        - 0.146
        - 13.33, 12.72
      * - 1.05 um
        - 0.507
        - 0.138
        - 13.34, 12.79
      * - 0.95 um
        - 0.449
        - 0.363
        - 13.35, 12.86

   The CI run of commit b87804e (constant-gm bias, no CS switch, replica
   load 0.95 um) gave 14.37, 13.35 and 12.86 dB of conversion gain and
   function figures of 0.28, 0.45 and 0.36 MHz, but the IF purity at tt
   fell to 22.0 dB against the 25 dB row (39.1 dB with the fixed bias), so
   the receiver's sign-off failed and the three changes were reverted
   (commits a8a8f3c, 5610887 and 41f1a98). The purity at tt was not taken
   apart. Both misses come from slow settling after enable seen through a
   50 ns reading, the LNA output against its hold and the core's sources
   against theirs, and they are the next step toward the ff gain.

Results after the change
   The CI run of commit bb57a05 on a clean clone (28.5 minutes on 8 cores,
   with two more ngspice runs sharing the machine) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Conversion gain (dB), landed design
        - 12.56
        - 13.35
        - 9.12
      * - Conversion gain (dB), now
        - 13.33
        - 13.54
        - 10.09
      * - LNA in the chain (dB)
        - 16.35
        - 17.02
        - 13.91
      * - Core (dB)
        - -2.51
        - -2.77
        - -3.40
      * - IF buffer (dB)
        - -0.48
        - -0.62
        - -0.38
      * - Function (MHz)
        - 0.140
        - 0.286
        - 0.033
      * - Core alone, I/Q phase error (deg)
        - 2.13
        - 2.26
        - 1.92

   Power at tt is 16.1 mW. Over the 20 mismatch samples of the quadrature
   bench the I/Q phase error is -15.5 to +20.1 degrees at 3 sigma, against
   -11.8 to +15.0 degrees before, and cell I leads cell Q by 83.5 to
   105.3 degrees in every sample, so none flips the sequence. The start-up
   run's 15 to 30 ns reading is +0.07, -0.17 and +0.07 % from its final LO,
   and the worst tuning reach point (ss, 1.62 V, 85 C) has 2.77 % against
   1.86 % before. The core is 19228 um2.

   The chain meets 13 dB at tt and ss, and ff stays at 10.09 dB, short of
   the 12 dB row. The attempts at ff, each recorded above, were
   regular-threshold switches (kept, +0.9 dB), two redraws (the first kept,
   +0.15 dB; the second lost gain), a constant-gm LNA bias (+1.6 dB) and an
   LNA without its CS switch on top of that (+0.93 dB). The last two
   together reached 12.86 dB at ff in CI but broke the IF purity at tt and,
   without a retrimmed core hold, the function figure at ss, so they are
   not in the design. The core's own share at ff is set by the cell's speed
   at 85 C.

Gain over supply and temperature
--------------------------------

The chain bench ran each process only at its own sign-off corner, where tt
and ss met 12 dB, so no chain run was hot at tt or ss and none was at
1.62 V and 85 C. The project row conversion_gain_low_hot now runs the chain
at 1.62 V and 85 C at tt, ss and ff. The whole range was recorded once with
``signoff sim signoff/astriq.toml chain --corner tt,ss,ff --at vdd=1.62,1.98
--at temp=-20,85`` on commit 7de62d3 (29.7 minutes on 8 cores). Each run
trims at 1.8 V and 27 C of its process (codes 36, 47 and 28) and sets vtune
for 2.41 GHz at its own point:

.. list-table:: Chain gain in dB, LNA in the chain and core in brackets
   :header-rows: 1

   * - Process
     - 1.62 V, -20 C
     - 1.98 V, -20 C
     - 1.62 V, 85 C
     - 1.98 V, 85 C
   * - tt
     - 14.46 (17.44, -2.41)
     - 17.28 (18.13, -0.34)
     - 8.22 (13.98, -5.18)
     - 11.36 (15.04, -3.16)
   * - ss
     - 13.54 (17.02, -2.77)
     - 17.28 (18.54, -0.60)
     - 5.87 (11.75, -5.25)
     - 11.29 (15.15, -3.24)
   * - ff
     - 13.48 (16.16, -2.19)
     - 16.01 (16.69, -0.23)
     - 7.25 (13.21, -5.49)
     - 10.09 (13.91, -3.40)

Six of the twelve points miss 12 dB, every one of them at 85 C. Heat costs
2.4 to 3.0 dB in the core and 2 to 5 dB in the LNA, and 1.62 V costs
another 2 dB in the core against 1.98 V.

Core headroom at 1.62 V
-----------------------

At 1.62 V and 85 C the core lost 2.8 dB against 1.62 V and -20 C at tt.
The stack from vdd to vss holds the header, RL, the pair, a switch, the
tail and the foot, and at 1.62 V the tail's drain sat 0.29 V above vss at
its lowest. We tried one change at a time on Magic's netlist of the core of
commit f38f8c7, with the units of a device repeated or its body moved in
the netlist (*scratch* chain runs at tt, 1.62 V and 85 C, code 36, vtune set
for 2.41 GHz within 1.4 %):

.. list-table::
   :header-rows: 1

   * - Change
     - LNA (dB)
     - Core (dB)
     - Chain (dB)
     - LO (GHz)
   * - none
     - 13.98
     - -5.18
     - 8.22
     - 2.401
   * - headers twice as wide
     - 13.99
     - -4.90
     - 8.53
     - 2.397
   * - pair body on its own source
     - 13.82
     - -4.34
     - 8.93
     - 2.437
   * - foot twice as wide
     - 13.63
     - -3.67
     - 9.40
     - 2.423
   * - foot four times as wide
     - 13.45
     - -3.00
     - 9.84
     - 2.427
   * - headers twice, foot twice
     - 13.63
     - -3.25
     - 9.82
     - 2.423
   * - headers twice, foot four times
     - 13.43
     - -2.49
     - 10.37
     - 2.429
   * - headers twice, pair body on source
     - 13.83
     - -4.06
     - 9.22
     - 2.436
   * - headers twice, pair body on source, foot four times
     - 13.51
     - -1.76
     - 11.10
     - 2.393
   * - headers twice, pair body on source, tail 1.3 times as wide
     - 13.05
     - -3.33
     - 9.18
     - 2.436

The foot is the largest lever. It sits under the tail, so its
on-resistance degenerates the RF transconductor and its drop comes off the
tail's Vds, which at l = 0.15 um sets the tail current through the
drain-induced shift of the threshold. A wider tail loads the LNA and lost
more there than the core gained. The pair's body on its source is worth
another 0.75 dB, but each pair device would need its own p-well in deep
n-well, because the two devices of a pair have different sources, and that
was not drawn.

We drew headers of 160 um (32 fingers) and feet of 120 um (20 fingers of
6 um). The core grew from 19228 to 19526 um2, LVS matches and DRC is open
only on Magic's licon.16 tool row (``signoff run signoff/core.toml`` on
commit dec1108). The hold replica then no longer matched the running sources.
With more tail current through RL the sources ran below hold, by 29, 13 and
43 mV at tt, ss and ff, and the IF fit read the sources' slow walk toward
their running value through the bank MIMs as a frequency error. A longer
replica load lowers hold. The first three rows are *scratch* chain runs at
the sign-off corners with the LNA of commit f38f8c7 (codes 32, 40 and 25);
the last three are ``signoff sim signoff/astriq.toml chain --corner
tt,ss,ff`` with the LNA of the next note, on the tree of commit dec1108
with the load changed:

.. list-table::
   :header-rows: 1

   * - Replica load
     - Sources minus hold, tt, ss, ff (mV)
     - Function, tt, ss, ff (MHz)
     - IF purity at tt (dB)
   * - 1.15 um
     - -29, -13, -43
     - 0.72, 0.22, 0.97
     - 16.6
   * - 1.35 um
     - -20, -5, -32
     - 0.43, 0.02, 0.69
     - 19.5
   * - 1.55 um
     - -10, +3, -22
     - 0.19, 0.26, 0.41
     - 23.8
   * - 1.65 um
     - not read
     - 0.245, 0.409, 0.119
     - 26.4
   * - 1.70 um
     - not read
     - 0.263, 0.480, 0.093
     - 28.4
   * - 1.75 um
     - not read
     - 0.267, 0.517, 0.063
     - 30.7

The replica's header had been a twentieth of the old one, and doubling it
raised hold by another 21 mV at each corner, so the replica keeps its
header. A shorter load costs IF purity at tt and a longer one the function
figure at ss, and the two rows leave a window about 0.1 um wide. The load
is 1.65 um, with 1.4 dB of purity and 0.09 MHz of function to spare in
those runs. With it the start-up bench's LO over 15 to 30 ns sits
+0.25 % (tt), -0.05 % (ss) and +0.30 % (ff) from its final LO
(``signoff run signoff/astriq.toml`` on commit dec1108), beyond the plan's
0.2 % at tt and ff, because the sources still walk toward their running
value after en. That item stays in the pending list. The ss run at 1.70 um first stopped in a tuning run on an
overflow in a varactor's charge source that the retry of the note on
varactor divergence did not cover (next paragraph) and gave its figure
on the third solver setting when run again
with the retry extended.

That run stopped 0.51 ns into the transient on "out of range for *" in the
charge source of a cap_var_lvt (``b.xdut.xcore.x77.bcg``), and then on a
5e-24 s step. It was neither the cosh overflow nor a stop on the first
step, so it was raised. A log that names a varactor's charge source in an
"out of range" error is now tried again with the next solver setting as
well (``astriq.ngspice.run_transient``, with tests).

LNA headroom at 1.62 V
----------------------

At ss, 1.62 V and 85 C the load dropped 1.08 V at 3.66 mA, out sat at
0.50 V and the cascode had 0.196 V of Vds against 0.192 V of Vdsat.
lna_ac read 12.3 dB of gain and -6.6 dB of S11 there. Heat alone costs
about 1.7 dB at tt, because gm falls from 62 to 54 mS at the same
current, and the low supply then costs another 0.7 dB at tt and 2.6 dB
at ss (*scratch* operating points and AC runs of the lna_ac deck with the
LNA swapped). The input at ss, 1.62 V and 85 C is 123-40j ohm, because
the loop gain is too low there to bring Rfb down to 50 ohm.

We kept the CS stage, the CD follower and the feedback network, and
changed these parts:

- A PMOS share (xmshare, 36 units of w = 3 um and l = 0.25 um) is placed
  in parallel with the load, from load_top to out, and carries 1.32 mA, a
  third of the CS current. Its gate comes from one share unit as a diode,
  fed by one vbn unit (50 uA) through a 3 kohm and 0.2 pF low-pass. The
  source is on load_top, so the load switch also turns the share off in
  power-down. The hold replica has one share unit on hold_top.
- A fifth kick capacitor (xckick_share, 32 fF from en_b) returns the
  charge that the load_top step puts on the share gates.
- The load is 266 ohm (units of l = 17.5 um) instead of 252 ohm. It
  carries 2.7 mA and drops 0.72 V at tt.
- ib_lna is 54 uA (42 DAC units in the bias block instead of 40), so the
  CS carries 4.0 mA with 65 mS of gm at tt.

At ss, 1.62 V and 85 C the cascode now has 0.42 V of Vds over 0.19 V of
Vdsat. The hold replica reads out's DC within 1 mV at every point of the
sizing runs. The receiver draws 0.31 mA more at tt (9.25 mA against
8.93 mA, *scratch* operating point), of which 50 uA is the share diode,
which also stays on in power-down.

Sizing
   Figures from *scratch* runs of the lna_ac and lna_noise decks with the
   LNA swapped. Gain and S11 are at ss, 1.62 V and 85 C, and NF is at ff,
   1.62 V and 85 C:

   .. list-table::
      :header-rows: 1

      * - Change
        - tt gain (dB)
        - Gain (dB)
        - S11 (dB)
        - NF (dB)
        - Note
      * - none
        - 16.69
        - 12.31
        - -6.59
        - 6.64
        -
      * - share of 1.3 mA (l = 0.15 um, 100 uA diode), load 310 ohm
        - 16.56
        - 14.64
        - -6.09
        - 6.90
        - input 142+29j ohm
      * - and ib_lna 54 uA, share at l = 0.25 um, Rfb 118 ohm
        - 17.19
        - 14.64
        - -5.86
        - 6.76
        - S11 -8.5 dB at ss
      * - and cfb 1.37 pF, Rfb 113 ohm
        - 16.80
        - 14.55
        - -7.78
        - 6.72
        -
      * - and cfb 1.17 pF, Rfb 107 ohm, ib_lna 56 uA
        - 16.85
        - 14.38
        - -8.79
        - 6.67
        - settles in 41 ns (tt) and 63 ns (ss)
      * - share with its kick capacitor, load 266 ohm, cfb and Rfb as before
        - 16.80
        - 14.88
        - -6.43
        - 6.69
        - kept, signoff runs

   The 310 ohm load and the smaller cfb met every S11 row, but they failed
   the settling row (lna_enable, signoff run). With 20 times from the CS
   gate to out at DC, the 1 % window on out is 0.46 mV on the gate, and the
   slow rise of fb after enable, passed on through cfb, held the gate about
   1 mV high for 40 ns. A kick capacitor on the share gate and new cascode
   and follower kick capacitors brought it to 24 to 41 ns at tt, not 20 ns
   (*scratch* 120 ns transients of the lna_enable deck). We therefore kept
   cfb and Rfb and raised the load by only 5 %. Without the share gate's
   low-pass the gain at tt is 0.25 dB lower and NF 0.1 dB higher, because
   the gate then follows out through the share's Cgd.

Results
   Before is commit f38f8c7 and after is this change. The sign-off corners
   come from ``signoff sim signoff/astriq.toml lna_ac lna_noise lna_loop
   lna_enable --corner tt,ss,ff``. The 1.62 V, 85 C points come from
   ``signoff sim signoff/astriq.toml lna_ac lna_noise lna_loop --corner
   tt,ss,ff --at vdd=1.62 --at temp=85`` before and from the same benches
   with ``--at vdd=1.62,1.98 --at temp=-20,85`` after. lna_enable was not
   run at those points.

   .. list-table::
      :header-rows: 1

      * - Point
        - Gain (dB)
        - S11 (dB)
        - NF (dB)
        - PM (deg)
        - Settling (ns)
      * - tt, before
        - 16.69
        - -16.6
        - 5.17
        - 77.5
        - 1.3
      * - tt, after
        - 16.80
        - -15.3
        - 5.22
        - 74.9
        - 1.2
      * - ss, before
        - 17.49
        - -11.3
        - 4.14
        - 70.4
        - 2.5
      * - ss, after
        - 18.18
        - -9.8
        - 4.19
        - 65.0
        - 3.0
      * - ff, before
        - 14.24
        - -18.6
        - 6.49
        - 94.1
        - 10.2
      * - ff, after
        - 14.40
        - -18.9
        - 6.54
        - 91.3
        - 3.4
      * - tt at 1.62 V and 85 C, before
        - 14.22
        - -10.7
        - 6.27
        - 87.6
        -
      * - tt at 1.62 V and 85 C, after
        - 14.73
        - -10.5
        - 6.33
        - 82.7
        -
      * - ss at 1.62 V and 85 C, before
        - 12.31
        - -6.6
        - 6.06
        - 85.0
        -
      * - ss at 1.62 V and 85 C, after
        - 14.88
        - -6.4
        - 6.12
        - 77.1
        -
      * - ff at 1.62 V and 85 C, before
        - 13.40
        - -14.7
        - 6.64
        - 98.0
        -
      * - ff at 1.62 V and 85 C, after
        - 13.71
        - -15.2
        - 6.69
        - 94.0
        -

   Over the four supply and temperature extremes after the change, NF is
   4.30 to 6.69 dB and the phase margin 68.6 to 94.0 deg. S11 meets -8 dB
   everywhere except at ss and 85 C, where it reads -6.4 dB at 1.62 V and
   -7.2 dB at 1.98 V. At ss, 1.98 V and -20 C no bench gives a figure,
   before or after, because the operating point stops on a cosh overflow
   in a varactor of the extracted core (xcore.x184).

Open points
   - S11 at ss and 85 C still misses -8 dB. The input there is
     131+33j ohm, and more loop gain is what it needs. The smaller cfb that
     fixed it cost the settling row.
   - Gain in lna_ac at 1.62 V and 85 C is 13.7 to 14.9 dB. At ff the
     cause is gm at 85 C and the capacitance on out, not headroom.
   - lna_loop closes its loop through a 5 pF copy of cfb (w = l = 50 um),
     while xcfb has been 3.2 pF (w = l = 40 um) since commit 02da370, so its
     phase margin is that of a loop with a larger cfb.
   - Settling at 1.62 V and 85 C and at the other extremes was not run.

Gain at 1.62 V and 85 C after both changes
------------------------------------------

The whole range was recorded again on commit dec1108, which holds the core
and LNA changes of the two notes above, with ``signoff sim
signoff/astriq.toml chain --corner tt,ss,ff --at vdd=1.62,1.98 --at
temp=-20,85``. The trim chose codes 34, 41 and 26.

.. list-table:: Chain gain in dB, LNA in the chain and core in brackets
   :header-rows: 1

   * - Process
     - 1.62 V, -20 C
     - 1.98 V, -20 C
     - 1.62 V, 85 C
     - 1.98 V, 85 C
   * - tt
     - 16.67 (17.10, 0.11)
     - 18.87 (17.63, 1.71)
     - 10.98 (13.96, -2.45)
     - 13.09 (14.60, -1.05)
   * - ss
     - 16.24 (17.21, -0.30)
     - 18.76 (17.90, 1.47)
     - 10.50 (13.94, -2.77)
     - 13.38 (14.95, -0.90)
   * - ff
     - 15.83 (15.92, 0.40)
     - 17.77 (16.40, 1.84)
     - 9.83 (13.03, -2.71)
     - 11.54 (13.65, -1.66)

Every point gained 1.4 to 4.6 dB against the first record, and eight of the twelve now meet 12 dB.
The four misses are all at 85 C: tt, ss and ff at 1.62 V, and ff at
1.98 V. At those points the core loses 2.5 to 3.5 dB against its -20 C
figure at the same supply, and the LNA 2.8 to 3.3 dB. The function figure is
0.09 to 0.41 MHz at all twelve points. IF purity, a row at tt only, is
21.0 dB at tt and 24.6 dB at ss with 1.98 V and 85 C, and 29 dB or more
elsewhere.

The LNA decks were run at the same twelve points on commit 8512cf7
(``signoff sim signoff/astriq.toml lna_ac lna_noise lna_loop --corner
tt,ss,ff --at vdd=1.62,1.98 --at temp=-20,85``). S11 misses -8 dB at ss
and 85 C (-6.0 dB at 1.62 V, -6.8 dB at 1.98 V), NF is 6.69 dB at most
and the phase margin 65.8 deg at least. At ss, 1.98 V and -20 C the three
decks still stop on the varactor's overflow in the operating point.

We made three attempts at the hot points, each recorded above:

#. Core headroom (headers twice, feet four times as wide, replica load
   1.65 um). Drawn and kept. It raised the core at tt, 1.62 V, 85 C from
   -5.18 to -2.49 dB.
#. LNA headroom (PMOS load share, ib_lna 54 uA). Kept. The LNA in the
   chain at ss, 1.62 V, 85 C went from 11.75 to 13.94 dB between the two
   records.
#. Pair body on its own source, on top of the first. *Scratch* only, worth
   0.75 dB in the core at tt, 1.62 V, 85 C, and not drawn, because each
   pair device would need its own p-well in deep n-well. Its 0.75 dB on
   top of 10.98 dB still leaves tt at 11.7 dB.

At 85 C both stages run at bias currents fixed from the constant iref, and
gm falls with mobility. The shortfall of 1.0 to 2.2 dB at 1.62 V is more
than the third attempt gives, and the earlier constant-gm LNA bias (note on
gain on the extracted core) broke the IF purity at tt. The four points
stay in the pending list with these figures.

Power-on and en
---------------

The bias block has no enable, so the start-up row holds only from an en edge
on a settled bias. We ran the whole receiver once from power-on to find how
long en must wait (*scratch* transient on the tree of commit dec1108,
extracted core, ss at 1.62 V and -20 C, code 41, vtune 0.9 V, 20 ps
maximum step). vdd and iref rose from zero in 1 ns with en held low, and
en rose 2 us later. The LO settled 12.0 ns after that edge, against
11.9 ns for the start-up bench at the same corner, and vtrim at the edge
was 0.75 mV below its value 100 ns later. The ports table of the README
therefore asks for vdd and iref to be stable for 2 us before en is
asserted. No shorter wait was run.

Power-down before a new enable
------------------------------

The ports table of the README asks en to stay low for at least 1 us
between half-supply points. The one-shot's delay node, which discharges
through its 24 kohm into en, is not what sets it: in the runs below it was
below 1 mV at the new edge after 100 ns of power-down. The LO's own
recovery is slower, as the last paragraph shows.

We ran the whole receiver with en high for 60 ns, low for 100 ns or 1 us
and high again, for 1000 ns after that edge (*scratch* transients on the
tree of commit 3a5b565, one per case: extracted core, each process at its
own supply and temperature, the code that the trim procedure finds at
1.8 V and 27 C, 34, 41 and 26, vtune through 10 kohm from the tuning
procedure, 0.900, 0.889 and 0.885 V, and at ff also 0.9 V, en from vdd
through 1 kohm with 100 ps edges, iref 50 uA, 1 pF on each IF output, 4 ps
maximum step, a seeded noise kick after each edge, the second with the
next seed). Restart is judged as the start-up bench judges start-up, but
against the LO and swing over the run's last 20 ns:

.. list-table::
   :header-rows: 1

   * - power-down
     - tt (ns)
     - ss (ns)
     - ff (ns)
     - ff, vtune 0.9 V (ns)
   * - 100 ns
     - 24.1
     - 16.6
     - 30.1
     - 35.0
   * - 1 us
     - 11.4
     - 12.0
     - 14.6
     - 15.3

Over 15 to 20 ns after the new edge, cell I's LO lay above its final
value by 1.16, 0.95, 1.12 and 1.15 % (the table's columns in order) after
100 ns of power-down, and by 0.65, 0.03, 0.93 and 0.95 % after 1 us.
Power-downs between 100 ns and 1 us, and enables of other lengths, were
not run.
