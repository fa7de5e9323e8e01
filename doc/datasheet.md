# AkeBoostSampler datasheet

AkeBoostSampler is a differential passive track-and-hold for SKY130 (sky130A) that samples at 2 MS/s ahead of a 10-bit SAR ADC. It uses bottom-plate sampling, and two supply and clock boosters drive the sampling switches to about twice `vdd` while the circuit tracks. The boosted rails return to `vdd` in hold, so there is no continuous charge pump. The macro contains no amplifier, no bias circuit and no trim, and every figure in this datasheet is untrimmed.

```
              clk  pd
               |    |
        +------v----v------+   track phases -> booster (track) -> gt
        | clock_generator  |   early phases -> booster (early) -> ge
        +------------------+   p2 -> hold switch
               |              |
               | track_drive  | stopped
        +------v--------------v+
        |     wake_control     |--> ready
        +----------------------+

 inp --[input switch, gt]-- sp --||-- outn --[bottom switch, ge]-- vcm
                            |    Ch   |
                            |         +--||-- vss   SAR DAC
                    [hold switch, p2]
                            |         +--||-- vss   SAR DAC
                            |    Ch   |
 inn --[input switch, gt]-- sn --||-- outp --[bottom switch, ge]-- vcm
```

## Operation

While `clk` is high the macro tracks. The input switches connect `inp` and `inn` to the input-side plates `sp` and `sn` of the hold capacitors, and the bottom switches hold `outp` and `outn` at `vcm`. Both switch pairs are NMOS devices whose gates (`gt`, `ge`) are driven from the boosted rails.

The falling edge of `clk` sets the sampling instant. The early booster opens the bottom switches first, which fixes the charge on the outputs. `clk` drops the early booster's plate through one gate, so `ge` falls from about 2 `vdd` to about `vdd` within about a nanosecond, and M3 pulls it to ground one short delay stage later. On that plateau the bottom switches are off at ss_cold and conduct only weakly at the other corners, so the instant follows the falling `clk` closely and moves little with the supply. The input switches open a few nanoseconds later, and their charge injection only moves the floating input-side plates. After a non-overlap gap `p2` closes the hold switch, which shorts `sp` to `sn`. The input common mode, with any charge that is nonlinear in the input, then cancels between the two sides.

In hold each output settles to `vcm` plus or minus half of the held differential voltage. The capacitor sampled from `inn` holds `outp`, so `outp - outn` follows `inp - inn` with the gain

G = Ch / (Ch + Cdac + Cpar)

where Ch is the hold capacitance of one side (four 1 pF cap_mim_m3_1 units), Cdac is the SAR DAC load of 2 pF a side and Cpar is the parasitic capacitance of the output node. G is 0.6705 to 0.6716 V/V over the three corners in the final CI run at commit 5cc68d6 (electrical characteristics, rows `function_tt` and `function`). The output is referred to `vcm`, so the SAR DAC needs no other reference for the common mode. When the bottom switches close at the start of the next track phase, both outputs return to `vcm`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | analog input | differential input, sampled at the falling edge of `clk` |
| vcm | analog input | common-mode reference from the system, 0.3 V |
| outp, outn | analog output | held differential output in hold, at `vcm` in track, for a SAR DAC of 2 pF a side |
| clk | digital input | sample clock, high for track |
| pd | digital input | power-down, active high, asynchronous |
| ready | digital output | high from the end of the fourth track phase after release until a power-down, driven by the wake-up logic built from the kit's hd standard cells |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply `vdd` | 1.1 | 1.2 | 1.3 | V |
| temperature | 0 | 27 | 70 | C |
| input, each side (`inp`, `inn`) | 0.1 | 0.3 | 0.5 | V |
| differential input, full scale | | | 0.8 | Vpp |
| `vcm` | | 0.3 | | V |
| `clk` frequency | | 2 | | MHz |
| `clk` duty cycle | | 50 | | % |
| SAR DAC load, each output | | 2 | | pF |

The input common mode and `vcm` are 0.3 V at every supply, because a higher common mode would leave the boosted input switches too little overdrive at 1.1 V. Every figure was simulated at 2 MS/s only. The testbenches drive `inp`, `inn`, `clk` and `pd` through 100 ohm with 1 ns edges, feed `vcm` through 100 ohm with 20 pF to ground, and load each output with a 2 pF cap_mim_m3_1 stand-in for the SAR DAC.

The ports must be used as follows:

- `pd` must be high while the supply ramps. The boost capacitors then charge with their plates at ground, and the first release starts from a defined state. A ramp with `clk` high and `pd` low can take a boosted rail below ground at the first falling edge.
- `clk` may stay high with `pd` low for at most 1 ms. The boosted rails droop by leakage while the circuit tracks (83.5 V/s at ff_hot, from a booster testbench run on the schematic while building, 2026-12-24), and after about 2.8 ms the input switches would no longer be fully on. To stop the clock high for longer, `pd` must be raised first.
- `pd` may be raised and released at any phase of `clk`. Raising it unwinds the internal phases in their nested order and opens every switch, with `clk` running or stopped at either level, and `clk` may then stay high or low for any time.
- Release takes effect at the next low phase of `clk` once the internal phases have unwound, so the first track phase after release has its full length. A `pd` pulse counts as a power-down only if it is long enough to reset the release latch, and `ready` then rises at the fourth sample after its end. A pulse must be longer to do so in a hold phase than in track, and longer at the slow corner. A pulse too short to reset the latch leaves `ready` high and the held samples undisturbed, and its effect while `ready` is still low is not characterised. The wakeup testbench's pulses, 3 ns in mid-track and 15 ns from 5 ns before the falling `clk`, were power-downs at every corner in the final CI run. The latch of the real-number model switches at once, so in the model every pulse is a power-down.
- The first hold phase after release holds no sample. In power-down every switch is open and the outputs float, and when `pd` is released while `clk` is low, `p2` rises within a few gate delays, before any track phase.
- `ready` marks the fourth sample after release, which the `wakeup` row holds to the steady-state accuracy. Samples taken while `ready` is low are not characterised and should be discarded.

