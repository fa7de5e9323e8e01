# Design notes

Each entry is a failure met while building the sampler, with its cause and the fix that went in. The figures in an entry come from simulations of the schematic made while building it, on 2026-12-24, with the bench and corner named in the entry. The entries on the layout, from the guard ring on, take their figures from Magic's DRC and extraction of the cell and from the cell's own bench, in its `signoff run` while building on 2026-12-24, unless the entry names another run. The figures of the finished circuit are in the README's results table.

## Booster leaked 99 nA in power-down

In the pd bench at ff_hot the first booster drew 98.6 nA with `drive` low and `plate_b` high. The off PMOS of inverter B was a 0.15 um pfet_01v8, which leaks about 0.1 uA per 20 um of width at ff_hot. Both inverter PMOS devices now have L = 0.25 um, and the static current is 41 pA a booster. The same change took the current of inverter A's PMOS during track from about 20 nA to 0.6 nA.

## Boost ratio short at ff_hot with two capacitor units

In the booster bench, with Cb of two 30 um units (3.6 pF), the boost ratio was 1.853 at ff_hot, against the 1.8 limit of the booster bench and with little margin. The switch gates, the drains of M2 and M3 and the gate of M1 load the output more than the plan's estimate of Cg. Cb is three units (5.5 pF), and M1 went from 100 um to 40 um, which still restores `vb` within 10 mV in 43 ns at ss_cold and takes less charge from the output.

## Faster turn-off raised the droop in track

In the booster bench M3 was doubled to 20 um to bring the turn-off of the input switches at ss_cold from 8.6 ns to 5.6 ns. M3 then leaks more with 2.5 V across it, and the droop of `vb` in a long track at ff_hot rose from 59 V/s to 83.5 V/s. The longest time that `clk` may stay high with `pd` low is set from this droop (see the port table of the README).

## Noise analysis found no data after the transient

In the noise deck the `.noise` analysis ran after the transient and stopped with "no data saved for Noise analysis". The `save` list of the transient also limits the noise analysis. The deck now runs `.noise` first, with every vector saved, and the short transient for the gain after it.

## Switch gate columns named gt and ge were lost

The pd and wakeup decks wrote vectors named `gt` and `ge`, which are comparison operators in ngspice expressions, and `wrdata` wrote rows shorter than the header. The vectors are named `gate_track` and `gate_early`.

## Settling error printed far below its unit

The step bench's error after a 250 ns track phase is tens of nanovolts, so `signoff` took `settle_error_mv` for a figure that had lost its unit prefix. The figure is right, and the bench lists it under `as_printed`. The booster's `hold_error_mv` is listed for the same reason.

## Wake-up error printed far below its unit

The first whole `signoff run` failed the wakeup row at ss_cold, where the fourth-sample error of 8.5e-5 mV was taken for a figure that had lost its unit prefix. The sampler holds no state from one sample to the next once `vb` is restored, so an error of tens of nanovolts is the expected result. The wakeup and power_on benches list `wake_error_mv` under `as_printed`.

## Guard ring corners short of metal1 enclosure

The first input switch layout had eight met1.5 errors in Magic's full rules at the corners of the p-tap guard ring. The metal1 of the ring was 0.23 um wide over a 0.17 um row of contacts, which left 0.03 um of enclosure at each corner. The ring metal is now the full 0.29 um width of the tap.

## Input switch sides loaded unequally

The first extraction of the input switches gave 14.66 fF on `sp` against 13.96 fF on `sn`, and 3.70 fF from `gt` to `inp` against 2.64 fF to `inn`. Metal1 gate bars ran beside the `inp` end fingers, and one `sp` stripe faced an `inn` stripe at an A/B boundary. The gate is now strapped above and below the row and joined by one metal3 spine in the middle, and the stripes are ordered so that `sp` faces `sn` at each boundary. The two sides now differ by 0.2%.

## Mirrored hold capacitor routing shorted

A mirror image about the long axis of the 2 by 4 array put the stubs that cross the middle to the far buses at the same x for both sides, where they shorted. The `outn` half of the array is instead the `outp` half turned by 180 degrees about the array centre. Every unit, stub and bus has an exact twin, and the extraction of the cell is symmetric to the last femtofarad (mismatch 0% at every corner).

## Turned capacitor units landed off grid

