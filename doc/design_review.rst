Design review
=============

The plan was reviewed before any circuit was built, by reading only, in three independent passes. Each finding below gives the failing case, the change that answers it, and the bench or run that covers it. Two further cases, also found by reading, held for the plan and are added as P1 and P2; each was then simulated on the first circuit. The findings S1 to S3 of the plan's review "Second review: layout, wake-up logic, model and faults", made by reading before the core was drawn, are added at the end, and the findings T1 to T5 of its third review, U1 to U7 of its fourth review and V1 to V7 of its fifth review have tables of their own. The figures of rows are from the ``signoff run`` of the final ``.ci/run`` of 2026-12-25 at commit cf13d4d, on the extracted core (booster, input switches and hold capacitors from their layout, the rest from the schematic) with the routed wake-up logic in the pd, wakeup and power_on benches, at each corner named. The other figures (the delay stage, the recovery time of ``vb`` and its droop) come from the runs named in the entry or, for the recovery time and the droop, from the booster bench run on the schematic while building on 2026-12-24, as in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - R1
     - The boost equation assumed the switch gates precharged to ``vdd``. At ss_cold with Cb = 4 CL the boost is 1.6 vdd and the input switch on-resistance doubles at the top of the input range.
     - Risks sfdr and settling at ss_cold
     - Cb from the full charge balance, with the switch gates, the M2 and M3 drains and the gate of M1 counted. Three 30 um units (about 5.5 pF) a booster.
     - Booster bench, row ``boost_ratio`` (at least 1.8, both boosters, real switch gates as load). Ratio 1.910 at tt, 1.922 at ss_cold, 1.896 at ff_hot.
   * - R2
     - The booster edges at the end of track were unordered. At ff_hot M3 turns on while M2 is still on, ``vb`` drains, and the falling plate forward-biases the well junction of M1.
     - Risks active power and recovery, latch-up hazard
     - Two nested phases a booster. The drive phase rises first and falls last, and the plate phase lies inside it by one delay stage of the clock generator (2.9 ns at ff_hot to 7.2 ns at ss_cold, from an ngspice run of the delay stage alone into one inverter on 2026-12-24).
     - Booster bench, row ``rail_drop`` (lowest ``vb`` at least ``vdd`` - 0.3 V). Drop 0.059 V at tt, 0.078 V at ss_cold, 0.067 V at ff_hot.
   * - R3
     - The charge switch M1 works near threshold at ss_cold and could leave ``vb`` short of ``vdd`` at the start of the next track phase.
     - Risks sfdr at ss_cold
     - M1 is 40 um at L 0.5 um, sized at ss_cold. The wider 100 um first cut loaded the output and lowered the boost ratio, and 40 um restores ``vb`` to within 10 mV in 43 ns at ss_cold.
     - Booster bench, row ``rail_recovery`` (error at most 10 mV at the end of hold). 0.00027 mV at tt, 0.019 mV at ss_cold, 0.0011 mV at ff_hot.
   * - R4
     - Clocked flip-flops in power-down exceed the 100 nA row at ff_hot with ``clk`` running.
     - Blocks pd_current
     - One input gate NOR(``clk``, ``pd``) and a release latch reset by ``pd``. Every PMOS of the clock generator and of the booster inverters is 0.2 or 0.25 um long to hold its leakage down.
     - pd bench with the kit's cell netlists of the routed wake-up logic, row ``pd_current``. 0.21 nA at tt, 0.17 nA at ss_cold, 1.00 nA at ff_hot (0.61 nA at ff_hot before the logic joined the bench).
   * - R5
     - Power-down was ignored while ``clk`` was stopped high, so the switches stayed on and ``gt`` decayed to a half-on level.
     - Minor for the rows
     - ``pd`` resets the release latch, which forces every phase low at any point of the cycle.
     - pd bench, row ``pd_gates_low`` (``gt``, ``ge`` and ``p2`` below 0.1 V with ``clk`` running, stopped high and stopped low). Highest gate 4.7e-7 V at tt, 1.2e-6 V at ss_cold, 4.6e-7 V at ff_hot.
   * - R6
     - A supply ramp with ``clk`` high and ``pd`` low leaves Cb uncharged, and the first falling edge takes ``vb`` below ground.
     - Minor for the rows, latch-up hazard
     - ``pd`` must be high while the supply ramps (README port table).
     - power_on bench with the routed wake-up logic, rows ``power_on_wakeup``, ``power_on_rail``, ``power_on_ready_not_early`` and ``power_on_ready_not_late``. Fourth-sample error 2.5e-5 mV at tt, 4.9e-5 mV at ss_cold, 3.2e-5 mV at ff_hot; lowest ``vb`` -4.6e-65 V at tt, so no well junction is forward-biased; ``ready`` rises at the fourth sample at every corner.
   * - R7
     - A 64-point transient might not resolve spurs near -80 dB at tt, so the figure would be set by the simulator.
     - Risks model_agreement and sfdr_stretch
     - The sfdr deck runs with reltol 1e-5, abstol 1e-13 A, vntol 1e-7 V and a largest step of 1 ns.
     - ``make precision`` runs the deck at tt as committed and with both tolerances and the largest step halved. See the record below.
   * - R8
     - Three corners and 18 mismatch runs of 34 us might not fit the 30-minute CI aim.
     - Risks the CI aim
     - The wake-up logic netlists go only into the pd, wakeup and power_on benches, and faults aim at short benches.
     - One sfdr run at tt and the whole ``.ci/run`` are timed. See the record below.
   * - P1
     - ``pd`` raised in the middle of a track phase. The first clock generator forced the delayed phases low at once, so the plate and drive of a booster could fall together and break the nested order of R2.
     - Latch-up hazard, as R2
     - The release latch gates the track request ahead of the delay chain, so every phase unwinds through its delays in the nested order.
     - Booster bench, window ``pd_track``, row ``pd_in_track``. Drop 0.058 V at tt, 0.078 V at ss_cold, 0.067 V at ff_hot.
   * - P2
     - ``clk`` stopped high with ``pd`` low. The boosted rail droops at 83.5 V/s at ff_hot through the leakage of M3, so ``gt`` falls below the level that keeps the input switches fully on after about 2.8 ms.
     - Minor, outside normal operation
     - ``clk`` may stay high with ``pd`` low for at most 1 ms (README port table). A boost capacitor large enough for an unbounded stop would cost area for no use.
     - Booster bench, window ``clk_stop`` (``clk`` held high for 1 ms, then ``pd`` asserted), row ``clk_stopped_high``. Drop 0.058 V at tt, 0.078 V at ss_cold, 0.147 V at ff_hot.

   * - S1
     - The planted clock-phase fault could not be caught. With the early and track phases exchanged, the input switches open first, but their channel charge is mostly linear in the input and its even part cancels between the sides, so the staircase residual moves by microvolts against the 0.4 mV row.
     - Blocks CI
     - The track bench measures the bottom-plate order itself: own row ``bottom_plate_lead``, the time from ``ge`` below ``vcm`` + 0.3 V to the start of the fall of ``gt`` (below 90% of its track level), at least 1 ns at every corner. The phase-swap fault is aimed at it.
     - Track bench, row ``bottom_plate_lead``. Lead 4.06 ns at tt, 6.05 ns at ss_cold, 2.77 ns at ff_hot, and 2.77 to 6.06 ns at the crossings. The fault ``swapped_phases`` is caught by this row in ``signoff run``, with the lead from -21.8 ns (ss_cold) to -8.4 ns (ff_hot) over the three corners. A run of the patched copy on the schematic while building on 2026-12-24 gave -12.3 ns at tt, and a gain of 0.653 at ff_hot, inside its row, so only the new row catches the fault.
   * - S2
     - The model's noise would set its 64-point SFDR: 97 uV of noise against a 0.283 V rms tone leaves 32 bins near -84 dBc, whose largest lies 4 to 7.5 dB higher, while the transistor deck is noiseless.
     - Risks model_agreement
     - The agreement record runs the model with its noise switched off by a parameter, and the noise goes only into the 4096-point SNDR record.
     - Model bench at tt, row ``model_agreement``: with the model's noise off, SFDR 95.45 dB from the transistors against 95.08 dB from the model, a difference of 0.37 dB, and HD3 -95.45 dBc against -95.08 dBc, so both spectra are set by the same third harmonic. The 4096-point record with noise on gives an SNDR of 70.2 dB (``sndr_model``). At the crossings the difference is at most 1.84 dB.
   * - S3
     - The wake-up counter's first clock edge could follow release by a few nanoseconds: with ``clk`` low at ss_cold, ``p2`` rises within five gate delays and is a runt pulse if ``clk`` then rises, so its falling edge lands in the reset's removal window and a hold phase that holds no sample still counts.
     - Risks the ``ready`` timing
     - The counter is clocked on the falling edge of ``track_drive``, the end of each track phase, which comes at least 220 ns after release and marks exactly one sample.
     - wakeup and power_on benches with the routed cells, rows ``ready_not_early``, ``ready_not_late``, ``power_on_ready_not_early`` and ``power_on_ready_not_late``: ``ready`` rises at exactly the fourth sample in every release case at every corner and every crossing, the release just before a track phase at ss_cold included, where the first ``p2`` pulse is a runt. Own row ``ready_before_hold``: ``ready`` rises 5.04 ns (tt), 5.29 ns (ss_cold) and 3.68 ns (ff_hot) ahead of the fourth hold phase. The logic bench (0 mismatches in 203786 checks, with random ``clk`` stops and ``pd`` pulses at any phase) and the planted fault ``ready_one_sample_early``, caught with 8008 mismatches, cover the count itself.

