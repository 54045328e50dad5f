# Tabrix

Tabrix is a differential common-gate low-noise amplifier for the receive path of a 1.0-2.5 GHz
multi-standard radio on SKY130 (1.8 V devices). It ports CG LNA-1 of "Two CMOS Dual-Feedback
Common-Gate Low-Noise Amplifiers With Wideband Input and Noise Matching" (IEEE Transactions on
Microwave Theory and Techniques, 2013, Section II-B and Table I). Capacitor cross-coupling boosts the
input pair's g_m, and a transformer whose primary sits at the source and whose secondary carries the
drain current adds shunt-series positive feedback (n k below one) and series-peaks the output. A
source-follower buffer drives the next stage, a passive mixer's switch gates, taken as 150 fF per side.

```
 rfp ─ bondwire ─ esd_pad ─ sp ─┬──────────── S  M1A  D ─ dp ─ xfmr s1→s2 ─ xp ─┬─ R_LA ─ vdd
                                xfmr p1→p2    G ← R_GA ← vb                     ├─ C_BA ─ follower A ─ outp ─ 150 fF
                                (to vss)      G of M1A ← C_GA ← sn (cross-coupling)
 rfn ─ mirror image: sn, M1B (gate from sp through C_GB), dn, xn, R_LB, C_BB, outn
 ibias ─ PMOS mirror ─ replica of one M1 finger, its source held at mean(sp, sn) by an error amplifier ─ vb
 ibias ─ PMOS mirror ─ vbg ─ follower replica in the buffer ─ follower gates; sinks are 400 ohm poly
```

## Results

Each cell gives the schematic figure, then the figure with the drawn core extracted (the buffer and
pads stay schematics). Both come from `signoff sim signoff/tabrix.toml BENCH --corner
tt,ss_hot,ss_hot_rh,ss_cold,ff_cold`, with `--schematic` for the first, at this commit; the CI run
(`signoff run`) judges the extracted ones. Where a row also runs at 0.3x and 1.0x of the coils' dc
resistance, the cell holds the worse of the two.

| Row | Limit | tt | ss_hot | ss_hot_rh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Gain, port to output, least over 1.0-2.5 GHz | >= 11 dB | 17.67 / 17.78 | 16.40 / 16.45 | 18.35 / 18.38 | 19.46 / 19.48 | 17.04 / 17.23 |
| Noise figure, most over 1.0-2.5 GHz | <= 4.0 dB | 2.73 / 2.68 | 3.51 / 3.48 | 3.27 / 3.24 | 2.06 / 2.04 | 2.12 / 2.05 |
| S11, most over 1.0-2.5 GHz | <= -8 dB | -10.41 / -9.27 | -10.67 / -9.59 | -10.34 / -9.55 | -9.50 / -8.68 | -10.83 / -9.19 |
| mu, 10 MHz-20 GHz, DM and CM | >= 1 | 1.44 / 1.45 | 1.40 / 1.40 | 1.35 / 1.36 | 1.44 / 1.45 | 1.58 / 1.58 |
| Function: 2.0 GHz gain in transient from a supply ramp | >= 11 dB | 18.80 / 18.89 | 17.52 / 17.56 | 19.17 / 19.02 | 20.51 / 20.45 | 18.27 / 18.62 |
| Headroom: least V_DS - V_DSsat under the IIP3 tones | >= 0.1 V | 0.30 / 0.30 | 0.18 / 0.19 | 0.13 / 0.13 | 0.22 / 0.22 | 0.40 / 0.39 |
| Bias hold: M1 current change from 1.0x to 0.3x dc resistance | within +-10 % | 5.97 / 6.06 | 5.87 / 5.93 | 5.84 / 5.90 | 5.51 / 5.57 | 7.58 / 7.82 |
| Bias loop phase margin | >= 45 deg | 93.3 / 92.5 | 94.6 / 94.0 | 93.8 / 93.2 | 92.6 / 91.8 | 93.1 / 92.2 |
| Bias loop gain margin | >= 10 dB | 41.5 / 31.9 | 40.8 / 31.7 | 43.1 / 33.7 | 41.8 / 32.5 | 39.9 / 30.2 |
| Start-up: M1 current settled to 1 % | <= 800 ns | 518 / 547 | 477 / 509 | 628 / 662 | 621 / 655 | 420 / 444 |
| Start-up: supply current settled to 1 % | <= 800 ns | 535 / 560 | 487 / 514 | 653 / 682 | 645 / 674 | 431 / 452 |
| Core NF, drawn core (signoff/core.toml) | <= 4.0 dB | - / 2.68 | - / 3.48 | - / 3.24 | - / 2.04 | - / 2.05 |
| Model against transistors: gain error at 2 GHz | <= 1 dB | - / 0.04 | - / 0.04 | - / 0.05 | - / 0.05 | - / 0.02 |

