# Bias loop

The core biases M1 through a replica and a small loop. A PMOS mirror from ibias feeds 50 uA (MP3)
into the replica MR, which is diode-connected at vbr, and vbr reaches the M1 gates as vb through RVB
and CVB. MR's source is node rs. The sense node is the mean of sp and sn through two 9.6 kohm poly
resistors (RSA, RSB), which carry no dc current. A five-transistor error amplifier (PMOS pair MEA on
sense and MEB on rs, tail MET, NMOS mirror MLA/MLB, output eo with CC to vss) drives the gate of MK,
which sits from rs to vss and acts as a controlled resistor. The loop holds V(rs) at V(sense), so MR
and M1 see the same V_GS and M1 carries 60 times the replica's current whatever the primary's dc
resistance.

Every path of the loop passes through MK, so its gate is the break point. The loop is invisible to
the other benches, because stab starts at 10 MHz and ac linearises about whatever operating point it
finds, so two benches of its own cover it.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| loop | command, `python3 benches/loop.py`, cells core, buffer and esd_pad | `loop_pm_deg`, `loop_gm_db`, `loop_crossover_hz`, `loop_phase_crossover_hz`, `loop_dc_gain_db` |
| startup | deck benches/startup.sp, post measure/startup.py | `i_m1_ma`, `i_m1b_ma`, `settle_ns`, `supply_ma`, `supply_settle_ns` |

**loop.** The script copies $SIGNOFF_NETLIST, moves the gate of every MOS in `core` whose gate is on
eo and whose drain or source is on rs onto a new net eo_mk, and puts the probe between the two nets:
a voltage source `vtian` from eo to eo_mk and a current source `itian` into eo. It then writes its
own deck from benches/loop.sp (the top level of benches/ac.sp with the lumped models, 50 uA into
ibias and the 100 ohm source) and runs two ac sweeps from 10 Hz to 20 GHz, one with 1 V in vtian and
one with 1 A in itian. It matches devices by their nets, not their names, so it also works on an
extracted core whose MK is split into fingers, as long as eo and rs keep their names (they must be
labelled in the layout).

With V(eo) and V(eo_mk) from the first sweep and the current through vtian, i, from the second, we
take Tv = -V(eo)/V(eo_mk) and Ti = (1 - i)/i, and the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which is positive at dc for negative feedback. The phase margin is 180 degrees plus the phase of T
at the 0 dB crossing, and the gain margin is -|T| in dB where the phase passes -180 degrees. Where
there are several crossings, the least margin is printed. The script exits with an error when the
simulation fails, when loop_probe.txt is missing or unreadable, when T never crosses 0 dB or its
phase never reaches -180 degrees, and when T is negative at dc.

tests/test_loop.py runs the same script and deck on a stand-in core (tests/cases/loop_standin_*.spice),
a gm-C error amplifier driving two fingers of a transconductor with an RC gate. Its loop gain is
written out by hand in the test, and the bench must reproduce it within 1% and its margins within
0.3 degrees and 0.1 dB.

**startup.** The supply and ibias ramp up together in 100 ns, as in func, and the transient runs
for 2 us. M1's dc current leaves through the primary alone, so the script takes it as
V(sp)/(29.845 ohm x rdc). The final value is the mean over the last fifth of the record, and the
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

Schematic, `signoff sim signoff/tabrix.toml loop --corner C` and the same for startup. rdc is the
primary's dc resistance as a fraction of its 2 GHz loss.

| Corner | rdc | Phase margin | Gain margin | Crossover | dc loop gain | M1 current | M1 settles | Supply settles |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 79.8 deg | 29.0 dB | 36.9 MHz | 38.5 dB | 2.865 mA | 588 ns | 593 ns |
| tt | 0.3 | 97.5 deg | 43.9 dB | 4.5 MHz | 17.5 dB | 3.010 mA | 561 ns | 573 ns |
| ss_hot | 1.0 | 83.0 deg | 30.5 dB | 28.0 MHz | 34.3 dB | 2.936 mA | 533 ns | 534 ns |
| ss_hot | 0.3 | 105.6 deg | 44.2 dB | 3.7 MHz | 11.2 dB | 3.094 mA | 501 ns | 509 ns |
| ss_hot_rh | 1.0 | 83.8 deg | 32.3 dB | 22.3 MHz | 33.4 dB | 2.794 mA | 733 ns | 739 ns |
| ss_hot_rh | 0.3 | 107.9 deg | 46.1 dB | 2.9 MHz | 10.0 dB | 2.946 mA | 689 ns | 705 ns |
| ss_cold | 1.0 | 75.0 deg | 26.7 dB | 48.4 MHz | 43.7 dB | 2.738 mA | 710 ns | 719 ns |
| ss_cold | 0.3 | 94.3 deg | 43.0 dB | 5.8 MHz | 22.0 dB | 2.858 mA | 678 ns | 696 ns |
| ff_cold | 1.0 | 72.8 deg | 25.0 dB | 66.7 MHz | 46.0 dB | 3.025 mA | 464 ns | 468 ns |
| ff_cold | 0.3 | 92.8 deg | 40.2 dB | 9.1 MHz | 23.8 dB | 3.216 mA | 444 ns | 454 ns |

The least phase margin is 72.8 degrees and the least gain margin 25.0 dB (ff_cold, rdc 1.0), so the
loop needs no further compensation. The phase crossing lies near 0.5-0.7 GHz, where the RF network
around M1 sets the phase. M1's current spans 2.74-3.22 mA, which is 2.98 mA within 8%, and rises
4.4-6.3% from rdc 1.0 to 0.3 at each corner.

The dc loop gain falls by about 21 dB at rdc 0.3. V(rs) must follow V(sense), which is only 27 mV
at tt (against 86 mV at rdc 1.0), and MK then sits deep in triode, where its g_m scales with its
V_DS. At 0.3x the error between rs and sense is 1.5 mV at tt, against 0.3 mV at 1.0x.

The settling is not set by the loop, which crosses over at megahertz rates. It is the 50 uA reference
charging the capacitance on vb and the M1 gates after the ramp, with a time constant of about 80 ns at
tt. doc/plots/bias_loop_tt.png shows T(f) and the start-up at tt for both dc resistances.