Third review
------------

The plan's sections on drawing the whole macro and on the quadrature pair were reviewed by reading, in one pass, after every row of the specification had been met on the extracted core. Its findings T1 to T5 follow. Every leaf cell is drawn, the analog core is drawn as one cell and simulated from the extraction of the whole drawing, and the macro is drawn from the core and the routed wake-up logic with its abstract view. The quadrature pair was not built then, and T3 gives its figures of 2026-12-25 from the pair on its drawn leaves. Other figures of rows in this table are from the final CI run of 2026-12-25 at commit d041156, on a clean clone with an empty HOME, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - T1
     - A flat drawing of the macro hides the inner nets that rows and faults probe. Once the clock generator is simulated from its layout, a schematic patch of the phase-swap fault no longer reaches the simulation, and a layout fault could only be seen on nets labelled in the top cell.
     - Blocks CI and sign-off
     - The core ``sampler_core`` is a drawn cell whose top cell labels every net that a bench probes under its schematic name (``gt``, ``ge``, ``p2``, ``sp``, ``sn``, ``track_plate_b``, ``early_drive``, ``early_plate_b``, and the boosted rails ``vb_track`` and ``vb_early``, for which the booster gained a ``vb`` port). The core's script finds every leaf port by its label, so its wires follow the clock generator's outputs. The phase-swap patch exchanges the early and track outputs in the clock generator's schematic and in the port labels of its layout script, and its fault entry rebuilds the layout, so the core's drawing carries the swap and LVS still matches.
     - Track bench, row ``bottom_plate_lead`` on the extracted core: 5.63 ns at tt, 9.90 ns at ss_cold and 3.63 ns at ff_hot. The fault ``swapped_phases`` is caught by this row with measured leads from -25.65 ns (ss_cold) to -10.21 ns, and by the clock generator's own row ``plate_lead`` (-26.47 ns at ss_cold). The new layout fault ``outputs_exchanged`` (``outp`` and ``outn`` exchanged at the core's output pins) is caught by LVS of ``signoff/sampler_core.toml``.
   * - T2
     - CI time would grow past its aim, because the sfdr deck was three quarters of a 35-minute CI on 8 cores and a later machine may have 2 cores.
     - Blocks CI
     - The sfdr deck bypasses settled devices, takes a truncation tolerance of 12 and a largest step of 8 ns, with its record, tone, input and sampling unchanged. ``make precision`` halves every tolerance of the deck and its largest step. The benches keep their split, and no locked row lost a corner or a sample.
     - One sfdr run at tt of the deck before this change and of the new deck, side by side on one core each with every leaf drawn: 146.8 s and 89.5 s of CPU time, a ratio of 1.64, with SFDR 94.99 dB and 94.64 dB. ``make precision``: 94.64 dB as committed and 94.86 dB with every tolerance and the largest step halved, a difference of 0.22 dB. Twice as fast needed a truncation tolerance of 14 or a relative tolerance of 2e-5, with which the third harmonic of the record moved by 0.3 to 1.3 uV against a run with halved tolerances, up to 0.7 dB of SFDR, so the precision does not allow it. The final CI run with the leaf cells drawn took 688 s on 8 cores and 3456 s of CPU time. The flat extraction of the whole core did not slow the deck: one sfdr run at tt of the core with estimated wiring (commit c1c6ebc) and of the drawn core, side by side on one core each on 2026-12-25, took 93.2 s and 92.1 s of CPU time. The final CI run with the core and the macro drawn took 877 s on 8 cores and 4307 s of CPU time. See the records below.
   * - T3
     - The skew row of the quadrature pair would fail across mismatch, because the bottom switches' resistance mismatch gives 20 to 40 ps of skew at ss_cold.
     - Blocks a row of the pair
     - Bottom switches of the pair sized for the skew row, in their own leaf ``bottom_switches_iq`` (40 um a side).
     - With the single core's 10 um switches the skew's standard deviation was 17.5 ps at ss_cold over 30 samples, 41.2 ps at worst. With 40 um, row ``skew`` is 18.6 ps at worst over six samples a corner, and ``make mismatch-iq`` gives 12.31 ps of standard deviation at tt, the worst corner (see U1 and the design note "Skew of the pair on the single core's bottom switches").
   * - T4
     - A clock generator row on ``track_drive`` would pass a clock generator with no bottom-plate lead, because ``gt`` starts to fall with the track plate.
     - Wrong measurement
     - The clock generator's own row times the rise of ``track_plate_b`` after the fall of ``early_drive``, at least 2 ns, with its outputs loaded by both boosters, their switches and the hold switch.
     - Phases bench of ``signoff/clock_generator.toml``, row ``plate_lead``: 5.27 ns at tt, 8.70 ns at ss_cold and 3.62 ns at ff_hot on the extracted cell, and 3.62 to 8.69 ns at the crossings. The bottom-plate lead of the whole core is 3.17 ns at worst (ff_hot).
   * - T5
     - An area goal that summed the cells would pass a macro whose bounding box is larger.
     - Risks a goal
     - The goal is the bounding box, 0.04 mm^2.
     - Goal on ``sampler.area_um2`` in ``signoff/macro.toml``: 37073 um^2 (168.000 um by 220.675 um) against 40000 um^2. The boosters lie above and below the hold array rather than beside it, the clock generator stands on end beside the array, and the logic's die is fitted to the stock power grid (28.98 um by 29.92 um) and fills a corner of the core's bounding box.