## Electrical characteristics

The worst figure of each row over the three corners below, and over the mismatch samples where the row has them, is given in the table. Every value comes from the `signoff run` in the final `.ci/run` of 2026-12-25 on a clean clone at commit 5cc68d6, with the analog core drawn as one cell, the macro drawn with the routed wake-up logic, and the model, which is written "CI 5cc68d6" in the Run column. Ten of the eleven configurations ended SIGNOFF PASS in that run, every configuration of the single macro under `signoff run --release`. `signoff/sampler_core.toml` ended SIGNOFF OPEN under `--release` with its coupling row missed, out of reach after three recorded attempts and on the pending list, and `signoff/sampler_iq.toml` ended SIGNOFF OPEN, without `--release`, with only the quadrature pair's crosstalk row open.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.1 V | 0 C | high |
| ff_hot | ff | 1.3 V | 70 C | low |

The View column gives the netlist that was simulated. The extracted core is the drawn analog core `sampler_core`, extracted as one cell: the six leaf cells (clock generator, two boosters, input switches, bottom switches, hold switch and hold capacitors) and the wiring between them, with its coupling, from the capacitance extracted from the drawing. The routed logic is the wake-up logic from the flow's routed netlist on the kit's cell netlists. The extracted macro is the whole drawn macro extracted as one cell, the logic's cells included. The extracted layout is a drawn cell simulated alone from its extraction. Limits are the specification's, except where the row is marked as the project's own.

