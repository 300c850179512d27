# Design failures

Each entry is a design failure met while building the circuit, with its cause and the fix. Runs
named here are scratch sweeps of one ring at the named corner unless a bench is named.

## Ring stalls at ss, -40 C, 1.62 V with standard-Vt devices

- What failed: with nfet_01v8 and pfet_01v8 stages, both rings stopped at every input at ss and
  -40 C. All seven nodes settled near 1.0 V with about 60 nA through the ring.
- Cause: the PMOS threshold there is about 0.93 V and the NMOS needs about 0.95 V above its
  source (threshold plus body effect), with the source at 0.35 to 0.5 V. This is more than the
  1.62 V supply, so both devices sit off at mid-rail and the ring has no gain. It is the
  headroom case R1 of the design review, worse than estimated because of the PMOS.
- Fix: pfet_01v8_lvt (L 0.35 um) and nfet_01v8_lvt (L 0.5 um, where its threshold is lowest)
  in every stage, the NMOS in an isolated p-well with its body on its source. The ring then runs
  at ss and -40 C with the pin up to 0.8 V.

## Tuning gain too low with R_s / (R_i + R_s) = 0.6

- What failed: with R_i = 28 kohm and R_s = 42 kohm the tuning gain was 0.54 /V of the centre
  frequency at typical and 0.35 to 0.45 /V at ff, which gave a span under 12 MHz once the
  centre was set for the fastest-ring row.
- Cause: each stage's switching point follows its own source voltage, so the share of the
  input that reaches the source sets the gain almost alone.
- Fix: R_s = 7 R_i, the ratio 7/8, built from one resistor unit so that the ratio holds by
  construction. The stronger low-Vt devices keep ss and -40 C running with the higher source
  level.

## Source-node capacitors made the frequency follow the transistors

- What failed: a 100 to 300 fF capacitor on each source node raised the tuning gain at typical
  but spread the centre frequency from 30 MHz at ss to 100 MHz at ff.
- Cause: with the source held by a capacitor the stage becomes a supply-controlled inverter,
  whose delay follows the transistors and the supply instead of the resistors.
- Fix: no capacitor on the source nodes. The NMOS works as a switch into the resistor network,
  so the falling edge is set by the resistors and the load capacitor.

## Kick held high in power-down opens a path from the pin

- What failed: the first control scheme held the kick device on for the whole of power-down.
- Cause: with the node held at 0 V and the other nodes floating up to the source level, the
  first stage's NMOS sees its gate above its drain and conducts from the pin through R_i, about
  30 uA at 0.6 V.
- Fix: the kick is a pulse that starts when ``en`` rises and ends after the rails are up. In
  power-down it is off, and the nodes float up to the source level with no path to vss.

## Fast corners run the rings over 45 MHz and lose counts

- What failed: in the first whole ``signoff run`` (schematic), ``vf`` gave a fastest ring of
  52.2 MHz at ff and 85 C and 52.9 MHz at ff and -40 C, and a shortest restored pulse of 8.6 and
  8.5 ns. ``wake`` then counted 39% and 55% of the full-scale code range wrong at those corners.
- Cause: the sizing sweeps used typical resistors and capacitors at the ff corner, while the
  locked ff corners take both low. The falling edge is set by the resistors and the load
  capacitor, so the centre moved from about 40 MHz to 48 MHz. A phase then stays low for less
  than one clock period and two of its transitions fall between samples (design review S1).
- Fix: the stage load is NMOS gate capacitance instead of MIM (see the next entry). Attempt 1
  of the corner work.

## MIM load follows the resistors to the fast corner

- What failed: on a single-ring sizing bench (one ring with its network, the real header,
  restorers and estimated loads, seven pin levels from 0.45 to 0.75 V), the MIM-loaded ring ran
  at 53.3 MHz at ff and -40 C while the span at ss and 85 C was 14.0 MHz. Lowering the ring rail
  to 1.6 V would close the window (fastest ring 35.8 MHz at ff, span 14.2 MHz at ss), but ss at
  1.62 V has no room for a regulator's dropout, and below 1.5 V the ring stalls at 0.75 V and ss.
  A standard-Vt PMOS in the stage, tried for more tuning gain, stalled the ring at ss and at tt
  above a 0.6 V pin.
- Cause: the MIM capacitance falls at ff and rises at ss together with the resistors, so the
  node time constant spreads over the corners with both.
- Fix: the load is thin-oxide NMOS gate capacitance, which the kit holds at one value over its
  corners. Sized first as one 4 x 4 um gate, then, after the review of the change (C4), as four
  1 um fingers of 15 um2 in all. The same bench gives 42.0 MHz at ff and -40 C and at least
  13.7 MHz of span at every corner. The crossing runs then cut it to 13 um2 (next entry).

## Span under 12 MHz at the fast-transistor, high-resistor crossing

- What failed: the core's ``vf`` on the extracted core at ff transistors with high resistors and
  capacitors, 1.98 V and 85 C gave a span of 11.26 MHz with the 15 um2 load (design review C1).
- Cause: the span per unit of resistance is lowest with fast transistors at high supply, and this
  crossing pairs that with the highest resistance.
- Fix: the load cut to 13 um2, which raises every frequency by about 10%. The crossing then gives
  12.48 MHz and the fastest ring at ff and -40 C 42.9 MHz, under the 45 MHz row and just over
  the 42 MHz design target.

## Kit p-well junction diode stops the transient

- What failed: with the kit's pw2dn diode on each ring source node (D4), the single-ring bench
  stopped at about 50 ns with "timestep too small".
- Cause: the diode model's series resistance is 900e-12 scaled by area, which leaves an
  internal node with a conductance the solver cannot step. Removing only that parameter from a
  copy of the model let the run finish.
