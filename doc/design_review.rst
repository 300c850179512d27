Design review
=============

The plan was reviewed before design by reading it against the requirements, working concrete cases
by hand (R1 to R12). A second review of the plan added three cases (S1 to S3). The first complete
circuit was reviewed from its netlists, benches and a clean-clone sign-off run (D0 to D11), and
the changed ring load was reviewed by hand before it was built (C1 to C4). The corner work added
E1 to E5, two proposed rail clamps were reviewed by hand (P1 to P8, Q1 to Q7), and the model, the
logic's flow and the package added F1 to F3. The rail tie was reviewed by hand before it was built
(H1 to H6), the review of the built macro added G1 to G9, and the input floor was reviewed by
hand before it was built (K1 to K13). The sampler banks were reviewed by hand before they were
built (M1 to M5). Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. The status column says whether that
test or run exists now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - At ss, -40 C, 1.62 V the ring NMOS has no overdrive left once its source rises with the
       input, and the ring low level of 0.6 V leaves a plain inverter restorer little margin.
     - serious
     - Confirmed in simulation while sizing: with standard-Vt devices the ring stalls at every
       input there. Both ring devices are low-Vt and the NMOS sits in an isolated p-well with its
       body on its source. The restorer threshold is set above the highest ring low level.
     - ``vf`` prints ``low_a_v`` and ``low_b_v`` at every corner, ``wake`` at every corner
     - run
   * - R2
     - A series gate at the input pins bends the tuning curve by 0.07 to 0.19% of span.
     - serious
     - The isolation gates sit in each network's return to vss, below R_s. The pins connect to
       the R_i strings directly.
     - ``vf`` at both ss corners, ``supply`` ``iin_pd_na`` at every corner
     - run
   * - R3
     - A network fed from the wrong pin inverts the converter and no function row fails.
     - moderate
     - Ring A runs from ``inn``, ring B from ``inp``. ``span_mhz`` is printed signed, so an
       inverted build fails the span row.
     - ``vf`` span sign, ``top`` mean code per step
     - run
   * - R4
     - The logic in co-simulation draws no current, so the active figure misses about 60 uA.
     - serious
     - ``supply`` simulates the logic as its synthesised kit cells at transistor level.
     - ``supply`` at typical with ``isetta_fdc`` as cells
     - run
   * - R5
     - The rings can pull each other near zero input, with an estimated lock range of 20 to
       50 kHz of fd.
     - moderate, estimate
     - ``vf`` adds points at 0.5, 1, 2 and 10 mV of either sign and prints ``near_zero_pct``.
     - ``vf`` on the extracted core
     - run
   * - R6
     - An input far beyond full scale can fold the popcount back.
     - serious
     - ``vf`` prints ``fmax_rail_mhz`` with either pin at vss or vdd. Over-range is outside the
       specified input, so no clamp is added yet.
     - ``vf`` ``fmax_rail_mhz`` at every corner
     - run
   * - R7
     - With ``en`` high during the supply ramp the registers never reset.
     - serious
     - ``en`` must be low during the supply ramp (datasheet). The reset test starts from unknown
       registers in Icarus with the macro's clock gating and ``en`` low from power-up, and reads
       every register. The logic's bench starts from random registers in Verilator.
     - ``fdc_reset`` (rows ``fdc_reset`` and ``fdc_reset_registers``), ``fdc_bench``
     - run
   * - R8
     - A ring clamped to 0 V in power-down can start from the symmetric state.
     - serious
     - The kick device holds one node low against its stage PMOS while the rail comes up and is
       released after the rails are up. It is off in power-down, because a node held low there
       opens a path from the pin through R_i and the first stage.
     - ``wake`` ``start_ns`` at every corner; recorded runs of a 5 ns ``en`` pulse and of
       recovery from a stalled ring
     - run
   * - R9
     - An asynchronous clear of the output word can be captured as a partial word.
     - moderate
     - The word register has a synchronous reset and changes only on clock edges. ``valid`` is
       cleared asynchronously, since the clock is gated off when ``en`` falls, and ``code`` is
       the word gated by ``valid``, so every code bit falls after ``valid`` does.
     - ``fdc_bench`` dropping and raising ``en`` at 40 phases of the clock, with pulses and dips
       shorter than a clock; it checks at every edge of the ungated clock that ``valid`` high
       comes only with the whole count
     - run
   * - R10
     - The frequency window is narrow: too fast at ff or too little span at ss.
     - serious
     - Centre about 30 MHz at typical. Five locked corners including ff at 85 C.
     - ``vf`` at all five corners; crossing runs
     - run
   * - R11
     - A mismatch seed with a purely even bow has HD2 of about -46.6 dBc.
     - moderate
     - ``vf`` prints ``nl_even_pct`` for every seed, held to 0.13% of span as a design target.
     - ``vf`` over the 8 mismatch samples
     - run
   * - R12
     - Rows that must hold on extracted transistors run on an unchecked netlist.
     - serious
     - A configuration of kind analog for ``isetta_core`` checks DRC and LVS of the drawn core
       and holds the nonlinearity row on its extracted netlist.
     - ``signoff run`` on the core's configuration
     - run
   * - S1
     - The ring's resistor-limited falling edge makes a phase's low time about 3/7 of a period,
       so near 42 MHz a low pulse can fall between two samples and lose two transitions, while
       ``vf`` reads only frequency.
     - serious
     - ``vf`` prints ``pulse_min_ns``, the shortest high or low time of any restored phase, and
       the project row ``pulse_min`` holds it to 10.3 ns (a clock period plus sampler margin) at
       every corner.
     - ``vf`` ``pulse_min_ns`` at every corner
     - run
   * - S2
     - The span and fastest-ring rows stand on the schematic while the specification asks for
       them on the extracted core, so layout capacitance could take the span under 12 MHz with
       every row met.
     - serious
     - Every bench of the macro simulates the extracted core, so ``span_mhz`` and ``fmax_mhz``
       stand on it at five corners. The wire loads that lie outside the core stay as estimates.
     - ``vf`` at five corners on the extracted core
     - run
   * - S3
     - The samplers share the logic's clock edge outside the timed block, so a routed clock tree
       later than the sampler output can make the logic capture the new sample.
     - serious
     - The logic's flow constrains the 14 sample inputs with the samplers' least and largest
       clock-to-output delay (0.18 ns from the fast Liberty, 0.78 ns from the slow one, into a
       short wire and one input pin) against the clock at the block's port, with the clock
       propagated, so the hold check sees the block's own tree delay.
     - ``fdc_flow`` hold slack at the slow and fast corners with a 5% derate
     - run

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - D0
     - The fastest ring at ff is 52.9 MHz (row 45) while the span at ss and 85 C is 13.9 MHz, a
       ratio of 3.81 that no uniform rescale brings to the 3.23 that 42 and 13 MHz need, because
       the MIM load follows the resistors over the corners.
     - serious
     - The load is thin-oxide NMOS gate capacitance (13 um2 a stage, four 1 um fingers), whose
       value the kit holds over its corners. The core's ``vf`` on the extracted core then gives a
       fastest ring of 42.9 MHz at ff and -40 C and a span of 12.5 MHz at the worst crossing (ff
       transistors with high resistors at 1.98 V and 85 C). The supply sensitivity stays, and a
       ring rail that does not follow vdd is the lever that would widen the window. Measured on
       the extracted core: at tt the fastest ring goes from 26.8 to 36.5 MHz between 1.62 and
       1.98 V (d ln f / d vdd = 0.86 /V, against 1.09 /V with the MIM load) and the span from
       17.87 to 14.75 MHz (crossing runs). From -40 to 85 C the fastest ring goes from 20.5 to
       23.3 MHz at ss and from 42.9 to 42.6 MHz at ff, and the span from 17.0 to 15.4 MHz at ss
       and from 17.8 to 14.1 MHz at ff (``vf`` in the clean-clone run of abceb54). The passives
       move the fastest ring by x1.15 at ff and -40 C (37.4 MHz with high resistors against
       42.9 MHz with low ones) and by x1.17 at ss and -40 C (23.9 against 20.5 MHz).
     - ``vf`` at five corners on the schematic; the core's ``vf`` on the extracted core;
       crossing runs
     - run
   * - D1
     - The function rows pass on stalled rings, on swapped pins and on a word stream one clock
       late, and ``vf`` copies the top-level wiring.
     - serious
     - Every whole-circuit bench instantiates ``isetta_top``. ``top`` and ``wake`` print the
       code's gain against the input, held to 1.68 counts over full scale by a project row. The
       count error compares each word with the transitions of its own clock cycle.
     - test inputs of a stalled ring, swapped pins and a one-cycle slip in the measurement
       code's tests
     - run
   * - D2
     - Power-down currents were taken over an unsettled window with both pins at 0.6 V.
       ``iin_pd`` is 16.8 nA at ff and 85 C with a pin at 0.75 V.
     - serious
     - ``supply`` drives the pins to 0.45 and 0.75 V in both orders, each run from its own
       operating point, and prints both half-windows. The restorers get a header and a
       middle-node pull-down on ``sleep``. ``iin_pd`` is still 16.8 nA at ff and 85 C, through
       the rail that the clamp holds at 0 V. ``idd_pd``, read at the macro's pin, is 8.3 and
       7.9 nA in its two 200 ns windows at typical.
     - ``supply`` at every corner
     - open (listed)
   * - D3
     - A lock zone of the two rings near zero input passes ``nl``.
     - moderate
     - The near-zero points enter ``nl_pct``.
     - ``vf`` on the schematic and the core's ``vf`` on the extracted core
     - run
   * - D4
     - The isolated p-well junction of each ring NMOS loads its source node and was missing.
     - moderate
     - ``isetta_wells`` holds one junction a stage on the source node, to the deep n-well on
       vdd. The kit's pw2dn diode stops ngspice's transient, so each junction is its
       capacitance at 1.2 V reverse bias (4.4 fF at typical for the drawn well), scaled with
       the kit's corner.
       Magic extracts only a small bias-free area term, so the block stays after the core is
       drawn.
     - ``vf`` at five corners
     - run
   * - D5
     - Supply ripple reaches fd through the rings' unequal supply sensitivity.
     - moderate
     - An estimated package and grid (3 nH and 0.2 ohm of bond wires and leads, 200 pF of chip
       decap with 1 ohm ESR, 2 ohm of grid) feeds vdd in ``vf``, ``wake``, ``top``, ``supply``,
       the model's transistor runs and the recorded runs. ``vf`` steps the board supply by 30 mV
       at +0.8 and -0.8 of full scale and prints fd per volt of vdd and its input-referred
       value. Measured on the schematic benches with the extracted core: -3.53 and +3.51 MHz/V
       at typical, at most 0.15 mV of input per mV of supply (ff, 85 C), about half the
       estimate, and of opposite sign at the two ends, so a higher vdd shrinks the span.
     - ``vf`` ``fd_vdd_pos_mhz_v``, ``fd_vdd_neg_mhz_v``, ``vin_vdd_pos_mv_v``,
       ``vin_vdd_neg_mv_v`` at five corners; ``wake``, ``top``
     - run
   * - D6
     - Nothing checks that a ``vf`` window is settled, start-up is measured at one input only,
       worst-of picks are tested in one position, and a transition at a window's closing edge
       can move a count.
     - moderate
     - Settle check per window, start-up at -0.8 of full scale too, picks tested in other
       positions, staircase windows ending at a clock edge clear of restored transitions.
     - measurement code's tests, ``vf``, ``wake``, ``top``
     - run
   * - D7
     - The stimulus check re-implements a sign-off check, ``make test`` passes with no
       configuration, and the circuit fault reruns the longest bench.
     - moderate
     - Stimulus made in the build, ``make test`` fails with no configuration, faults aimed at
       short rows. The crossed-phases fault later moved to the model's agreement row, which is
       longer than ``wake`` but makes that fault also the one that moves a model figure, and a
       second circuit fault runs the staircase at typical alone.
     - CI
     - run
   * - D8
     - ``code`` holds a random word after power-up with ``en`` low, because its reset is
       synchronous and the clock is gated off.
     - serious
     - ``code`` is the word register gated by ``valid``, which has an asynchronous clear, so
       ``code`` is 0 in power-down with no clock. This costs four AND gates and no flop.
     - ``fdc_reset`` with no clock after power-up; ``fdc_bench`` requires ``code`` 0 whenever
       ``valid`` is low
     - run
   * - D9
     - A 5 ns ``en`` pulse and recovery from a ring stalled by a pin at a rail were never run.
     - moderate
     - Recorded runs as make targets, with their results in the recorded-runs notes.
     - make targets
     - run
   * - D10
     - The restorer's switching point was quoted without a bench, and the README gave one
       offset for every corner.
     - moderate
     - ``vf`` prints the switching point of a spare restorer and its margin over the highest
       ring low level at every corner. The README quotes worst corners from one run of the
       commit that carries them.
     - ``vf`` at five corners, README
     - run
   * - D11
     - The fourteen restored transitions of a ring come in pairs (gaps of 0.17 and 1.83 of
       T/14), which halves the phase quantiser's resolution.
     - serious
     - The restorer's switching point catches the slow falling edge earlier, for a restored
       duty cycle near 50 %. ``vf`` prints ``gap_min``, aimed at 0.8 of T/14.
     - ``vf`` at five corners; the model, whose phases fall where the transistor sweep puts
       them, gives the SNDR with this spacing
     - run