| Figure | Limit | Worst | Corner | View | Run |
|---|---|---|---|---|---|
| gain, held output over input, typical (`function_tt`) | 0.5 to 0.95 V/V | 0.6710 V/V | tt | extracted core | CI 5cc68d6 |
| gain, held output over input (`function`) | 0.5 to 0.95 V/V | 0.6705 V/V | ss_cold | extracted core | CI 5cc68d6 |
| SFDR, 0.8 Vpp differential tone near 0.48 fs (`sfdr`) | at least 62 dB | 87.20 dB | ss_cold | extracted core | CI 5cc68d6 |
| SFDR, six fixed-seed mismatch samples a corner (`sfdr_mismatch`) | at least 62 dB | 87.08 dB | ss_cold, sample 2 | extracted core | CI 5cc68d6 |
| full-scale step, error at the end of track, input-referred (`settling`) | at most 0.4 mV | 3.3e-5 mV | tt | extracted core | CI 5cc68d6 |
| sampled noise, differential rms, input-referred, estimate (`noise`) | at most 120 uV, at tt | 87.6 uV | tt | extracted core | CI 5cc68d6 |
| fourth sample after release against the steady state, input-referred, every release case (`wakeup`) | at most 0.4 mV | 2.5e-4 mV | ff_hot | extracted core and routed logic | CI 5cc68d6 |
| supply current in power-down, `clk` running (`pd_current`) | at most 100 nA | 1.24 nA | ff_hot | extracted core and routed logic | CI 5cc68d6 |
| supply power at 2 MS/s (`active_power`) | at most 30 uW, at tt | 6.03 uW | tt | extracted core | CI 5cc68d6 |
| SFDR at typical, stretch (`sfdr_stretch`) | at least 70 dB | 95.07 dB | tt | extracted core | CI 5cc68d6 |
| model against transistors, SFDR difference, model noise off (`model_agreement`) | at most 3 dB, at tt | 0.01 dB (95.07 dB against 95.08 dB) | tt | model and extracted core | CI 5cc68d6 |
| long-record SNDR, 4096 points with noise, stretch (`sndr_model`) | stated only | 70.2 dB | tt | model | CI 5cc68d6 |
| self-checking testbench of the wake-up logic, mismatches (`logic_bench`) | 0 | 0 in 186270 checks | none | model with the RTL | CI 5cc68d6 |
| outputs unknown after reset, Icarus (`logic_reset`) | 0 | 0 | none | RTL and model | CI 5cc68d6 |
| worst setup slack, 5% derate (`logic_setup_slack`) | at least 0 ns | 45.30 ns | slow Liberty | routed logic | CI 5cc68d6 |
| worst hold slack, 5% derate (`logic_hold_slack`) | at least 0 ns | 0.237 ns | fast Liberty | routed logic | CI 5cc68d6 |
| violations after detailed routing (`logic_route`) | 0 | 0 | none | routed logic | CI 5cc68d6 |
| boosted rail over `vdd` at the end of track, both boosters (`boost_ratio`) | at least 1.8, own row | 1.895 | ff_hot | extracted core | CI 5cc68d6 |
| lowest boosted rail below `vdd` (`rail_drop`) | at most 0.3 V, own row | 0.092 V | ss_cold | extracted core | CI 5cc68d6 |
| boosted rail error at the end of hold (`rail_recovery`) | at most 10 mV, own row | 0.029 mV | ss_cold | extracted core | CI 5cc68d6 |
| lowest boosted rail below `vdd`, `pd` raised in track (`pd_in_track`) | at most 0.3 V, own row | 0.091 V | ss_cold | extracted core | CI 5cc68d6 |
| lowest boosted rail below `vdd`, `clk` high for 1 ms before `pd` (`clk_stopped_high`) | at most 0.3 V, own row | 0.147 V | ff_hot | extracted core | CI 5cc68d6 |
| highest switch gate in power-down (`pd_gates_low`) | at most 0.1 V, own row | 2.1e-4 V | ss_cold | extracted core and routed logic | CI 5cc68d6 |
| fourth sample after release from a supply ramp (`power_on_wakeup`) | at most 0.4 mV, own row | 1.4e-4 mV | ff_hot | extracted core and routed logic | CI 5cc68d6 |
| lowest boosted rail over a supply ramp (`power_on_rail`) | at least -0.1 V, own row | -1.0e-13 V | ff_hot | extracted core and routed logic | CI 5cc68d6 |
| bottom switches off before the input switches start to open (`bottom_plate_lead`) | at least 1 ns, own row | 6.43 ns | ff_hot | extracted core | CI 5cc68d6 |
| SFDR with a 10 mV peak sine on `vdd` at 7/64 fs, its sidebands counted as spurs (`sfdr_ripple`) | at least 62 dB, own row | 78.37 dB | tt | extracted core | CI 5cc68d6 |
| largest voltage between two terminals of a thin-oxide device, four cases (`thin_oxide_across`) | at most 1.8 V, own row | 1.558 V | ff_hot | extracted core, and routed logic in the supply ramp | CI 5cc68d6 |
| highest terminal of a thin-oxide device above `vss`, four cases (`thin_oxide_terminal`) | at most 1.8 V, own row | 1.475 V | ff_hot | extracted core, and routed logic in the supply ramp | CI 5cc68d6 |
| boost factor taken by the model from the booster bench (`model_boost_factor`) | at least 1.8, own row | 1.900 | tt | extracted booster cell | CI 5cc68d6 |
| sample at which `ready` rises, every release case of the wakeup testbench, short `pd` pulses included (`ready_not_early`, `ready_not_late`) | exactly the fourth, own rows | 4 | every corner | extracted core and routed logic | CI 5cc68d6 |
| `ready` ahead of the fourth hold phase (`ready_before_hold`) | at least 0 ns, own row | 5.11 ns | ff_hot | extracted core and routed logic | CI 5cc68d6 |
| sample at which `ready` rises after a supply ramp (`power_on_ready_not_early`, `power_on_ready_not_late`) | exactly the fourth, own rows | 4 | every corner | extracted core and routed logic | CI 5cc68d6 |
| core alone, gain of the track testbench (`gain`) | 0.5 to 0.95 V/V, own row | 0.6705 V/V | ss_cold | extracted core | CI 5cc68d6, `signoff/sampler_core.toml` |
| core alone, largest coupling from a clock net to `outp` or `outn` (`clock_coupling`) | at most 0.1 fF, own row | 0.529 fF, missed, out of reach, from `ge` to `outp` | every corner | extracted core | CI 5cc68d6, `signoff/sampler_core.toml` |
| macro alone, sample at which `ready` rises after one release in mid-track (`ready_sample`) | exactly the fourth, own row | 4 | every corner | extracted macro | CI 5cc68d6, `signoff/macro.toml` |
| macro in a small top through the stock flow at two places: supply pins without a via, global route overflow, violations after detailed routing, pins unrouted, instances on analog nets (`integration_*`) | 0 each, own rows | 0 | none | abstract in the stock flow | CI 5cc68d6, `signoff/macro.toml` |
| ports of the Verilog view against the extracted macro and the abstract (`integration_views`) | 0, own row | 0 | none | Verilog view, extracted macro and abstract | CI 5cc68d6, `signoff/macro.toml` |
| booster alone, boost ratio loaded by both input switch gates (`boost_ratio`) | at least 1.8, own row | 1.893 | ff_hot | extracted layout | CI 5cc68d6, `signoff/booster.toml` |
| input switch on `inp`, on-resistance, gate at 1.8 `vdd`, source at 0.5 V (`ron_p`) | at most 375 ohm, own row | 133.0 ohm | ss_cold | extracted layout | CI 5cc68d6, `signoff/input_switches.toml` |
| input switch on `inn`, on-resistance, gate at 1.8 `vdd`, source at 0.5 V (`ron_n`) | at most 375 ohm, own row | 133.0 ohm | ss_cold | extracted layout | CI 5cc68d6, `signoff/input_switches.toml` |
| bottom switches, on-resistance of each, gate at 1.8 `vdd`, at 0.3 V (`ron_p`, `ron_n`) | at most 1 kohm, own rows | 459.5 ohm | ss_cold | extracted layout | CI 5cc68d6, `signoff/bottom_switches.toml` |
| hold switch, on-resistance, gate at `vdd`, at 0.3 V (`ron`) | at most 5 kohm, own row | 3057 ohm | ss_cold | extracted layout | CI 5cc68d6, `signoff/hold_switch.toml` |
| clock generator, rise of `track_plate_b` after the fall of `early_drive` (`plate_lead`) | at least 2 ns, own row | 6.16 ns | ff_hot | extracted layout | CI 5cc68d6, `signoff/clock_generator.toml` |
| hold capacitance on `outp`, four units and wiring (`side_p`) | at least 1 pF, own row | 3.733 pF | ff_hot | extracted layout | CI 5cc68d6, `signoff/hold_capacitors.toml` |
| hold capacitance on `outn`, four units and wiring (`side_n`) | at least 1 pF, own row | 3.733 pF | ff_hot | extracted layout | CI 5cc68d6, `signoff/hold_capacitors.toml` |
| difference of the two sides over their mean (`side_mismatch`) | at most 1%, own row | 0% | every corner | extracted layout | CI 5cc68d6, `signoff/hold_capacitors.toml` |
| the same with 30 fixed-seed mismatch samples (`side_mismatch_random`) | at most 1%, own row | 0.030% | tt, sample 17 | extracted layout | CI 5cc68d6, `signoff/hold_capacitors.toml` |