- Fix: each junction is a capacitor of the diode's value at 1.2 V of reverse bias (4.4 fF at
  typical for the drawn 6.06 um2 and 9.88 um), scaled with the kit's corner parameter of its
  area term.

## V-F post script refused the slowest ring at ss, -40 C

- What failed: ``vf`` at ss and -40 C gave no figures. The post script found only two whole
  periods of ring A in the 300 ns window at -0.3 V and stopped.
- Cause: ring A runs at 11.8 MHz there, so whether a window holds three whole periods depended on
  where its edges fell.
- Fix: the fit takes two whole periods (three crossings) of each of the seven phases. Read that
  way, the same run gives a span of 15.4 MHz and a nonlinearity of 0.014% at that corner.

## Operating point of the supply bench falls back to a transient

- What failed: signoff notes that the operating point of ``supply`` converged only by ngspice's
  transient fallback.
- Cause: not isolated yet. The likely nodes are the logic's latches and the control block's
  Schmitt trigger, which are bistable with en low.
- Fix: none yet. The power-down window starts 100 ns into the run, and the figure (19.5 nA at
  typical) is well under the limit, but a settled start is to be shown in step 2.

## One count lost at a window edge of the staircase

- What failed: nothing failed, but ``top`` at typical gave 0.60% at the -0.4 step in the run of
  commit 9aaa71b, where an earlier scratch run of the same bench gave 0%.
- Cause: a restored-phase transition fell within the samplers' decision time of the clock edge
  that closes the count window. The post script gives it to one cycle and the flop to the other,
  so the window's sum differs by one count, which over 99 cycles is 0.6%. Two such edges in one
  window would read 1.2% and fail the row with no conversion error.
- Fix: none yet. Step 2 moves each window's end to a clock edge with no restored-phase transition
  within a guard time of it, which keeps every count inside the window.

## Interleaved resistor units coupled the rings

- What failed: with the units of ring A and ring B alternating one by one in the drawn array, the
  core's ``vf`` gave a nonlinearity of 0.88% at typical on the extracted core, all of it near
  zero input.
- Cause: neighbouring poly bodies 0.4 um apart couple about 1.2 fF a pair, 52 fF in all between
  the two rings' nodes, and the rings pull each other near equal frequencies. A scratch run with
  those capacitors deleted from the extracted netlist gave 0.034%.
- Fix: each leg is drawn as one contiguous strip. The A and B legs of a column face each other at
  their return ends, the quietest nodes, and the columns alternate A|B and B|A. The extracted
  figure fell to 0.047%, and to 0.021% after the load change.

## Core bench too coarse at the fast corners

- What failed: the core's ``vf`` at ff and 85 C gave 0.18% on the extracted core, close to the
  0.2% row.
- Cause: a 0.5 ns TMAX put timestep noise into the fitted frequencies. The same netlist gave
  0.044% at 0.25 ns.
- Fix: TMAX of 0.25 ns, which keeps the run near 70 s of CPU.

## Contacts rounded off the grid after a size change

- What failed: with other device sizes the script drew contacts 0.175 um wide and 0.165 um apart.
- Cause: contacts centred between off-grid points were rounded edge by edge.
- Fix: centres are snapped to the grid before the cut is drawn.

## Restored transitions in pairs

- What failed: at tt the restored duty cycle was 0.56 and the smallest gap between consecutive
  restored transitions 0.15 of T/14 (design review D11), on a scratch one-ring bench with seven
  restorers into flop inputs.
- Cause: the restorer switched at 1.10 V (0.61 of vdd), which catches the ring's slow,
  resistor-set fall late and its fast rise early.
- Fix: an input stage that switches near 0.75 of vdd (1.16 V at ss and -40 C to 1.52 V at ff and
  85 C), so the slow fall is caught early. With a standard-Vt output PMOS the restored rise was
  then late at ss and -40 C (duty 0.477), so the output PMOS is low-Vt. The same bench gives a
  duty cycle of 0.487 to 0.507 and a smallest gap of at least 0.8 of T/14 at every corner.

## Restorer footer leaked in power-down

- What failed: with a footer under the input stage, power-down left every restorer output low,
  and each low-Vt output PMOS leaked 3.2 nA at tt, 44 nA in all.
- Cause: an output held low puts the whole supply across the off low-Vt PMOS.
- Fix: a header on the input stage and a pull-down on its middle node, both on `sleep`, so that
  the outputs sit high in power-down. Core, headers and restorers then draw 1.24 nA at tt in a
  scratch operating point.

## Pin current in power-down through the clamped rail

- What failed: ``supply`` with a pin at 0.75 V gives ``iin_pd`` of 16.8 nA at ff and 85 C (row
  10 nA), against 9.04 nA with both pins at 0.6 V in the first circuit.
- Cause: with the ring rail clamped to 0 V, the pin current runs through R_i into the stage NMOS
  drain junctions (the body sits on the source node) and through the low-Vt stage PMOS into the
  rail. The kick and isolation devices carry only 0.05 to 0.07 nA.
- Fix: none yet. In scratch operating points a clamp through two diode-connected NMOS, holding
  the rail near 0.43 V, gives 1.3 nA, and no clamp gives 0.08 nA. Either needs wake runs from a
  rail above zero. The row stands in the pending list (attempt 1 of 3).
- Second attempt: the diode-stack clamp was reviewed by hand before it was built (P1 to P8 in the
  design review). Below about 1.1 V the stack sinks only subthreshold current, so after ``en``
  falls the rings would keep running on the decap's charge and push current out of the input
  pins for microseconds. The change was rejected, and the row stays listed (attempt 2 of 3).