`getcell` with a 180 degree turn places a cap_mim_m3_1 unit by its plate box, which leaves out the via3 column, so the turned units sat 1.46 um from their places. The script places the turned units with their own offset.

## Booster metal below minimum area

The unused bottom gate contact of the one-finger NMOS of inverter A failed met1.6, and the metal3 at the foot of the `vb` riser failed met3.6. Both gate contacts of the 1.8 V devices get a strap (the generator puts the contacts of a multi-finger device alternately at top and bottom), and the riser has a 0.6 um square metal3 pad.

## Boost capacitor units spaced wider than drawn

The cap_mim_m3_1 generator draws a metal4 strip along the right edge of the met3 plate even without a bottom-plate contact. Three 30 um units placed at the minimum capm spacing put that strip under the next unit's top plate. The units are 32 um apart.

## Booster junction perimeters did not match the drawing

The booster schematic gave M1 and M2 a drain perimeter of 2 um, from a first estimate, against 41 um drawn. The junction areas and perimeters of every booster device are now those of the drawn fingers. The supply power at tt rose from 4.23 uW (schematic, final CI run of the first circuit) to 4.93 uW on the extracted core, from the sfdr bench run while building on 2026-12-24, with the extracted wiring of `vb` included.

## MIM units extracted with their plates counted twice

Magic's extraction with the kit's rules reports about 47 fF of metal4 to metal3 wiring capacitance over each 22.2 um hold capacitor unit and about 80 fF over each 30 um boost unit, in parallel with the cap_mim_m3_1 device whose model already holds the capacitance between its plates. The capm layer shields that overlap, so the extracted hold capacitance is about 4.7% high and each Cb about 4.5% high. The same fault of Magic's MIM extraction is reported for another open kit, in the IHP Open PDK's issues "Extraction(cmim): double capacitance count for top-plate capacitor" and "Extraction(cmim): bottom plate (Metal5) doesn't act as a parasitic shield for top plate". It is not mended here, because the rules are the kit's. Its effect is small and equal on both sides: from the charge balance of the booster the boost ratio reads about 0.005 high, and the gain about 0.7% high.

## Noise bench read the hold capacitance by device name

The noise bench took one side's hold capacitance from the names of the four cap_mim_m3_1 units inside the hold_capacitors schematic. The extracted netlist names its devices in the order Magic finds them, so on the drawn core ngspice stopped with "no such device" and the row gave no value. The bench now measures the capacitance on a separate instance of the same cell, drawn or schematic: the current into `outp`, held at `vcm`, for 1 V ac on `sn` at 1 MHz. On the extracted cell it reads 4.184 pF a side at tt, with the inter-plate wiring and the double count of the MIM plates above included, against 3.996 pF on the schematic (noise bench run while building, 2026-12-24).

## Logic core too small for the stock power grid

The first floorplan of `wake_control`, a 40 um die with a 30 um core, stopped the flow's power grid step with PDN-0185, because the stock metal4 and metal5 straps of the sky130hd platform did not fit inside the core. The die is 50 um square with a 40 um core, which holds one strap of each (`make flow` while building, 2026-12-25).

When the macro was assembled, the die was fitted to the logic's 13 cells. The stock grid puts its `vdd` and `vss` straps 13.6 um apart from an offset of 13.6 um, so the core must be at least 28.8 um across for metal4 and as much upwards for metal5. A 30 um core snapped to 62 sites (28.52 um) and failed in the same way. The die is now 63 sites by 11 rows, 28.98 um by 29.92 um, with the core filling it, and the cells and 13 tap cells cover 19% of it (`make flow` while building, 2026-12-25).

## Track phase of the logic's clock lost after global routing

The stock flow writes the clock again after global routing with a 50% duty cycle, so the 220 ns high time of `track_drive` silently became 250 ns and the falling edge moved by 30 ns. `flow/restore_clock.tcl` reads the constraints again at that step, from a variable of its own, because the flow no longer sets the name of the constraints file there.

## Clock tree of three buffers for three registers

The stock clock tree step built three clkbuf_8 and a dummy load for the three flip-flops, 45.0 um² of clock buffers. The flow now builds the tree from clkbuf_1 without dummy loads, 11.3 um² (`make flow` while building, 2026-12-25).

## Ready rose after the fourth hold phase had started