Review of the changed ring
--------------------------

The change of the stage load from a MIM capacitor to NMOS gate capacitance was reviewed by hand
from the requirements, the changed plan and the kit's model files, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - C1
     - ff transistors with high resistors, 1.98 V and 85 C, a crossing of the specification's
       ranges: the span falls under 12 MHz (hand estimate 10.1 MHz), since the span per unit of
       resistance is lowest with fast transistors at high supply.
     - serious
     - Confirmed on the extracted core: 11.26 MHz with a 15 um2 load. The load was cut to
       13 um2, which gives 12.5 MHz there and a fastest ring of 42.9 MHz at ff and -40 C. A ring
       rail that does not follow vdd is the lever that widens the margin.
     - crossing runs (recorded)
     - run
   * - C2
     - The kit keeps the thin oxide at one thickness over its corners, so the gate load does not
       move against the resistors in simulation, it only stops following them. In silicon the
       oxide is thinner at ff (about 3.7 % more capacitance), which costs about 0.4 MHz of span
       at ff and 85 C.
     - moderate
     - The plan's text is corrected. The span margin at ff and 85 C (13.7 MHz against 12) covers
       the oxide allowance; the extracted node capacitance is checked on the drawn core.
     - the core's ``vf`` on the extracted core
     - run
   * - C3
     - The shortest restored high or low time was not measured with the new load.
     - minor
     - Measured by ``vf`` at every corner with the restorer's duty-cycle correction.
     - ``vf`` ``pulse_min_ns``
     - run
   * - C4
     - A 4 um long gate near its threshold charges its channel in about 0.5 ns at 85 C, which a
       quasi-static model does not show.
     - minor
     - Adopted: the load is four fingers of 1 um length (13 um2 in all), so the channel time is
       16 times shorter.
     - ``vf`` at five corners
     - run

