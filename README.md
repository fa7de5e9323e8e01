# AkeBoostSampler

AkeBoostSampler is a differential track-and-hold hard macro for SKY130 that samples at 2 MS/s ahead of a 10-bit SAR ADC. It runs from a 1.1 to 1.3 V supply over 0 to 70 C, with no trim. Bottom-plate sampling sets the sampling instant, and two supply and clock boosters drive the sampling switches to about twice the supply while the circuit tracks. The boosted rail of each booster returns to `vdd` in hold, so there is no continuous charge pump. The held charge is read out by shorting the two input-side plates, so the output is referred to the common-mode input `vcm` and drives the SAR DAC directly. The macro contains no amplifier and no bias circuit. It is drawn whole, 172.5 um by 226.4 um, with an abstract view and a Verilog view, and the stock OpenROAD flow places it in a digital top, hooks its supplies and routes to its pins.

For the quadrature path of the receiver, `sampler_iq` holds two such channels, I and Q, on one clock generator and one pair of boosters, so that one edge sets both sampling instants. The pair is simulated from the drawn leaf cells with the wiring between them estimated, and it is not drawn as one cell yet.

```
              clk  pd
               |    |
        +------v----v------+   track phases -> booster (track) -> gt
        | clock_generator  |   early phases -> booster (early) -> ge
        +------------------+   p2 -> hold switch

 inp --+--[input switch, gt]-- sp --||-- outn --[bottom switch, ge]-- vcm
       |                        |   Ch    |
       |                 [hold switch, p2] +--||-- vss   SAR DAC
       |                        |   Ch    |
 inn --+--[input switch, gt]-- sn --||-- outp --[bottom switch, ge]-- vcm
                                          +--||-- vss   SAR DAC
```

The capacitor sampled from `inn` holds `outp`, so `outp - outn` follows `inp - inn` with a gain of Ch / (Ch + Cdac + Cpar), about 0.66 with the 2 pF DAC load.

## Results

Worst figure over the three corners (and the mismatch samples where the row has them), from the final `.ci/run` of 2026-12-25 on a clean clone with an empty HOME, at commit 5cc68d6, called the final CI run below. It took 1418 s of wall time on 8 cores and 6684 s of CPU time, about 56 minutes on 2 cores by that CPU time (not run on 2 cores). CI runs every configuration of the single macro with `signoff run --release`, and ten of the eleven configurations ended SIGNOFF PASS, nine of them under `--release`. `signoff/sampler_core.toml` ended SIGNOFF OPEN under `--release`, because its own row `clock_coupling` is missed; the row has `out_of_reach` with its three recorded attempts (`signoff/records/`), which `signoff` lets stand at a release as a listed miss, and it stands in `signoff/pending` with its best figure. `signoff/sampler_iq.toml`, the quadrature pair, ran without `--release`, as it is not drawn yet, and ended SIGNOFF OPEN with only its crosstalk row open, which is judged on the drawn pair and stands in `signoff/pending` as not built.