- Third attempt: a clamp driven by a 200 ns pulse when ``en`` falls, with the rail floating
  after it, was reviewed by hand (Q1 to Q7 in the design review). The off header leaks about 200
  times more than the clamp at 85 C, so the floating rail rises above the pin and the header's
  current leaves through the pin (18 to 24 nA at ff, 85 C), and the first microseconds after the
  pulse repeat today's 16.8 nA. The change was rejected. The row stays listed with its best
  figure (attempt 3 of 3) until the rest of the specification is built. The review points at
  the header's hot leakage (under about 5 nA a ring) or a path for it to vss that bypasses the
  rings.
- Fix: the rail clamp is gone. Each header is two hvt PMOS in series whose middle node is pulled
  to vss in power-down, and each rail is tied to its own ring's pin through one 20 kohm network
  unit and a low-Vt NMOS on ``sleep``. The rail, the stage outputs and the source nodes then rest
  at the pin's voltage, so no junction on the pin's path is forward biased. In the clean-clone
  run of 8763e23 ``supply`` from a converged operating point gives 0.15 nA at ff and 85 C and
  0.013 nA at tt, with ``idd_pd`` 6.7 nA at tt, and the two windows agree at every corner. The
  worst corner is now ff and -40 C with 2.56 nA (H6 in the design review). The change was
  reviewed by hand before it was built (H1 to H5).

## Supply bench timed out and lost its first measurements

- What failed: the first rewrite of ``supply`` ran past its 40-minute limit, and the next one
  voided itself.
- Cause: the operating point takes about 2 minutes and the transient about 33 ms a timepoint, so
  a long active window did not fit. ngspice's ``meas`` results of the first ``tran`` are lost
  when the second one starts a new plot.
- Fix: a short active window, and the first run's values carried in ``set`` variables.

## Wake bench stopped with timestep too small

- What failed: ``wake`` stopped at 103 ns with "timestep too small" on the clock source.
- Cause: not isolated. The co-simulation devices set trtol to 1, and the run had a 0.1 ns TMAX and
  ``en`` at 100 ns.
- Fix: ``xtrtol=7`` in the whole-circuit decks, a 0.5 ns TMAX and ``en`` at 20 ns.

## V-F bench too slow, and its near-zero points unsettled

- What failed: with ``isetta_top`` in it, ``vf`` took 36 CPU minutes at tt (50,166 timepoints at
  about 42 ms each) against a budget of about 6, and its half-window check failed near zero
  input, where ring A moved 0.25% of span between the halves of a window.
- Cause: the fourteen samplers, clocked or not, cost about two thirds of every timepoint, since
  their master latches follow every restored edge. The near-zero drift was timestep noise of the
  0.5 ns TMAX with the clocked samplers in the run. The core's own bench at +10 mV gives the same
  differential frequency with 1 kohm or 10 kohm on sleep, iso and kick and with the sleep line
  split between the rings, so the shared control lines do not couple the rings.
- Fix: ``isetta_front`` holds everything up to the restored phases, and ``isetta_top`` is the
  front end with the samplers. ``vf`` runs the front end with the samplers' D-pin capacitance as
  its load and a 0.25 ns TMAX. It then takes 6.7 CPU minutes at tt, and every step settles to
  0.03% of span. The settle check stops a window that moves more than 0.1% of span between its
  halves, since edge timing alone moves a settled one by up to 0.03%.

## Two counts missing in the staircase

- What failed: ``top`` at tt gave a count error of 1.32% (row 1%), from the codes of two
  consecutive cycles about 190 ns after ``valid`` carrying two counts fewer than the rings made.
  With the logic as XSPICE gates the same run gave 2.43%, now in the last step.
- Cause: a numerical flip of the samplers, not the logic. With the sampled phases saved, one
  sampler output fell while gclk was low, 0.3 ns ahead of its own D input, in a time step of
  0.45 ns taken while that phase fell. The slave latch of the flop had changed state inside one
  step, so the previous sample lost one transition and the logic counted it nowhere. Gear
  integration gave the same flips (five of them), so it is the step length and not the
  trapezoidal rule.
- Fix: ``top`` and ``wake`` cap the step at 0.2 ns. ``top`` at tt then gives 0% over all 532
  words, and every sampler output changes only after a rising gclk edge. The run takes 11 CPU
  minutes against 9.

## Co-simulated logic could not step back

- What failed: in the clean-clone run of ff98c93, ``wake`` gave no value at ss, −40 C and at ss,
  85 C: ngspice finished the run but printed "time reversal in Icarus Shim VPI" 36 times, and a
  run whose log holds an error gives no figure. The ff, −40 C run also gave none.
- Cause: ``d_cosim`` advances Icarus at every accepted-looking step and cannot take it back. When
  the analog solver then rejects the step (here by 20 to 40 ps, a few hundred picoseconds after
  a gclk edge), the logic has already run ahead of the circuit. Whether a rejection falls there
  depends on the corner, so the same deck passed at tt and at ff, 85 C.
- Fix: the mixed benches (``wake``, ``top``) run the logic as XSPICE digital primitives
  (``tools/gates_to_xspice.py`` on a Yosys netlist of simple gates, ``flow/synth_gates.ys``),
  which step back with the solver. ``tests/test_fdc_views.py`` runs this view and the
  co-simulated RTL side by side on random phase samples with ``en`` dropped and raised again,
  and their codes and ``valid`` agree at every clock. ``wake`` then ran clean at ss, −40 C
  (758.8 ns, 4.2 CPU minutes against 5.0 with Icarus) and at ss, 85 C (642.9 ns).

## Supply bench over its share of CI

- What failed: in the clean-clone run of ff98c93, ``supply`` took 13 CPU minutes a corner at tt
  and far more under a loaded machine, about a third of the whole sign-off, and its power-down
  figures drifted between windows (44.0 and 34.6 nA at tt).
- Cause: two 2 µs power-down windows after each operating point, the first run with a 0.5 ns
  step throughout because it also woke the circuit. The drift was the clock edges: the
  operating point alone draws 3.5 nA at tt, and each window's mean depends on how the solver
  integrates the coupled charge of each edge.