The sampled noise is an estimate from `.noise` in the hold state plus kT/C of the hold capacitance, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The pd, wakeup and power_on testbenches simulate the wake-up logic from the kit's cell netlists of the routed cells, so the power-down current of 1.24 nA at ff_hot includes its leakage. The other testbenches leave the logic out, and its clock input and wire would add about 7 fF to the track drive phase. The kit's cell netlists carry no junction areas, so the drain junction leakage and capacitance of the logic are not simulated. In the same CI run each drawn cell, the core and the macro had no DRC error and an LVS match, the macro's abstract passed its check, and each of the eight planted faults was caught.

Every node that can exceed 1.8 V is on g5v0d10v5 devices. The voltages testbench reads every device of the extracted core and runs four short cases at each corner: the sfdr stimulus, `pd` raised in track, `clk` held high and the supply ramp of the power_on testbench. In the final CI run a thin-oxide device saw at most 1.558 V between two terminals and 1.475 V on a terminal, both at ff_hot in the clock generator's third delay stage, against 1.8 V. The largest gate-to-source and gate-to-drain voltage of a thick-oxide device was 2.55 V at ff_hot (2.37 V at tt, 2.18 V at ss_cold), on the early booster's M2 with `vb_early` boosted and its gate low, and the lowest terminal voltage in the core was -0.27 V, on an inner node of a delay stage, from the feedthrough of fast edges through the long devices' gate capacitance. The drain junction of the charge switch M1 is forward-biased by up to 0.85 V for about a nanosecond once during the supply ramp at ss_cold (Design notes, "Junction bias in the delay stages and the booster wells").

Magic's extraction with the kit's rules counts the capacitance between the plates of each MIM unit twice, once in the device and once as wiring. The extracted hold capacitance therefore reads about 4.7% high and each boost capacitor about 4.5% high, so the boost ratios read about 0.005 high and the gain about 0.7% high (Design notes, "MIM units extracted with their plates counted twice"). Every affected row is met with a far larger margin.

Two runs outside CI support the table, both on 2026-12-25 at commit f9d59ad, whose circuits the final CI run shares. `make crossings` ran every testbench of every configuration at the three crossings of the corner ranges (ff at 1.1 V and 70 C, ss at 1.1 V and 0 C with low resistors and capacitors, ff at 1.3 V and 70 C with high resistors and capacitors). Every row was met except the core's coupling row, which is missed with the same 0.529 fF at every corner, and the macro's integration rows, which that run did not measure (Design review, "Crossings"). The lowest SFDR there was 88.27 dB and the lowest SFDR with supply ripple 77.20 dB (ff at 1.1 V and 70 C). `make mismatch` ran the sfdr testbench with 30 fixed-seed mismatch samples at ss_cold, and the lowest SFDR was 87.06 dB, with a mean of 87.24 dB and a standard deviation of 0.13 dB.

## Timing characteristics

The timing figures have no rows and are given for the integration of the macro. The testbenches print them at every corner, and the values below are from the final CI run at commit 5cc68d6 on the extracted core, with the routed wake-up logic, except the lead of `ready`, which is from the CI run at commit b6e2c34 on the drawn macro. `clk` and `pd` edges are taken at `vdd`/2 on the pin, after the 100 ohm of the testbench.

| Figure | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|
| supply coefficient of the sampling instant, 10 mV at 219 kHz on `vdd` | 3.9 ns/V | -2.6 ns/V | 2.2 ns/V | ripple |
| bottom switches fully off, falling `clk` to `ge` below `vcm` + 0.3 V | 5.7 ns | 14.2 ns | 3.4 ns | track |
| hold settling, falling `clk` to the differential output within 0.1 mV of its final value | 31.9 ns | 68.3 ns | 20.2 ns | step |
| output common mode in hold against `vcm` | -23.5 mV | -17.6 mV | -27.1 mV | step |
| power-down entry, rising `pd` to every switch gate (`gt`, `ge`, `p2`) below 0.1 V | 22.3 ns | 45.5 ns | 14.3 ns | pd |
| `ready` after release, falling `clk` at the end of the fourth track phase to `ready` high, without the logic's junction capacitance and the macro's wiring | 20.8 ns | 42.5 ns | 13.3 ns | wakeup |
| `ready` ahead of `p2` of the fourth sample, drawn macro | 6.0 ns | 4.6 ns | 4.5 ns | ready of `signoff/macro.toml` |

The falling edge of `clk` drops the early booster's plate through one gate, and `ge` falls from about 2 `vdd` to about `vdd` about a nanosecond later. The bottom switches then stop conducting at ss_cold and conduct only weakly at the other corners until M3 pulls `ge` to ground, which the table gives as the time at which they are fully off. Because the output lags the input by the tracking time constant, the held output equals the input as it was shortly before the falling `clk`: 1.4 ns before it at tt, 1.7 ns at ss_cold and 0.9 ns at ff_hot, from a testbench of differential ramps through each falling `clk` run on the extracted core while building (2026-12-25). The model testbench fits its own sampling instant to a ramp in the same way, 0.96 ns ahead of the falling `clk` at tt in the final CI run, because its tracking lag counts the input switches only.

The supply coefficient comes from the ripple testbench, the sfdr record with a 10 mV peak sine in bin 7 on `vdd` only, from the phase-modulation sidebands about the tone. A positive coefficient means that a higher `vdd` samples later. At tt and ff_hot the instant follows the tracking lag, which shortens as the boosted gates rise with the supply they were charged from in the hold phase before, so the sidebands follow `vdd` with an equivalent lag of about 400 ns. At ss_cold the faster gates dominate, and the sign turns. 10 mV of ripple then gives sidebands at -78.4 dBc at tt, -81.9 dBc at ss_cold and -83.4 dBc at ff_hot. A coefficient of k ns/V turns into aperture jitter of k times the rms supply noise in the band that the sampling folds down. Aperture jitter from device noise is not characterised, because the transient simulation makes no noise.