Fourth review
-------------

The plan's review "Fourth review: the sampling edge and the quadrature pair" read the quadrature pair again (U1 to U5) and ran the landed macro under cases that no bench covered (U6, U7). U1, U6 and U7 are answered in the drawn core and its macro, and U1, U4 and U5 again in the quadrature pair, which is now built from the drawn leaf cells with estimated wiring. U2 and U3 belong to the drawing of the pair, which is not built yet. Figures of the single macro's rows in this table are from the final CI run of 2026-12-25 at commit 261a519, and those of the pair from the final CI run of the pair (README, Results), both on a clean clone with an empty HOME, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - U1
     - At the end of track the early plate fell a whole delay stage before M3 turned on, so ``ge`` rested near ``vdd`` for about 3 ns at ff_hot, where the bottom switches still conduct. In the quadrature pair their threshold mismatch would then move each channel's sampling instant.
     - Risks the skew row of the pair
     - M3 now turns on one short delay stage (nfets 1.4 um long) after the track request falls instead of one whole stage, and the early plate falls from ``clk`` through one gate (Design notes, "Sampling instant moved with the supply").
     - In a ramp testbench on the extracted core at ff_hot, the early plate phase rises 0.41 ns and ``early_drive`` falls 2.69 ns after ``clk``, against a whole delay stage of 2.9 ns before. The booster's order holds: ``rail_drop`` 0.068 V below ``vdd`` at ff_hot and 0.092 V at worst (ss_cold), against 0.3 V. In the pair the plateau of ``ge`` still dominates the skew at tt, where the bottom switches conduct weakly on it, and a wider switch stopped helping beyond 40 um; the pair's bottom switches are 40 um (Design notes, "Skew of the pair on the single core's bottom switches"). ``make mismatch-iq`` (30 samples a corner, 2026-12-25): standard deviation of the skew 12.31 ps at tt, 5.62 ps at ss_cold and 7.56 ps at ff_hot, against the aim of 12.5 ps; row ``skew`` 18.6 ps at worst over six samples a corner, against 50 ps.
   * - U2
     - The crosstalk row could not see crosstalk on a schematic pair.
     - Wrong measurement
     - The row judged on the drawn pair with a coupling rule.
     - Row ``crosstalk`` written in ``signoff/sampler_iq.toml`` and listed in ``signoff/pending`` until the pair is drawn.
   * - U3
     - A capacitance-only extraction hides the route resistance that sets the pair's skew.
     - Wrong measurement
     - Channel Q drawn as the mirror image of channel I, and ``ge`` as a tree of mirrored branches, with each route's resistance in a design note.
     - The floorplan with mirrored channels and ``ge`` as two mirrored branches is in the design notes ("Floorplan of the quadrature pair"), with the wiring estimate that the pair is simulated with. The drawing is not built yet.
   * - U4
     - The pair's budgets used a mismatch model other than the one simulated.
     - Wrong measurement
     - Each budget names its model, and a make target perturbs one hold unit by the libs.ref sigma.
     - ``make hold-unit-iq`` (2026-12-25): one hold unit of channel I 0.13% larger gives a gain match of 0.0049% and a skew of 0.19 ps at tt, against 0.1%. Row ``gain_match`` with the simulated model: 0.0172% at worst over six samples a corner.
   * - U5
     - The pair bench's ideal DAC load broke the rule on the kit's capacitors.
     - Wrong measurement
     - Both channels loaded by the fixture's cap_mim_m3_1 stand-in.
     - Every testbench of the pair loads each of its four outputs with the stand-in (``harness_iq`` in ``benches/fixture_iq.spice``).
   * - U6
     - A 3 ns ``pd`` pulse raised 100 ns into a track phase made ``ready`` rise one sample early at every corner, because the count's reset ended before the clock generator had unwound.
     - Breaks the wake-up contract
     - The count is reset by ``stopped``, high while the release latch is reset, and the latch sets only once the track drive phase has unwound, which also covers a pulse late in track (Design notes, "Ready one sample early after a short pd pulse").
     - Wakeup testbench with the 3 ns pulse in mid-track and a 15 ns pulse from 5 ns before the falling ``clk`` as release cases, rows ``ready_not_early`` and ``ready_not_late``: 4 at every corner. Logic testbench with ``pd`` pulses of 1 to 20 ns: no mismatch in 186270 checks, against 6041 early ones on a copy with the count reset by ``pd`` (while building, 2026-12-25).
   * - U7
     - The sampling instant moved with the supply. At ss_cold 10 mV of ripple on ``vdd`` gave sidebands near -51 dBc.
     - Risks the SFDR on a real rail
     - The early plate falls from ``clk`` through one gate with six 2 um pfets, so the instant no longer waits for a chain of minimum gates (Design notes, "Sampling instant moved with the supply").
     - Own row ``sfdr_ripple`` (at least 62 dB): 78.37 dB at tt, 81.85 dB at ss_cold and 83.41 dB at ff_hot. The supply coefficient of the sampling instant is 3.9 ns/V at tt, -2.6 ns/V at ss_cold and 2.2 ns/V at ff_hot, in the datasheet beside the time at which the bottom switches are fully off. The landed core gave 50.84 dB and -94.3 ns/V at ss_cold in the same testbench.