- Fix: three runs, each from its own operating point. Power-down is read over two 400 ns
  windows of whole clock periods with a 2 ns step cap, once in each pin order, and the active
  current over 300 ns from 400 ns after ``en`` in a third run. It takes 6.3 CPU minutes at tt
  and gives 241.7 µA, 19.9 nA (16.6 nA in the first window) and 0.06 nA.

## Zero offset at ff and −40 C

- What failed: ``vf`` gives an offset of −0.108% of span at ff and −40 C (row ±0.1%), at most
  0.017% elsewhere (attempt 1 of 3).
- Cause: the rings pull each other through the extracted core's coupling between each input pin
  bus and the other ring's source nodes. A run held at zero input from the start gives −1.1 kHz
  (−0.007%), and runs that reach zero from −10 mV after 0.6, 1.2 and 1.8 µs give −1.6, −6.9 and
  −1.9 kHz, while the staircase reads −19.2 kHz and its near-zero points scatter by ±12 kHz
  about the line. With 900 ns windows instead of 300 ns the same staircase reads −0.009%. In
  copies of that run's deck with capacitors deleted from the extracted core, dropping all 130
  capacitors between ring A and ring B nets (12.9 fF) gives +0.034% and a near-zero scatter of
  0.028%, and dropping only the 14 between ``inn`` and ring B's source nodes and between ``inp``
  and ring A's (3.4 fF, where each ring's source risers pass under the other network's pin bus
  on metal 3) gives +0.045%. Gear integration made the near-zero points noisier and was dropped.
- Fix (attempt 3): each pin bus is drawn on metal 4, with a via stack at every pin riser, so that
  it lies two layers above the source risers that cross under it. That halves each crossing
  (0.12 fF against 0.25 fF), and ``vf`` at ff and −40 C then gives −0.074%, inside the row, with
  a near-zero scatter of 0.072%. The core's sign-off passes again (DRC, LVS, nonlinearity at five
  corners). A vss shield between the buses and the risers would remove the rest.

## Via stack under the metal 4 pin bus too small

- What failed: the first drawing with the pin buses on metal 4 failed DRC in both KLayout and
  Magic (met3.6, 14 and 42 results): the metal 3 landing between via 2 and via 3 at each pin
  riser was 0.16 um2.
- Cause: the landing was drawn as the via's own 0.4 um square, under the 0.24 um2 least area.
- Fix: a 0.4 by 0.7 um landing at each riser. DRC and LVS then pass.

## Logic views test could not open the co-simulation binary

- What failed: in a clone under `mktemp -d`, `tests/test_fdc_views.py` read every co-simulated
  word as 0, because ngspice reported "Unable to open input file" for the Icarus binary named by
  its absolute path. The same test passed in clones elsewhere.
- Cause: not isolated beyond the path; signoff's own runs copy the binary into the run folder.
- Fix: the test copies the binary into its run folder and names it relative to it.

## Model sweep windows too short at ss and −40 C

- What failed: the first `model` bench fitted each ring over 240 ns windows and stopped at ss,
  −40 C with "ring a at −0.300 V: 1 whole periods in 460 to 700 ns".
- Cause: the slowest ring there runs near 12 MHz, so a 240 ns window can hold two rising edges
  of a phase and a single whole period. The typical run had passed with three.
- Fix: 300 ns windows, as in `vf`, which hold at least two whole periods at every corner.

## Model fit following edge noise

- What failed: with 300 ns windows the tuning fit at typical went to order 6, and the model's
  SNDR moved by 1.9 dB between two sweeps that differed only in window length.
- Cause: the stop rule asked for a largest residual under 0.01% of span, below the 0.03% by which
  fits over the two halves of one settled window differ from edge timing alone.
- Fix: the fit stops at the lowest order under 0.03% of span. Typical and both slow corners then
  take order 2.

## Noise analyses without an AC input