Rows held at tt alone:

| Row | Limit | tt |
|---|---|---|
| CM to DM at 2.4 GHz, worst of 300 mismatch samples | <= -30 dB | -39.54 / -39.73 dB |
| IIP3, 2.40 and 2.44 GHz at -30 dBm per tone | >= -10 dBm | -0.11 / +0.56 dBm |
| Power, settled transient, ibias included | <= 20 mW | 16.66 / 16.65 mW |
| Function, typical | >= 11 dB | 18.80 / 18.89 dB |
| Noise figure (stretch) | <= 3.0 dB | 2.73 / 2.68 dB |
| IIP2 on the model (stretch), worst of 300 mismatch samples | >= +30 dBm | - / +33.7 dBm |

The CM-to-DM and IIP2 cells take 300 mismatch samples (`--samples 300`). The IIP2 cell is a model
figure (benches/iip2.py runs the model calibrated on the extracted core, sample by sample), and the
model row compares the model with the extracted transistors (benches/model.py).

Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, poly low), ss_hot_rh (1.71 V, 85 C, poly high),
ss_cold (1.71 V, -40 C, poly high), ff_cold (1.89 V, -40 C, poly low). The other crossings of the
specification's ranges meet every row they were run for (`make crossings`, extracted core,
doc/crossings.md). The drawn core costs 0.8 to 1.6 dB of S11 (the S11 row above), which at ss_cold
misses the -9 dB budget for the extracted core but holds the row (doc/layout.md).

The plots come from the extracted core. doc/plots/tabrix_corners.png shows gain, noise figure and S11
at every corner, and doc/plots/mu_corners.png mu against frequency at every corner (`signoff sim
signoff/tabrix.toml ac|noise|stab --corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold`).
doc/plots/ip3_tt.png is the output spectrum of the IIP3 bench at tt, taken over the same whole beat
periods as measure/ip3.py, and doc/plots/bias_loop_tt.png the bias loop and the start-up at tt.
doc/plots/core_layout.png is the drawn core. `make plots` runs these benches and redraws the plots,
and `make layout-plot` the layout.

## Commands

    make          # netlist the schematics, draw the core and run every bench at tt with signoff sim
    make layout   # draw the core with Magic into build/layout/core.mag
    make test     # pytest, the example, signoff run on each configuration in signoff/, signoff/pending
    make ip       # the includable netlist build/ip/tabrix_ip.spice (VIEW=schematic for xschem's core)
    make example  # the example testbench on that netlist, with plain ngspice

`signoff` (version 1.6c, `signoff --version`) is a tool the project needs: it runs the benches at
every corner and mismatch sample and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
The other tools are ngspice 45, xschem, Magic, OpenVAF (for the model), the SKY130 kit (sky130A) under $PDK_ROOT (/opt/pdk
unless set), and Python 3 with numpy and pytest (matplotlib for `make plots`, the klayout module for
`make layout-plot`). Both signoff/core.toml and signoff/tabrix.toml end SIGNOFF PASS.
signoff labels the rows of signoff/tabrix.toml "met on the schematic" because that configuration is
of kind models, while the core it simulates is the extracted one (cells.spice in each run folder). .ci/run installs the Python packages and checks that
the rest is on the machine.

## Where results land