Fifth review
------------

The plan's review "Fifth review: the abstract for integration, device voltages, and the pair drawn" read the new sections on the abstract, on device voltages and on the drawn pair (V1 to V5), and ran the landed macro of commit 83f6a69 under cases that no testbench covered (V6, V7). V1, V2, V5 and V6 are answered in the single macro. V3, V4 and V7 belong to the drawing of the quadrature pair and are not built yet. Figures in this table are from the final CI run of 2026-12-25 at commit 5cc68d6, on a clean clone with an empty HOME, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - V1
     - The stock sky130hd grid places no via where an abstract's metal5 obstruction covers a metal4 supply stripe, and cleared bands would line up with the top's metal5 straps at one placement only.
     - Blocks the integration
     - No metal5 in the macro. ``vdd`` and ``vss`` are two full-height metal4 stripes each, 1.6 um wide. The hold array's buses and the core's extensions of ``sp``, ``sn``, ``outp`` and ``outn`` moved to metal3 and metal4, and the wake-up logic's flow has a grid of its own that stops at metal4 (Design notes, "Macro could not be placed by the stock flow").
     - Integration bench of ``signoff/macro.toml`` at two placements 13.6 um apart, rows ``integration_lower_supply`` and ``integration_upper_supply``: 0 at both places, with 18 and 16 grid vias on the ``vdd`` and ``vss`` stripes at the lower place and 16 and 18 at the upper one. The same bench run once on the landed abstract stopped at the power grid with PDN-0233 at both places (while building, 2026-12-25).
   * - V2
     - The stock flow buffers every top-level port, so ``outp`` and ``outn`` went through hd delay buffers and every route and violation count still read 0.
     - Wrong measurement
     - The integration top sets ``DONT_BUFFER_PORTS = 1`` and marks the analog nets dont-touch before the floorplan's repair steps. A row counts the instances other than the macro on any analog net, and the bench prints each analog route's resistance.
     - Rows ``integration_lower_analog_instances`` and ``integration_upper_analog_instances``: 0 at both places. Routed resistance 4.83 ohm on ``inp`` against 5.04 ohm on ``inn``, and 4.41 ohm on ``outp`` against 4.62 ohm on ``outn``, at both places, in the datasheet's section Integration.
   * - V3
     - A shared track booster of the pair reads a boost ratio of 1.832 at ff_hot on estimated wiring, and a larger shared booster would change the single macro's signed-off cell.
     - Risks the single macro's rows
     - The drawn pair keeps a boost ratio of at least 1.85 with a booster of its own or one per channel. The single macro's booster cell is unchanged.
     - Belongs to the drawing of the pair, not built yet. The single macro's booster configuration is unchanged and passes under ``--release``.
   * - V4
     - The pair's single-channel rows ran outside CI, under a script that compared figures with limits itself.
     - Risks rows already met
     - The rows become a configuration in ``signoff/`` with the single macro's limits.
     - Belongs to the drawing of the pair, not built yet. ``make channels-iq`` still runs outside CI.
   * - V5
     - A thin-oxide device wholly on a boosted node, such as a ``pfet_01v8`` charge switch M1, never sees more than ``vdd`` between two of its terminals, so a row on the voltage across a device is blind to it.
     - Wrong measurement
     - The device-voltage testbench reads every ``01v8`` flavour from the extracted core and holds both the voltage across and the voltage on each thin-oxide device to 1.8 V.
     - Rows ``thin_oxide_across`` 1.558 V at ff_hot and ``thin_oxide_terminal`` 1.475 V at ff_hot, against 1.8 V. The planted thin-oxide M1 is caught by ``thin_oxide_terminal`` with 2.180 V at ss_cold to 2.555 V at ff_hot, while ``thin_oxide_across`` stayed met on the patched copy (1.556 V at ff_hot, while building, 2026-12-25), as the finding predicted.
   * - V6
     - The landed macro could not be placed by the stock flow: global routing stopped on ``vcm``, a 157 um metal2 pin inside the obstruction, neither supply was connected, and ``clk`` and ``pd`` lay off the metal3 tracks.
     - Blocks integration
     - Every signal pin is a short stub on a routing track of the stock flow at the macro's edge, at least two tracks from its neighbour, with a via behind it to the wire inside, and the supplies are the stripes of V1. The Verilog view ``cells/sampler.v`` gives the ports.
     - Integration bench, every row 0 at both placements: supply pins left unconnected, overflow, route violations, unrouted pins and instances on analog nets, and the ports of the Verilog view match the extracted macro and the abstract (``integration_views``). The planted fault that labels ``vcm`` on the core's wire inside the obstruction is caught by ``integration_lower_route`` with 1 violation. A run of the patched copy while building (2026-12-25) had one violation at each place, and its route to ``vcm`` measured 96.5 ohm and 84.3 ohm against 4.83 ohm, with LVS still matched.
   * - V7
     - The pair's crosstalk row was called unmeasurable before the pair is drawn, but the shared nets are a measurable path.
     - Minor
     - The crosstalk testbench is built on the pair as it stands, with a finite floor.
     - Belongs to the pair, not built yet. The row stays in ``signoff/pending``.

