Plan review
===========

The plan was reviewed before design started, by reading and hand calculation, and a
second review of the plan followed later. The first cut and the plan's drawn stage were
reviewed again before the active ring was drawn (rows R1 to R6 and DR19 to DR22). The
model and controller stage added rows M1 to M4, found while the model bench, the
controller's flow and their faults were built, and M5 came from a run of the carrier
path without a carrier. Rows DR23 to DR31 come from a review of the finished
specification; the carrier-path stage closes DR23 and DR24, and the others wait for the
bias, phase-noise and detector stages. We keep each fault that held for the plan below,
with the run or test that now covers it. Status is that of the runs named in
``README.md``; a covering run that has not been built yet is marked *open*, and an open
row whose figure is missed also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - A 10 mV seed set at t = 0 with en at 5 ns has decayed to about 70 uV when the
       tails turn on, so the parasitic seed was never simulated.
     - binding rows untested
     - The start-up bench runs the enable step and, separately, a biased ring seeded
       in the parasitic pattern; startup_ns adds the two.
     - ``startup`` bench, four runs, every corner and seed; met on the schematic
   * - DR2
     - The 60% excess-gain rule allowed A_p = 2.2 against A_d = 3, where a saturated
       parasitic state survives.
     - breaks start-up rows
     - Every parasitic mode has A_p below 1, or at most 1.6 A_d/(A_d + 1) and
       0.35 A_d, at every code and Vtune end.
     - ``modes`` bench, row ``mode_rule`` at every corner on the extracted ring;
       met; the ``corner_star_left_out`` fault is caught by it
   * - DR3
     - Core-port phase and dc offset alone pass the alternate mode.
     - rows pass on the wrong mode
     - The recogniser needs slab-end and core-port antiphase, quiet mid-points,
       equal core swings and no second tone within 20 dB.
     - ``tests/test_recognise.py`` on desired, alternate, rotating and standing
       quadrature patterns; passes
   * - DR4
     - With div_clk stopped the counter never handed back done, or kept an old count.
     - broken block
     - Clear from the ref_clk domain, Gray count sampled in the ref_clk domain, done
       by window + 8 cycles.
     - ``logic`` bench cases: stopped div_clk, start while busy, window 0 and 1023,
       reversed limits, reset during a measurement, slow div_clk, and the production
       window on the model; met; the ``window_counter_short`` fault is caught by it
   * - DR5
     - The 300 ns system run ended before done.
     - binding row fails
     - rst_n at 10 ns, start at 65 ns, 420 ns run.
     - ``system`` bench prints done_ns (380 ns at every corner); met
   * - DR6
     - The swing was sized at 2.5 GHz but is judged at every code and Vtune end, and
       falls below 1 Vpp at code 11 low end at ss.
     - breaks the swing row
     - Tails at 2.1 mA, sized at the lowest frequency.
     - ``tuning`` bench, swing_vpp at every run; met, 1.32 Vpp at worst
   * - DR7
     - At ss_cold the pair thresholds leave a dc cross-coupled core's tail in triode,
       and the detector followers lose their sink.
     - broken block at ss_cold
     - nfet gates MIM-coupled and biased; detector inputs coupled and biased; tail
       Vds,sat plus 50 mV.
     - ``headroom`` bench (tail_headroom row, 175 mV at worst); ``detector``
       bench at ss_cold; met
   * - DR8
     - The mirror diode's noise reaches all four tails coherently; a 40 ns filter
       does nothing at 1 MHz.
     - breaks the noise budget
     - Bias lines filtered for 1 MHz, precharged by a pulse after en.
     - ``pnoise`` breakdown; done by line; ``startup`` from en; met
   * - DR9
     - A kick on a slow node leaves its frequency offset long after the read-out.
     - wrong binding figure
     - Slow nodes are not kicked; K from pushing and S_v from .noise.
     - ``tests/test_phasenoise.py`` (known FM source); ``pnoise`` breakdown;
       passes
   * - DR10
     - The estimate kicked 12 sources at 32 phases, far past the CPU budget.
     - breaks CI
     - Nodes kicked, not sources, at 16 phases, 10 ns apart in one run.
     - bench times in ``README.md``; pnoise takes about 12 minutes a corner, the whole CI
       run 40.8 minutes and 225 core-minutes
   * - DR11
     - 9% tuning steps overlapped by 1.042 against 1.041 needed.
     - binding row without margin
     - Each code tunes at least 11%.
     - ``tuning`` bench, rows ``band_coverage`` and ``code_tuning``; met
   * - DR12
     - The figure of merit was misstated.
     - arithmetic
     - Restated with the ring's power.
     - datasheet FoM at each corner, from the ``pnoise`` and ``curves`` runs (173.3 to
       175.4 dB)
   * - DR13
     - The quadrature modes at 2.40 GHz need only about twice the desired mode's
       conductance, and nothing at the mid-points touches them.
     - breaks start-up rows
     - Corner star from every slab end to its kind's centre point.
     - ``modes`` bench at tt; startup seeded in the quadrature pattern at every
       corner; met
   * - DR14
     - Shorting a filter resistor does not charge the line; iref must still charge
       its capacitance.
     - breaks start-up or noise
     - Replica branches at ten times the standing current precharge the lines
       during the pulse.
     - ``startup`` bench from en; ``pnoise`` breakdown; met
   * - DR15
     - The tank's common-mode step at en leaves the coupled nodes off bias for
       microseconds, which the pattern checks do not see.
     - broken block at en
     - The pulse also shorts the coupled nodes' bias resistors; carrier error at
       150 ns held within 0.5%.
     - ``startup`` bench, row ``settle_error``; met, 0.21% at worst; missed at the
       ss_cold_lowrc crossing (0.527%), in ``signoff/pending``
   * - DR16
     - The quadrature seed at the low end decays by itself; parasitic modes can grow
       only at the high end.
     - binding rows untested
     - Seeded runs at both ends of the range; recogniser fails a second tone.
     - ``startup`` bench's four runs; ``modes`` bench at both ends; met
   * - DR17
     - The estimate still kicked the coupled nodes, whose time constants reach 4 us.
     - wrong binding figure
     - Only nodes with a dc time constant under a fifth of the kick spacing are
       kicked; each coupled node's resistor is a slow term with its own K.
     - ``pnoise`` breakdown; done
   * - DR18
     - An RC-timed pulse gives no pulse after a short low on en.
     - breaks start-up on re-enable
     - The timing node is reset while en is low.
     - ``reenable`` bench at tt and ss_cold, row ``reenable_time``; met
   * - R2.1
     - A start-up run that never holds the desired mode scored its run length, so
       a bad enable run (120 ns) plus a good seeded run (20 ns) passed 150 ns.
     - binding row passes a failure
     - startup_ns is 1000 ns whenever any run does not hold the desired mode to
       its end.
     - ``tests/test_startup.py``; fixed
   * - R2.2
     - Benches ended long before the coupled nodes reached their large-signal bias,
       so frequency and tail headroom were read off the settled state.
     - figures off by 0.6%, headroom margin lost
     - Ring benches start with the tank held at its oscillating mean for the first
       10 ps, so every MIM-coupled node starts charged as when settled; settle_error
       is read against that state.
     - ``startup``, ``system``, ``pnoise``, ``tuning``, ``curves``; fixed
   * - R2.3
     - Phase noise was estimated only at Vtune points where the varactor slope is
       small, missing the slow lines' peak at the steepest slope.
     - binding figure optimistic
     - The estimate sweeps Vtune, finds the steepest slope and evaluates the slow
       part there as well as at both ends.
     - ``pnoise`` bench prints each Vtune point; fixed
   * - R1
     - cml_divider carried one master load resistor 3% long so that a symmetric netlist
       left its balanced state, a deliberate imbalance in a product netlist.
     - product netlist not clean
     - The loads are matched again, and the prescaler and system benches put 20 fC
       into one master node of each divider at the start of the run.
     - ``prescaler`` and ``system`` benches, divide by 16 at every corner; fixed
   * - R2
     - The clock-path and detector mirrors used w=N nf=N devices against the bias
       diode's repeated unit, and ran about 15% high.
     - currents off budget
     - Every sink on vbn is the diode's w=2 l=1 unit repeated; each block's current
       is within 5% of its design value at tt.
     - ``prescaler`` and ``detector`` benches print each block's current; fixed
   * - R3
     - The tuning bench started from the quiet level plus a fixed 0.20 V read at tt,
       at every corner.
     - figures read off their settled state
     - Each tuning point starts from the tank mean of its own short run at that
       corner and code; a 15 us enable run at ss_hot, code 00, vtune 1.6 V checks the
       settled start once, outside CI.
     - ``tuning`` bench; ``make settle-check`` (doc/notes/ring.md)
   * - R4
     - The loaded ring was typed out in six benches, the tuning bench used a dummy
       where the others used the detector, and the mode table kept a hand copy of
       the ring.
     - benches drift apart
     - One include (benches/loaded_ring.inc with benches/ring_loads.inc) for every
       ring bench and the estimator; the ring is cores plus ring_network, which the
       mode table instantiates with its sense sources between them.
     - every ring bench; fixed
   * - R5
     - The desired-mode gain was 2.21 at ss_hot against our 2.5, and the mode table
       ran at tt only.
     - start-up margin unchecked
     - The mode table and both rows run at every corner. The shortfall came from the
       varactor written as one w=680 nf=136 device, whose simulated Q was ten times
       below the drawn fingers'.
     - ``modes`` bench, rows ``mode_rule`` and ``desired_gain``, every corner,
       extracted ring; met
   * - R6
     - The phase-noise stretch held by 0.5 dB on the schematic, with four terms within
       3 dB of each other and extraction still to come.
     - stretch at risk
     - Tail and mirror unit from w=1 l=0.5 to w=2 l=1, and the varactor channel
       resistors from 100 to 246 kohm; three attempts in doc/notes/ring.md.
     - ``pnoise`` bench on the extracted ring, -118.47 dBc/Hz at tt; met with 2.5 dB
   * - DR19
     - Drawn MIMs and wiring add capacitance on every tank node that the band plan's
       margin at the slow corners does not hold.
     - breaks band coverage and the carrier
     - Each leaf's added capacitance was read from its extraction (251, 426 and about
       120 fF a node), and the base MIM went from 1.07 to 0.70 pF.
     - ``tuning`` and ``system`` benches on the extracted ring, every corner; met
   * - DR20
     - The fixed-width poly models were said to be silent in ngspice unless
       ``set enable_noisy_r`` is read before parsing.
     - wrong binding figure
     - The setting is in both configurations' spice init and in the estimator's own
       .spiceinit. Under the kit's combined models that both read, the fixed-width
       models are the generic model at a set width and make noise either way, which
       the poly-noise tests show for every width.
     - ``tests/test_poly_noise.py``; done
   * - DR21
     - The estimator and the headroom bench found devices by schematic names, which
       extraction renumbers.
     - benches void on the extracted ring
     - The estimator reads device sizes from the schematic files and voltages from
       named nets; the headroom bench reads Vds,sat from one tail unit beside the
       core, held at the tail's voltages.
     - ``pnoise`` and ``headroom`` benches on the extracted ring; fixed
   * - DR22
     - Magic writes one device a finger, about 3,300 for the ring.
     - breaks CI
     - Each leaf's simulation netlist is Magic's extraction with parallel fingers
       merged by layout/merge.py, which keeps every net's junction area; 341 devices
       for the ring.
     - ``tests/test_merge.py``; device counts and bench times in the README; fixed
   * - DR23
     - The system bench read the carrier with a 20 ps maximum step and the model's points
       with 10 ps, so the carrier sat under its converged value and settle_error was the
       difference of two runs that each carried the error.
     - binding figure biased
     - Each carrier that a row judges is read at a step whose reading lies within 0.05%
       of a 2.5 ps run's at tt: 5 ps for the loaded ring (tuning, start-up, model) and
       5 ps at reltol 1e-5 for the whole macro, whose carrier at the default reltol sat
       0.29% low at 5 ps and drifted as Newton residue collected on the varactor channels.
     - ``doc/notes/convergence.md`` (10, 5, 2.5 and 1.25 ps at tt); ``system``,
       ``tuning``, ``startup`` and ``model`` benches at those steps, the system bench at
       reltol 1e-5; carrier_typical 2509.4 MHz at tt in the CI run of dd1cd1c; done
   * - DR24
     - count_error compared the count with the div_clk edges seen while the counter's own
       synchronised gate was high, so a wrong window length, a slipped synchroniser or a
       lost edge passed it.
     - row that can hardly fail
     - The system bench also counts div_clk rising edges between the ref_clk edges
       S0 + 3 and S0 + 3 + window (scripts/window.py, with its tests).
     - ``system`` bench, row ``window_count_error`` within one count at every corner; met,
       0 at every corner in the CI run of dd1cd1c
   * - DR25
     - The phase-noise estimate takes its fast part at 0.9 V and code 01 and adds it to
       slow parts at other points; at ss only code 00 covers the band.
     - binding figure from mixed points
     - The fast part at each reported point, at the covering code of each corner.
     - open: the phase-noise and interface issue, after the bias change that moves it
   * - DR26
     - The tail bias travels as the voltage vtail across the ring, referred to the
       mirror's own vss, and no bench holds a grid resistance.
     - breaks the cores' symmetry in a floor plan
     - A diode and filter at each core, fed by its own current; the ring benches carry
       an estimated supply grid.
     - open: the bias and precharge issue (row tail_spread)
   * - DR27
     - settle_error is judged at code 11, 0.2 V only, and the RC pulse timer ends before
       the ring has grown at ss_cold_lowrc.
     - project row missed at the nominal setting and at a crossing
     - End the precharge on the ring's own amplitude after a minimum time, with the
       timer as the bound; judge settle_error at the nominal setting too.
     - open: the bias and precharge issue; settle_error_low_rc stays in
       ``signoff/pending``
   * - DR28
     - The detector is biased from vbn, which en low pulls down, so a tester cannot read
       det_out with the ring off and work from the difference.
     - the test mode needs the die's corner to read a swing
     - A detector bias that lives with test_en high and en low, and a difference reading.
     - open: the detector's zero-reading stage, after the phase-noise issue
   * - DR29
     - Once the pulse ends, the lvt bypass switch's p+ drain follows the nfet gate above
       its well on vgn and forward-biases at 85 C.
     - a substrate injector the models leave out
     - Tie the well above the gate's crest and widen the switches for the body effect;
       print the drain current at ff, 85 C.
     - open: the bias and precharge issue
   * - DR30
     - The datasheet gives a PLL designer no Kvco at the lock point, pushing, vtune
       capacitance and leakage, current with en low or drift over temperature.
     - the macro cannot be designed into a loop from its datasheet
     - A PLL interface table, each figure from a named run, with Kvco after a step and
       settled.
     - open: the phase-noise and interface issue, after the bias change
   * - DR31
     - With en tied high the timer runs from the start of the supply ramp, ends before the
       lines are set, and the ring stays off for microseconds.
     - the ring does not start after a power-up with en tied high
     - Hold the timer empty until the supply is in range and iref is present; a power-up
       bench with 0.5 and 10 us ramps.
     - open: the bias and precharge issue (row powerup_time)
   * - M1
     - The plan's model fault, a varactor bias on the wrong rail, only shifts, splits or
       flattens the C-V step, and the model is refitted on the faulty ring at every run,
       so its law followed each such slip within 0.25% (doc/notes/model.md).
     - planted fault not caught
     - The fault is the varactors' n-well tied to their channel, whose accumulation
       branch bends the curve back near the top of Vtune; the bench stops after its
       check when the law misses its own ring by over 1%.
     - ``varactor_well_on_channel`` fault, caught by ``model_frequency`` (1.23% at
       ss_cold); fixed
   * - M2
     - The count was loaded one ref_clk cycle after the gate fell, before the last
       increments of a div_clk under 100 MHz had crossed; 11 of 16 measurements between
       52 and 80 MHz read one short.
     - wrong count below 100 MHz
     - The count is sampled two cycles after the gate falls and loaded with done and the
       flags at S0 + 7 + window, so done keeps its window + 8 bound and the count is
       exact above 50 MHz.
     - ``logic`` bench, slow div_clk case; fixed
   * - M3
     - The enable run at code 01, 0.9 V holds a carrier 0.46% above the converged
       settled start at tt from 110 ns on, because the varactor channels still carry the
       tank's common-mode step; settle_error is judged at code 11, 0.2 V only.
     - lock time off the settled carrier
     - The model's lock time is taken against the enable run's own last carrier, and
       the bench prints that carrier's offset from the settled point.
     - ``model`` bench, enable run at every corner; open as a measurement of the
       settling at the nominal setting
   * - M4
     - The model bench reruns the phase-noise estimate at every corner, and its fault
       reruns the bench, which put CI near 300 core-minutes.
     - breaks the CI budget
     - The model's estimate kicks 8 phases instead of 16 (0.3 dB from the pnoise
       bench's figure at tt), the faulty law stops the bench after its check, and the
       start-up noise kick steps every 20 ps instead of 10 ps.
     - bench times in ``README.md``; done
   * - M5
     - With no carrier, div_clk ran at 309 to 438 MHz (scratch run, extracted carrier
       path), above the counter's 200 MHz timing constraint.
     - too_high for a dead ring not shown
     - The datasheet says so; a counter case from a free-running chain.
     - open: the detector stage
