# Bias loop

The core biases M1 through a replica and a small loop. A PMOS mirror from ibias feeds 100 uA (MP3, twice MP1)
into the replica MR, two M1 fingers with a dummy at each end, which is diode-connected at vbr, and vbr reaches the M1 gates as vb through RVB
and CVB. MR's source is node rs. The sense node is the mean of sp and sn through two 9.6 kohm poly
resistors (RSA, RSB), which carry no dc current and tap the pair's source bars directly. A five-transistor error amplifier (PMOS pair MEA on
rs and MEB on sense, tail MET, NMOS mirror MLA/MLB, output eo with CC to vss) drives the gate of MJ,
an lvt NMOS follower from vdd into rs. A 165 ohm poly resistor (R0) returns rs to vss, so rs sits at
(100 uA + I_MJ) R0 and MJ adds whatever current brings it up to V(sense). The loop holds V(rs) at
V(sense), so MR and M1 see the same V_GS and M1 carries 30 times the replica's current whatever the
primary's dc resistance. Every transistor stays in saturation: V(sp) is only 27-92 mV, so no device
from rs to vss could, and an earlier triode MK failed the headroom row (doc/design-notes.md).

Every path of the loop passes through MJ, so its gate is the break point. The loop is invisible to
the other benches, because stab starts at 10 MHz and ac linearises about whatever operating point it
finds, so two benches of its own cover it.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| loop | command, `python3 benches/loop.py`, cells core, buffer and esd_pad | `loop_pm_deg`, `loop_gm_db`, `loop_crossover_hz`, `loop_phase_crossover_hz`, `loop_dc_gain_db` |
| startup | deck benches/startup.sp, post measure/startup.py | `i_m1_ma`, `i_m1b_ma`, `settle_ns`, `supply_ma`, `supply_settle_ns` |

**loop.** The script copies $SIGNOFF_NETLIST, moves the gate of every MOS in `core` whose gate is on
eo and whose drain or source is on rs onto a new net eo_probe, and puts the probe between the two nets:
a voltage source `vtian` from eo to eo_probe and a current source `itian` into eo. It then writes its
own deck from benches/loop.sp (the top level of benches/ac.sp with the lumped models, 50 uA into
ibias and the 100 ohm source) and runs two ac sweeps from 10 Hz to 20 GHz, one with 1 V in vtian and
one with 1 A in itian. It matches devices by their nets, not their names, so it also works on an
extracted core whose MJ is split into fingers, as long as eo and rs keep their names (they must be
labelled in the layout).

With V(eo) and V(eo_probe) from the first sweep and the current through vtian, i, from the second, we
take Tv = -V(eo)/V(eo_probe) and Ti = (1 - i)/i, and the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which is positive at dc for negative feedback. The phase margin is 180 degrees plus the phase of T
at the 0 dB crossing, and the gain margin is -|T| in dB where the phase passes -180 degrees. Where
there are several crossings, the least margin is printed. The script exits with an error when the
simulation fails, when loop_probe.txt is missing or unreadable, when T never crosses 0 dB, and when T
is negative at dc. Where the phase never reaches -180 degrees in the sweep, the gain margin is read
where the phase lags most, and the script says so in a note.

tests/test_loop.py runs the same script and deck on a stand-in core (tests/cases/loop_standin_*.spice),
a gm-C error amplifier driving two fingers of a transconductor with an RC gate. Its loop gain is
written out by hand in the test, and the bench must reproduce it within 1% and its margins within
0.3 degrees and 0.1 dB.

**startup.** The supply and ibias ramp up together in 100 ns, as in func, and the transient runs
for 2 us. M1's dc current leaves through the primary alone, so the deck records the current in
each primary winding (i(l.xdut.xtp.lp) and i(l.xdut.xtn.lp)). The final value is the mean over the last fifth of the record, and the
settling time is when the current enters the 1% band around it for the last time. The script fails
when the current moves by more than 0.1% between the last two fifths of the record, or settles later
than half way through it.

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| loop_pm | loop.loop_pm_deg | >= 45 deg | every corner, rdc 0.3 and 1.0 |
| loop_gm | loop.loop_gm_db | >= 10 dB | every corner, rdc 0.3 and 1.0 |
| startup_settle | startup.settle_ns | <= 800 ns | every corner, rdc 0.3 and 1.0 |
| startup_supply_settle | startup.supply_settle_ns | <= 800 ns | every corner, rdc 0.3 and 1.0 |