Quadrature pair
---------------

The runs below were made on 2026-12-25 on the pair of commit 224bacf, whose circuit is that of the final CI run, from the drawn leaf cells with the wiring between them estimated.

``make mismatch-iq`` ran the match bench with 30 fixed-seed mismatch samples at each corner (6 cores, 1439 s). The aim for the standard deviation of the skew is a quarter of the 50 ps limit, 12.5 ps, and the worst corner is tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew, mean and standard deviation
     - Skew, worst
     - Gain match, mean and worst
     - Image rejection, lowest
   * - tt
     - -5.40 ps, 12.31 ps
     - 28.87 ps (sample 13)
     - 0.0057%, 0.0172% (sample 6)
     - 80.94 dB (sample 17)
   * - ss_cold
     - -2.58 ps, 5.62 ps
     - 12.72 ps (sample 13)
     - 0.0057%, 0.0172% (sample 6)
     - 81.23 dB (sample 6)
   * - ff_hot
     - -3.26 ps, 7.56 ps
     - 17.66 ps (sample 13)
     - 0.0057%, 0.0171% (sample 6)
     - 81.26 dB (sample 6)

The runs that chose the width of the pair's bottom switches are in the design note "Skew of the pair on the single core's bottom switches".

``make channels-iq`` ran the single macro's settling, noise, wake-up and power-down testbenches with both channels of the pair driven at once (2 cores, 501 s). Every figure met the single macro's limit, and the two channels gave the same figure in every run, because the pair's schematic is symmetric.