Findings of the corner work
---------------------------

These were found by simulation while the corners were closed on the extracted core, except E3,
which came out of the hand review of the rail clamp below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - E1
     - The logic co-simulated in Icarus cannot take back a step that the analog solver rejects,
       so ``wake`` printed time reversals and gave no figure at ss, -40 C and ss, 85 C.
     - serious
     - The mixed benches run the logic as XSPICE gates from a Yosys netlist of simple gates.
       ``tests/test_fdc_views.py`` runs that view beside the co-simulated RTL on random samples.
     - ``wake`` at five corners, the views test
     - run
   * - E2
     - Steps of about 0.45 ns taken while a sampled phase fell flipped the slave latch of its
       sampler with the clock low, so a transition was counted nowhere (``top`` 1.32 to 2.43%).
     - serious
     - The whole-circuit benches cap the step at 0.2 ns. ``top`` then reads 0% over 532 words and
       ``wake`` 0% at five corners.
     - ``top`` at tt, ``wake`` at five corners
     - run
   * - E3
     - With a pin at 0.75 V in power-down the ring nodes rest near 0.47 V at tt and 0.33 to
       0.42 V at ff and 85 C, not at 0 V. The p-well to drain junction then carries the stage
       PMOS leakage, which is the pin current at ff and 85 C.
     - moderate
     - The clamp holds the rail, not the nodes, at 0 V. The kick starts both rings from this
       state at every corner. The pin current stays listed.
     - ``wake`` start_ns at five corners, ``supply`` iin_pd
     - run
   * - E4
     - At ff and -40 C the staircase reads -0.108% of span at zero input, while a run held at
       zero reads -0.007% and runs reaching zero from -10 mV read -0.009 to -0.039%.
     - moderate
     - The rings pull each other (R5) through 3.4 fF between each pin bus and the other ring's
       source risers in the drawn core. Deleting those capacitors from the extracted netlist
       gives +0.045%. The pin buses are now on metal 4, which halves those capacitors and gives
       -0.074% at ff and -40 C. A vss shield would remove the rest.
     - ``vf`` near-zero points at five corners
     - run
   * - E5
     - A short ``en`` low pulse can assert the kick on a ring that is still running and add two
       edges, a three-edge mode near three times the frequency (found by hand as Q3).
     - moderate
     - The recorded ``dip`` run drops ``en`` for 20 ns while both rings run and fails if a ring
       then settles over 45 MHz or the wake figures miss their limits.
     - ``make dip`` at three corners
     - run