`signoff sim signoff/tabrix.toml BENCH --corner LIST` works in build/signoff/tabrix.sim.BENCH/ and
empties it first. Each corner has its own folder, spec/BENCH/CORNER/ (for example spec/ac/ss_hot/, or
spec/loop/tt_rdc_0.3/ where a row also runs at other parameter values), which holds the deck as run
(run.sp), the cells it simulated (cells.spice), the logs and the data that the bench writes (ac.txt,
noise.txt). spec/table.md and spec/values.csv hold the rows and figures of that run.

`signoff run signoff/NAME.toml` works in build/signoff/NAME/ in the same way. report.json holds the
verdict, every figure and every check, spec/table.md and spec/values.csv the specification's table,
and spec/BENCH/CORNER/ each run. `signoff extract signoff/core.toml` writes the extracted core to
build/extracted/core.spice.

## Open items

signoff/pending lists what is not met yet, one row each with its reason, and `make test` prints it.
A row whose key has colons (for example tabrix:spec:model) names a check that `signoff run` still
fails. A row with no colon (for example model) names a part of the specification that is not built
yet. At this commit the list is empty.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, package side of the bondwires, DC-blocked 50 ohm per side; sits near vss through L_P |
| outp, outn | out | buffer outputs, about 0.62 V DC at tt (operating point of benches/op.sp, schematic), for 150 fF per side |
| ibias | in | 50 uA reference current into the replica, pin at about 0.93-0.98 V |
| vdd | supply | 1.71-1.89 V |
| vss | ground | the testbench's node 0 |

## Using the IP

`make ip` writes build/ip/tabrix_ip.spice, one netlist of the whole amplifier: the top subckt tabrix,
its leaf cells tabrix_core, tabrix_buffer and tabrix_esd_pad, and the lumped models tabrix_xfmr and
tabrix_bondwire. It includes no other file and defines no global parameter, so a testbench needs only
this netlist and the kit's model library. A testbench's own subckts can take any name but tabrix and
tabrix_*, and its own parameters any name, since the models' internal .param lines are local to
them. The core is the extracted layout as `signoff extract signoff/core.toml` writes it, and `make ip
VIEW=schematic` puts xschem's core in its place. The buffer and the pads are schematics in both. The
file is generated and not committed.

An instance takes the pins in this order, and both parameters default to 1:

    xlna rfp rfn outp outn ibias vdd vss tabrix winding=1 rdc=1

| Parameter | Default | Description |
|---|---|---|
| winding | 1 | scale of the coils' winding capacitance (5 fF/nH to ground, 20 fF between windings) |
| rdc | 1 | dc resistance of each winding as a fraction of its 2 GHz loss, 0.3 to 1 |

Each instance keeps its own values, and a testbench's own `.param rdc` does not reach them. The
project's benches include netlist/tabrix.spice instead, where winding and rdc are global parameters
set by a .param after the include (tests/test_top_rdc.py checks that a bench's rdc reaches the
coils). ip/netlist.py moves them into the tabrix subckt and prefixes every other subckt name. It
stops with a message on anything it cannot rename safely (for example a global parameter given as an
expression or read by a model, a .model card, or an element outside every subckt). It also checks
that every leaf's ports are in the schematic's order and that every subckt called is in the file or
the kit.

Three things must hold in the testbench:

- vss is the testbench's ground. The transformer's winding capacitance returns to node 0, not to
  vss, so with vss anywhere but node 0 the coils load the wrong node.
- rfp and rfn sit near 0.09 V dc through the bondwires and the primaries (0.086 V at tt, 0.078-0.095 V
  over the corners, doc/datasheet.md). The source must be floating or dc-blocked.
- ibias takes its 50 uA into a diode-connected nmos. The pin sits at 0.955 V at tt and 0.933-0.981 V
  over the corners (doc/datasheet.md), so the reference must hold its current with up to 0.98 V at
  its output. A reference from vdd has about 0.73 V of headroom at 1.71 V.

The testbench's own .spiceinit must set `ngbehavior=hsa`, as signoff does for every bench of the
project. Without it, ngspice reads the kit's 30-finger followers differently. We ran the example
below on the extracted core at tt with an `op` added and the hsa line taken out of its .spiceinit.
The followers' threshold (`@m.xlna.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[vth]`) fell from 0.544 V
to 0.501 V, the outputs rose from 0.615 V to 0.626 V and the supply current from 9.14 mA to 9.20 mA,
while the gain at 2 GHz read 18.83 dB against 18.84 dB. The other figures have not been taken
without hsa.