.. list-table::
   :header-rows: 1

   * - Row, each channel
     - tt
     - ss_cold
     - ff_hot
   * - settling (at most 0.4 mV)
     - 1.3e-5 mV
     - 3.8e-4 mV
     - 3.4e-5 mV
   * - noise (at most 120 uV, at tt)
     - 87.3 uV
     - not run
     - not run
   * - wakeup (at most 0.4 mV)
     - 6.6e-5 mV
     - 3.1e-4 mV
     - 6.8e-5 mV
   * - sample at which ``ready`` rises, every release case (exactly 4)
     - 4
     - 4
     - 4
   * - supply current in power-down, the whole pair (at most 100 nA)
     - 0.70 nA
     - 0.77 nA
     - 1.13 nA

Records
-------

R7 and R8 were run on 2026-12-24 on the schematic, and both again on the extracted core on 2026-12-25. The records of T2 follow them.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make precision`` at tt
     - SFDR 95.92 dB as committed and 95.85 dB with tolerances and largest step halved, a difference of 0.07 dB (the target fails at 0.5 dB or more)
   * - one ``signoff sim`` sfdr run at tt, one core
     - 122 s wall time
   * - ``make precision`` at tt on the extracted core, 2026-12-25
     - SFDR 95.45 dB as committed and 95.31 dB with tolerances and largest step halved, a difference of 0.14 dB; 140 s wall time for the target, whose two runs go side by side on one core each
   * - whole ``.ci/run`` on a clean clone, 8 cores
     - 315 s wall time, SIGNOFF OPEN; its ``signoff run`` took 296 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, extracted core, 2026-12-25
     - 377 s wall time; three drawn cells SIGNOFF PASS, sampler SIGNOFF OPEN with only the model and logic rows open, its rows taking 336 s and its fault 12 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with the wake-up logic, its flow and the model, 2026-12-25, at commit cf13d4d
     - 610 s wall time; all four configurations SIGNOFF PASS, the sampler's rows taking 416 s and its three faults 105 s
   * - sfdr deck before and after the change of T2, one ``signoff sim`` run each at tt, side by side on one core each beside the two runs of ``make precision``, every leaf cell drawn, 2026-12-25
     - 146.8 s and 89.5 s of CPU time, a ratio of 1.64; SFDR 94.99 dB and 94.64 dB
   * - ``make precision`` at tt, every leaf cell drawn, the same run
     - SFDR 94.64 dB as committed and 94.86 dB with every tolerance of the option line (reltol, abstol, vntol, trtol) and the largest step halved, a difference of 0.22 dB
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, every leaf cell drawn, 2026-12-25, at commit 2df15b6 (the final CI run of that stage)
     - 688 s wall time and 3456 s of CPU time, about 29 minutes on 2 cores by that CPU time (not run on 2 cores); all seven configurations SIGNOFF PASS, the sampler's rows taking 406 s and its three faults 140 s; one sfdr run at tt took 92 s of wall time with seven other runs beside it
   * - sfdr deck on the core with estimated wiring (commit c1c6ebc) and on the drawn core (commit 0125bba), one ``signoff sim`` run each at tt, side by side on one core each, 2026-12-25
     - 93.2 s and 92.1 s of CPU time; SFDR 94.64 dB and 94.96 dB
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, the core and the macro drawn, 2026-12-25, at commit d041156 (the final CI run of that stage)
     - 877 s wall time and 4307 s of CPU time, about 36 minutes on 2 cores by that CPU time (not run on 2 cores); eight configurations SIGNOFF PASS and ``signoff/sampler_core.toml`` SIGNOFF OPEN with its coupling row pending, the sampler's rows taking 479 s and its three faults 167 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with the ripple bench and the two short ``pd`` pulses of the wakeup bench, 2026-12-25, at commit 261a519 (the final CI run)
     - 1192 s wall time and 6178 s of CPU time, about 52 minutes on 2 cores by that CPU time (not run on 2 cores); eight configurations SIGNOFF PASS and ``signoff/sampler_core.toml`` SIGNOFF OPEN with its coupling row pending, the sampler's rows taking 750 s and its three faults 200 s. Each ripple run took about 130 s and each sfdr run about 144 s beside seven others, and each wakeup run, now 39.1 us long, about 270 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with the quadrature pair, 2026-12-25, at commit 6cffc7f
     - 1300 s wall time and 6843 s of CPU time, about 57 minutes on 2 cores by that CPU time (not run on 2 cores); nine configurations SIGNOFF PASS, ``signoff/sampler_core.toml`` SIGNOFF OPEN with its coupling row pending and ``signoff/sampler_iq.toml`` SIGNOFF OPEN with its crosstalk row pending; the sampler's rows took 632 s and its three faults 184 s, the pair's rows 186 s and its fault 100 s, which was caught with a skew of 13214 to 13870 ps at tt
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-25, at commit 47a8d68 (the final CI run), after the pair's measurements took their record options and mismatch report from the single ones
     - 1286 s wall time and 6717 s of CPU time, about 56 minutes on 2 cores by that CPU time (not run on 2 cores); the same verdicts and every figure the same as at commit 6cffc7f; the sampler's rows took 622 s and its three faults 180 s, the pair's rows 180 s and its fault 86 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, with the abstract redrawn for the stock flow, the integration and voltages benches, and every configuration of the single macro under ``--release``, 2026-12-25, at commit 1c9855d, with a job of two cores beside it for its first 17 minutes
     - 1424 s wall time and 6672 s of CPU time; ten configurations SIGNOFF PASS, ``signoff/sampler_core.toml`` SIGNOFF OPEN under ``--release`` with its coupling row out of reach and ``signoff/sampler_iq.toml`` SIGNOFF OPEN with its crosstalk row pending
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-25, at commit f9d59ad, after the model and voltages benches took their deck includes from one procedure
     - 1430 s wall time and 6789 s of CPU time, about 57 minutes on 2 cores by that CPU time (not run on 2 cores); the same verdicts and every figure the same as at commit 1c9855d; the sampler's rows took 571 s and its four faults 148 s, the macro's rows 46 s and its fault 166 s, the pair's rows 155 s and its fault 80 s
   * - whole ``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-25, at commit 5cc68d6 (the final CI run), after the integration testbench moved its flows into its own run folder and its test cases became text files
     - 1418 s wall time and 6684 s of CPU time, about 56 minutes on 2 cores by that CPU time (not run on 2 cores); the same verdicts and every figure the same as at commit f9d59ad; the sampler's rows took 566 s and its four faults 149 s, the macro's rows 44 s and its fault 166 s, the pair's rows 148 s and its fault 81 s
   * - ``make precision``, the sfdr deck at tt, 2026-12-25, commit 6cffc7f, with the halving of the deck's tolerances moved into ``scripts/halve_tolerances.py``, which the match bench's part uses too
     - SFDR 94.87 dB as committed and 94.96 dB with every tolerance and the largest step halved, a difference of 0.08 dB; 165 s wall time
   * - ``make precision``, the pair's match bench at tt, samples 1 and 2, as committed and with every tolerance and the largest step halved and the record doubled to 64 points, 2026-12-25, commit 224bacf
     - skew -6.230 ps and -6.239 ps (sample 1), -2.984 ps and -2.988 ps (sample 2); gain match 0.01078% and 0.00419% in both; the largest difference is 0.009 ps of skew and below 0.00001% of gain match (the target fails at 5 ps or 0.01%); 229 s wall time
   * - one ``signoff sim`` run of each pair bench at tt, side by side on one core each, 2026-12-25, commit 224bacf
     - iq_sfdr 153.7 s and iq_match 86.5 s of wall time
   * - ``make hold-unit-iq``, 2026-12-25, commit 224bacf
     - gain match 0.0049% and skew 0.19 ps at tt, with one hold unit of channel I 0.13% larger; 80 s wall time

