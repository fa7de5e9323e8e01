# AkeBoostSampler

AkeBoostSampler is a differential track-and-hold hard macro for SKY130 that samples at 2 MS/s ahead of a 10-bit SAR ADC. It runs from a 1.1 to 1.3 V supply over 0 to 70 C, with no trim. Bottom-plate sampling sets the sampling instant, and two supply and clock boosters drive the sampling switches to about twice the supply while the circuit tracks. The boosted rail of each booster returns to `vdd` in hold, so there is no continuous charge pump. The held charge is read out by shorting the two input-side plates, so the output is referred to the common-mode input `vcm` and drives the SAR DAC directly. The macro contains no amplifier and no bias circuit.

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

Worst figure over the three corners (and the mismatch samples where the row has them), each from the run named in the last column. Only SIGNOFF PASS is signed off; this run ended SIGNOFF OPEN because the rows at the end of the table are not built yet.

| Row | Figure | Limit | Worst | Corner | Run |
|---|---|---|---|---|---|
| function_tt | gain, held output over input | 0.5 to 0.95 V/V | 0.6633 V/V | tt | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| function | gain, every corner | 0.5 to 0.95 V/V | 0.6628 V/V (0.6628 to 0.6636 over the corners) | ff_hot | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| sfdr | SFDR, 0.8 Vpp near 0.48 fs | at least 62 dB | 87.97 dB | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| sfdr_mismatch | SFDR, six fixed-seed mismatch samples a corner | at least 62 dB | 87.88 dB | ss_cold, sample 2 | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| settling | full-scale step, error at end of track | at most 0.4 mV | 8.2e-5 mV | tt | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| noise | sampled noise, input-referred (estimate) | at most 120 uV | 89.4 uV | tt | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| wakeup | fourth sample after release | at most 0.4 mV | 8.5e-5 mV | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| pd_current | supply current in power-down | at most 100 nA | 0.60 nA | ff_hot | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| active_power | supply power at 2 MS/s | at most 30 uW | 4.23 uW | tt | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| sfdr_stretch | SFDR at typical (stretch) | at least 70 dB | 95.92 dB | tt | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| boost_ratio | boosted rail over `vdd` (own row) | at least 1.8 | 1.897 | ff_hot | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| rail_drop | lowest `vb` below `vdd` (own row) | at most 0.3 V | 0.105 V | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| rail_recovery | `vb` error at end of hold (own row) | at most 10 mV | 0.011 mV | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| pd_in_track | lowest `vb` below `vdd`, `pd` raised in track (own row) | at most 0.3 V | 0.105 V | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| clk_stopped_high | lowest `vb` below `vdd`, `clk` high 1 ms before `pd` (own row) | at most 0.3 V | 0.150 V | ff_hot | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| pd_gates_low | highest switch gate in power-down (own row) | at most 0.1 V | 1.2e-6 V | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| power_on_wakeup | fourth sample after release from a supply ramp (own row) | at most 0.4 mV | 3.6e-5 mV | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| power_on_rail | lowest `vb` over a supply ramp (own row) | at least -0.1 V | -8.5e-13 V | ss_cold | schematic, `signoff run` in `.ci/run`, 2026-12-24 |
| model_agreement | model against transistors, SFDR difference | at most 3 dB | open | - | not built yet, listed in `signoff/pending` |
| sndr_model | long-record SNDR from the model (stretch) | stated only | open | - | not built yet, part of the model item in `signoff/pending` |
| logic_bench | self-checking bench of the wake-up logic | 0 mismatches | open | - | not built yet, listed in `signoff/pending` |
| logic_reset | outputs unknown after reset | 0 | open | - | not built yet, listed in `signoff/pending` |
| logic_setup_slack | worst setup slack of the routed logic | at least 0 ns | open | - | not built yet, listed in `signoff/pending` |
| logic_hold_slack | worst hold slack of the routed logic | at least 0 ns | open | - | not built yet, listed in `signoff/pending` |
| logic_route | violations after detailed routing | 0 | open | - | not built yet, listed in `signoff/pending` |

The drawn core, its extracted rerun, the wake-up logic with `ready`, the real-number model, the planted faults and the datasheet are not built yet and are listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| inp, inn | analog input | 0.8 Vpp differential full scale, each side 0.1 to 0.5 V around a 0.3 V common mode |
| vcm | analog input | 0.3 V common-mode reference from the system |
| outp, outn | analog output | held differential output in hold, at `vcm` in track, for a SAR DAC of 2 pF a side |
| clk | digital input | 2 MHz sample clock, high for track |
| pd | digital input | power-down, active high, asynchronous |
| ready | digital output | high from the fourth sample after release (not built yet, see open items) |

