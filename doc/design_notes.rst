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
   With the IF taken at the sources the core gives only -1 to 0 dB from the
   tail gate to the source IF (*scratch* chain bench runs on the integrated
   receiver with a stand-in LNA), against 8 dB in the plan. The first
   scratch core, whose coupling network had its corner at 26 MHz, gave
   +3.8 dB, so the IF behaviour of the coupling network and the source
   impedance at the IF set the gain. This is the first item of the next
   issue.
