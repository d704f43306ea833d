Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Their findings A to L are below with the fix that
went into the plan and the test or run that covers each. A second reading of
the plan against the specification added cases 1 to 6, which we checked by
simulation where a short run could show them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - PMOS load gates DC-coupled to the other cell form a common-mode loop
       with a gain near 4000, so one cell latches at vdd and the other starves.
     - high
     - res_high_po loads set each drain's DC. The PMOS load gates are
       AC-coupled through 100 fF and biased through 4 kohm from vbp_load.
     - startup bench at every corner (both cells must oscillate and settle),
       and the sequence runs of the same bench.
   * - B
     - DC-coupled load gates carry the IF between the cells and cap the mixer
       gain near gm_tail/gm_p.
     - high
     - The coupling high-pass has its corner near 400 MHz, so the IF does not
       couple.
     - chain bench at every corner, which also prints the core's own gain
       (core_gain_db).
   * - C
     - The LNA output steps by about 0.65 V at enable and the step reaches
       rf_tail through C2, which recovers through R2 over tens of ns.
     - high
     - The LNA side of C2 is held at its operating voltage in power-down.
     - lna_enable at every corner, and the startup bench, which holds the
       whole receiver from the en edge.
   * - D
     - An inversion-mode PMOS on the sources does not tune at the 0.9 V trim
       point, and any device on the sources follows vdd.
     - medium
     - cap_var_lvt with its gate AC-coupled to the sources and biased from
       vb_cap (made from iref), n-well on vtune.
     - reach bench at the four supply and temperature extremes of each
       process.
   * - E
     - A trim with one assumed exponent ends 1.5 to 2 % off at ss, and a meter
       that counts every crossing or every other one passes its own verify.
     - high
     - The exponent is fitted from two measured points within four runs. A
       code outside 0 to 63 fails. I against Q and rising against falling
       periods must agree within 0.1 %.
     - tests/test_trim.py (wrong design exponent, readings off by 2 either
       way, codes out of range) and the trim bench at every corner.
   * - F
     - With the PMOS threshold in the stack the core has no headroom at ss,
       1.62 V, -20 C and the tail ends each ramp in triode.
     - high
     - Resistive loads keep the PMOS threshold out of the stack.
     - chain bench, which prints the lowest tail drain voltage over the IF
       window (tail_drain_min_v), and the startup bench at ss.
   * - G
     - The frequency drift at a fixed code was guessed, not measured.
     - high
     - The drift is measured at the four supply and temperature extremes.
     - reach bench. The first figures are in the design notes.
   * - H
     - A DC-coupled self-biased LNA stack leaves its load about 0.37 V at ss
       and its gain falls to about 8 dB.
     - high
     - AC-coupled feedback, CS gate biased from a replica through a large
       resistor, MIM input DC block counted in the input capacitance.
     - lna_ac, lna_noise and lna_loop at every corner.
   * - I
     - The bias cannot charge its mirror gates from 0 V within 3 ns.
     - medium
     - en switches branch currents only. The bias block has no enable and
       every bias gate stays charged in power-down.
     - startup bench at ss, from power-down with the real iref chain.
   * - J
     - The DAC range was fixed before the spread was known.
     - medium
     - Unit and base follow from the measured exponent and spread.
     - trim bench (range_margin_pct) at every corner. The spread measured so
       far is in the design notes.
   * - K
     - The CI time of about 300 transients was not counted.
     - medium
     - One kit device per DAC bit, mismatch on a shorter run, and timed runs.
     - The run times in the README and the CI run itself.
   * - L
     - A symmetric coupling does not fix the quadrature sequence, and an
       unsigned phase error hides a flipped one.
     - high
     - The coupling high-pass gives a phase lead that favours one sequence,
       and every phase figure is signed.
     - chain bench (iq_phase_signed_deg), the mismatch samples of the
       quadrature bench, and the sequence runs of the startup bench.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - The timing capacitor carries the tail current in alternate
       directions, so the down-converted current at the drains averages out
       against it. Shown on the first core at tt (see the design notes).
     - high
     - Fixed. The IF is taken at the pair sources and buffered by PMOS
       followers that suit their common mode.
     - chain bench (conversion_gain_db, core_gain_db).
   * - 2
     - The frequency hardly follows the tail current, so the DAC cannot cover
       the spread. Shown at tt, the exponent is about 0.08.
     - high
     - Still open. Biasing the PMOS loads from iref did not raise the exponent
       on the first core (design notes). The trim rows are pending.
     - trim bench (range_margin_pct, error_pct).
   * - 3
     - Kicks of opposite polarity are mirror images, so both give the same
       sequence by symmetry and prove nothing.
     - high
     - Fixed in the bench. The core is started once in each sequence (I
       kicked a quarter period before Q, then the reverse), and both runs must
       end in the designed sequence.
     - startup bench, rows startup_sequence (project rows).
   * - 4
     - Rows that bind the extracted core would be judged on the schematic
       only.
     - high
     - Not built yet. The core is not drawn. Its rows stay pending until the
       analog configuration of the drawn core runs.
     - signoff/pending.
   * - 5
     - A 30 ns start-up record takes its final frequency too early and hides
       a slow bias node. Shown on the first core, whose MOSCap bias had a
       10 ns time constant and drifted by 4 % over 30 ns.
     - high
     - Fixed. The MOSCap bias resistor was cut to about 4 kohm (about 1 ns),
       and the startup bench takes its final values from a 100 ns run.
     - startup bench.
   * - 6
     - Start-up measured at mid code misses the slower code that the trim
       picks at ff.
     - medium
     - Fixed. The startup bench trims at 1.8 V and 27 C of its own process
       first and measures at that code.
     - startup bench.