`pd` must be high while the supply ramps. The boost capacitors then charge with their plates at ground, and the first release starts from a defined state.

`clk` may stay high with `pd` low for at most 1 ms. The boosted rails droop by leakage while the circuit tracks (83.5 V/s at ff_hot, from a booster bench run on the schematic while building, 2026-12-24), and after about 2.8 ms the input switches would no longer be fully on. To stop the clock high for longer, `pd` must be raised first. Raising `pd` at any point of the cycle stops every phase, and `clk` may then stay high or low for any time.

Release takes effect at the next low phase of `clk`, so the first track phase after release has its full length. The fourth sample after release meets the steady-state accuracy.

## Operation

With `clk` high the input switches connect `inp` and `inn` to the input-side plates `sp` and `sn`, and the bottom switches hold `outp` and `outn` at `vcm`. At the falling edge of `clk` the early booster opens the bottom switches first, which fixes the charge on the outputs. The input switches open a few nanoseconds later, and their charge injection only moves the floating input-side plates. After a gap `p2` shorts `sp` to `sn`, and each output settles to `vcm` plus its share of the held differential input.

The booster follows the supply and clock booster of S. U. Ay, "A sub-1 Volt 10-bit supply boosted SAR ADC design in standard CMOS" (Analog Integrated Circuits and Signal Processing, 2011), section 3.1. It is built from two inverters, three transistors and a cap_mim_m3_1 boost capacitor, with the PMOS wells on the boosted rail `vb`.

Each booster takes two nested phases from the clock generator. The drive phase switches the output pair M2 and M3 through inverter A. The plate phase lifts the bottom plate of the boost capacitor through inverter B and lies inside the drive phase by one delay stage at each end. At the end of track the plate falls first, so `vb` is back near `vdd` before M3 pulls the switch gates down. The charge switch M1 then restores `vb` to `vdd` during hold.

`clk` enters one gate, NOR(`clk`, `pd`), and nothing else sees the raw clock. A release latch reset by `pd` gates the track request ahead of the delay chain, so power-down at any point of the cycle unwinds the phases in their nested order and leaves every switch open.

## Blocks

| Cell | File | Contents |
|---|---|---|
| booster | `cells/booster.spice` | inverters A and B, charge switch M1, output pair M2 and M3, boost capacitor of three 30 um cap_mim_m3_1 units (about 5.5 pF) |
| input_switches | `cells/input_switches.spice` | two nfet_g5v0d10v5, 50 um by 0.5 um, gate `gt` |
| bottom_switches | `cells/bottom_switches.spice` | two nfet_g5v0d10v5, 10 um by 0.5 um, from the outputs to `vcm`, gate `ge` |
| hold_switch | `cells/hold_switch.spice` | one nfet_01v8 from `sp` to `sn`, gate `p2` |
| hold_capacitors | `cells/hold_capacitors.spice` | four 1 pF cap_mim_m3_1 units a side, for a common-centroid layout |
| clock_generator | `cells/clock_generator.spice` | input gate, release latch, delay chain, the drive and plate phases of both boosters, and `p2` |
| sampler | `cells/sampler.spice` | top level with the estimated wire loads between blocks |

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
| track | gain from a five-level differential staircase |
| sfdr | SFDR and supply power from a coherent 64-point record, tone on bin 31 (0.484 fs) |
| step | error at the end of track after full-scale differential steps both ways, input-referred |
| noise | sampled noise, an estimate from `.noise` in hold plus kT/C from the netlist capacitances, input-referred |
| wakeup | fourth-sample error after release in mid-track, mid-hold and just before track |
| pd | supply current and highest switch gate in power-down, with `clk` running, stopped high and stopped low |
| booster | boost ratio, lowest `vb` in normal operation, with `pd` raised in track and after `clk` held high for 1 ms, and `vb` error at the end of hold |
| power_on | supply ramp with `pd` high, then release: fourth-sample error and lowest `vb` |

## Build and test

| Command | Action |
|---|---|
| `make` | one sfdr run at tt |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make precision` | the sfdr testbench at tt as committed and with its tolerances and largest step halved, failing on a difference of 0.5 dB or more |
| `.ci/run` | installs what CI needs, prints the open items and runs `make test` |

The Python packages (numpy, scipy, pytest) are installed from `requirements.txt` into `build/venv`. The simulations need ngspice and the SKY130 PDK under `$PDK_ROOT`.

The final `.ci/run` of 2026-12-24, on a clean clone with an empty HOME on 8 cores, took 315 s of wall time; its `signoff run` took 296 s.