- What failed: the first noise deck aborted both `.noise` runs ("Noise input source vdrv has no
  AC value").
- Cause: ngspice needs an input source with an AC value for input-referred noise, even where
  only the output noise is read.
- Fix: a separate AC source on its own resistor is the noise input, so the AC analysis of the
  node capacitance is not disturbed.

## Code unknown after power-up

- What failed: design review D8. After power-up with `en` low, `code` held whatever its flops
  came up with, because its reset was synchronous and the clock is gated off in power-down. The
  old reset test ran its clock through power-down and did not see it; run with the macro's
  gating, the old RTL gives 169 unknown outputs.
- Cause: the rule that `code` changes only on clock edges was kept by a synchronous reset alone.
- Fix: the word register keeps its synchronous reset, and `code` is that word gated by `valid`,
  which has an asynchronous clear. The reset test now starts without a clock and reads every
  register.

## Power-down current read at the board

- What failed: with the package in `supply`, the current of the bench's source read 4.4 nA in
  power-down at typical, while the macro's pin drew 7.7 nA in the same run, and the ideal source
  without the package had read 20.5 nA.
- Cause: the package's decap sits between the board source and the macro, so the board current of
  a short window follows the decap's charge as well as the macro.
- Fix: `supply` reads the current through a 0 V meter at the macro's pin, behind the package.

## Pin current after en falls settles in microseconds, not in the reviewed 1 us

- What failed: the recorded ``rundown`` runs of the rail tie show the mean pin current over a
  clock period above 10 nA until 1.3 to 2.5 us after ``en`` falls, and above 5 nA until 2.4 to
  3.9 us, at tt, ss -40 C, ss 85 C and ff 85 C. The hand review of the tie had estimated under
  1 us.
- Cause: the rails reach the pin within about 0.5 us, but the stage outputs that were high when
  the rings stopped are stranded near 0.85 V. Each one's PMOS has its gate at the pin's level and
  its well on vdd, so body effect leaves it in weak inversion, and the outputs drain into the rail
  and out through the pin at a few nA for microseconds.
- Fix: none in the circuit. The resting current that the row judges is reached from a converged
  operating point, and the tail is recorded as a datasheet figure (time from ``en`` falling to
  the row's 10 nA and to 5 nA).

## Wake settling read a window late

- What failed: the review of the built macro read fd as settled 759 ns after ``en`` at ss and
  -40 C, while ``valid`` rose at 643 ns.
- Cause: ``wake`` fitted fd in consecutive blocks of four periods and stamped each block at its
  end. Ring B runs at 12.8 MHz there, so a block lasts 312 ns, and the block from 447 to 759 ns
  was the first wholly after start-up although it was already within 0.1 kHz of the settled
  frequency. The rings themselves had settled by about 450 ns.
- Fix: the four-period window now slides one rising edge at a time. fd then settles 480 ns after
  ``en`` at ss and -40 C, 163 ns before ``valid``, at +0.8 and at -0.8 of full scale, and the new
  rows ``valid_settled`` and ``valid_settled_low`` hold that margin at or above zero at every
  corner.

## Over-range limit in the ring rail not closed yet

- What failed: a pin driven below the input range speeds its ring past 45 MHz at the fast
  corners (55.3 MHz at ff and -40 C with the pin at 0 V, 45 MHz reached at 0.375 V), so phases
  toggle twice in a clock and the code folds back. Three limits in the header were tried on the
  front end: a plain current mirror in the rail, a single-stage common-gate comparator driving
  the lower header device, and a sense resistor against a reference of the same res_high_po unit
  (ratio 64) with a Miller-compensated comparator.
- Cause: the window is narrow. The rail current at the edge of the range and at 45 MHz differ
  by only 8.7% at ff and -40 C (70.5 and 76.6 uA) and 12% at ff and 85 C, while the ring moves
  about 40 kHz per mV of rail, so the limit may add no more than about 0.4 mV of non-linear drop
  in range. The mirror's current rose 37% as the rail fell and let the rail drop under the
  restorers' switching point (a fold to zero). The single-stage comparator bent the rail drop
  inside the range (about 0.7% of span by hand) and still let the ring reach 52.5 MHz. The
  compensated loop met the limit in DC at all five corners but, with 1 pF of Miller capacitance,
  had not closed 2 us after a step of the pin from 0.6 to 0 V.
- Fix: none yet. The next attempt cuts the Miller capacitance to 0.1 to 0.2 pF so that the loop
  closes within about 300 ns, checks its stability at ff where the rail pole sits near 4.5 MHz,
  widens the limit's margin at ss and -40 C (5% today), and runs mismatch on the limit. It must be
  reviewed by hand before it is built. The rows stand in the pending list as not built.

## Over-range limit, second attempt

- What failed: two more limits in the header, each built as a first cut on the schematic front
  end at ff and -40 C. A current limit sensed by a 0.42 um replica of the lower header device
  (same gate and source, a 5.4 Mohm reference) never limited, because the replica stops
  tracking its 6 um fingers once the gate leaves vss (current ratio 112 with the gate at 0 V,
  10 at 1.2 V). Its faster variants oscillated or stuck with the rail near 1.1 V, and at ss and
  -40 C its gate rested 60 to 100 mV above vss in range. A frequency limit balancing nine pump
  cells on a restored phase against four on `gclk`, integrated on the lower device's gate,
  settled at 49 MHz with the pin at vss, moved the ring 7 to 29 kHz in range (204 kHz at ff,
  85 C), oscillated with a 500 ns period without a 1 pF capacitor, and drew 5.2 uA a ring.
- Cause: a replica that tracks the whole device needs a whole 6 um finger and about 9 uA of
  reference a ring. The pump's balance frequency moves 3.5 MHz as its node goes from 0.2 to
  1.2 V, through the output mirrors' drain voltage, and sits 1.4 to 3.4 MHz lower at ff and
  85 C, while the window between the fastest ring in range and 45 MHz is under 5% on the
  extracted core. The schematic rings also run about 7.5% faster than the extracted core at
  the same current (46.1 against 42.9 MHz at 0.45 V), so a limit tuned on the schematic has no
  window at all.
- Fix: none yet. The rows `ring_fmax_pin` and `overrange_fall` are built and stand in the
  pending list. A third attempt must be tuned on the extracted core and hold its bias under
  1 uA a ring, because the active current has 0.8 uA of margin to its target.

## Over-range limit, third attempt

- What failed: a clamp of each network's input node, studied on the front end with the
  extracted core and not yet wired into the macro. A 1 kohm res_high_po sits between each pin
  and the node where its ring's seven R_i strings join, and a subthreshold OTA compares that
  node with 24/106 of vdd from a shared divider and drives a PMOS from vdd into it. It held
  ring A at 43.73 MHz at ff and -40 C and 43.27 MHz at ff and 85 C with the pin at vss, rising
  monotonically as the pin falls, and moved the ring by at most 2.2 kHz in range at ff, tt and
  ss -40 C. It closed 229 ns after a step of the pin from 0.45 V to vss, drew 0.81 uA for both
  rings at typical and added nothing to the rail.
- Cause of what is still open: the series resistor costs about 10% of span (14.03 to 12.65 MHz
  at ff and 85 C, 0.65 MHz over the row), and the ring's own current through it moves the node.
  The OTA's offset (one sigma 11.2 mV over 30 mismatch runs at ff and -40 C) leaves the set
  point 12 mV above the 44 MHz point, so a -3 sigma sample reaches about 44.6 MHz. The drive
  PMOS leaks 0.11 nA onto each pin in power-down, the divider's time constant brings the
  reference within 1% only about 1 us after wake, and a pin driven to vss draws about 300 uA.
- Fix: not built yet. Next are a longer drive channel for the power-down leakage, larger OTA
  mirrors for the offset, a reference that settles inside the blanking time, a smaller series
  resistor with the span margin measured at every corner, and a hand review of the change
  before it is wired into the core. The two rows stay in the pending list after three attempts.

## Input floor, fourth attempt: a comparator loop that rang, and a replica that drifted

- What failed: the first floors on the pin node, studied on the front end with the extracted
  core at ff, -40 C. A comparator with 4 um long mirrors and a 0.1 uA tail oscillated with a
  130 ns period once the pin fell below the floor, and a 5-transistor comparator could not lift
  the drive's gate above its own tail node (1.54 V at 1.8 V), so the drive leaked in range. A
  common-gate sense device biased from a diode in the divider closed in nanoseconds but its floor
  rose 30 to 110 mV from -40 to 85 C, because the diode's drop entered the divider's ratio.
- Cause: the mirror poles of a subthreshold comparator sit at its bias current over its mirror
  gate capacitance, about 1.4 MHz with 4 um channels at 50 nA, far under the loop's crossover.
  Any level shift in series with the divider brings its temperature coefficient into the floor,
  and the window at ff is only 67 mV wide.
- Fix: a symmetric comparator with 1 um mirrors, four output copies, a tail of three 20 um
  PMOS and 30 fF of Miller capacitance from the drive's gate to the pin, against a plain
  resistor divider. It closes in about 110 ns at ff. Its offset is about 9 mV sigma (30 seeds
  at ff, -40 C). Two tail devices closed 10 ns sooner but drew 0.3 uA more at typical.

## Active current over its target with the input floors

- What failed: with the floors in, `supply` gives 252.38 uA at typical against the project's
  target of 252 uA (row 280 uA). The floors and their reference draw 0.99 uA of it.
- Cause: the target had 0.8 uA of margin before the floors. A study of the gated-clock buffer
  found no kit cell smaller than clkbuf_16 that keeps the rising edge at the far flops under
  300 ps at ss, -40 C (clkinv_2 into clkinv_8 saves 3.0 uA but gives 312 ps with an estimated
  223 ohm of wire), so the buffer stays. The logic's share also moves by about 0.25 uA between
  runs whose circuits differ only in the floor, through the codes it counts.
- Fix: none yet. The levers left are the divider's current (0.36 uA, against its area and its
  settling after wake), the comparators' tails (against their closing time) and the
  restorers' crowbar current.

## Over-range windows with too few quiet clock edges

- What failed: the first `overrange` run at ff and 85 C stopped with "step 5 has 9 whole clock
  cycles in its window, at least 10 needed", and a post test stopped with no cycles at all.
- Cause: each window end must sit on a clock edge with no restored transition within 0.3 ns.
  With both rings near 40 to 55 MHz the transitions are dense, and where a ring's transitions
  are nearly commensurate with the clock (the synthetic rings at 38.5 MHz) no edge is clear for
  many cycles. The 350 ns steps, less 100 ns of settling and a 50 ns guard at the end, left too
  few edges.
- Fix: 400 ns steps and at least ten counted cycles. The post's mean code interpolates the
  rings' phases at the window's ends, so a short window costs no resolution. The tests use ring
  frequencies that are not commensurate with the clock.

## Active current averaged over blanking

- What failed: `supply` averaged the active current from 400 to 700 ns after `en`, while `valid`
  rose at 643 ns. Most of the window was blanking, with the outputs still, and the logic carried
  no wire capacitance. Measured after `valid` with OpenRCX's wire loads, the current was
  288.1 µA at typical against a row of 280 µA.
- Cause: the window was fixed in time rather than tied to the end of blanking, and the routed
  CDL has no parasitics.
- Fix: the active run stops when `valid` rises and averages 30 clock periods from the first
  rising clock edge 100 ns later. Each routed net gets its OpenRCX capacitance to vss.

## Logic's clock tree and port buffers

- What failed: with a meter on each block's supply, the logic drew 143.5 µA of the 288.1 µA.
- Cause: CTS built a tree of three clkbuf_16, whose insertion delay exceeded the samplers'
  shortest clock to Q, and `buffer_ports` put the delay cell clkdlybuf4s15_1 on every port,
  which also held the sample inputs' hold checks. Without port buffers the hold repair put a
  dlygate4sd3_1 on each of the 14 sample inputs instead.
- Fix: no port buffers, and the hook after CTS takes the tree out, so every flop sits on the
  gated clock with the samplers and hold is met with 0.14 ns to spare and no delay cell. The
  logic fell to 93.6 µA. OpenROAD's `remove_buffers` stops with EST-0104 on the parasitics that
  CTS estimated, so the hook reconnects the loads and deletes the buffers itself.

## Model's sine jumped under the first words of its record

- What failed: the model's sine records carried a slow component in bins 0 and 1, about
  −58 dBc in a 4096-word record at typical, which the transistors' record of the same sine did
  not have. Bench `sine` at typical and at ss, 85 C.
- Cause: the testbench set the sine's phase at the record's first word, so until then the input
  was a sine of another phase. The first two words counted that input (the first read −2 where
  the sine crosses zero), which moved the record's mean.
- Fix: the phase is set at the clock edge that raises `valid`, 21 clocks before the record, so
  the input is one continuous sine under every recorded word.

## Tuning fit of the second order left out a cubic term

- What failed: on a 4096-clock sine the whole circuit's fd carried a third harmonic 68.8 dB under
  the fd swing at typical (74.0 dB at ss, 85 C) more than the model's. Bench `sine`.
- Cause: the fit stopped at the lowest order whose largest residual over the seven sweep points
  was under 0.03% of span. One point in mid-scale is off by about 0.02% from edge timing at every
  order, so the second order passed and the rings' cubic term was dropped.
- Fix: the fit starts at the third order. The third harmonic of the fd error then falls to
  85.3 dB under the swing at typical and 99.1 dB at ss, 85 C.

## Cold power-down operating points reached only by the transient fallback

- What failed: in the clean-clone runs of 8763e23 and fa9843f the power-down operating points of
  ``supply`` at ss and -40 C (both pin orders) and at ff and -40 C (``inp`` at 0.75 V) failed
  gmin and source stepping and came from ngspice's transient fallback. At ff and -40 C that state
  draws 2.56 nA on ``inp`` over both windows, against 0.013 nA from a plain operating point of the
  same deck that converged by true gmin stepping outside signoff's compatibility mode.
- Cause: at -40 C the stage outputs in power-down float behind devices that carry picoamps, so
  the solver's starting point decides where they rest. What carries the 2.56 nA is not placed.
- Fix: none yet. The row holds under its 10 nA limit and the 5 nA aim, with the two windows
  agreeing within 1%. The bench should say in its log when a power-down operating point came
  from the fallback (design review H6).

## Over-range windows with a ring held at the floor

- What failed: with the input floor in, `overrange` at ff and -40 C stopped with "step 5 has 3
  whole clock cycles in its window, at least 10 needed".
- Cause: the floor holds the ring on the driven pin near 44.0 MHz, whose fourteen transitions
  slip against the clock by only about a sixth of their spacing a clock, so a clock edge clear
  of every transition by 0.3 ns comes rarely, and in a 250 ns window the first and last such
  edges lay only 3 cycles apart.
- Fix: steps of 500 ns in place of 400 ns, which found 13 to 34 cycles. The bench costs about a
  fifth more.

## Power-down windows that disagree with the input floor in

- What failed: `supply`'s two power-down windows, which agreed within 1% before the floor, read
  9.31 and 8.26 nA of supply current at typical, and 0.016 and 0.011 nA of pin current at
  typical and 0.016 and 0.015 nA at ff, -40 C.
- Cause: the operating point leaves floating inner nodes of the routed logic's cells (stack
  nodes between two off devices, and latch nodes behind off transmission gates) outside the
  rails, near 1.91 V and -0.21 V at typical, and the samplers' latches and the synchroniser in
  states that the first clock edges flush. Those nodes then relax on leakage over microseconds.
  A scratch run of the `supply` power-down deck at typical with the schematic core, with the
  first pin order and 1.2 us of running clock, read 9.31, 8.26, 7.52, 7.08 and 8.09 nA of supply
  current over windows from 102, 202, 302, 502 and 802 ns; the largest node moved 108 mV over
  that time. The blocks' meters in that run move apart: the logic from 2.2 to 4.2 nA, the
  samplers from 0.98 to 0.41 nA and the control from 10.7 to 12.0 nA, and the larger pin current
  from 0.017 to 0.010 nA, so the ring networks' floating nodes relax as well. The same deck with
  the clock held low read 17.3 uA, because a sampler latch that the operating point left
  half-way (qa1 at 1.15 V) holds the logic's inputs between the rails, a state that a real latch
  leaves at once.