In the wakeup bench at ss_cold with the first routed netlist, `ready` rose 46.6 ns after the falling `clk` that ends the fourth track phase, while `p2` rises 38.8 ns after it, so `ready` came about 8 ns into the hold phase of the fourth sample. The flow's port buffering had placed the delay cell clkdlybuf4s50_1 on `pd` and on `ready`, and at 1.1 V it is slow. The port buffers are now buf_2, and `ready` rises 33.5 ns after the `clk` edge, 5.3 ns before `p2` (wakeup bench at ss_cold while building, 2026-12-25). The own row `ready_before_hold` holds this order at every corner.

## Liberty leakage of the logic far above its transistors

Summed over the Liberty files of the hd cells, the leakage of the routed logic at ff, 100 C, 1.65 V is about 90 nA, against 3.8 nA from a transistor simulation of the same netlist at the same conditions. The power-down row is judged from the transistor simulation of the routed cells in the pd bench, and no Liberty leakage figure is used. The kit's cell netlists carry no junction areas, so the drain junction leakage and capacitance of the logic are missing from every transistor simulation of it.

## Model testbench looped at time zero

The first testbench of the real-number model read its settings from plusargs in one process while its clock process started in another. `$fatal` does not end the current time step, so with a setting missing the clock ran a zero-delay loop at time 0 and vvp grew to 6.7 GB. Each process now reads its own settings before its first delay.

## Model sampled 5.8 ns late

The first fit of the model timed its sampling instant from the crossing of `ge` below `vcm` + 0.3 V. The SFDR of the model already matched, but its samples lay 5.8 ns behind those of the transistors, 6.6 mV rms apart at tt. The bottom switches stop conducting soon after the early plate falls, well before their gate passes that level. The model bench now times the opening from a ramp input in its own hold deck, and the samples agree within 23 uV rms at tt (model bench while building, 2026-12-25).

## Ready counted one sample early at the fast corners

`make crossings` on 2026-12-25 first gave `ready` at the third sample at ff_hot_low and ff_hot_passive_high, in both the wakeup and the power_on benches. The logic was right. At the fast corners `ready` rises within a few nanoseconds of the end of the fourth track phase, before `gt` has fallen through `vdd`/2, and the measurement counted only the track phases whose gate had already fallen. It now counts the track phases that have started before `ready` rises, and read from the same runs it gives the fourth sample, 16.0 ns after the falling `clk` and 5.4 ns ahead of `p2`, at ff_hot_low. A test with `ready` rising ahead of the falling gate keeps the case.

## Model sampling instant ahead of its reference phase

`make crossings` on 2026-12-25 stopped the model bench at ff_hot_passive_high. The model opened its bottom switches a fitted delay after the fall of its early plate phase, and with fast transistors and slow passives the sampling instant from the ramp fit, less the model's own tracking lag, lay 0.17 ns ahead of that phase, so the delay came out negative. The model now times the sampling instant from the falling `clk` itself. At tt the fit gives 2.03 ns and the figures of the model bench are unchanged, and the bench runs at all three crossings with `sfdr_delta_db` at most 1.84 dB (`signoff sim` of the model bench at the crossings, 2026-12-25).

## Hold switch over its on-resistance row at ss_cold

The first drawing of the hold switch kept the schematic's nfet_01v8 of 4 um by 0.15 um and read 7552 ohm at ss_cold against the 5 kohm row of its own configuration (1258 ohm at tt, 592 ohm at ff_hot, ron bench in `signoff run signoff/hold_switch.toml` while building, 2026-12-25). With its gate at 1.1 V and both plates at 0.3 V the device has little overdrive at the slow corner and 0 C. The switch is now 8 um wide, as two 4 um fingers in their own diffusion, and reads 3057 ohm at ss_cold. Its gate load on `p2` doubles, and the gain, the bottom-plate lead and the SFDR of the sampler moved by less than 0.1% and 0.1 dB (track and sfdr benches at the three corners while building, 2026-12-25).

## Clock generator n-tap short of the well end

The first drawing of the clock generator had 16 diff/tap.10 errors in Magic's full rules at both ends of the `vdd` rail (DRC of `signoff run signoff/clock_generator.toml` while building, 2026-12-25). The n-tap strip stopped 0.1 um inside the n-well, which must enclose it by 0.18 um. Every tap strip now stops 0.3 um short of the ends of the cell, and the cell is clean in Magic and KLayout.

## Input read while the input switches opened