Findings on the measured first cut
----------------------------------

The first cut was reviewed against its own CI run, its netlists and further
transients of the receiver at tt. The plan was revised for findings M to T,
and the revised plan was read once more before the redesign.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M
     - The LO follows the tail current only as I^0.083, so codes 0 and 63
       span 7 % against an untrimmed spread of -15.4 % (ss) to +25.0 % (ff).
     - high
     - The tail current is fixed. The DAC current through a res_high_po makes
       vtrim, which sets three trim sub-banks of cap_var_lvt per source with
       gate biases 0.3 V apart.
     - trim bench (trim_range, trim_accuracy) at every corner, and the core
       table of the LO against vtrim (``make tables``).
   * - N
     - A tone pulls the LO, and the chain bench read the LO inside the tone
       run, so its function figure hid 4 to 10 MHz of IF error at -40 dBm.
     - high
     - The chain runs its tone at -60 dBm and places it 40 MHz above the LO of
       an identical run without the tone. ``make level`` records gain and LO
       pull from -70 to -30 dBm.
     - chain bench (function, lo_shift_mhz) at every corner, and the level
       sweep in the design notes. At -60 dBm the figure scatters by about
       1 MHz with the tone's level and the path to the operating point, and
       diagnostic runs show the runs parting through vtrim. This stays open
       (design notes, function figure scatter).
   * - O
     - At a fixed code the drift over supply and temperature spans 10.7 %,
       while vtune covers 5.5 %.
     - high
     - The tuning bank sits on its own ladder tap, which centres its step at
       vtune 0.9 V, and the ladder's negative temperature coefficient moves
       the banks against the core's own drift.
     - reach bench (tuning_reach) at the four extremes of every process.
   * - P
     - The chain gives 11.5 dB at tt and the stage floors did not add up to
       the 14 dB target.
     - high
     - Floors of 14.5 dB (LNA), +0.5 dB (core) and -1.0 dB (IF path). The
       core gain was traced to the soft switching of the tail current (design
       notes) and raised by the swing.
     - chain bench (lna_gain_db, core_gain_db, buffer_gain_db) at every
       corner, lna_ac.
   * - Q
     - With banks of about 1 pF a side, the 0.6 V source step at enable would
       move the MOSCap bias for microseconds.
     - high
     - A PMOS header cuts each cell's drain current in power-down, and two
       switches hold the pair sources at a replica of their running average,
       within 2 mV at tt, ss and ff on the extracted core. The ladder that
       biases the banks carries 160 uA, so the slowest bias node that enable
       disturbs recovers in 128 ns (ss).
     - startup bench at every corner, with its final values from a 650 ns
       run, five times the slowest time constant listed in the design notes,
       and its short_reading_offset_pct.
   * - R
     - A low MOSCap bias resistor puts the coupling capacitors from the
       sources to ground at the IF.
     - high
     - Every bank gate is biased through 64 kohm against 0.8 pF, 2 pi 40 MHz
       R C of 13 at tt and 10.3 at ff, where R and C are both lowest.
     - chain bench (core_gain_db) at every corner.
   * - S
     - A one-run core bench judges an untrimmed core, and rows bound to the
       extracted core pass on the schematic unless the benches load the
       extracted netlist.
     - high
     - The core bench sets vtrim in two or three runs to bring the core
       within 1 % of 2.41 GHz. The core's layout key in the receiver's
       configuration makes every receiver bench simulate the extracted core.
     - ``signoff/core.toml`` (core bench, DRC, LVS) and the receiver rows.
   * - T
     - Mismatch leaves 21 degrees of phase error at 3 sigma.
     - stretch
     - Common-centroid pair and switches in the drawn core. No change of the
       coupling strength was tried in this revision.
     - quadrature bench, 20 fixed-seed samples.