- Fix: the power-down deck's operating point starts from the state that en falling leaves
  (`.nodeset` on the synchroniser, the hold latch and the fourteen sampler outputs), so the
  clock gate stays shut from the start and no clock pulse reaches the logic. At typical, with
  the schematic core, the two windows then read 6.812 and 6.812 nA of supply current and
  0.011 and 0.011 nA of pin current.

## CI over its time budget

- What failed: the clean-clone `.ci/run` of ee25744 took 50.9 minutes wall and 267.3 CPU
  minutes, against 45 and 240.
- Cause: the longer over-range steps and the rail steps' settling, and benches whose stimulus
  did not change ran 13 to 40% longer than in the run before the floor, although a short run of
  the front end takes the same 8171 timepoints with the floor and without it.
- Fix: `wake` reads 100 words after `valid`, as `wake_low` does, in place of 200, which
  shortens its runs from 2.8 to 1.9 us. A run of 34705bc on a slower machine then took 65.4
  minutes and 379.7 CPU minutes, with each `vf` run at 6.1 to 9.7 minutes against at most 4.7
  in the run of ee25744 on the same deck. KLU for every run but the stage noise and the
  power-down operating points brought the clean-clone run of 3133110 to 58.6 minutes and
  306.1 CPU minutes, still over the budget. What is left to cut is the order of the runs, in
  which the longest start late, and the length of the over-range and model runs.