Findings of the model and logic work
------------------------------------

These were found by simulation while the model, the logic's flow and the package were added.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - F1
     - With the logic as its routed netlist (a clkbuf_16 clock tree, 20 input delay buffers and
       153 decap cells beside 27 flops) the active current at typical is 273.7 uA against the
       280 uA row, 32 uA more than with the Yosys netlist. Little room is left for the logic.
     - moderate
     - None yet. A clkbuf_4 tree needed a hold buffer on every sample input and gave 280.3 uA.
     - ``supply`` at typical with the routed netlist
     - run
   * - F2
     - The power-down current read at an ideal source beside the macro was 20.5 nA at typical,
       while behind the package the macro's pin draws 7.7 nA and the board 4.4 nA. The board
       current of a power-down window settles only with the decap's charge.
     - minor
     - ``supply`` reads the current at the macro's pin, behind the package.
     - ``supply`` ``idd_pd_na``
     - run
   * - F3
     - At ff and -40 C the zero offset moves by about 0.06% of span with the window timing of the
       ``vf`` plan alone (-0.074% before the supply steps were added, -0.013% after, with an ideal
       supply in both), so its margin under the 0.1% row is smaller than one run shows. The
       rings probably pull each other by a phase-dependent amount.
     - moderate
     - None. The row is held at five corners in every CI run.
     - ``vf`` ``offset_pct`` at five corners
     - run
   * - F4
     - The model's sine records carried a slow component in bins 0 and 1 (about -58 dBc in 4096
       words at typical) that the whole circuit's did not, because the testbench set the sine's
       phase at the record's first word and the first words counted the input before the jump.
     - minor
     - The sine's phase is set at the edge that raises ``valid``, 21 clocks before the record.
       The SNDR, which leaves out bins 0 and 1, did not change.
     - recorded ``sine`` at tt and ss 85 C, ``model``
     - run
   * - F5
     - On a 4096-clock sine the whole circuit's fd carried a third harmonic 68.8 dB under the fd
       swing at typical that the model's second-order tuning fit left out. The transistors' SNDR
       (58.4 dB at tt, 61.6 dB at ss 85 C) lies inside the spread of the model's own 4096-clock
       records (55.5 to 64.3 dB and 57.7 to 61.8 dB), and ring pulling, the pins' and the
       rings' supply left no measurable part in the rings' phase.
     - minor
     - The tuning fit starts at the third order, after which the fd error is about 80 dB or more
       under the swing at every harmonic.
     - recorded ``sine`` at tt and ss 85 C, ``model``
     - run

Review of a diode-stack rail clamp
----------------------------------

To bring the power-down pin current at ff and 85 C under 10 nA, we proposed to replace the rail
clamp by the same sleep switch in series with two diode-connected NMOS, so that the rail rests
near 0.4 V instead of 0 V. The change was reviewed by hand from the requirements and the changed
plan before it was built. The reviewer also found that the ring nodes never rest at 0 V with a
pin at 0.75 V, even with the present clamp: they sit near 0.47 V at typical and 0.33 to 0.42 V at
ff and 85 C, where the drain to p-well junction carries the stage PMOS leakage. The change was
not built because of P7.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - P1
     - Start in the fundamental mode from a rail near 0.4 V, after a short ``en`` pulse and after
       a stalled ring. The kick pulls its node to vss within 1 ns and the other six stages settle
       within six stage delays, well inside the 80 ns before release.
     - none
     - none needed
     - ``wake`` and the recorded ``pulse`` and ``stall`` runs, if the change is built
     - not built
   * - P2
     - The rail rests at 0.33 to 0.45 V, set by the header's leakage against the stack, only about
       20 mV below a pin at 0.45 V at ff and 85 C.
     - moderate
     - none, the change was not built
     - power-down operating point at every corner with the pins at 0.45 and 0.75 V
     - not built
   * - P3
     - Pin current at ff, 1.98 V and 85 C: 1.3 to 8.4 nA depending on how much of the drawn drain
       forms the junction. The scratch figure of 1.3 nA holds only for the smallest junction.
     - moderate
     - none, the change was not built
     - ``supply`` at ff and 85 C
     - not built
   * - P4
     - At ff, 1.62 V and 85 C the rail sits 40 to 80 mV lower and the pin current reaches 4 to
       15 nA. Stack mismatch spreads the two pins.
     - serious
     - none, the change was not built
     - crossing run at ff, 1.62 V and 85 C with a mismatch operating point
     - not built
   * - P5
     - Power-down supply current at typical falls by under 0.2 nA.
     - none
     - none needed
     - ``supply`` at tt
     - not built
   * - P6
     - Wake timing. The rail charges in about 5 ns from either rest level.
     - none
     - none needed
     - ``wake``
     - not built
   * - P7
     - When ``en`` falls, the stack sinks only subthreshold current below about 1.1 V, so the
       rings keep running on the decap's charge and push 1 to 3 pC out of each input pin over 1 to
       10 us. The rail then takes milliseconds to come to rest. The pins and rings then draw
       more than leakage in power-down.
     - serious
     - The change is rejected. The pin current stays listed as unmet.
     - none
     - closed
   * - P8
     - Active rows and restorers are unaffected, since the switch is off and adds a few fF.
     - none
     - none needed
     - existing rows
     - not built

Review of a pulsed rail clamp
-----------------------------