The View column says where each figure comes from. "Extracted core" means the drawn analog core `sampler_core`, extracted as one cell: the six leaf cells (clock generator, two boosters, input switches, bottom switches, hold switch and hold capacitors) and the wiring between them, with its coupling, from the capacitance extracted from the drawing. `cells/sampler_core.spice` carries no wire loads. In the final CI run every bench of `signoff/sampler.toml` that instantiates the core read the core's extracted netlist, as each run folder's `cells.spice` shows (47 run folders, read by searching every run folder of that run for the extraction's title line). "Routed logic" is the wake-up logic from the routed netlist that the flow's `write_cdl` writes, on the kit's cell netlists, which `signoff` reports as schematics of the kit's cells ("met on the schematic" in its table). "Extracted macro" is the whole drawn macro, the logic's cells included, extracted as one cell. "Abstract in the stock flow" is the macro's LEF placed and routed in the small top of `integration/` by the stock OpenROAD flow. The drawn cells' own rows come from their extracted layout alone. "Extracted leaves, estimated wiring" is the quadrature pair: its leaf cells from their extracted layout, and the wiring between them estimated in `cells/sampler_iq.spice` from the floorplan in the design notes.

| Row | Figure | Limit | Worst | Corner | View |
|---|---|---|---|---|---|
| function_tt | gain, held output over input | 0.5 to 0.95 V/V | 0.6710 V/V | tt | extracted core |
| function | gain, every corner | 0.5 to 0.95 V/V | 0.6705 V/V (0.6705 to 0.6716 over the corners) | ss_cold | extracted core |
| sfdr | SFDR, 0.8 Vpp near 0.48 fs | at least 62 dB | 87.20 dB | ss_cold | extracted core |
| sfdr_mismatch | SFDR, six fixed-seed mismatch samples a corner | at least 62 dB | 87.08 dB | ss_cold, sample 2 | extracted core |
| settling | full-scale step, error at end of track | at most 0.4 mV | 3.3e-5 mV | tt | extracted core |
| noise | sampled noise, input-referred (estimate) | at most 120 uV | 87.6 uV | tt | extracted core |
| wakeup | fourth sample after release, every release case | at most 0.4 mV | 2.5e-4 mV | ff_hot | extracted core and routed logic |
| pd_current | supply current in power-down | at most 100 nA | 1.24 nA | ff_hot | extracted core and routed logic |
| active_power | supply power at 2 MS/s | at most 30 uW | 6.03 uW | tt | extracted core |
| sfdr_stretch | SFDR at typical (stretch) | at least 70 dB | 95.07 dB | tt | extracted core |
| model_agreement | model against transistors, SFDR difference, model noise off | at most 3 dB | 0.01 dB (95.07 dB against 95.08 dB) | tt | model and extracted core |
| sndr_model | SNDR of a 4096-point record, model with noise (stretch, stated only) | none | 70.2 dB | tt | model |
| logic_bench | self-checking bench of the wake-up logic, mismatches | 0 | 0 (186270 checks) | none | RTL in the model |
| logic_reset | outputs unknown after reset | 0 | 0 | none | RTL and model |
| logic_setup_slack | worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 45.30 ns | slow Liberty | routed logic |
| logic_hold_slack | worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.237 ns | fast Liberty | routed logic |
| logic_route | violations after detailed routing | 0 | 0 | none | routed logic |
| boost_ratio | boosted rail over `vdd` (own row) | at least 1.8 | 1.895 | ff_hot | extracted core |
| model_boost_factor | boost factor that the model takes from the booster bench (own row) | at least 1.8 | 1.900 | tt | extracted booster cell |
| rail_drop | lowest `vb` below `vdd` (own row) | at most 0.3 V | 0.092 V | ss_cold | extracted core |
| rail_recovery | `vb` error at end of hold (own row) | at most 10 mV | 0.029 mV | ss_cold | extracted core |
| pd_in_track | lowest `vb` below `vdd`, `pd` raised in track (own row) | at most 0.3 V | 0.091 V | ss_cold | extracted core |
| clk_stopped_high | lowest `vb` below `vdd`, `clk` high 1 ms before `pd` (own row) | at most 0.3 V | 0.147 V | ff_hot | extracted core |
| pd_gates_low | highest switch gate in power-down (own row) | at most 0.1 V | 2.1e-4 V | ss_cold | extracted core and routed logic |
| power_on_wakeup | fourth sample after release from a supply ramp (own row) | at most 0.4 mV | 1.4e-4 mV | ff_hot | extracted core and routed logic |
| power_on_rail | lowest `vb` over a supply ramp (own row) | at least -0.1 V | -1.0e-13 V | ff_hot | extracted core and routed logic |
| ready_not_early, ready_not_late | sample after release at which `ready` rises, every release case, short `pd` pulses included (own rows) | exactly 4 | 4 | every corner | extracted core and routed logic |
| ready_before_hold | `ready` ahead of the fourth hold phase (own row) | at least 0 ns | 5.11 ns | ff_hot | extracted core and routed logic |
| power_on_ready_not_early, power_on_ready_not_late | sample after release from a supply ramp at which `ready` rises (own rows) | exactly 4 | 4 | every corner | extracted core and routed logic |
| bottom_plate_lead | bottom switches off before the input switches start to open (own row) | at least 1 ns | 6.43 ns | ff_hot | extracted core |
| sfdr_ripple | SFDR with a 10 mV peak ripple on `vdd` at 7/64 fs, supply sidebands counted (own row) | at least 62 dB | 78.37 dB | tt | extracted core |
| thin_oxide_across | largest voltage between two terminals of a thin-oxide device, four cases (own row) | at most 1.8 V | 1.558 V | ff_hot | extracted core, and routed logic in the supply ramp |
| thin_oxide_terminal | highest terminal of a thin-oxide device above `vss`, four cases (own row) | at most 1.8 V | 1.475 V | ff_hot | extracted core, and routed logic in the supply ramp |
| sampler_core: gain | gain of the track bench, the core alone | 0.5 to 0.95 V/V | 0.6705 V/V | ss_cold | extracted core |
| sampler_core: clock_coupling | largest coupling from a clock net to `outp` or `outn` | at most 0.1 fF | 0.529 fF, from `ge` to `outp`, missed, out of reach | every corner | extracted core |
| macro: ready_sample | sample after one release in mid-track at which `ready` rises, the macro alone | exactly 4 | 4 | every corner | extracted macro |
| macro: area goal | bounding box of the macro | at most 0.04 mm² | 0.0390 mm² (172.500 um by 226.375 um) | none | drawn macro |
| macro: integration_lower_supply, integration_upper_supply | supply pins of the macro left without a via by the stock grid, at each place | 0 | 0 | none | abstract in the stock flow |
| macro: integration_lower_overflow, integration_upper_overflow | overflow of the global route | 0 | 0 | none | abstract in the stock flow |
| macro: integration_lower_route, integration_upper_route | violations after detailed routing | 0 | 0 | none | abstract in the stock flow |
| macro: integration_lower_pins, integration_upper_pins | signal pins of the macro that no route reaches | 0 | 0 | none | abstract in the stock flow |
| macro: integration_lower_analog_instances, integration_upper_analog_instances | instances other than the macro on `inp`, `inn`, `vcm`, `outp` or `outn` | 0 | 0 | none | abstract in the stock flow |
| macro: integration_views | ports of the Verilog view out of order with the extracted macro, or unlike the abstract's | 0 | 0 | none | Verilog view, extracted macro and abstract |
| booster: boost_ratio | booster alone, loaded by both input switch gates | at least 1.8 | 1.893 | ff_hot | extracted layout |
| input_switches: ron_p, ron_n | on-resistance, gate at 1.8 `vdd`, source at 0.5 V | at most 375 ohm | 133.0 ohm each | ss_cold | extracted layout |
| bottom_switches: ron_p, ron_n | on-resistance, gate at 1.8 `vdd`, at 0.3 V | at most 1 kohm | 459.5 ohm and 459.1 ohm | ss_cold | extracted layout |
| hold_switch: ron | on-resistance, gate at `vdd`, at 0.3 V | at most 5 kohm | 3057 ohm | ss_cold | extracted layout |
| clock_generator: plate_lead | rise of `track_plate_b` after the fall of `early_drive` | at least 2 ns | 6.16 ns | ff_hot | extracted layout |
| hold_capacitors: side_p, side_n | load on each output, four MIM units and wiring | at least 1 pF | 3.733 pF each (up to 4.701 pF) | ff_hot | extracted layout |
| hold_capacitors: side_mismatch | difference of the two sides over their mean | at most 1% | 0% | every corner | extracted layout |
| hold_capacitors: side_mismatch_random | the same with 30 fixed-seed mismatch samples | at most 1% | 0.030% | tt, sample 17 | extracted layout |
| sampler_iq: sfdr_i, sfdr_q | SFDR of each channel of the pair, both driven, Q in quadrature | at least 62 dB | 85.43 dB and 85.40 dB | ss_cold | extracted leaves, estimated wiring |
| sampler_iq: boost_ratio | both boosted rails over `vdd`, each loaded by both channels | at least 1.8 | 1.832 | ff_hot | extracted leaves, estimated wiring |
| sampler_iq: bottom_plate_lead | one `ge` and one `gt` serve both channels | at least 1 ns | 5.78 ns | ff_hot | extracted leaves, estimated wiring |
| sampler_iq: gain_match | abs(G_I / G_Q - 1), six fixed-seed mismatch samples a corner | at most 0.1% | 0.0172% | tt, sample 6 | extracted leaves, estimated wiring |
| sampler_iq: skew | skew between the channels' sampling instants, six samples a corner | at most 50 ps | 18.7 ps | tt, sample 4 | extracted leaves, estimated wiring |
| sampler_iq: image_rejection | 10 log10(4 / (eps^2 + theta^2)) at 0.94 MHz, six samples a corner | at least 60 dB | 81.1 dB | tt, sample 6 | extracted leaves, estimated wiring |
| sampler_iq: crosstalk | I input to Q output, Q inputs at 0.3 V | at most -80 dBc | not built, pending until the pair is drawn | none | none |
| bottom_switches_iq: ron_p, ron_n | on-resistance of the pair's 40 um bottom switches, gate at 1.8 `vdd`, at 0.3 V | at most 250 ohm | 114.7 ohm each | ss_cold | extracted layout |

The rows of the drawn cells, the core and the macro, and the rows marked as own rows, have the project's own limits. The core, the macro and every leaf cell had no DRC error and an LVS match in the same run, and the macro's abstract passed the LEF check. The eight planted faults were each caught in the same run: the exchanged phases by `bottom_plate_lead` (-37.26 ns at ss_cold, measured on the extracted core rebuilt from the patched clock generator) and by the clock generator's `plate_lead` (-32.78 ns at ss_cold), the booster n-well on `vdd` by LVS, the boost capacitor of one unit by `model_boost_factor` (1.737 at tt) and by the booster cell's `boost_ratio` (1.718 at ff_hot), `ready` one sample early by `logic_bench` (13962 mismatches), the exchanged outputs of the core by its LVS, the bottom switches of the pair's channel Q on `gt` by the pair's row `skew` (13213 to 13869 ps at tt), the thin-oxide M1 by `thin_oxide_terminal` (2.180 V at ss_cold to 2.555 V at ff_hot), and the `vcm` pin inside the obstruction by `integration_lower_route` (1 violation), with the macro's LVS and LEF check still passing.

The coupling row of the core is missed on `ge`, the gate of the bottom switches, and no other clock net has any extracted capacitance to either output. Of the 0.529 fF, 0.357 fF a side is the fringe from the gate fingers of the bottom switches to their own drain contacts, which scales with the width of the switch, so a switch that met 0.1 fF would miss its on-resistance row (Design notes, "Early gate coupled to the held outputs"). The coupling is the clock feedthrough of the bottom switches, common to both outputs.

The macro's abstract was redrawn for the stock flow after the final CI run at commit 47a8d68 (Design notes, "Macro could not be placed by the stock flow"): no metal5, two full-height metal4 stripes each for `vdd` and `vss`, and short edge pins on the flow's tracks, with a strip 3.5 um wide west of the core for the input pins. The hold array's buses moved from metal5 to metal3, and its wiring capacitance fell from 621.0 fF to 605.1 fF. Against the final CI run at commit 47a8d68 the gain rose from 0.6699 to 0.6705 V/V at worst, the SFDR at tt from 94.87 dB to 95.07 dB, the lowest SFDR from 87.23 dB to 87.20 dB, and the power at tt from 6.02 uW to 6.03 uW. Magic's extraction with the kit's rules counts the capacitance between the plates of each MIM unit twice, once in the device and once as wiring, so the extracted hold capacitance is about 4.7% high and each boost capacitor about 4.5% high. From the charge balance this reads the boost ratio about 0.005 high and the gain about 0.7% high, and the rows are met with far larger margins.

The device-voltage bench read at most 1.558 V between two terminals of a thin-oxide device (a pfet of the clock generator's third delay stage, with `pd` raised in track at ff_hot) and 1.475 V on one (a long nfet of the same stage, over the supply ramp at ff_hot). The largest gate voltage of a thick-oxide device was 2.549 V, on the early booster's M2 at ff_hot, and the lowest terminal in the core -0.266 V, an inner node of a delay stage at tt. The drain junction of the track booster's M1 is forward-biased by up to 0.849 V for about a nanosecond during the supply ramp at ss_cold (Design notes, "Junction bias in the delay stages and the booster wells").

Drawn area of each cell, from the same run:

| Cell | Area | Extracted wiring capacitance |
|---|---|---|
| sampler (the macro, 172.500 um by 226.375 um) | 39050 um² | 1940.8 fF |
| sampler_core (169.0 um by 220.05 um) | 37188 um² | 1777.9 fF |
| booster (one of two) | 4977.2 um² | 377.1 fF |
| input_switches | 193.6 um² | 45.9 fF |
| hold_capacitors | 12306 um² | 605.1 fF |
| bottom_switches | 71.9 um² | 11.9 fF |
| bottom_switches_iq (the pair's) | 232.5 um² | 41.5 fF |
| hold_switch | 33.1 um² | 5.7 fF |
| clock_generator | 1311.7 um² (71.6 um by 18.3 um) | 251.0 fF |

The wiring capacitance of the core and the macro includes that of the leaf cells inside them. The routed wake-up logic holds 13 cells (three dfrtn_1, two ha_1, mux2_4, xnor2_1, inv_1, three clkbuf_1 and two buf_2 port buffers) with 13 tap cells on a die of 28.98 um by 29.92 um, with its own power grid that stops at metal4, placed in the south-west corner of the macro (`make flow` of the same run). The datasheet gives the pin map and the lines that an integrator adds to the stock flow.

The integration bench of the same run placed and routed the macro's abstract at both places with every row at 0, with 18 and 16 grid vias on the `vdd` and `vss` stripes at the lower place and 16 and 18 at the upper one. The routed resistance of `inp` and `vcm` was 4.83 ohm, of `inn` 5.04 ohm, of `outp` 4.41 ohm and of `outn` 4.62 ohm at both places, so each `p` route is 0.21 ohm below its `n` route. Run alone (`integration/run.sh` after `make layout` on the same abstract, 2026-12-25, at commit 7329119), the bench took 44 s of wall time and 85 s of CPU time for both places.

### Outside CI

`make crossings` and `make mismatch` were run again on the macro redrawn for the stock flow, at commit f9d59ad, whose circuits those of the final CI run at 5cc68d6 share. The pair's targets were not run again after the hold array's buses moved to metal3, so their figures are those of the drawing that each names.

`make crossings` runs every bench of every configuration once at the crossings of the corner ranges: fast and hot at 1.1 V (ff_hot_low), slow and cold with low resistance and capacitance (ss_cold_passive_low), and fast and hot with high resistance and capacitance (ff_hot_passive_high). Its first run, with three cells drawn, found a miscount of `ready` in the wakeup measurement at the fast crossings and a failed fit of the model at ff_hot_passive_high, both mended. It ran again on 2026-12-25 with every leaf cell drawn and the routed wake-up logic, at commit 687b96d (7 cores, 347 s), and every row was met at every crossing. With the core and the macro drawn, at commit 3b62936 (7 cores, 442 s), it met every row at every crossing except the core's own coupling row, which is missed there with the same 0.534 fF as in CI, so the target ended with a failure. Its last run, with the sampling edge from `clk` through one gate and the ripple row, at commit f68ca5b (7 cores, 697 s), had the same result: every row met except that coupling row. The lowest SFDR of that run was 88.19 dB (ss_cold_passive_low) and the lowest SFDR with supply ripple 77.18 dB (ff_hot_low). The figures are in the crossings record of the design review. On the redrawn macro, at commit f9d59ad (7 cores, 615 s), every row was met at every crossing except the core's coupling row (0.529 fF) and the integration rows of the macro, which were not measured because the three runs of that testbench shared one work folder, a fault of the testbench that is now mended (Design notes, "Integration testbench runs shared their work folders"). The testbenches of `signoff/macro.toml` were run again at the crossings at commit 5cc68d6 (7 cores, 48 s), and every integration row read 0 in each of the three runs side by side. The lowest SFDR was 88.27 dB (ss_cold_passive_low) and the lowest SFDR with supply ripple 77.20 dB (ff_hot_low).

`make mismatch` ran the sfdr bench with 30 fixed-seed mismatch samples at ss_cold, the corner with the lowest SFDR, on 2026-12-25 at commit f9d59ad (8 cores, 402 s). SFDR was 87.06 dB at its lowest (sample 24), 87.24 dB on average, with a standard deviation of 0.13 dB, against the limit of 62 dB. Its run before the abstract was redrawn, at commit 261a519, gave 86.98 dB at its lowest, with the core and the macro drawn as landed, at commit d041156, 86.43 dB, with every leaf cell drawn and the wiring between them estimated, at commit 2df15b6, 86.21 dB, and its first run, with three cells drawn, 87.16 dB.

The quadrature pair has four targets of its own, each run on 2026-12-25 on the pair of commit 224bacf, whose circuit was that of the final CI run at 47a8d68, before the hold array's buses moved to metal3. `make mismatch-iq` (30 fixed-seed samples a corner, 6 cores, 1439 s) gave a standard deviation of the skew of 12.31 ps at tt, 5.62 ps at ss_cold and 7.56 ps at ff_hot, against the aim of 12.5 ps, with 28.9 ps at worst, a gain match of 0.0172% at worst and an image rejection of 80.9 dB at its lowest. `make hold-unit-iq` gave a gain match of 0.0049% with one hold unit of channel I 0.13% larger. `make channels-iq` met the single macro's settling, noise, wake-up and power-down limits on both channels at every corner (2 cores, 501 s), and `make precision` moved the skew of two mismatch samples by at most 0.009 ps when the match testbench's tolerances were halved and its record doubled. The figures are in the design review.

The datasheet, `doc/datasheet.md`, gives the timing figures of the benches at every corner and the plots of the final CI run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | analog input | 0.8 Vpp differential full scale, each side 0.1 to 0.5 V around a 0.3 V common mode |
| vcm | analog input | 0.3 V common-mode reference from the system |
| outp, outn | analog output | held differential output in hold, at `vcm` in track, for a SAR DAC of 2 pF a side |
| clk | digital input | 2 MHz sample clock, high for track |
| pd | digital input | power-down, active high, asynchronous |
| ready | digital output | high from the end of the fourth track phase after release until a power-down, driven by the wake-up logic |

`pd` must be high while the supply ramps. The boost capacitors then charge with their plates at ground, and the first release starts from a defined state.

`clk` may stay high with `pd` low for at most 1 ms. The boosted rails droop by leakage while the circuit tracks (83.5 V/s at ff_hot, from a booster bench run on the schematic while building, 2026-12-24), and after about 2.8 ms the input switches would no longer be fully on. To stop the clock high for longer, `pd` must be raised first. Raising `pd` at any point of the cycle stops every phase, and `clk` may then stay high or low for any time.

Release takes effect at the next low phase of `clk`, once the phases have unwound, so the first track phase after release has its full length. The first hold phase after release holds no sample, because no track phase has run ahead of it. The fourth sample after release meets the steady-state accuracy, and `ready` rises at the end of the fourth track phase, ahead of that sample's hold phase.

## Operation

With `clk` high the input switches connect `inp` and `inn` to the input-side plates `sp` and `sn`, and the bottom switches hold `outp` and `outn` at `vcm`. At the falling edge of `clk` the early booster opens the bottom switches first, which fixes the charge on the outputs. `clk` drops the early booster's plate through one gate, so `ge` falls to about `vdd` within about a nanosecond. There the bottom switches are off at ss_cold and conduct only weakly at the other corners, and M3 pulls `ge` to ground one short delay later. The input switches open a few nanoseconds later, and their charge injection only moves the floating input-side plates. After a gap `p2` shorts `sp` to `sn`, and each output settles to `vcm` plus its share of the held differential input.

The booster follows the supply and clock booster of S. U. Ay, "A sub-1 Volt 10-bit supply boosted SAR ADC design in standard CMOS" (Analog Integrated Circuits and Signal Processing, 2011), section 3.1. It is built from two inverters, three transistors and a cap_mim_m3_1 boost capacitor, with the PMOS wells on the boosted rail `vb`.

Each booster takes two nested phases from the clock generator. The drive phase switches the output pair M2 and M3 through inverter A. The plate phase lifts the bottom plate of the boost capacitor through inverter B and rises one delay stage after the drive phase. At the end of track the plate falls first, so `vb` is back near `vdd` before M3 pulls the switch gates down. The early booster's drive phase falls one short delay stage after its plate phase, enough for that order at the fast corner, and the track booster's a whole stage after. The charge switch M1 then restores `vb` to `vdd` during hold.

`clk` enters the input gate NOR(`clk`, `pd`), which sets the release latch and times `p2`, and two gates that the release latch holds off in power-down: the track request and the early plate phase, which sets the sampling instant. A release latch reset by `pd` gates the track request ahead of the delay chain, so power-down at any point of the cycle unwinds the phases in their nested order and leaves every switch open. The latch sets again in a low phase of `clk` once the track drive phase has unwound.

The wake-up logic counts the falling edges of the track booster's drive phase, one for each sample, and is held in reset while the release latch is reset (the clock generator's output `stopped`). A short `pd` pulse in track that resets the latch therefore cannot end the reset before the fall of the drive phase that it forces. `pd` forces the drive phase low, so the logic sees no clock in power-down. A hold phase that follows release without a track phase ahead of it, as a runt `p2` pulse when `clk` rises soon after the release, is not counted.

## Blocks

| Cell | File | Contents |
|---|---|---|
| booster | `cells/booster.spice`, `layout/booster.tcl` | inverters A and B, charge switch M1, output pair M2 and M3 in one n-well on `vb`, boost capacitor of three 30 um cap_mim_m3_1 units (about 5.5 pF) in a row beside them; `vb` is a port, so that the core can label each boosted rail |
| input_switches | `cells/input_switches.spice`, `layout/input_switches.tcl` | two nfet_g5v0d10v5 switches of 50 um by 0.5 um, each drawn as two halves of five fingers in the order A B B A on one gate line `gt`, inside a p-tap guard ring on `vss` |
| bottom_switches | `cells/bottom_switches.spice`, `layout/bottom_switches.tcl` | two nfet_g5v0d10v5 of 10 um by 0.5 um from the outputs to `vcm`, each drawn as two 5 um fingers in the order A B B A, with `vcm` in the middle, inside a p-tap guard ring on `vss`; the four gates are joined by one poly strap above the row and contacted once, so no gate metal crosses the output tracks |
| bottom_switches_iq | `cells/bottom_switches_iq.spice`, `layout/bottom_switches_iq.tcl` | the quadrature pair's bottom switches, two nfet_g5v0d10v5 of 40 um by 0.5 um, each drawn as eight 5 um fingers in the order A B B A four times, with the poly strap and the guard ring of `bottom_switches`; both cells are drawn by one procedure in `layout/paint.tcl` |
| hold_switch | `cells/hold_switch.spice`, `layout/hold_switch.tcl` | one nfet_01v8 of 8 um by 0.15 um from `sp` to `sn`, gate `p2`, drawn as two 4 um fingers inside a p-tap guard ring, with `sp` and `sn` leaving on opposite sides |
| hold_capacitors | `cells/hold_capacitors.spice`, `layout/hold_capacitors.tcl` | four 1 pF cap_mim_m3_1 units a side in a 2 by 4 common-centroid array, with a row of four dummy units above and below tied to the `vss` port; the signal buses run on metal3 in the gap between the rows, and the `outn` half of the routing is the `outp` half turned by 180 degrees |
| clock_generator | `cells/clock_generator.spice`, `layout/clock_generator.tcl` | input gate, release latch with its output `stopped`, delay chain with a short stage for the early booster, the drive and plate phases of both boosters (the early plate phase from `clk` through six 2 um pfets), and `p2`, drawn in signal order in two gate rows about one n-well on `vdd`, with the NMOS over the p-tap and the wiring on metal1 and metal2 |
| wake_control | `rtl/wake_control.sv`, `flow/` | two-bit saturating counter and the `ready` register, three flip-flops on the falling edge of the track booster's drive phase, reset by `stopped` from the release latch; placed and routed with the kit's stock OpenROAD flow for sky130hd, with a power grid of its own that stops at metal4 (`flow/pdn.tcl`), and simulated from the routed netlist that the flow's `write_cdl` writes, with the kit's cell netlists |
| sampler_core | `cells/sampler_core.spice`, `layout/sampler_core.tcl` | the analog core: the six leaf cells placed from their layouts and the top-level wiring between them painted as straight wires, with every net that a testbench probes labelled under its schematic name; two `vdd` stripes on metal4 over the clock lanes on the input side feed the boosters and the clock generator, and two `vss` stripes on the output side join the hold array's dummy ring, which every leaf's `vss` reaches, so neither supply crosses the other; no metal5; the schematic has no wire loads, so all wiring comes from the extraction of the drawing |
| sampler_iq_core, sampler_iq | `cells/sampler_iq.spice` | the quadrature pair: the leaf cells of channels I and Q, one clock generator, one track booster and one early booster whose `ge` serves both channels, with the wiring between them estimated from the floorplan in the design notes, and the macro with one `wake_control`; not drawn yet |
| sampler | `cells/sampler.spice`, `cells/sampler.v`, `layout/sampler.tcl` | the macro: the core and the routed `wake_control` from the flow's GDS, with `track_drive`, `stopped` and `ready` joined, the supply stripes carried over the macro's whole height, the logic's `vdd` strap joined to the `vdd` stripes and its `vss` strap to the `vss` stripes along the south edge, and each signal pin a short stub on a track of the stock flow at the macro's edge; `make layout` also writes its abstract `build/layout/sampler.lef` with Magic's `lef write`, and `cells/sampler.v` is its Verilog view |

Every node that can exceed 1.8 V uses g5v0d10v5 devices, and the rest use the 1.8 V devices. The hold switch sees both plates near 0.3 V, so one NMOS is enough and no complementary `p2b` phase is generated.

## Verification

The project needs the `signoff` command, which is installed on the build machine. It runs the testbenches in `benches/` at the typical, slow and fast corners with fixed-seed mismatch runs, holds each figure to the specification, and prints its verdict on the last line. Only SIGNOFF PASS is signed off. While rows of the specification remain open, the verdict is SIGNOFF OPEN, and every open item is listed with its reason in `signoff/pending`.

| Corner | Process | vdd | Temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 27 C |
| ss_cold | ss | 1.1 V | 0 C |
| ff_hot | ff | 1.3 V | 70 C |

Each testbench drives `inp`, `inn`, `clk` and `pd` through 100 ohm with 1 ns edges, feeds `vcm` through 100 ohm and 20 pF, and loads each output with a 2 pF cap_mim_m3_1 stand-in for the SAR DAC. The measurements are Python modules in `measure/`, run after each simulation, and have their own tests in `tests/`.

| Testbench | Figures |
|---|---|
| track | gain from a five-level differential staircase, and the bottom-plate lead: the time from `ge` below `vcm` + 0.3 V to the start of the fall of `gt` |
| sfdr | SFDR and supply power from a coherent 64-point record, tone on bin 31 (0.484 fs) |
| step | error at the end of track after full-scale differential steps both ways, input-referred |
| noise | sampled noise, an estimate from `.noise` in hold plus kT/C of the hold capacitance measured on its own instance of the cell, input-referred |
| ripple | the sfdr record with a 10 mV peak sine on `vdd` in bin 7: SFDR with the supply sidebands counted, and the supply coefficient of the sampling instant (ns/V) from the sidebands' phase modulation |
| wakeup | fourth-sample error after release in mid-track, mid-hold and just before track, and after a 3 ns `pd` pulse in mid-track and a 15 ns pulse from 5 ns before the falling `clk`, the sample at which `ready` rises, and its lead over the fourth hold phase |
| pd | supply current and highest switch gate in power-down, with `clk` running, stopped high and stopped low, with the wake-up logic |
| booster | boost ratio, lowest `vb` in normal operation, with `pd` raised in track and after `clk` held high for 1 ms, and `vb` error at the end of hold |
| power_on | supply ramp with `pd` high, then release: fourth-sample error, the sample at which `ready` rises, and lowest `vb` |
| model | the block benches and the sfdr deck at the corner, then the real-number model in Icarus: SFDR difference on the same 64-point record with the model's noise off, SNDR of a 4096-point model record with noise, and the model's parameters |
| logic | the self-checking bench of the wake-up logic around the model, with seeded random `clk` stops and `pd` pulses at any phase, 1 to 20 ns pulses included, and the reset test in Icarus |
| flow | setup and hold slack and the route violations of the wake-up logic, from the reports of `make flow` |
| voltages | on the extracted core, over four short cases (the sfdr stimulus, `pd` raised in track, `clk` held high and the supply ramp of the power_on bench): the largest voltage between two terminals of a thin-oxide (`01v8`) device and the highest voltage of any of its terminals above `vss`, each with the device and the case, the largest gate-to-source and gate-to-drain voltages of the thick-oxide devices, the lowest terminal voltage and the largest forward bias of a junction |

`signoff/sampler_iq.toml` holds the quadrature pair to its own rows, from its own limits file, at the same three corners. Its testbenches load each of the four outputs with the DAC stand-in:

| Testbench | Figures |
|---|---|
| iq_sfdr | the sfdr record and tone on both channels, channel Q in quadrature: SFDR of each channel, supply power, the lower boost ratio of the two shared rails at every end of track, and the bottom-plate lead of the shared `ge` and `gt` |
| iq_match | one tone on bin 15 of a 32-point record on both channels in phase: each channel's gain as the ratio of its held output's tone to its source's tone, read at the same instants, and from them the gain match, the skew (positive where channel Q samples later) and the image rejection, with six fixed-seed mismatch samples a corner |

Each drawn cell has its own configuration of kind analog (`signoff/CELL.toml`), in which `signoff` runs DRC and LVS on the layout and one bench on the extracted cell alone at the same three corners:

| Testbench | Cell | Figures |
|---|---|---|
| boost | booster | boost ratio at the end of the fifth track phase, loaded by both input switch gates (the input switches from their schematic) |
| ron | input_switches | on-resistance of each switch at 0.5 V with the gate at 1.8 `vdd` |
| ron | bottom_switches | on-resistance of each switch at 0.3 V with the gate at 1.8 `vdd` |
| ron | bottom_switches_iq | the same for the quadrature pair's wider switches |
| ron | hold_switch | on-resistance at 0.3 V with the gate at `vdd` |
| capacitance | hold_capacitors | the load on each output with the opposite input-side plate at ac ground, and the difference of the two sides, also with 30 mismatch samples |
| phases | clock_generator | rise of `track_plate_b` after the fall of `early_drive` at the end of track, the edge pair that sets the bottom-plate lead, with the outputs loaded by both boosters, their switches and the hold switch (from their schematics) |
| track, coupling | sampler_core | the gain of the track bench on the extracted core alone, and the largest coupling capacitance from a clock net (`track_plate_b`, `early_plate_b`, `early_drive`, `track_drive`, `p2`, `gt`, `ge`) to `outp` or `outn`, read from the core's extracted netlist by `measure/coupling.py` |
| ready | sampler | the sample at which `ready` rises after one release in mid-track, on the macro extracted whole, its routed logic included; `signoff/macro.toml` also checks the abstract against the layout and holds the bounding box to a goal of 0.04 mm² |
| integration | sampler | the small top in `integration/` through the stock OpenROAD flow for sky130hd to detailed routing, with the macro from its abstract at two places 13.6 um apart: the supply pins left unconnected by the grid, the global route's overflow, the violations after detailed routing, the macro pins left unrouted and the instances other than the macro on an analog net, each held at 0 at both places; the ports of the Verilog view against the extracted macro and the abstract; and the resistance of each analog route with the difference between the `p` and `n` routes |

In `signoff/sampler.toml` the core is listed with its layout, so every bench that instantiates it simulates the capacitance extracted from the whole drawing of the core, the wiring between the blocks and its couplings included. The leaf cells stay listed for the benches that instantiate them alone (the model bench's block benches and the noise bench's capacitance instance).

Eight planted faults check that the rows can fail. Each is a patch in `tests/faults/` that `signoff` applies to a copy of the project:

| Fault | Must fail |
|---|---|
| early and track phases exchanged at the clock generator's outputs, in its schematic and its layout script; the core's wires follow the clock generator's port labels, so the fault reaches the core through its drawing | row `bottom_plate_lead`, and row `plate_lead` of `signoff/clock_generator.toml` |
| n-well of the booster's M1 and M2 tied to `vdd` in its layout script | LVS of `signoff/booster.toml` |
| boost capacitor of one unit instead of three, in the booster's schematic and layout script | row `model_boost_factor` of the model bench, and row `boost_ratio` of `signoff/booster.toml` |
| `ready` one sample early in the wake-up logic | row `logic_bench` |
| `outp` and `outn` exchanged at the core's output pins in its layout script | LVS of `signoff/sampler_core.toml` |
| the bottom switches of channel Q of the quadrature pair on the track gate `gt` instead of `ge`, in its netlist | row `skew` of `signoff/sampler_iq.toml` |
| the booster's charge switch M1 a thin-oxide pfet_01v8, in its schematic and its layout script | row `thin_oxide_terminal` of the voltages bench |
| the macro's `vcm` port labelled on the core's metal2 wire inside the obstruction instead of its edge stub, in the macro's layout script; LVS still matches | row `integration_lower_route` of `signoff/macro.toml` |

## Build and test

| Command | Action |
|---|---|
| `make` | one sfdr run at tt, after building the routed wake-up logic and the layout where they are missing or older than their sources |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/`, after building what is missing or stale as `make` does; the single macro's configurations run with `--release`, and the quadrature pair's, named `sampler_iq*`, without it while the pair is not drawn |
| `make layout` | runs each cell's script in `layout/` in Magic, with the painting procedures that some share in `layout/paint.tcl`, and writes `build/layout/CELL.gds` for the six leaf cells, the pair's bottom switches, the core `sampler_core` and the macro `sampler`, and the macro's abstract `build/layout/sampler.lef`; it rebuilds every cell, because the planted faults build with it on a patched copy, while `make` and `make sim` rebuild only the cells whose scripts or leaf GDS have changed; the macro places the flow's GDS, so the flow runs first where it is missing or stale |
| `make sim BENCH=step CORNER=ss_cold` | one bench of `signoff/sampler.toml` at one corner, with the Python measurements on the path, after building what is missing or stale as `make` does; the runs are in `build/sim/BENCH_CORNER` |
| `make crossings` | every bench of every configuration once at the corner crossings, outside CI; the runs are in `build/crossings` |
| `make mismatch` | the sfdr bench with 30 fixed-seed mismatch samples at ss_cold, outside CI, and the lowest, mean and standard deviation of its SFDR |
| `make mismatch-iq` | the pair's match testbench with 30 fixed-seed mismatch samples at each corner, outside CI, with the mean, standard deviation and worst of the skew and the gain match and the lowest image rejection; `CORES` sets the parallel runs (default 2) |
| `make hold-unit-iq` | the match testbench at tt on a copy of the project in `build/hold_unit_iq/copy` with one hold unit of channel I made 0.13% larger by `tests/cases/pair/hold_unit_perturbed.patch`, and the gain match and skew that it gives |
| `make channels-iq` | the single macro's settling, noise, wake-up and power-down testbenches on both channels of the pair at once (`signoff/channels/sampler_iq.toml`), each figure per channel held to the single macro's limit, outside CI |
| `integration/run.sh` | the integration testbench alone, after `make layout`: the small top in `integration/` through the stock flow at both places in `build/integration`, with the figures it prints; `SAMPLER_LEF` and `SAMPLER_GDS` point it at another abstract |
| `make flow` | the wake-up logic through the stock OpenROAD flow in `build/flow`, its slack and route figures, and `build/flow/wake_control.spice`, the routed netlist from the flow's `write_cdl` behind an include of the kit's cell netlists |
| `make logic-params` | runs the model bench at tt and writes its parameters to `benches/logic/typical.params`, which the logic bench uses; CI does not rebuild or compare this file, so it must be written again after a change of the circuit |
| `make precision` | the sfdr testbench at tt as committed and with every tolerance of its option line and its largest step halved, failing on a difference of 0.5 dB or more; then the pair's match testbench at tt, two mismatch samples, as committed and with the tolerances halved and the record doubled, failing on a difference of 5 ps of skew or 0.01% of gain match |
| `build/venv/bin/python doc/plots.py --step RUN --booster RUN --layout build/layout --macro build/layout --spectrum-64 T M --spectrum-4096 M` | the datasheet's plots in `doc/`, from the run folders named, each plot naming its run |
| `.ci/run` | installs what CI needs, prints the open items, runs `make` on the clean checkout and then `make test` |

The Python packages (numpy, scipy, pytest, and matplotlib for `doc/plots.py`) are installed from `requirements.txt` into `build/venv`. The simulations need ngspice and the SKY130 PDK under `$PDK_ROOT`, the layout needs Magic, Netgen and KLayout, the wake-up logic needs Yosys and OpenROAD with the flow under `$FLOW_HOME`, and the model and the logic bench need Icarus Verilog. `signoff sim` alone, without `make sim`, needs `build/venv/bin` on `PATH` for the measurements.

The final CI run, on a clean clone with an empty HOME on 8 cores, took 1418 s of wall time and 6684 s of CPU time, the README's `make` on the clean checkout and the measurement tests included. Its CPU time spread over 2 cores is about 56 minutes, inside the two-hour limit for a machine with 2 cores; that estimate was not run on 2 cores. The `signoff run --release` of `signoff/sampler.toml` spent 566 s on its rows and 149 s on its four faults, that of `signoff/macro.toml` 44 s on its rows, the integration bench included, and 166 s on its fault, and that of the quadrature pair 148 s on its rows and 81 s on its fault. One run of each pair testbench at tt, side by side on one core each, took 153.7 s (iq_sfdr) and 86.5 s (iq_match) at commit 224bacf. The pair keeps its CI time small with the 32-point match record and with no mismatch samples on its sfdr testbench. CI ran again at commit b6e2c34, whose circuits and benches are those of commit 5cc68d6, on a clean clone with an empty HOME on 8 cores, with the same verdicts. It took 1826 s of wall time and 8401 s of CPU time, about 70 minutes on 2 cores by that CPU time (not run on 2 cores), and the datasheet takes the drawn macro's lead of `ready` from it.