Hold settling is the worst over the hold phases of the step testbench after the first, with full-scale steps in both directions, and the final value is the output read 10 ns before `p2` falls, ahead of the rising `clk`. It includes the non-overlap gap, since `p2` rises 28.3 ns after the falling edge of `clk` at tt, 53.6 ns at ss_cold and 18.4 ns at ff_hot (read from the step runs of the same CI run). The SAR ADC can start its conversion once the hold settling time has passed.

The common mode of the outputs in hold lies below `vcm`, because the charge that the switches inject as they open has the same sign on both sides. It cancels in the differential output, but the SAR DAC must accept an input common mode up to about 30 mV below `vcm`. The table gives the value of largest magnitude over the hold phases.

Power-down entry is the worst of the three cases of the pd testbench. With `clk` running (`pd` raised in track) and with `clk` stopped high, the switch gates are boosted when `pd` rises, and the phases unwind through the delay chain in their nested order. With `clk` stopped low only `p2` is high when `pd` rises, and it falls within a few nanoseconds.

The delay of `ready` is from the wakeup testbench on the extracted core, with the routed logic on the kit's cell netlists. Those netlists carry no junction areas, so the delay leaves out the drain junction capacitance of the logic and the macro's wiring between the core and the logic. On the drawn macro `ready` rises later and nearer to `p2`. The lead is read on the whole macro extracted as one cell, by the ready testbench of `signoff/macro.toml`, after one release in mid-track with 20 fF on `ready`. It has no row of its own. The row `ready_before_hold` holds the lead in the wakeup testbench to at least 0 ns.

## Wake-up logic

`ready` is driven by `wake_control` (`rtl/wake_control.sv`), which contains three flip-flops with asynchronous reset: a two-bit saturating counter and the `ready` register. They are clocked on the falling edge of `track_drive`, the drive phase of the track booster, and are reset by `stopped`, which the clock generator drives high while its release latch is reset. Each falling edge of `track_drive` ends one track phase, so it marks exactly one sample. The latch is reset by `pd` and sets again only in a low phase of `clk` once `track_drive` has unwound, so when a short `pd` pulse resets the latch in a track phase, the fall of `track_drive` that it forces comes while the count is held reset. The short hold phase that can follow a release while `clk` is low comes before any track phase and is not counted. `pd` holds `track_drive` low, so the logic is not clocked in power-down and adds only its leakage there.

The block is placed and routed with the kit's stock OpenROAD flow for sky130hd (`make flow`) at the slow and fast corners, with a 5% derate and a 500 ns clock on `track_drive` whose shortest track phase is 220 ns. The flow constrains `ready` to be valid 50 ns after the end of a track phase. The hd standard cells have Liberty from 1.28 V upward only, so the flow times the logic with `ss_n40C_1v28` and `ff_100C_1v65`, and its slack covers a supply of 1.28 V and above. The rest of the supply range is covered by transistor simulation. The flow's `write_cdl` writes the routed netlist with every placed cell, and the pd, wakeup and power_on testbenches simulate it on the kit's transistor netlists of the cells with the extracted core at every corner, ss_cold at 1.1 V included. In the final CI run the worst setup slack was 45.30 ns at the slow Liberty corner, the worst hold slack 0.237 ns at the fast one, and detailed routing left no violation. The routed block holds 13 cells (three dfrtn_1 flip-flops, two ha_1, mux2_4, xnor2_1, inv_1, three clkbuf_1 and two buf_2 port buffers) with 13 tap cells on a die of 28.98 um by 29.92 um, with every pin on its west side and the signal routing on metal1 to metal3. Its power grid is its own (`flow/pdn.tcl`): the stock metal1 rails and one `vdd` strap near the west edge and one `vss` strap near the east edge on metal4, with no metal5, so that the macro meets each strap from the side of its own supply stripes. `ready` rises at the fourth sample in every release case at every corner, the wakeup testbench's short `pd` pulses included. Its timing is given under Timing characteristics.

## Real-number model

`model/sampler.sv` is a real-number SystemVerilog model of the whole macro, with the macro's ports (the analog ports as `real`) and the same `wake_control` RTL. It contains the release latch and the phase order of the clock generator, tracking of each input through the source resistance and the input switch's on-resistance into the hold capacitance, the sampling instant at the opening of the bottom switches with the charge injection as a gain and an offset, and the hold phase with the divider gain G and the droop of the held output. Seeded noise at the level of the sampled noise is added when the model's NOISE parameter is set.

The parameters are not typed in. The model testbench measures them from the block testbenches on the same extracted core, at the corner of its own run: the boost factor from the boost testbench of the booster cell, the on-resistance at five input levels with the gate at the boosted level, the charge injection and phase delays from the track testbench, the hold capacitance and noise from the noise testbench, and the droop from a long hold. It then runs the transistor sfdr deck and the model, with noise off, on the same 64-point record at tt and gives the SFDR difference: 0.01 dB in the final CI run, with 95.07 dB from the transistors and 95.08 dB from the model, both set by the third harmonic (`model_agreement`). A 4096-point coherent record of the model alone, tone on bin 1967, with noise on, gives the long-record SNDR of 70.2 dB (`sndr_model`), which comes from the model only. At the corner crossings outside CI, at commit f9d59ad, the SFDR difference was at most 1.15 dB.

## Layout

The macro is drawn in Magic from one Tcl script a cell in `layout/`, with the kit's device generators. The analog core `sampler_core` places the six leaf cells from their layouts and paints the wiring between them as straight wires, and the macro `sampler` places the core and the routed `wake_control` from the flow's GDS. `make layout` writes `build/layout/sampler.gds` and its abstract `build/layout/sampler.lef`. The figures of this section come from the `signoff run` of each configuration in the final CI run at commit 5cc68d6.