A second proposal for the pin current drove the clamp with a pulse of about 200 ns when ``en``
falls and let the rail float after it. It was reviewed by hand from the requirements and the
changed plan before it was built, and rejected because of Q1 and Q2. All figures are hand
estimates from the kit's leakage tables, good to about a factor of 2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - Q1
     - The floating rail is charged by the off header (24 um of hvt PMOS, about 200 times the
       clamp's leakage at 85 C), rises 0.1 to 0.4 V above the pin and pushes the header's
       current out through the rings and the pin: 18 to 24 nA at ff, 1.98 V, 85 C and 11 to
       15 nA at ff, 1.62 V, 85 C.
     - serious
     - The change is rejected. A fix must cut the header's hot leakage under about 5 nA a ring
       or give it a path to vss that bypasses the rings.
     - ``supply`` operating point at the hot corners
     - closed
   * - Q2
     - After the pulse the rail starts from 0 V, the state that fails today, and takes 50 to
       150 us to settle at 85 C and milliseconds at typical. An operating point hides this
       phase and the sign of the pin current.
     - serious
     - Rejected with Q1. A pin-current figure must cover the transient after ``en`` falls.
     - transient of at least 150 us from ``en`` falling at ff and 85 C
     - closed
   * - Q3
     - A short ``en`` low pulse can assert the kick on a ring that is still running and add two
       edges, a three-edge mode near three times the frequency. This hazard exists today.
     - moderate
     - Listed in the pending list. It needs a run with short ``en`` low pulses.
     - ``wake`` with ``en`` low for 20 and 150 ns
     - open
   * - Q4
     - The clamp stops both rings within 10 to 40 ns, well inside the pulse, and ``en`` rising
       during it is harmless if the pulse is sleep and not its delayed copy.
     - none
     - none needed
     - none, the change was not built
     - not built
   * - Q5
     - Power-down current at typical changes by 0.1 to 0.3 nA, but the pulse delay must draw no
       static current.
     - minor
     - none, the change was not built
     - none
     - not built
   * - Q6
     - A high-impedance pin source, a ring oscillating in subthreshold on the header's leakage,
       and a late narrow pulse after a short ``en`` high pulse.
     - moderate
     - none, the change was not built
     - none
     - not built
   * - Q7
     - Rail drop, wake time and the 45 MHz invariant are unchanged apart from Q3.
     - none
     - none needed
     - none
     - not built

Review of the rail tie
----------------------

The third proposal for the pin current removed the rail clamp. Each header became two hvt PMOS
in series whose middle node is pulled to vss in power-down, so that the upper device's hot
leakage never reaches the rail, and each rail was tied in power-down to its own ring's pin
through one 20 kohm network unit and an NMOS switch on ``sleep``. The rail, the stage outputs,
the source nodes and their p-wells then all rest at the pin's voltage, and no junction on the
pin's path is forward biased. The change was reviewed by hand from the requirements and the
changed plan before it was built, with operating points of one to three devices for the
leakage figures. Leakage figures are good to about a factor of 2 and run-down times to about
50%. Cases that came out fine are summarised in H4, and H5 and H6 were found in simulation
afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - H1
     - When ``en`` falls at ss, -40 C and 1.62 V with the pin at 0.75 V, a standard-Vt tie
       switch has 0.87 V of gate drive against 0.75 V of back bias and passes only 0.7 to
       1.0 uA. The rings take the rail down only to about 0.6 V above the pin, and the pin then
       sources about 0.9 uA for about 1.5 us, under 5 nA only after 2.5 to 3.3 us. ``supply``
       starts from an operating point with ``en`` low and cannot see this.
     - moderate
     - The tie switch is low-Vt (nfet_01v8_lvt, w=1 l=0.5), about 8.5 uA at 0.5 V there, which
       brings the estimate under 1 us at every corner.
     - recorded ``rundown`` run at tt, ss -40 C, ss 85 C and ff 85 C
     - run
   * - H2
     - With the 20 kohm unit on the pin side its drop lifts the switch's source, and the peak
       tie current falls from 18 to 5.8 uA at tt with the pin at 0.75 V.
     - minor
     - The unit sits on the rail side, so the switch's source is the pin itself.
     - schematic, ``rundown``
     - run
   * - H3
     - A pin above the input range in power-down at ss, -40 C, 1.62 V weakens the tie (0.6 Mohm
       at 0.85 V, 23 Mohm at 0.95 V with a standard-Vt switch), and the rail takes 15 to over
       100 us to settle. The resting pin current stays under 1 nA.
     - minor
     - Outside the input range. The low-Vt switch of H1 moves the cut-off up by about 0.1 V.
     - none
     - closed
   * - H4
     - Cases that hold: resting pin current at ff, 1.98 V, 85 C of 0.15 to 0.19 nA (kick and
       isolation devices, junctions under 0.005 nA each), power-down supply current at typical
       unchanged near 7.7 nA, header drop 12.6 mV at 60 uA at ss, -40 C, 1.62 V, 2 to 5 pC out
       of each pin when ``en`` falls with the pin moved 30 to 60 mV for about 100 ns, start from
       the pin level with the kick within six stage delays, a 5 ns ``en`` pulse, a 20 ns ``en``
       dip, a stalled ring with its pin at either rail, and tie leakage of 1 to 6 pA while
       converting, under 1 ppm of the network's current.
     - none
     - none needed
     - ``supply`` at every corner, ``wake``, recorded ``pulse``, ``stall`` and ``dip``
     - run
   * - H5
     - Found in simulation after the change was built: the stage outputs that were high when the
       rings stopped stay near 0.85 V, because their PMOS sits in weak inversion with its well on
       vdd, and drain out through the pin at a few nA. Over tt, ss -40 C, ss 85 C and ff 85 C the
       mean pin current over a clock period stays above 10 nA for at most 2.5 us after ``en``
       falls and above 5 nA for at most 3.9 us.
     - minor
     - None in the circuit. The row judges the resting state, and the time to 10 nA and to 5 nA
       is a recorded figure in the datasheet.
     - recorded ``rundown`` at tt, ss -40 C, ss 85 C and ff 85 C
     - run
   * - H6
     - Found in the clean-clone run of 8763e23: at ff, 1.98 V, -40 C the operating point with
       ``inp`` at 0.75 V puts ring B's stage outputs at 0.50 to 0.66 V, below its rail and its
       source nodes, and that pin draws 2.56 nA into the macro over both windows, while with the
       pins swapped ring A's outputs rest at 0.77 to 0.87 V and its pin draws 0.01 nA. That
       operating point, and both at ss and -40 C, came only from ngspice's transient fallback
       after gmin and source stepping failed. A plain operating point of the same deck outside
       signoff, which converged by true gmin stepping, gives 0.013 nA on that pin, and the kick
       and isolation devices carry femtoamps there. At cold the floating stage outputs settle
       where picoamp leakages balance, so the state that the fallback leaves is not the only
       one, and what sinks the 2.56 nA has not been placed.
     - minor
     - None yet. The row holds with margin (10 nA, and under the 5 nA aim) at every corner, and
       the two windows agree. ``supply`` should say in its log when a power-down operating
       point came from the fallback.
     - ``supply`` at ff, -40 C
     - open

Review of the built macro
-------------------------

The landed macro was reviewed from its netlists, benches, post scripts and waveforms, a
clean-clone ``.ci/run`` and runs beside the project's benches (the whole circuit over range, a
coherent sine through the whole transistor circuit, a wake at -0.8 of full scale). The rows
below give each finding with the work that answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - G1
     - ``idd_active`` (273.7 of 280 uA) was averaged from 400 to 700 ns after ``en`` while
       ``valid`` rose at 643 ns, and the routed logic carried no wire capacitance. Measured in
       steady conversion with OpenRCX's wire loads it was 288.1 uA.
     - serious
     - ``supply`` averages 30 clock periods from the first rising edge 100 ns after ``valid``
       rises in the same run, and each routed net carries its extracted capacitance. The logic
       has no port buffers and no clock tree, so it needs no delay cells for hold, and its
       synchroniser, blanking counter and ``valid`` sit behind a clock gate of their own that
       stops once ``valid`` is high (L1 to L3). With every kit cell extracted from its layout
       the macro drew 342.5 uA, over the row. The sampler banks, carry-save popcount and smaller
       clock buffer (M1 to M5) bring it to 257.1 uA at typical, with a table by block.
     - ``supply`` at typical, ``make blocks``
     - run
   * - G2
     - ``valid`` rose 643 ns after ``en`` at ss and -40 C while fd was read as settled only at
       759 ns, at +0.8 and at -0.8 of full scale.
     - serious
     - The settling was read from blocks of four periods stamped at their ends, one 312 ns
       block late. A window sliding one edge at a time puts fd within 1% of span 480 ns after
       ``en`` there, 163 ns before ``valid``. Rows ``valid_settled`` and ``valid_settled_low``
       hold the time from settling to ``valid`` at or above zero, and ``wake_low`` adds the
       wake at -0.8 of full scale at every corner.
     - ``wake`` and ``wake_low`` at five corners
     - run
   * - G3
     - A pin beyond the input range folds the code back: a pin at vss takes its ring to
       55.3 MHz at ff and -40 C.
     - serious
     - Each pin has a floor at 0.22 vdd (``isetta_clamp``, K1 to K13), which holds the pin node
       against its 500 ohm source, after three limits in the ring rail and a clamp behind a
       series resistor failed (failure notes). With a pin driven to vss the faster ring runs at
       44.03 MHz at ff and -40 C, and the mean code rises as the pin moves further out.
     - ``vf`` rail steps (one pin at vss or vdd, the other at 0.6 V), row ``ring_fmax_pin``
       at every corner; ``overrange`` and ``overrange_low`` benches, rows ``overrange_fall``
       and ``overrange_fall_low`` at ff and both temperatures
     - run
   * - G4
     - ``iin_pd`` failed at ff and 85 C (16.79 nA), and the power-down state came from a
       transient fallback.
     - serious
     - Stacked header with its middle node on vss and the rail tied to its own pin in
       power-down (H1 to H6). With the input floor in, the pin current is at most 0.15 nA
       (ss, -40 C). The two windows of the power-down deck disagreed because its operating
       point chose the synchroniser set, which let two clock pulses reach the logic, and the
       floating nodes that they pumped relaxed for microseconds. The deck starts from the
       state that ``en`` falling leaves, the bank select included. The operating point
       converges for both pin orders at four corners, but with the sampler banks the two
       windows at typical read 16.60 and 14.73 nA of supply current, so that figure is not
       shown settled. At ss and -40 C every stepping method fails for the first pin order,
       and after ngspice's transient fallback the pin current reads 0.152 nA in both windows.
     - ``supply`` at five corners, recorded ``pulse``, ``stall``, ``dip`` and ``rundown``
     - open
   * - G5
     - The code's gain follows vdd (about 54% per volt at typical), and the datasheet said
       nothing of it.
     - moderate
     - The datasheet gives the gain change per volt of vdd and the in-band ripple that costs
       1 dB of SNDR at every corner, worked from ``vf``'s supply steps and the model's SNDR. A
       rail that does not follow vdd is not built.
     - ``vf`` supply steps, datasheet
     - run
   * - G6
     - The model's SNDR was held against the transistors only through a DC mean code, and the
       spectrum code stopped with Python's math domain error on a record with no noise bin.
     - moderate
     - The spectrum code refuses such a record with its own error. On a -1 dBFS sine of 4096
       clocks the whole circuit gave 58.4 dB at tt and 61.6 dB at ss and 85 C, inside the
       spread of the model's own records of that length (F4, F5), so the row carries no
       allowance for the model.
     - ``tests/test_spectrum.py``, recorded ``sine`` at tt and ss 85 C
     - run
   * - G7
     - The recorded runs predated the package and the gated code, and the decoupling that the
       benches assume was not stated.
     - minor
     - ``pulse``, ``stall``, ``dip`` and the new ``rundown`` re-recorded with the package at tt,
       ss -40 C and ff 85 C. The datasheet states 200 pF with 1 ohm next to the macro as an
       integration requirement.
     - ``make recorded``, datasheet
     - run
   * - G8
     - CI took about 60 minutes and 272 CPU minutes, and ``supply`` ran its routed logic at five
       corners for rows at typical only.
     - moderate
     - ``supply`` runs its active window at typical only, and the crossed-phases and copied-pin
       faults are aimed at rows at typical, so each reruns one bench at one corner. Every run
       but the stage noise and the power-down operating points uses KLU, which cut each
       ``vf`` run by about half on the same machine. The second sampler bank made each
       whole-circuit run about 1.7 times as costly, so those runs use device bypass once the
       operating point is found, and the over-range bench runs each side apart. The clean-clone
       run of 7d199f4 took 101.8 minutes and 563.7 CPU minutes, and that of 55f1f35 97.5 and
       532.6, against 45 and 240. The README
       gives each bench's cost.
     - clean-clone ``.ci/run``, README
     - open
   * - G9
     - The datasheet gave ``vf``'s nonlinearity, taken with the clock stopped, as the
       converter's, and over-range saturation without the floor's closing, ramps, or a ring
       stalling or restarting.
     - minor
     - Both statements now name their conditions.
     - datasheet, README
     - run