Crossings
---------

``make crossings`` runs every bench of every configuration once at the three crossings of the corner ranges that the CI corners leave out. ss_cold, slow and cold at 1.1 V, is a CI corner. Its first run, on 2026-12-25 with the booster, input switches and hold capacitors drawn, found two faults of the new benches and none of the circuit. The wakeup measurement counted ``ready`` one sample early at the fast crossings, and the model's fit of its sampling instant failed at ff_hot_passive_high. Both were mended (design notes "Ready counted one sample early at the fast corners" and "Model sampling instant ahead of its reference phase").

The last run, at commit f9d59ad with the abstract redrawn for the stock flow and the voltages and integration testbenches (7 cores, 615 s wall time), met every row at every crossing except the core's coupling row, missed with the same 0.529 fF as in CI, and the integration rows of ``signoff/macro.toml``, which were not measured: the three runs of that testbench, one a crossing, ran side by side in one work folder and each failed on a log that another had deleted (Design notes, "Integration testbench runs shared their work folders"). The testbench now runs in its own run folder, and a run of the testbenches of ``signoff/macro.toml`` alone at the crossings, at commit 5cc68d6 (7 cores, 48 s), read every integration row at 0 in each of the three runs. The lowest SFDR was 88.27 dB (ss_cold_passive_low), the lowest SFDR with supply ripple 77.20 dB (ff_hot_low), the largest model difference 1.15 dB (ff_hot_passive_high), and the device voltages at most 1.557 V across and 1.475 V on a thin-oxide device (ff_hot_passive_high). The table below is that of the run before it.