Findings on the drawn core and the corners
------------------------------------------

The corners-and-core revision was reviewed against its CI run on a clean
clone, its netlists, the design notes, its start-up, chain and core logs,
and further transients of the receiver with the extracted core. Findings V
to Z were fixed or answered in the revision that followed. Finding U was
the subject of the gain work after it, and its covering test is the chain
bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U
     - Conversion gain 8.73 dB at ff on the extracted core (12.17 dB at tt);
       the switches never turn off, the tail carries 0.90 mA against the
       1.4 mA of its comment, and R2 of 2 kohm sits across the LNA output.
     - high
     - R2 is replaced by a transconductor that senses rf_tail through
       20 kohm and drives it from two drains, which raised the LNA gain in
       the chain by 0.2 to 0.3 dB. The account of the core (design notes,
       gain on the extracted core) found the switches' threshold and the
       cell's speed at 85 C to be the levers, not the tail's current or
       RL: the switches are now regular-threshold devices, and the cells
       were redrawn with shorter drain and load nets. A constant-gm LNA
       bias with the LNA's CS switch removed reached 12.86 dB at ff but
       took the IF purity at tt below its row, and was reverted. ff stays
       short of 12 dB, in the pending list.
     - chain bench at every corner (conversion_gain_db, lna_gain_db,
       core_gain_db), lna_ac, and tail_loop for the servo's stability;
       the account's *scratch* runs with probes in the extracted core.
   * - V
     - Benches handed their trim to each other through build/trim_cache.
     - high
     - The cache is removed. Every bench that needs the code runs the trim
       procedure at 1.8 V and 27 C of its own process.
     - no cache in the tree; the trim, startup, reach and chain benches.
   * - W
     - The bank gates relaxed through 64 kohm in 71 to 128 ns, so the LO
       over 15 to 30 ns sat 0.76 % below its final value at ss and the
       start-up runs lasted 650 ns.
     - high
     - The tail servo holds rf_tail within 1 mV from 5 ns, vtrim has 10 pF,
       and a one-shot in the core ties every bank gate to its tap for 6 to
       10 ns after en. Readings start at 15 ns and the start-up run lasts
       100 ns.
     - startup bench (short_reading_offset_pct within 0.2 % at tt, ss and
       ff, against the LO at 100 ns), which tt and ff miss (pending list),
       and the time-constant table in the design notes.
   * - X
     - The function figure held by one draw of a 2 MHz scatter through
       vtrim.
     - high
     - vtrim stiff at the IF (10 pF) and a settled bias. The LO shift
       between tone and quiet runs is now within 0.12 MHz at -66 to
       -54 dBm and follows the level.
     - chain bench (function) at every corner, and ``make level``.
   * - Y
     - The core bench fed vtrim through the first filter and loaded rf_tail
       with the first LNA's output.
     - medium
     - The core bench injects its current into the trim DAC's own output
       network and loads rf_tail with the project's LNA.
     - core bench (``signoff/core.toml``).
   * - Z
     - Start-up under mismatch was never run.
     - medium
     - ``make startup-mismatch`` runs the start-up bench at ss over 20
       fixed-seed samples; its results and the mechanism of the slow
       samples are in the design notes.
     - that recorded run (``tables/startup_mismatch.txt``).
   * - AA
     - The chain ran each process only at its own corner, never hot at 1.62 V.
     - high
     - Wider core headers and feet, and an LNA load share. Four 85 C points
       still miss.
     - project row conversion_gain_low_hot.
   * - AB
     - No bench raises en twice.
     - medium
     - en must stay low for 1 us. After a 60 ns enable, 100 ns fails the
       20 ns start-up at tt and ff.
     - scratch runs (design notes, power-down before a new enable).