Review of the input floor
-------------------------

The input floor (``isetta_clamp``) was reviewed by hand before it was built, from the
specification and the changed plan alone (K1 to K13). Figures in the fix column come from the
study of the floor on the front end with the extracted core, from the floor alone with the
kit's mismatch, or from the project's benches, as named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - K1
     - The floor's offset (about 12 mV sigma in the plan) is wide against its window at ff and
       -40 C, from 0.4015 V (45 MHz) to the pin node's 0.4687 V at the edge of the range: a
       -3 sigma part holds ring A near 45.4 MHz, and a +3 sigma part starts to drive inside the
       range.
     - serious
     - Reduced, not closed. With three tail devices in place of two, thirty seeds of the floor
       alone at ff, -40 C give a held level of 0.4346 V mean, 8.8 mV sigma, 0.4129 V lowest
       (3.8 sigma above 0.4015 V), and an onset of 0.4420 V mean, 8.9 mV sigma, 0.4565 V highest
       (3.0 sigma below 0.4687 V). Devices of twice the area cut the offset further but closed
       in 155 to 280 ns.
     - floor alone with mismatch (design study), ``vf`` ``nl_mismatch`` at typical
     - open
   * - K2
     - The floor's loop has no stability check, and its step overshoots.
     - serious
     - A first cut without compensation rang. With 30 fF of Miller capacitance from the drive's
       gate to the pin, the floor alone (500 ohm source, 100 fF at the pin) settles within 5 mV
       in 108 to 116 ns after a step from 0.45 to 0.30 V at the driver at ff, with one
       overshoot of at most 40 mV, in 58 to 94 ns on further steps at ff and tt, and in up to
       291 ns at ss. No loop-gain run was made, so the step responses are the evidence, and
       ``overrange`` sees the closing in its mean codes.
     - floor step responses at five corners (design study), ``overrange``
     - open
   * - K3
     - The floor follows vdd while the 45 MHz point does not, and ff is simulated only at 1.98 V.
     - moderate
     - The corners tie the supply to the process, as the specification's corners do. At ff with
       a lower vdd the floor falls with vdd; that case is not simulated and the datasheet says so.
     - none
     - open
   * - K4
     - A step from the range straight to vss runs the ring above 45 MHz until the floor closes.
     - moderate
     - The floor closes in 135 to 146 ns after a step from 0.45 V to vss at ff. The datasheet
       states that words can be wrong for that long after a step into over-range. ``vf`` measures the rail steps from 150 ns after
       the step, since its row is the settled fastest ring. An over-range flag to the logic was
       not built.
     - ``vf`` rail steps, ``overrange``
     - open
   * - K5
     - Leaving over-range kicks the pin node above its driver while the drive turns off.
     - moderate
     - With the floor alone the pin node reached 0.71 V at ff (0.62 V at ss) after the driver
       returned from vss to 0.45 V, and came back within 5 mV in 45 to 158 ns. The datasheet
       states it with K4.
     - design study
     - open
   * - K6
     - Waking with a pin already beyond the range leaves the ring fast until ref has settled.
     - moderate
     - The divider starts from vss in power-down, so the floor rises from below and never acts
       in range during wake-up. With the floor alone, ref is within 1% of its level 224 to
       553 ns after ``en`` over the five corners, and the datasheet states it.
     - none
     - open
   * - K7
     - The floor needs the source's impedance, and the source must sink up to 0.9 mA.
     - moderate
     - The datasheet states the 500 ohm source as an integration requirement and the current
       that a pin driven to vss draws from vdd through the floor.
     - datasheet
     - run
   * - K8
     - The sense point and the route of the drive current are not stated.
     - moderate
     - The floor senses and drives the pin node itself, where the network's strings join. The
       route must be drawn short and wide when the floor is laid out, which it is not yet, and
       the floor's own nets carry no estimated wire load yet.
     - none until drawn
     - open
   * - K9
     - The floor's current in the plan did not follow from its topology.
     - minor
     - ``supply`` meters the floors and their reference at typical: 1.28 uA.
     - ``supply`` at typical
     - run
   * - K10
     - The smaller gated-clock buffer is a change of its own.
     - minor
     - The buffer stays clkbuf_16. A study of the gated clock at ss, -40 C found no smaller kit
       cell that keeps the far flops' rising edge under 300 ps (failure notes), so nothing there
       changed, and the active current stayed 0.4 uA over its 252 uA target until the logic's
       clock gate (G1).
     - ``supply`` at typical
     - run
   * - K11
     - The polarity of ``iso`` at the pull-up of the drive's gate is not stated.
     - minor
     - ``iso`` is high while converting and low in power-down, so the PMOS holds the gate at vdd
       in power-down. ``iin_pd`` at five corners covers it.
     - ``supply`` at five corners
     - run
   * - K12
     - Each comparator couples its tail's swing into the shared ref node.
     - minor
     - The coupling lowers the held level while the floor closes and recovers within its
       closing time. It is inside the study's step responses.
     - design study
     - run
   * - K13
     - The model does not know the floor.
     - minor
     - The model is stated to hold inside the input range only.
     - ``doc/model.md``
     - run