With the drawn clock generator the track bench at tt gave a fit residual of 0.128 mV against 0.002 mV with its schematic, and a gain of 0.66916 against 0.66949 V/V, while the held outputs agreed within 1 uV (track bench at the three corners while building, 2026-12-25). The measurements read `vin` 10 ns before `p2` rises, and the wiring of the drawn cell moved `p2` so that this instant fell inside the fall of `gt`. The channel charge of the opening input switches then flows out through the 100 ohm source resistance and moves the pins by a signal-dependent amount. `vin` is now read 30 ns before `p2` rises, which lies ahead of the fall of `gt` at every corner (22.4 ns before `p2` at ss_cold), and the residual is 0.0005 mV at tt.

## Held output read after the next input step

The first step bench with every cell drawn missed the settling row at ss_cold with 1.545 mV (step bench at the three corners while building, 2026-12-25). The output was read 3 ns before `p2` falls, and at ss_cold `p2` now falls 4.1 ns after the rising `clk` (1.9 ns at tt and 1.1 ns at ff_hot). The bench changes its input with the rising `clk`, so the last sample before each step was read after the step had started, with its feedthrough across the input switches, which are off in hold. The output is now read 10 ns before `p2` falls, ahead of the rising `clk` at every corner, inside the hold phase that the SAR ADC sees.

## Clock generator stubs short of via enclosure

The first drawing of the analog core had 7 errors of KLayout's via.5a and 28 of Magic's via.5a - via.4a, all at the metal1 stubs that take the clock generator's ports out of its cell edge. Each stub was 0.26 um wide and ended in a via1 of the same width, so the metal1 did not enclose the cut. Each stub now ends in a 0.32 um square of metal1 around its via (`signoff run signoff/sampler_core.toml --only drc,lvs` while building, 2026-12-25).

## Early gate coupled to the held outputs

The core's row `clock_coupling` (largest capacitance from a clock net to `outp` or `outn` in the extracted core, at most 0.1 fF) is missed on `ge`, the gate of the bottom switches. No other clock net has any extracted capacitance to either output. The three attempts, each from `signoff run signoff/sampler_core.toml` while building on 2026-12-25, were as follows.

1. The core as first drawn gave 1.050 fF from `ge` to `outp` and 1.041 fF to `outn`. The bottom switches alone gave 0.851 fF and 0.861 fF (`signoff extract signoff/bottom_switches.toml`), because their gate was strapped above and below the row and the two straps were joined by a metal3 spine across the `outp`, `vcm` and `outn` tracks. The rest came from the metal5 output buses, which ran over the whole cell to vias at its far end.
2. The fingers of the bottom switches now have no gate contacts of their own. Their poly runs up into one poly strap above the row, contacted once between the two B fingers, and a metal2 riser takes it to the `ge` port, so no gate metal crosses the tracks or runs along a stripe. The cell alone then gives 0.500 fF to `outp`, 0.441 fF to `outn`, 0.841 fF to `vcm` (from 1.254 fF) and 1.95 fF to `vss` (from 3.21 fF), and its on-resistance is 459.5 ohm at ss_cold against 458.4 ohm before. The core gave 0.571 fF. `outp` sees 0.06 fF more than `outn`, because the strap and the riser lie on its side of the row, which gives an offset of about 11 uV. The poly strap puts about 0.6 kohm in series with each outer gate, a time constant of about 5 ps, which the capacitance-only extraction leaves out.
3. The output buses now come down to the bottom switches' tracks between their two western fingers, clear of the gates, so that no output metal runs over the gate strap. The core gives 0.534 fF to `outp` and 0.467 fF to `outn`.

The redraw of the abstract for the stock flow moved the output buses from metal5 to metal3 and metal4 (Design notes, "Macro could not be placed by the stock flow"), and the core then gave 0.529 fF to `outp` (`signoff sim signoff/sampler_core.toml coupling` while building, 2026-12-25). That re-measures the third attempt's layout with its new wiring and counts as no attempt of its own.

A bare 5 um nfet_g5v0d10v5 from the kit's generator extracts 0.179 fF from its gate to each diffusion stripe, so the two fingers that each output carries give 0.357 fF whatever the wiring. The coupling scales with the width of the switch, and 0.1 fF would need less than 3 um a side, about four times the on-resistance, against the 1 kohm row of the bottom switches. The row therefore stays on the pending list with its best figure. The coupling from `ge` is the clock feedthrough of the bottom switches, which has the same sign on both outputs and is part of the output common-mode shift given in the datasheet.