| Parameter | Value |
|---|---|
| size | 172.500 um by 226.375 um, 39050 um² (0.0391 mm²) |
| bounding box | (0, 0) to (172.500, 226.375) um, the origin at the lower left |
| analog core | 169.0 um by 220.05 um, from (3.5, 6.325) |
| wake-up logic | 28.98 um by 29.92 um, in the south-west corner beside the `vdd` stripes |
| abstract | LEF 5.7, CLASS BLOCK, the ten pins on their metal and every other shape as an obstruction, no metal5 |

The macro's pins lie on its edge, the inputs on the west side, the outputs towards the SAR DAC on the east side, and the clock and control on the south side, with the supplies as metal4 stripes over the whole height (Integration).

The hold-capacitor array sits in the middle of the core, turned so that `sp` and `outn` lie above `sn` and `outp`. The track booster lies above the array and the early booster below it, each with its device row towards the array. Stacked so, the boosters share the array's width, and both take their phases at their west ends beside the clock generator. With a booster beside the array on each side, as first planned, the phases of the early booster would have had to cross the signal path from `sp` and `sn` to `outp` and `outn`, and the macro would have been about 300 um wide. The input switches and the hold switch sit on the input side, and the bottom switches on the output side. The clock generator stands on end below the input switches, so that the early phases to the early booster stay short, and the track phases reach the track booster on metal3 lanes along the west edge, under the two `vdd` stripes on metal4. The two `vss` stripes run along the east edge and join the hold array's dummy ring, which every leaf's `vss` reaches by a short metal4 stub, so neither supply crosses the other. A strip 3.5 um wide west of the core holds the input pins and their vias down to the core's metal2. `track_drive` and `stopped` run down lanes of their own to the wake-up logic in the south-west corner. No clock wire between the blocks crosses `outp` or `outn`. The track phases cross `inp` and `inn` at right angles on the west edge, where they switch only after the bottom switches have opened, and `p2` crosses the `sn` bus once to reach the hold switch. The two signal halves are mirror images about the array's axis, `gt` and `ge` each reach their pair of devices at the middle of its gate line, and `vcm` runs between the array's `vss` ring and the track booster's guard ring. The core labels every net that a testbench probes (`gt`, `ge`, `p2`, `sp`, `sn`, `track_plate_b`, `early_drive`, `early_plate_b`, and the boosted rails `vb_track` and `vb_early`) under its schematic name.

![macro layout](layout_sampler.png)

The whole macro, drawn from `build/layout/sampler.gds` as written by `make` in the final CI run at commit 5cc68d6.

| Cell | Contents | Area | Extracted wiring capacitance |
|---|---|---|---|
| sampler (the macro) | the core and the routed wake-up logic, with the supply stripes and the pins | 39050 um² | 1940.8 fF |
| sampler_core | the six leaf cells and the wiring between them | 37188 um² | 1777.9 fF |
| booster (placed twice) | two inverters, charge switch M1, output pair M2 and M3 in one n-well on the boosted rail, boost capacitor of three 30 um cap_mim_m3_1 units in a row | 4977.2 um² | 377.1 fF |
| input_switches | two nfet_g5v0d10v5 switches of 50 um by 0.5 um, fingers interleaved A B B A on one gate line, in a p-tap guard ring | 193.6 um² | 45.9 fF |
| bottom_switches | two nfet_g5v0d10v5 switches of 10 um by 0.5 um, 5 um fingers interleaved A B B A with `vcm` in the middle, gates joined by one poly strap above the row, in a p-tap guard ring | 71.9 um² | 11.9 fF |
| hold_switch | one nfet_01v8 of 8 um by 0.15 um as two fingers in a p-tap guard ring, `sp` and `sn` on opposite sides | 33.1 um² | 5.7 fF |
| hold_capacitors | four 1 pF cap_mim_m3_1 units a side in a 2 by 4 common-centroid array, a row of dummy units above and below, signal buses on metal3 between the rows, `outn` routed as the `outp` half turned by 180 degrees | 12306 um² | 605.1 fF |
| clock_generator | 131 devices in signal order in two gate rows about one n-well on `vdd`, 71.6 um by 18.3 um, wired on metal1 and metal2 | 1311.7 um² | 251.0 fF |

The wiring capacitance of a cell counts every extracted capacitor of its drawing that is not part of a device, those inside its leaf cells included.

The coupling from `ge` to the outputs is 0.529 fF to `outp` and 0.457 fF to `outn`, against the project's own row of 0.1 fF, and no other clock net has any extracted capacitance to either output. Of this, 0.357 fF a side is the fringe between the gate fingers of the bottom switches and their own drain contacts, which scales with the switch width. It is the clock feedthrough of the bottom switches, common to both outputs, and is part of the output common-mode shift in the timing table.

![booster layout](layout_booster.png)

The booster cell, drawn from `build/layout/booster.gds` of the same `make layout`.

![input switches layout](layout_input_switches.png)

The input switch cell, from `build/layout/input_switches.gds` of the same `make layout`.

![hold capacitors layout](layout_hold_capacitors.png)

The hold capacitor cell, from `build/layout/hold_capacitors.gds` of the same `make layout`.

![clock generator layout](layout_clock_generator.png)

The clock generator cell, from `build/layout/clock_generator.gds` of the same `make layout`.

## Integration

The macro is handed over as its layout, its abstract `build/layout/sampler.lef` (LEF 5.7, CLASS BLOCK, written by `make layout`) and its Verilog view `cells/sampler.v`, a black box whose supply ports appear only with `USE_POWER_PINS`. The macro has no metal5, so the metal5 straps of the design that places it can cross it at any place. Every signal pin is a short stub at the macro's edge on a routing track of the stock sky130hd flow, with the track in front of it free, and the wire behind it is obstruction. The pins stay on track where the macro's origin lies on a multiple of 0.46 um in x and of 0.68 um in y.