Review of the held-register clock gate
--------------------------------------

The clock gate inside the logic was reviewed by hand before it was built, from the
specification and the changed plan alone (L1 to L3). In it the synchroniser, the blanking
counter and ``valid`` (nine flops) take ``held_clk``, the logic's clock ANDed with ``!valid``
latched while the clock is low, so their clock stops on the edge after ``valid`` rises. The
previous samples and the output word stay on the logic's clock. The review worked the wake from
power-down, steady conversion, ``en`` falling in either clock phase and just before an edge, a
pulse of ``en`` shorter than a clock, the paths between the two clocks, power-down with the
bench clock running, and the reset test, testbench and XSPICE view. Each of those holds, and
the outputs match the logic without the gate clock by clock.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - L1
     - The AND's delay into nine clock pins and their wire is 0.2 to 0.6 ns (tt to ss,
       -40 C), not the plan's 0.1 to 0.2 ns, and every crossing from ``held_clk`` to the
       logic's clock loses that much setup or recovery.
     - minor
     - Every crossing launches from ``held_clk``, so hold and removal only gain. The flow's
       timing after the tree is taken out runs with propagated clocks, so the delay is in
       its slack. CTS also balanced the two clocks with two clkbuf_16 delay buffers, which
       the hook after CTS now takes out with the tree.
     - ``fdc_flow``
     - run
   * - L2
     - The plan's saving of about 19 uA left out the clock buffer's lighter load and
       understated the latch's clock-pin energy.
     - minor
     - The saving is measured, not estimated: ``supply`` at typical.
     - ``supply`` at typical
     - run
   * - L3
     - The latch has no reset, against the rule that every register has one.
     - minor
     - The logic's clock rests low whenever ``en`` is low, and the latch then passes the
       cleared ``valid``, so it is reset by being transparent. The reset test reads the latch
       with the other registers whenever ``valid`` is high.
     - ``fdc_reset``
     - run