ip/example.sp is a complete testbench: the tt models, 1.8 V, 50 uA into ibias from vdd, a floating
100 ohm differential source (it carries no dc, so the inputs need no blocking capacitors), and 150 fF
loads. With tabrix_ip.spice beside it, it prints the gain from the input port (rfp, rfn) to the
outputs at 2 GHz.

```
* Tabrix example: gain from the input port to the outputs at 2 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tabrix_ip.spice
xlna rfp rfn outp outn ibias vdd 0 tabrix winding=1 rdc=1
vdd vdd 0 1.8
ib vdd ibias 50u
cop outp 0 150f
con outn 0 150f
vs ap an ac 1
rsp ap rfp 50
rsn an rfn 50
.control
ac lin 1 2g 2g
let gain_db = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
print gain_db
.endc
.end
```

ngspice takes PDK_ROOT from the environment and stops if it is not set. `make example` copies the
testbench and the netlist into build/example/, runs `ngspice -b` there with a .spiceinit that sets
ngbehavior=hsa and num_threads=1, and fails unless the gain lies within 12-25 dB. At this commit it
printed gain_db = 18.84 dB with the extracted core and 18.76 dB with `VIEW=schematic`, in about 5 s.
The ac bench reads 18.88 dB at 2 GHz (gain_2g_db) on the extracted core because its current source
also has 1 Mohm across it. `make test` runs the example on the extracted core, so CI does too.

The gain in the results tables, and in the example, is the port voltage ratio
V(outp,outn)/V(rfp,rfn). The gain from the source EMF, 2 V(outp,outn)/V_EMF with the 100 ohm source,
reads about 1.7 dB lower (17.20 dB against 18.88 dB at 2.0 GHz, extracted core at tt, doc/datasheet.md
under "Further figures at tt"). The noise figure in the tables counts the source's noise at 290 K
(benches/noise.sp), while ngspice's own .noise takes a source resistor at the circuit temperature
(300 K at tt). A testbench that reads NF from .noise therefore gets F - 1 smaller by 290/300, which
by our estimate is about 0.07 dB at an NF of 2.7 dB.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks: core, buffer, esd_pad |
| layout/ | the Magic Tcl script that draws the core (doc/layout.md) |
| models/ | lumped SPICE models of the transformer and the bondwire |
| netlist/ | the hand-written SPICE top level, tabrix |
| model/ | the Verilog-A model of the amplifier (tabrix.va) and its parameters at each corner (cards/, generated by `make model-cards`) |
| ip/ | the generator of the includable netlist (netlist.py) and the example testbench (example.sp) |
| benches/ | ngspice decks (ac, noise, stab, cmdm, ip3, func, op, startup), and the command benches headroom.py, loop.py, model.py and iip2.py, which write their own decks (model.py runs model_blocks.sp, model_half.sp, model_ac.sp, and ip3.sp on the model and on the transistors) |
| measure/ | Python measurement scripts that the benches call |
| signoff/ | sign-off configurations (tabrix.toml for the amplifier, core.toml for the drawn core), the locked limits and the pending list |
| records/ | the record benches that doc/datasheet.md quotes (records.toml). gainx and m1 probe devices by name and run on the schematic only, as does every record with M1 at L = 0.15 um (core_short.spice, written by core_short.py). dc, p1db, zout and wide run on the extracted core, and wide on the schematic too. wide and m1 take the changes from CG LNA-1 as parameters of the record top tabrix_variants.spice |
| crossings/ | the crossings run outside CI (`make crossings`, table in doc/crossings.md) |
| tests/ | pytest tests of the measurement scripts, the model's parameter fit, the compiled model against hand-computed gain and IIP2, the headroom bench, the arithmetic of the ac and stab decks, the lumped models, the pad capacitance, the core netlist, the record top and the includable netlist's generator; planted faults in tests/faults/ |
| doc/ | the datasheet, design notes, the review table with its runs and results, the bias loop, the layout, the crossings, plots |

## Licence

Tabrix is released under the Apache License 2.0 (LICENSE), the licence of the SKY130 kit.