| Pin | Side | Metal | Centre | Track of the stock flow | Size |
|---|---|---|---|---|---|
| inp | west | metal3 | y = 117.30 um | y = 0.34 + 172 x 0.68 um | 1.95 um by 0.3 um |
| inn | west | metal3 | y = 115.26 um | y = 0.34 + 169 x 0.68 um | 1.95 um by 0.3 um |
| vcm | west | metal3 | y = 173.74 um | y = 0.34 + 255 x 0.68 um | 1.95 um by 0.3 um |
| outp | east | metal3 | y = 114.58 um | y = 0.34 + 168 x 0.68 um | 1.95 um by 0.3 um |
| outn | east | metal3 | y = 117.98 um | y = 0.34 + 173 x 0.68 um | 1.95 um by 0.3 um |
| clk | south | metal2 | x = 5.75 um | x = 0.23 + 12 x 0.46 um | 0.3 um by 1.75 um |
| pd | south | metal2 | x = 7.13 um | x = 0.23 + 15 x 0.46 um | 0.3 um by 1.75 um |
| ready | south | metal2 | x = 8.97 um | x = 0.23 + 19 x 0.46 um | 0.3 um by 1.75 um |

| Supply | Metal | Stripes, full height from y = 0 to 226.375 um |
|---|---|---|
| vdd | metal4 | x = 3.5 to 5.1 um and 5.5 to 7.1 um |
| vss | metal4 | x = 167.4 to 169.0 um and 170.4 to 172.0 um |

The stock grid joins the stripes to the top's metal5 straps through its macro grids. Its global connections name `VDD` and `VSS` only, so the top's own grid script adds two lines ahead of the stock one:

```
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^vss$} -ground
```

The stock flow buffers every top-level port and may size or split any net in its repair steps, so a top that brings an analog pin of the macro to a pin of its own sets `DONT_BUFFER_PORTS = 1` and marks `inp`, `inn`, `vcm`, `outp` and `outn` dont-touch (`set_dont_touch`) before the floorplan. The macro is placed at a fixed place with `place_macro`, and the macro placer's stock halo of 40 um must be reduced on a small core (`MACRO_PLACE_HALO`). `integration/` holds such a top, with a flop for `pd` that is set by reset and a two-flop synchroniser for `ready`, its constraints and its flow configuration.

The integration testbench of `signoff/macro.toml` runs that top through the stock flow to detailed routing, with the macro's origin at (31.28, 31.28) um and 13.6 um higher at (31.28, 44.88) um, half the pitch of the stock metal5 straps. The analog ports are placed on the die's edge in line with the macro's pins. In the final CI run at commit 5cc68d6 the stock grid joined both stripes of each supply to the top's metal5 straps at both places (16 to 18 vias a supply), and global routing left no overflow, detailed routing no violation and no macro pin unrouted, with no instance other than the macro on an analog net. The flow drives the macro's `clk` from the top's clock tree, like the clock of the top's flops. The falling edge of `clk` sets the sampling instant, so the jitter of that edge at the pin is aperture jitter, and an integrator should drive `clk` from a clean source.

| Route | Resistance | Difference, p less n |
|---|---|---|
| `inp` | 4.83 ohm | -0.21 ohm against `inn` |
| `inn` | 5.04 ohm | |
| `vcm` | 4.83 ohm | |
| `outp` | 4.41 ohm | -0.21 ohm against `outn` |
| `outn` | 4.62 ohm | |

Each resistance is the routed length of every segment over its width times the sheet resistance of its metal, with each via's resistance over its cuts, from the kit's technology LEF (metal1 and metal2 0.125 ohm, metal3 and metal4 0.047 ohm per square). Each route runs straight on metal3 from the top's pin to the macro's pin, and `inn` and `outn` each take one jog of a metal3 track on the way, which makes the difference. The resistances are the same at both places.

## Waveforms and spectra

![step response](step_response.png)

A full-scale differential step at tt, from the step testbench of the final CI run at commit 5cc68d6 on the extracted core. The output returns to zero in each track phase and holds G times the input in each hold phase.

![booster cycle](booster_cycle.png)

Both boosted rails and the switch gates over one clock cycle at tt, from the booster testbench of the final CI run at commit 5cc68d6 on the extracted core.

![64-point spectra](spectrum_64.png)

The 64-point records of the transistors and of the model, with its noise off, at tt, from the model testbench of the final CI run at commit 5cc68d6. The tone is on bin 31, and the largest spur of both is the third harmonic, aliased to bin 29.

![4096-point spectrum](spectrum_4096.png)

The 4096-point record of the model with its noise on, at tt, from the same run. The noise floor sets the SNDR of 70.2 dB.

## Quadrature pair

`sampler_iq` is the macro for the quadrature path: two channels, I and Q, each with the input switches, hold switch and hold capacitor array of the single macro and bottom switches four times as wide (`bottom_switches_iq`, 40 um a side). One clock generator, one track booster and one early booster serve both channels, and one `ge` net drives the bottom switches of both, so one edge sets both sampling instants. One `pd`, one `ready` and one `vcm` serve the pair. Channel Q is planned as the mirror image of channel I about the pair's axis, with the boosters and the clock generator on the axis. The pair is simulated from the drawn leaf cells with the wiring between them estimated from that floorplan (Design notes, "Floorplan of the quadrature pair"), and it is not drawn as one cell yet. The pair's bottom switches are a drawn leaf of their own, 27.8 um by 8.365 um, with the same arrangement as the single macro's cell and eight fingers a side.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V, shared by both channels |
| inp_i, inn_i, inp_q, inn_q | analog input | differential input of each channel, sampled at the falling edge of `clk` |
| vcm | analog input | common-mode reference for both channels, 0.3 V |
| outp_i, outn_i, outp_q, outn_q | analog output | held differential output of each channel, for a SAR DAC of 2 pF a side |
| clk | digital input | sample clock of both channels, high for track |
| pd | digital input | power-down of both channels, active high, asynchronous |
| ready | digital output | as for the single macro, one output for both channels |