Review of the sampler banks
---------------------------

The two sampler banks, the logic without previous-sample registers, its carry-save popcount on
the kit's full adders and the smaller gated-clock buffer were reviewed by hand before they were
built, from the specification and the changed plan alone (M1 to M5). The review worked the bank
clocks at every corner, from either state of the bank select and as the clock gate opens and
closes, the pairing of consecutive samples and the word register's setup and hold, the skew
between and within the banks, the popcount over all 128 inputs of a ring, and the current
budget. The bank clocks, the pairing, the skew (at most 0.026 LSB differential, alternating in
sign, so it lands near fs/2) and the popcount hold.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 18 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - M1
     - Added block by block, the plan's own figures give 276 to 283 uA at typical, not the
       265 to 270 uA it claimed, before the second D pin on each restorer and the wire of the
       fourteen new sample nets, which bring it to about 281 to 288 uA.
     - serious
     - Measured, not estimated, with the cells and loads that are built: both D pins on each
       restored phase, an estimated wire on each bank clock and new sample net, clkbuf_4 and
       or2_4. ``supply`` gives 257.1 uA at typical.
     - ``supply`` at typical
     - run
   * - M2
     - At ss and -40 C the banks change 1.35 to 2.0 ns after gclk, beyond the 1.3 ns input
       delay of the plan, and the word register's setup slack falls to 0.34 ns with 20 fF on a
       sample net.
     - moderate
     - The flow's input delay is 1.6 ns, which covers the or2_4 and dfxtp_1 into the routed
       sample nets. The flow gives 1.50 ns of setup slack at the slow corner.
     - ``fdc_flow``, ``wake`` and ``wake_low`` at ss, -40 C
     - run
   * - M3
     - The plan's clock-net figures left the wire routed inside the logic off gclk, which
       understates the buffer's current by about 4 uA and its edge at ss, -40 C.
     - moderate
     - The whole-circuit benches carry the estimated gclk wire and the logic's routed wire, so
       the figures in ``supply`` and the wake benches include it.
     - ``supply``, ``wake`` at ss, -40 C
     - run
   * - M4
     - A bank select with no start value stays unknown in a four-state simulation, so both
       banks would load on every edge and every word would read 0, while the reset test still
       passes.
     - minor
     - The model's bank select starts at 0, and the reset test alternates its banks from an
       unknown select by resolving it on the first edge. The circuit needs no reset, because the
       XOR does not depend on which bank is newer.
     - ``fdc_bench``, ``fdc_reset``
     - run
   * - M5
     - Each restored phase now drives two D pins and a branch of wire, which a bench loaded as
       before would leave out.
     - minor
     - The front end's benches load each restored phase with both D pins (3.36 fF) and its
       estimated wire is 8 fF.
     - ``vf``, the core's ``vf``, the model's sweep
     - run