## Long PMOS that the kit's model refuses at ss

- What failed: a pfet_01v8 of 0.42 by 20 um stopped ngspice at both ss corners with "Pclm is not
  positive" in BSIM4's parameter check, while tt and ff ran.
- Cause: that width and length fall in a bin whose ss parameters make Pclm negative.
- Fix: the floor's tail uses 0.5 by 20 um devices, which every corner accepts.

## Looser tolerance that let the logic read unknown samples

- What failed: with reltol at 2e-3 in the whole-circuit runs, which at typical gave the same
  codes as 1e-3 in 14% fewer timepoints, `wake`, `wake_low` and the model's transistor run at
  ff and both temperatures stopped with "code0 is between logic levels" a few hundred
  nanoseconds after valid.
- Cause: the XSPICE logic's code outputs went to their unknown level together 0.4 ns after a
  gated-clock edge, so one of its flops took an unknown sample. The runs saved no sampler
  output, so which flop and why was not shown. The likely cause is that at ff a sampler's
  output moves soon after the clock edge, and the coarser steps put the clock's crossing and
  the sample's transition into one analog time point, where the bridge reads the sample
  between its levels.
- Fix: the whole-circuit runs keep ngspice's default reltol. KLU in place of Sparse 1.3 is
  kept, which solves the same equations.

## Runs that KLU does not serve