## Sampling instant moved with the supply

The ripple testbench (the sfdr record with a 10 mV peak sine in bin 7 on `vdd`) showed that the sampling instant of the landed core followed the supply. The attempts below were each run with `signoff sim signoff/sampler.toml ripple` on the extracted core while building, on 2026-12-25, and the aperture delay is the track bench's (falling `clk` to `ge` below `vcm` + 0.3 V).

1. As landed, the SFDR with ripple was 50.84 dB at ss_cold, 67.82 dB at tt and 79.71 dB at ff_hot, with a supply coefficient of the sampling instant of -94.3 ns/V at ss_cold, and the aperture delay at ss_cold was 24.58 ns at 1.11 V and 27.96 ns at 1.09 V. At ss_cold the early plate's fall sets the instant, because the plateau of `ge` at about `vdd` lies near the bottom switches' threshold above `vcm`. That fall came through six gates from `clk` (the input gate, two inverters, the track request's nand3, the early plate's nand2 and the booster's plate inverter), all of minimum width against their wiring. A schematic run with estimated wire loads put the plate's fall 10.3 ns after `clk` at ss_cold, moving by 67 ns/V.
2. `clk` now drives the nand3 of the early plate phase directly, through six 2 um pfets, and the track request is gated from `clk` itself rather than from the input gate. M3 now turns on one short delay stage (nfets 1.4 um long) after the track request falls, rather than one whole delay stage. In a testbench of ramps through each falling `clk` on the extracted core, the early plate phase rises 0.94 ns after `clk` at ss_cold. The SFDR with ripple is 81.88 dB at ss_cold, 78.39 dB at tt and 83.39 dB at ff_hot, and the coefficient is -2.6 ns/V at ss_cold, 3.9 ns/V at tt and 2.2 ns/V at ff_hot. The aperture delay at ss_cold is 13.26 ns at 1.11 V and 15.24 ns at 1.09 V. It still moves with the supply, but it now measures the fall of `ge` through M3, which comes after the instant.

At tt and ff_hot the remaining coefficient is positive, so a higher `vdd` samples later. The bottom switches' on-resistance falls as their boosted gate rises, and the track lag shrinks with it. That gate was charged from `vdd` in the hold phase before, so the sidebands follow the supply with a lag of about 400 ns, as the measurement prints.

The booster's order holds with the shorter gap. In the same ramp testbench at ff_hot, `early_drive` falls 2.69 ns after `clk` while the early plate phase rises 0.41 ns after it, and in the schematic run M3's gate follows `early_drive` by about 0.2 ns. The lowest boosted rail is 0.068 V below `vdd` at ff_hot in the booster testbench, against 0.3 V.

## Ready one sample early after a short pd pulse

After a release, a 3 ns `pd` pulse raised 100 ns into a track phase made `ready` fall and rise again at the end of the third track phase after the pulse, at every corner. The count was reset by `pd` alone, and the reset ended with the pulse, before the clock generator had unwound, so the fall of `track_drive` that the pulse forces was counted as a sample. The count is now reset by the clock generator's new output `stopped`, which is high while the release latch is reset.

That alone left a shorter window. A pulse that rises in the last stretch of a track phase and ends before `track_drive` has fallen lets the latch set again at the falling `clk`, before the forced fall. The self-checking logic testbench, with a new action of `pd` pulses of 1 to 20 ns, counted 134 early mismatches with seed 1 (6041 with the count reset by `pd`), and a schematic run at ss_cold of a 15 ns pulse raised 5 ns before `clk` falls showed `stopped` falling 5.9 ns ahead of `track_drive` (both while building, 2026-12-25). The release latch now sets only once `track_drive` has unwound (`track_idle`, the same condition that gates `p2`), so the forced fall always comes while the count is held reset. The logic testbench then counts no mismatch, and the wakeup testbench has the 3 ns pulse in mid-track as its fourth release case.

## Floorplan of the quadrature pair

The pair is simulated from its drawn leaves with the wiring between them estimated, as the single core was before it was drawn. The estimate in `cells/sampler_iq.spice` follows the floorplan below, at 0.1 fF/um, the figure that the single core's estimates used. The single core's extraction bore it out: its `gt` carries 12.7 fF of wiring outside the leaves and its `ge` 14 fF, against the 10 fF estimated for each.

```
  inp_i inn_i                                                        inp_q inn_q
      |                                                                  |
 +----v----+-----------+---------+  track booster  +---------+-----------+----v----+
 | input   |   hold    | bottom  |  clock gen.     | bottom  |   hold    |  input  |
 | switch  | capacitor | switch  |  early booster  | switch  | capacitor | switch  |
 | hold sw |  array i  |    i    |       |         |    q    |  array q  | hold sw |
 +---------+-----------+----^----+-------+---------+----^----+-----------+---------+
                            |____________|______________|
                                  ge, two mirrored branches
          outp_i outn_i                                       outp_q outn_q
```

Channel Q is the mirror image of channel I about the vertical axis. The clock generator, the track booster and the early booster sit on the axis, so the bottom switches of both channels, which set the sampling instant, lie beside it, and `ge` reaches them through two mirrored branches of 50 um from a 20 um trunk. The input switches and the hold switch of each channel are at its outer edge, beside the input pins.

| Net | Route | Estimate |
|---|---|---|
| `gt` | 20 um trunk, two branches of 120 um to the input switches | 26 fF |
| `ge` | 20 um trunk, two branches of 50 um to the bottom switches | 12 fF |
| `p2` | two branches of 120 um to the hold switches | 24 fF |
| `vcm` | 100 um from the pin to each channel's bottom switches | 20 fF |
| `sp`, `sn` of each channel | 50 um from the input switches to the array and the hold switch | 5 fF |
| `outp`, `outn` of each channel | 100 um from the array to the bottom switches and the pin | 10 fF |
| `inp`, `inn` of each channel | 50 um from the pin | 5 fF |
| phases to the boosters, `clk`, `pd` | 30 to 50 um on the axis | 3 to 5 fF |

The capacitance-only extraction will not see the resistance of these routes, which sets part of the skew once the pair is drawn. 20 um of unmatched metal1 is about 18 ohm at the minimum width of 0.14 um and the kit's 0.125 ohm per square (8 ohm at 0.31 um), and 8.3 ohm in the bottom-switch branch is 50 ps at ss_cold, so the drawing must give both branches of `ge`, and each channel's `vcm` and output routes, equal lengths by mirroring them.

## Skew of the pair on the single core's bottom switches

The first pair used the single core's bottom switches (10 um by 0.5 um a side). Its match testbench, with 30 fixed-seed mismatch samples at ss_cold, gave a skew between the channels' sampling instants with a standard deviation of 17.5 ps and a worst sample of 41.2 ps, against the limit of 50 ps and the aim of a quarter of it, 12.5 ps, for the standard deviation. The figures below come from `signoff sim` of the match testbench while building, on 2026-12-25, with the pair's other leaves extracted and the wider switches from their schematic.

| Bottom switch, each side | Samples | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 10 um (the single core's cell) | 30 | 17.5 ps | not run | not run |
| 20 um | 12 | 8.1 ps | 16.3 ps | 10.3 ps |
| 40 um | 12 | 4.5 ps | 9.8 ps | 5.6 ps |
| 60 um | 12 | not run | 10.8 ps | not run |

From 10 um to 20 um the spread at ss_cold fell by more than the square root of the width, as the on-resistance term of the track time constant does. Beyond 40 um it stopped falling at tt. The same samples rank alike at every corner, with the spread largest at tt, so one term dominates there. On the plateau of `ge` near `vdd`, between the fall of the early plate and M3, the bottom switches are off at ss_cold and conduct weakly at tt, where their threshold mismatch moves the instant most. A wider switch conducts more on the plateau by as much as it lowers the threshold spread. In a paired run of the same 12 samples at tt on the schematic clock generator, shortening the stage before M3 (nfets of 0.5 um instead of 1.4 um) cut the spread from 6.1 ps to 4.9 ps. That stage cannot be shortened in the product, because the booster needs the plate down 1 ns before M3 turns on at ff_hot.

The pair therefore has its own leaf, `bottom_switches_iq`, with 40 um switches as eight 5 um fingers a side in the row a b b a four times, and the single core keeps its cell. On the drawn leaf, `make mismatch-iq` gave a standard deviation of the skew of 12.31 ps at tt, 5.62 ps at ss_cold and 7.56 ps at ff_hot (30 samples a corner), so the aim is met at the worst corner with little margin. A plateau that does not depend on the process corner, with M3 started from the plate's own fall, is the change that would lower it further.

## Macro could not be placed by the stock flow

The macro's first abstract passed signoff's LEF check, which does not place it, but a small digital top that placed it through the stock OpenROAD flow for sky130hd stopped in global routing. The `vcm` pin was the whole 157 um metal2 wire inside the obstruction, with its only free end in a routing cell of zero capacity. `vdd` was a metal5 stub at one corner under the macro's metal5 obstruction, which the stock macro grid cannot reach from its metal5 straps, and `clk` and `pd` lay off the metal3 tracks. The macro now has no metal5. `vdd` and `vss` are two full-height metal4 stripes each, 1.6 um wide, which the top's horizontal metal5 straps cross at any placement, and every signal pin is a short stub on a routing track of the stock flow at the macro's edge, with a via behind it to the wire inside. The wake-up logic's flow has a grid of its own that stops at metal4 (`flow/pdn.tcl`). The hold array's signal buses and the core's extensions of `sp`, `sn`, `outp` and `outn` moved from metal5 to metal3 and metal4.

The two supplies each reach the leaves from their own side, so that no supply wire crosses the other. The `vdd` stripes run over the clock lanes on the input side and feed the boosters, the clock generator and the logic. The `vss` stripes run on the output side and join the hold array's dummy ring, which every leaf's `vss` reaches by a short metal4 stub, and the logic's `vss` strap reaches them along the south edge below the core.

## Hold array buses too close to the capacitor plates

The first drawing of the hold array with its signal buses on metal3 had 8 errors of KLayout's capm.2b_a (metal3 at least 1.2 um from a MIM bottom plate) and 8 of Magic's capm.11 (1.34 um), one at each unit facing the gap between the rows (`signoff run signoff/sampler_core.toml --only drc,lvs` while building, 2026-12-25). The buses had kept the 0.8 um that suited metal5. They now lie at 1.4 um and 4.2 um either side of the array's axis, 1.4 um from the plates on both sides.

## Logic grid pitch refused

The wake-up logic's own grid, one `vdd` and one `vss` strap on metal4 20 um apart, stopped the flow at its power-grid step with PDN-0175: a pitch of 40 um is too small for a strap pair whose width and spacing add up to 21.6 um, because the pitch must hold two pairs. The pitch is 50 um, wider than the 29 um core, so the core holds one pair.

## Junction bias in the delay stages and the booster wells

The device-voltage testbench (`signoff sim signoff/sampler.toml voltages` at each corner while building, 2026-12-25, at commit 508ab3c) found no source or drain junction forward-biased in normal operation. The fast edges of the clock generator couple through the gate capacitance of the long nfets of the delay stages, which pulls the stages' inner nodes to -0.23 to -0.27 V and lifts their outputs 0.11 to 0.18 V above `vdd` in every case and at every corner. The booster's gate nodes dip as well, the early booster's to -0.24 V at ff_hot and the track booster's to -0.25 V at ss_cold. That leaves at most 0.26 V across an n+ junction and 0.18 V across a p+ junction to its well, well short of conduction, so nothing was changed there.

The one junction that conducts is the drain of the booster's charge switch M1, the `vdd` diffusion in the `vb` well, during the 2 us supply ramp of the power_on testbench. With `pd` high the plate driver's output rises with the supply (0.37 V at ss_cold), and `vb` follows it through the boost capacitor. When the driver resolves at a supply of about 0.89 V, the plate drops to ground and takes `vb` down to 0.03 V before M1 turns on, and the junction then holds `vb` within 0.86 V of `vdd` at ss_cold (0.77 V at tt, 0.62 V at ff_hot) for about a nanosecond. A run with the junction currents of M1's four fingers saved read 0.79 uA at the peak and 39 fC in all at ss_cold, 9.9 fC at tt and 5.1 fC at ff_hot. A few tens of femtocoulombs once per ramp need no change. Ramps faster than the testbench's 2 us were not simulated.

## Integration testbench runs shared their work folders

`make crossings` runs every testbench of `signoff/macro.toml` at the three crossings side by side, and the integration testbench, which simulates no corner, then ran three times at once (2026-12-25, at commit f9d59ad). Each run deleted and rebuilt the same flow folders in `build/integration`, so all three failed with a missing log and none of the integration rows was measured. `signoff run` runs such a testbench once, so CI was not affected. The testbench now runs its flows in its own run folder (`$SIGNOFF_DIR`) under signoff, and in `build/integration` only when it is run alone.