The figures below are from the run of 2026-12-25 with the early plate phase from ``clk`` through one gate, the release latch that waits for the phases to unwind, and the supply-ripple row, at commit f68ca5b (7 cores, 697 s wall time). Every row was met at every crossing except the core's own coupling row, which is missed at every corner with the same 0.534 fF as in CI and stands on the pending list, so the target ended with a failure. No case was added as a row. The noise row is stated at tt only, and the model rows at tt only, so their figures here are for information. The logic and flow benches have no corner and gave the same figures as in CI. The run before it, with the core and the macro drawn as landed, at commit 3b62936, had the same result, and the one before that, with every leaf cell drawn and the wiring between them estimated, at commit 687b96d, met every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low (ff, 1.1 V, 70 C)
     - ss_cold_passive_low (ss, 1.1 V, 0 C, res and cap low)
     - ff_hot_passive_high (ff, 1.3 V, 70 C, res and cap high)
   * - gain (0.5 to 0.95 V/V)
     - 0.6708
     - 0.6707
     - 0.6699
   * - SFDR (at least 62 dB)
     - 92.21 dB
     - 88.19 dB
     - 100.86 dB
   * - SFDR with 10 mV of supply ripple (at least 62 dB)
     - 77.18 dB
     - 79.89 dB
     - 81.96 dB
   * - settling error (at most 0.4 mV)
     - 3.1e-5 mV
     - 3.4e-5 mV
     - 7.6e-5 mV
   * - sampled noise (at most 120 uV, at tt)
     - 99.4 uV
     - 88.3 uV
     - 88.9 uV
   * - fourth sample after release (at most 0.4 mV)
     - 4.8e-5 mV
     - 1.2e-4 mV
     - 1.8e-4 mV
   * - power-down current, with the routed wake-up logic (at most 100 nA)
     - 1.51 nA
     - 0.31 nA
     - 1.83 nA
   * - supply power (at most 30 uW)
     - 5.12 uW
     - 5.18 uW
     - 7.34 uW
   * - boost ratio, whole sampler (at least 1.8)
     - 1.897
     - 1.902
     - 1.915
   * - lowest ``vb`` below ``vdd``: running, ``pd`` in track, ``clk`` high 1 ms (at most 0.3 V)
     - 0.057, 0.057, 0.123 V
     - 0.094, 0.093, 0.093 V
     - 0.058, 0.058, 0.123 V
   * - ``vb`` error at end of hold (at most 10 mV)
     - 3.6e-4 mV
     - 6.1e-3 mV
     - 9.1e-4 mV
   * - highest switch gate in power-down (at most 0.1 V)
     - 1.3e-4 V
     - 2.1e-4 V
     - 1.1e-4 V
   * - power-on: fourth sample, lowest ``vb`` (at most 0.4 mV, at least -0.1 V)
     - 5.7e-5 mV, -1.0e-13 V
     - 4.8e-5 mV, -2.4e-14 V
     - 9.9e-5 mV, -1.0e-13 V
   * - bottom-plate lead (at least 1 ns)
     - 9.65 ns
     - 18.15 ns
     - 6.43 ns
   * - sample at which ``ready`` rises, wakeup and power_on benches (exactly the fourth)
     - 4, 4
     - 4, 4
     - 4, 4
   * - ``ready`` ahead of the fourth hold phase (at least 0 ns)
     - 7.79 ns
     - 11.01 ns
     - 5.11 ns
   * - model against transistors, SFDR difference (at most 3 dB, at tt)
     - 0.31 dB
     - 0.41 dB
     - 1.44 dB
   * - boost factor of the model (at least 1.8, at tt)
     - 1.888
     - 1.892
     - 1.908
   * - core alone, gain of the track bench (0.5 to 0.95 V/V)
     - 0.6708
     - 0.6707
     - 0.6699
   * - core alone, coupling from a clock net to the outputs (at most 0.1 fF, pending)
     - 0.534 fF, missed
     - 0.534 fF, missed
     - 0.534 fF, missed
   * - macro alone, sample at which ``ready`` rises (exactly the fourth)
     - 4
     - 4
     - 4
   * - booster cell alone, boost ratio (at least 1.8)
     - 1.895
     - 1.899
     - 1.913
   * - input switch on-resistance, each side (at most 375 ohm)
     - 125.1 ohm
     - 133.0 ohm
     - 86.9 ohm
   * - bottom switch on-resistance, each side (at most 1 kohm)
     - 477.2 ohm
     - 459.5 ohm
     - 368.4 ohm
   * - hold switch on-resistance (at most 5 kohm)
     - 944.2 ohm
     - 3057.3 ohm
     - 285.2 ohm
   * - clock generator, ``track_plate_b`` rise after ``early_drive`` fall (at least 2 ns)
     - 9.11 ns
     - 15.81 ns
     - 6.16 ns
   * - hold capacitor side, each (at least 1 pF), and side difference (at most 1%)
     - 3.741 pF, 0%
     - 3.741 pF, 0%
     - 4.709 pF, 0%

Mismatch
--------

``make mismatch`` ran the sfdr bench with 30 fixed-seed mismatch samples at ss_cold on 2026-12-25. With the booster, input switches and hold capacitors drawn (8 cores, 399 s) the SFDR was 87.16 dB at its lowest (sample 22), 87.55 dB on average, with a standard deviation of 0.24 dB. With every leaf cell drawn and the faster sfdr deck, at commit 2df15b6 (8 cores, 326 s), it was 86.21 dB at its lowest (sample 28), 87.39 dB on average, with a standard deviation of 0.57 dB. With the core and the macro drawn, at commit d041156 (8 cores, 431 s with the layout), it was 86.43 dB at its lowest (sample 8), 87.65 dB on average, with a standard deviation of 0.79 dB. With the early plate phase from ``clk`` through one gate, at commit 261a519 (8 cores, 515 s with the layout), it was 86.98 dB at its lowest (sample 2), 87.23 dB on average, with a standard deviation of 0.12 dB. With the abstract redrawn for the stock flow, at commit f9d59ad (8 cores, 402 s), it was 87.06 dB at its lowest (sample 24), 87.24 dB on average, with a standard deviation of 0.13 dB. The limit is 62 dB.
