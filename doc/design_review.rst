Design review
=============

The plan was reviewed before design by reading it against the requirements, working concrete
cases by hand (R1 to R12). A second review of the plan added three cases (S1 to S3). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. The status column says whether that test or run exists now or is left to a named
later step (step 2: corners, mismatch and the drawn core; step 3: model, logic bench and flow).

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
     - ``vf`` on the schematic; on the extracted core in step 2
     - run (schematic)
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
       registers. The logic's own bench with random initial state is step 3.
     - ``fdc_reset``; ``fdc_bench`` in step 3
     - run (``fdc_reset``)
   * - R8
     - A ring clamped to 0 V in power-down can start from the symmetric state.
     - serious
     - The kick device holds one node low against its stage PMOS while the rail comes up and is
       released after the rails are up. It is off in power-down, because a node held low there
       opens a path from the pin through R_i and the first stage.
     - ``wake`` ``start_ns`` at every corner; recorded runs of a 5 ns ``en`` pulse and of
       recovery from a stalled ring in step 2
     - run (``wake``)
   * - R9
     - An asynchronous clear of the output word can be captured as a partial word.
     - moderate
     - ``code`` has a synchronous reset and changes only on clock edges. ``valid`` is cleared
       asynchronously, since the clock is gated off when ``en`` falls.
     - ``fdc_bench`` dropping ``en`` at many clock phases, step 3
     - step 3
   * - R10
     - The frequency window is narrow: too fast at ff or too little span at ss.
     - serious
     - Centre about 30 MHz at typical. Five locked corners including ff at 85 C.
     - ``vf`` at all five corners; crossing runs in step 2
     - run (corners)
   * - R11
     - A mismatch seed with a purely even bow has HD2 of about -46.6 dBc.
     - moderate
     - ``vf`` prints ``nl_even_pct`` for every seed, held to 0.13% of span as a design target.
     - ``vf`` over the 8 mismatch samples
     - run
   * - R12
     - Rows that must hold on extracted transistors run on an unchecked netlist.
     - serious
     - A configuration of kind analog for ``isetta_core`` comes with the drawn core.
     - ``signoff run`` on the core's configuration, step 2
     - step 2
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
     - The core's configuration of kind analog will hold ``span_mhz`` and ``fmax_mhz`` as well as
       ``nl_pct`` on the extracted ``vf`` run, and the wire loads stay wherever the schematic core
       is simulated.
     - ``signoff run`` on the core's configuration, step 2
     - step 2
   * - S3
     - The samplers share the logic's clock edge outside the timed block, so a routed clock tree
       later than the sampler output can make the logic capture the new sample.
     - serious
     - The logic's flow will constrain the 14 sample inputs with the samplers' least and largest
       clock-to-output delay from the clock gate output, with the clock propagated.
     - ``fdc_flow`` hold slack, step 3
     - step 3