The two settling rows tie the start-up to the func bench, which reads power from 800 ns and kicks at
850 and 880 ns.

## Results

The replica was doubled after the table below was run (two fingers, 100 uA, R0 165 ohm, MJ 8 fingers).
On the new sizes we ran these benches on the capacitance-only extracted core (`signoff sim
signoff/tabrix.toml BENCH --corner C`), at tt and at the corners where each row is tightest:

| Bench | Corner | rdc 1.0 | rdc 0.3 |
|---|---|---|---|
| loop, phase margin / gain margin | tt | 94.1 deg / 32.2 dB | 97.7 deg / 40.1 dB |
| loop, phase margin / gain margin | ff_cold | 94.2 deg / 30.5 dB | 95.1 deg / 36.0 dB |
| startup, M1 / supply settles | tt | 442 / 465 ns | 448 / 468 ns |
| startup, M1 / supply settles | ss_hot_rh | 540 / 574 ns | 565 / 585 ns |

bias_hold reads 6.05 % at tt (op bench; 5.91 % on the RC core) and the headroom bench 0.133 V at
ss_hot_rh. The other corners were not rerun. The schematic at tt reads 94.8 deg and 42.1 dB at
rdc 1.0, and 519 ns at ss_hot_rh.

Schematic, `signoff sim signoff/tabrix.toml loop --corner C --schematic` and the same for startup. rdc is the
primary's dc resistance as a fraction of its 2 GHz loss.

| Corner | rdc | Phase margin | Gain margin | Crossover | dc loop gain | M1 current | M1 settles | Supply settles |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 93.3 deg | 41.5 dB | 16.0 MHz | 24.2 dB | 2.880 mA | 518 ns | 535 ns |
| tt | 0.3 | 97.0 deg | 49.3 dB | 6.5 MHz | 19.1 dB | 3.052 mA | 494 ns | 517 ns |
| ss_hot | 1.0 | 94.6 deg | 40.8 dB | 15.1 MHz | 21.6 dB | 2.944 mA | 477 ns | 487 ns |
| ss_hot | 0.3 | 98.1 deg | 48.5 dB | 6.4 MHz | 17.8 dB | 3.115 mA | 453 ns | 469 ns |
| ss_hot_rh | 1.0 | 93.8 deg | 43.1 dB | 11.9 MHz | 22.4 dB | 2.814 mA | 628 ns | 653 ns |
| ss_hot_rh | 0.3 | 100.8 deg | 51.6 dB (at 20 GHz, no -180 crossing) | 3.6 MHz | 15.1 dB | 2.977 mA | 603 ns | 635 ns |
| ss_cold | 1.0 | 92.6 deg | 41.8 dB | 16.2 MHz | 25.8 dB | 2.744 mA | 621 ns | 645 ns |
| ss_cold | 0.3 | 96.2 deg | 50.2 dB | 6.2 MHz | 20.5 dB | 2.895 mA | 604 ns | 634 ns |
| ff_cold | 1.0 | 93.1 deg | 39.9 dB | 22.2 MHz | 25.6 dB | 3.033 mA | 420 ns | 431 ns |
| ff_cold | 0.3 | 94.6 deg | 45.7 dB | 11.6 MHz | 22.8 dB | 3.263 mA | 397 ns | 415 ns |

The least phase margin is 92.6 degrees and the least gain margin 39.9 dB, so the loop needs no
further compensation. The extracted core's margins and settling times, at every corner, are in the
README's results table (CI run). Its gain margin is about 10 dB lower than the schematic's, because
the eo and rs tracks couple through about 9 fF. The phase crossing lies at 4-12 GHz, where the RF network around M1 sets the
phase. M1's current spans 2.74-3.26 mA on the schematic and rises 5.5-7.6 % from rdc 1.0 to 0.3 at each corner (op
bench, row bias_hold).

The dc loop gain is modest (15-26 dB) because MJ drives R0 in parallel with MR's source, about
300 ohm, through its own 1/g_m. The replica's V_GS then follows sense to within a few millivolts,
which the bias_hold row judges through M1's current directly.

The settling is not set by the loop, which crosses over at megahertz rates. It is the 50 uA reference
charging the capacitance on vb and both C_G (about 9 pF) after the ramp, which holds M1 off until about
200 ns, and then the settling of that node through the replica diode and RVB. doc/plots/bias_loop_tt.png shows T(f) and the start-up at tt for both dc resistances.