The operating conditions and the rules for `pd` and `clk` are those of the single macro. The table gives the pair's own rows, from `signoff run signoff/sampler_iq.toml` (written "CI 5cc68d6" below, from the final CI run), with each output loaded by the 2 pF cap_mim_m3_1 stand-in. Gain match, skew and image rejection have six fixed-seed mismatch samples at each corner, and the nominal pair is matched exactly. The sfdr record and tone of the single macro drive both channels, channel Q in quadrature, and the match testbench drives one tone on bin 15 of a 32-point record (0.469 fs) on both channels in phase.

| Figure | Limit | Worst | Corner | Run |
|---|---|---|---|---|
| SFDR of channel I (`sfdr_i`) | at least 62 dB | 85.43 dB | ss_cold | CI 5cc68d6 |
| SFDR of channel Q (`sfdr_q`) | at least 62 dB | 85.40 dB | ss_cold | CI 5cc68d6 |
| boosted rails over `vdd` at the end of track, each loaded by both channels (`boost_ratio`) | at least 1.8 | 1.832 | ff_hot | CI 5cc68d6 |
| bottom switches off before the input switches start to open (`bottom_plate_lead`) | at least 1 ns | 5.78 ns | ff_hot | CI 5cc68d6 |
| gain match, abs(G_I / G_Q - 1) (`gain_match`) | at most 0.1% | 0.0172% | tt, sample 6 | CI 5cc68d6 |
| skew between the sampling instants (`skew`) | at most 50 ps | 18.7 ps | tt, sample 4 | CI 5cc68d6 |
| image rejection, 10 log10(4 / (eps^2 + theta^2)) at 0.94 MHz (`image_rejection`) | at least 60 dB | 81.1 dB | tt, sample 6 | CI 5cc68d6 |
| crosstalk, I input to Q output (`crosstalk`) | at most -80 dBc | not built, judged on the drawn pair | | |
| supply power at 2 MS/s, both channels | stated only | 7.94 uW | tt | CI 5cc68d6 |

`ge` and `gt` are each one net that serves both channels, so one bottom-plate lead holds for both. The pair's SFDR at ss_cold lies about 2 dB below the single macro's, and it is set by the third harmonic in both channels.

`make mismatch-iq` runs the match testbench with 30 fixed-seed mismatch samples at each corner. Its run of 2026-12-25, on the pair of commit 224bacf, before the hold array's buses moved to metal3, gave:

| Corner | Skew, mean | Skew, standard deviation | Skew, worst | Gain match, mean | Gain match, worst | Image rejection, lowest |
|---|---|---|---|---|---|---|
| tt | -5.4 ps | 12.31 ps | 28.9 ps | 0.0057% | 0.0172% | 80.9 dB |
| ss_cold | -2.6 ps | 5.62 ps | 12.7 ps | 0.0057% | 0.0172% | 81.2 dB |
| ff_hot | -3.3 ps | 7.56 ps | 17.7 ps | 0.0057% | 0.0171% | 81.3 dB |

The skew comes mostly from the threshold mismatch of the bottom switches while `ge` rests near `vdd` between the fall of the early plate and M3, where they conduct weakly at tt and are off at ss_cold (Design notes, "Skew of the pair on the single core's bottom switches"). The kit's mismatch model, as simulated, gives a 1 pF cap_mim_m3_1 unit 0.021% of sigma, so the gain match above rests on that figure. The kit's libs.ref model file gives 0.13%, and with one hold unit of channel I made 0.13% larger on a copy of the project (`make hold-unit-iq`, 2026-12-25) the nominal pair gave a gain match of 0.0049% and a skew of 0.19 ps at tt.

An integrator models the pair with two instances of the real-number model, one per channel, on the same `clk`, `pd`, `vdd` and `vcm`. Each instance reads the parameter file named by its `PARAMS` parameter, or the `+params` file when `PARAMS` is empty. Both files come from the model testbench of the single macro. The model's gain is the ratio of `hold_capacitance` to `output_capacitance`, so a gain ratio 1 + r between the channels is set by scaling `hold_capacitance` in the file of channel Q by 1 + r, and a skew is added to its `sampling_delay`. Both instances contain the wake-up logic, and their `ready` outputs are equal, so either can be used. With 30 ps and 0.05% set in this way, the pair's match measurement reads 29.64 ps and 0.0498% from two model instances (`tests/test_model_pair.py`). The larger hold capacitance slows the tracking of channel Q slightly, which accounts for the difference.

## Not signed off

In the final CI run at commit 5cc68d6 ten of the eleven configurations ended SIGNOFF PASS, every one of the single macro under `--release`. `signoff/sampler_core.toml` ended SIGNOFF OPEN under `--release`, because its own row on the coupling from a clock net to the outputs is missed (0.529 fF against 0.1 fF, Layout). The row is out of reach after three recorded attempts, whose records `out_of_reach` names, so `signoff` lets it stand at a release as a listed miss, and it stands in `signoff/pending` with its best figure. The quadrature pair's configuration ran without `--release` and ended SIGNOFF OPEN with only its crosstalk row open, because the row is judged on the drawn pair. The row stands in `signoff/pending`, and so does the drawing of the pair as one cell with its macro. The noise figure is an estimate, and aperture jitter is not characterised. The timing of the logic below 1.28 V rests on transistor simulation only. The extraction is capacitance only, so the resistance of the wiring between the blocks is not simulated, and the routed resistance of the integration testbench covers the top's routes to the pins only.