- What failed: with KLU set for every simulation, the model's bench stopped at every corner
  with "Noise simulation is not (yet) supported with 'option KLU'", and the power-down run of
  `supply` at ss and -40 C was still in the operating point's transient fallback after 34
  minutes, where Sparse 1.3 had finished the whole run in about 7.
- Cause: ngspice 45 has no noise analysis under KLU. At ss and -40 C every stepping method
  fails for the first pin order and ngspice falls back to a transient from zero, which stalled
  under KLU.
- Fix: the model's stage-noise deck and the power-down deck set Sparse 1.3 again. Every other
  run keeps KLU, which in the run of 86b28d6 took the `vf` runs from 6.1 to 9.7 minutes (run of
  34705bc) down to 2.9 to 4.6 minutes on the same machine.

## Clock-tree delay buffers behind the held-register clock gate

- What failed: the first flow run with the logic's clock gate put 14 dlygate4sd3_1 hold cells
  back on the sample inputs, and left two clkbuf_16 in series on the clock of the other flops.
- Cause: CTS balanced the latency of the ungated flops against those behind the gate with two
  delay buffers named delaybuf_*, which the hook after CTS did not take out with the tree. The
  ungated flops' clock then arrived late, and the hold repair padded every sample input.
- Fix: the hook takes out the delaybuf_* instances with the tree buffers. The routed logic has
  no clock buffer and no delay cell again, with 0.149 ns of hold slack.

## Active current with the kit cells' junctions and wiring

- What failed: with every kit cell of `supply` simulated as Magic extracts it from the kit's own
  layout, the active current at typical was 342.5 µA against the row's 280 µA (signoff sim of
  `supply` on 3b73883 with the kit cells extracted: rings 72.8, restorers 13.1, samplers 62.1,
  control 48.0, input floors 1.0 and logic 145.7 µA). The kit's plain netlists had given 243.2 µA.
- Cause: the kit's plain cell netlists carry no drain and source areas and no wiring inside the
  cell, so ngspice gave every kit cell's diffusion no junction capacitance. An extracted dfxtp_1
  draws 2.32 µA at 100 MHz with its data still, against 0.93 µA from the plain netlist. The
  gated clock drove 32 flops (14 samplers, the logic's 14 previous-sample registers and its 4
  word flops), and the popcount loop became a chain of adders whose outputs switched several
  times a clock. In a scratch run of the logic alone with synthetic rings and extracted cells,
  its combinational cells drew 94 µA and its previous-sample registers 51 µA.
- Fix: `supply` simulates every kit cell extracted and stops on a simulated transistor without
  junction areas. The samplers are two banks on alternate clock edges, which hold the last two
  samples of every phase, so the logic has no previous-sample registers. The popcount is a
  carry-save tree that the flow maps to the kit's full adders. The gated clock's buffer is a
  clkbuf_4. In the scratch runs the tree took 36 µA off the logic and the banks 34 µA more, and
  ABC's area script, tried first, raised the logic from 162 to 195 µA. `supply` at typical then
  gave 257.1 µA, in a signoff sim and in the clean-clone run of 7d199f4.

## Bank select half-way in the power-down operating point

- What failed: with the two sampler banks in, `supply`'s two power-down windows read 17.26 and
  15.29 nA at typical, where they had agreed within 0.01% before.
- Cause: the operating point left the bank select's latch at an unstable balance. In the first
  nanoseconds of the transient it flipped, which raised one bank's clock, clocked its flops with
  `en` low, and left their inner stack nodes relaxing over microseconds.
- Fix: the power-down deck's `.nodeset` puts the bank select at one of its states, as `en`
  falling leaves it. At typical the two windows then read 12.095 and 12.098 nA in a scratch run,
  but 16.60 and 14.73 nA in the clean-clone run of 7d199f4 with the same deck. The cause of
  that difference is not placed, so the power-down figure at typical is not shown settled.

## Power-down current that follows the time step

- What failed: nothing against a row, which is 100 nA. In scratch runs of `supply`'s power-down
  deck at typical with the bank select set, the two windows from 102 and 202 ns read 12.10 nA with
  the deck's 2 ns step and 7.65 nA with a 0.25 ns step, and windows at 500 and 900 ns read 6.6
  and 23.0 nA with 2 ns and 6.5 and 9.9 nA with 0.25 ns. The control's and the logic's meters
  move most, the logic's below zero.
- Cause: the running clock couples into the first gate's and the extracted cells' nodes at every
  edge, and a window's mean is the small difference of large charge pulses, which the step size
  integrates differently. The two windows agree because their steps repeat.
- Fix: none yet. The figure stays a factor of four or more under the row. A shorter step over
  every power-down window costs about twice the run time.

## CI over its time limit with the second sampler bank

- What failed: the CI run of ea838a9 did not finish within its two hours, where the clean-clone
  run of 3133110 had taken 58.6 minutes.
- Cause: a whole-circuit run costs about 1.7 times as much per time point with the second bank.
  In scratch runs of the first 1.5 us of `top` at typical, three or four at a time, the run took
  433 s, and 255 s with the odd bank's fourteen flops left out, for 12684 and 12416 time points.
  Device evaluation takes 69% of a run, and the samplers' flops are two thirds of its
  transistors. The over-range runs at ff were the longest, and in the clean-clone run of 3133110
  they started 23 minutes in.
- Fix: the whole-circuit runs use ngspice's device bypass once the operating point is found,
  which took 16% off the scratch run and moved the rings' frequencies by about 0.1%. Set for the
  operating point too, it made dynamic gmin stepping fail at ff, -40 C, and true gmin stepping
  then left gclk and both bank clocks near 0.7 V. The over-range bench is two benches, one for
  each side, so that its longest run is half as long. The runs start in the order of the rows,
  not of the benches, so the over-range runs, whose rows are the project's, still start late.
  Gear integration took 29% more time points and 23% more time, and a looser abstol or vntol
  changed neither.
