# Design notes

Each entry is a failure met while building the sampler, with its cause and the fix that went in. The figures in an entry come from simulations of the schematic made while building it, on 2026-12-24, with the bench and corner named in the entry; the figures of the finished circuit are in the README's results table.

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
