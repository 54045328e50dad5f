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

Every figure below is from the schematic and from one run:
`signoff run signoff/tabrix.toml` on this commit, which CI repeats. The verdict of that run is
SIGNOFF OPEN, because the model row has no bench yet (see signoff/pending).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Gain, port to output, least over 1.0-2.5 GHz | >= 11 dB | 18.3 dB | 17.2 dB (ss_hot) |
| Noise figure, most over 1.0-2.5 GHz | <= 4.0 dB | 3.03 dB | 3.96 dB (ss_hot) |
| S11, most over 1.0-2.5 GHz | <= -8 dB | -10.1 dB | -9.0 dB (ss_cold) |
| Stability factor mu, 10 MHz-20 GHz, DM and CM | >= 1 | 1.22 | 1.20 (ss_hot_rh) |
| CM to DM at 2.4 GHz, worst of 300 mismatch samples | <= -30 dB | -37.6 dB | tt only |
| IIP3, 2.40 and 2.44 GHz | >= -10 dBm | -3.3 dBm | tt only |
| Power, settled transient, ibias included | <= 20 mW | 16.1 mW | tt only |
| Function: 2.0 GHz gain in transient from a supply ramp | >= 11 dB | 19.3 dB | 18.1 dB (ss_hot) |
| Headroom: least V_DS - V_DSsat under the IIP3 tones (own row) | >= 0.1 V | 0.31 V | 0.118 V (ss_cold) |
| Model against transistors, gain at 2 GHz | <= 1 dB | not built | |
| Noise figure at tt (stretch) | <= 3.0 dB | 3.03 dB, missed | |
| IIP2 on the model (stretch) | >= +30 dBm | not built | |

The core is also drawn (doc/layout.md). `signoff run signoff/core.toml` passes on it: DRC, LVS and
the core_nf row, whose worst figure on the extracted core is 3.48 dB at ss_hot (limit 4.0 dB). The rows
above still simulate the schematic core.

Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, poly low), ss_hot_rh (1.71 V, 85 C, poly high),
ss_cold (1.71 V, -40 C, poly high), ff_cold (1.89 V, -40 C, poly low). M1's current settles within
1% about 0.59 us after the start of the supply ramp at tt and 0.74 us at the slowest corner (startup
bench, schematic). doc/bias-loop.md gives the bias loop's margins and start-up at every corner. doc/plots/tabrix_tt.png shows gain, noise figure and S11 at tt (made by
`make plots` from the tt runs of the ac and noise benches).

## Commands

    make          # netlist the schematics, draw the core and run every bench at tt with signoff sim
    make layout   # draw the core with Magic into build/layout/core.mag
    make test     # pytest, then signoff run on each configuration in signoff/, then signoff/pending

`signoff` is a tool the project needs: it runs the benches at every corner and mismatch sample and
holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending. The other tools are ngspice 45, xschem,
the SKY130 kit under $PDK_ROOT, and Python 3 with numpy and pytest (matplotlib for `make plots`).
.ci/run installs the Python packages and checks that the rest is on the machine.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfp, rfn | in | RF input, package side of the bondwires, DC-blocked 50 ohm per side; sits near vss through L_P |
| outp, outn | out | buffer outputs, about 0.66 V DC, for 150 fF per side |
| ibias | in | 50 uA reference current into the replica |
| vdd, vss | supply | 1.71-1.89 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks: core, buffer, esd_pad |
| layout/ | the Magic Tcl script that draws the core (doc/layout.md) |
| models/ | lumped SPICE models of the transformer and the bondwire |
| netlist/ | the hand-written SPICE top level, tabrix |
| benches/ | ngspice decks (ac, noise, stab, cmdm, ip3, func, op, startup), and the command benches headroom.py and loop.py, which write their own decks |
| measure/ | Python measurement scripts that the benches call |
| signoff/ | sign-off configurations (tabrix.toml for the amplifier, core.toml for the drawn core), the locked limits and the pending list |
| records/ | a record bench that probes devices by name, run on the schematic only |
| crossings/ | the crossings run outside CI (`make crossings`, table in doc/crossings.md) |
| tests/ | pytest tests of the measurement scripts, the headroom bench, the arithmetic of the ac and stab decks, the lumped models, the pad capacitance and the core netlist; planted faults in tests/faults/ |
| doc/ | design notes, the review table with its runs and results, the bias loop, the layout, the crossings, plots |
