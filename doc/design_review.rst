Design review
=============

The plan was reviewed twice by reviewers who saw only the specification, the plan and, the second
time, the first cut. Each row below is a fault they could show with a concrete case, the fix taken
into the design, the test or run that now covers it, and its result. S1 was found while sizing M1.

Unless a row says otherwise, a figure comes from the schematic. "CI run" means `signoff run` on
signoff/tabrix.toml or signoff/core.toml at this commit, on the extracted core; "sim" means
`signoff sim signoff/tabrix.toml BENCH --corner C`; "record" means
`signoff sim records/records.toml BENCH --corner C --schematic`.

.. list-table::
   :header-rows: 1
   :widths: 4 26 22 24 24

   * - #
     - Finding
     - Fix
     - Test or run
     - Result
   * - R1
     - Buffer DC-coupled to x: with R_L 300 ohm and 3 mA, V(x) is 0.62 V at ss_hot_rh, the follower's
       sink falls into triode and the gain row fails at ss.
     - Each follower is AC-coupled (C_B, gate biased from vbg through res_generic_po), its body on its
       source. The sinks are now poly resistors (R12).
     - headroom command bench, own row (every MOS of the netlist, V_DS - V_DSsat >= 0.1 V under the
       two IIP3 tones), every corner in the CI run.
     - Met at every corner. Least 0.133 V extracted (0.132 V schematic) at ss_hot_rh, set by the PMOS
       mirror output MP2; 0.30 V at tt. The extracted core has 162 transistors, all read.
   * - R2
     - Gain to x taken as R_L/Z_in leaves out the transformer's current gain 1/(1-n k), so a model
       written from it reads about 7 dB low.
     - Gain to x is g_m(1+A) R_L Z_N; R_L chosen again. The model carries the coupled windings, so
       the (1-n k) of the input and the current into x follow from its elements.
     - record gainx: gain to x at 1.6 GHz beside g_m(1+A) R_L from M1's operating point.
       tests/test_model.py: the compiled model with 24 mS, A 0.85, n k 0.55 and 300 ohm.
     - The record is not within 1 dB: 20.1 against 21.9 dB at tt, 1.1 to 2.8 dB apart over the
       corners (ss_hot 19.0/20.1, ss_hot_rh 20.5/22.4, ss_cold 21.6/23.5, ff_cold 19.7/22.5). The
       estimate leaves out g_ds, the secondary's loss and the pad and bondwire network, which the
       model carries. The known-answer test passes: 22.49 dB to x and 100.1 ohm differential input,
       as computed by hand.
   * - R3
     - At L = 0.15 um, r_o near 500 ohm lowers R_in to about 77 ohm and S11 to about -9 dB.
     - M1 at 0.18 um; G_in includes g_ds.
     - ac prints Re(Z_in) at 1.6 GHz (rin_1g6_ohm) at every corner.
     - Schematic: tt 92.3, ss_hot 99.0, ss_hot_rh 91.3, ss_cold 80.9, ff_cold 90.1 ohm. Extracted: 83.9,
       91.2, 83.6, 74.6 and 82.4 ohm (target 100 ohm). The model carries g_ds from the drain port
       (1.21 mS a side at tt, benches/model.py). The datasheet's record with M1 at 0.15 um (wide with
       the generated core_short, schematic, tt, ss_hot, ss_cold) reads S11 0.3 dB and NF 0.05-0.15 dB
       better, for up to 0.55 dB less gain, so at the present sizes the feared loss of match does not
       appear; M1 stays at 0.18 um, which was carried through layout, mismatch and stability.
   * - R4
     - Corners paired poly resistance the wrong way: ss, hot, res low has 2.4 dB less gain than the
       corner that was run.
     - Five corners: tt, ss_hot (res low), ss_hot_rh (res high), ss_cold, ff_cold. The other
       crossings run once outside CI.
     - The locked corners in the CI run; `make crossings` (doc/crossings.md), seven crossings with ac,
       noise, stab, headroom and op on the extracted core.
     - Every crossing meets the gain, S11, NF, mu and headroom rows. Worst: NF 3.33 dB (ff, 1.71 V,
       85 C, poly low), S11 -8.94 dB (fs), headroom 0.21 V (fs).
   * - R5
     - CM-to-DM judged as mean + 3 sigma of dB values: one nearly perfect sample inflates sigma.
     - Every one of 300 samples must hold.
     - cm_to_dm row in the CI run; tests/test_cmdm.py runs the cmdm deck on a stand-in with known
       unequal gains (0.5 and 0.45 in both orders give -26.02 dB; opposite gains 0 dB).
     - Worst of 300 samples -39.5 dB on the schematic and -39.7 dB extracted (sim at tt, --samples 300).
       The test passes.
   * - R6
     - L_S with the drain capacitance resonates near 4.7 GHz and raises the effective n k to about 0.9
       at ff_cold; mu and a 2 GHz bin both pass an oscillating circuit.
     - func kicks the amplifier in DM and CM and prints no gain on a slow ring-down or a spur above
       -40 dBc.
     - func bench at every corner in the CI run; tests/test_func.py on synthetic signals.
     - Extracted, every corner: DM ring-down 47.2-48.8 dB, CM 48.6-58.6 dB, worst spur -80.0 dBc
       (ss_cold), gain printed.
   * - R7
     - Source resistors at the circuit temperature: at 85 C a true 4.0 dB reads 3.5 dB.
     - Source resistors noiseless in the bench, their noise added at 290 K in measure/nf.py.
     - tests/test_nf.py: a 50 ohm source into 50 ohm through ngspice and nf.py at 27, 85 and -40 C.
     - Reads F = 1 + T/290: 3.09, 3.49 and 2.56 dB. The review's 3.44 dB at 85 C is an arithmetic slip,
       since 1 + 358.15/290 gives 3.49 dB.
   * - R8
     - Transformer model without capacitance: 30 fF between windings moves the input by -4 mS, and a
       20 nH coil self-resonates within the mu band.
     - 5 fF/nH to the substrate and 20 fF between windings in the lumped model.
     - sim ac, noise and stab at tt with `--at winding=0.5`, 1 and 2.
     - See the table below. mu stays at or above 1.43 and S11 moves from -10.9 to -9.8 dB.
   * - R9
     - Dots at sp and xp give Y_in = g_m(1+A)(1+n k): about 15 ohm and S11 near -5 dB.
     - Pin map p1 = sp, p2 = vss, s1 = dp, s2 = xp, K > 0.
     - tests/test_lumped.py; the fault xfmr_dots_reversed (tests/faults/) in the CI run.
     - The test passes. With xtp's secondary reversed, S11 reads -5.75 dB at tt (Re(Z_in) 37.5 ohm),
       so the s11 row fails and the faults check passes.
   * - R10
     - Function gain divided by the source EMF reads 6 dB under the AC gain.
     - Gain is DFT of V(outp,outn) over DFT of V(rfp,rfn) at 2.0 GHz over the same periods.
     - func against ac's gain_2g_db at tt (sim, schematic).
     - 18.794 dB (func) against 18.792 dB (ac).
   * - R11
     - The bias copied the primary's 92 mV dc drop with a poly resistor, so M1's current followed the
       coil model and the poly corner. At 0.35x dc resistance M1 drew 4.26 mA at tt.
     - xfmr has a dc-resistance parameter (rdc, 0.3 to 1.0 of the 2 GHz loss). The replica's source
       is held at the mean of V(sp) and V(sn) by an error amplifier (doc/bias-loop.md).
     - op bench and its bias_hold row (change of M1's current from 1.0x to 0.3x within 10 %) at every
       corner in the CI run; ac, noise and headroom at 0.3x and 1.0x at tt and ss_hot_rh (sim).
     - bias_hold: +5.5 to +7.6 % on the schematic and +5.6 to +7.8 % extracted over the five corners.
       M1 draws 2.74-3.26 mA (schematic) and 2.61-3.43 mA (extracted) over corners and rdc. See the
       table below.
   * - R12
     - Buffer noise a third of F-1: the mirror sink added as much as the follower.
     - The sinks are 400 ohm poly resistors; the follower bias resistors doubled.
     - Per-source .noise table at tt and ss_hot, 1 and 2.5 GHz (noise deck copy with a one-point
       noise analysis, schematic).
     - Sinks now 0.7-1.9 % of the amplifier's output noise, against as much as the followers before.
       The buffer as a whole is 14-29 % (table below), about 0.12 of F-1 at 1 GHz.
   * - R13
     - The bias holds current, not g_m: at ss_hot g_m falls 13 % and F-1 rises 0.48 at 1 GHz.
     - Margin from R12 and from halving the gate-bias resistors' noise (RGA/RGB 5.8 k, RBA/RBB 7.7 k).
     - nf row at every corner in the CI run.
     - Worst NF 3.51 dB on the schematic and 3.48 dB extracted, both at ss_hot, against 3.96 dB in the
       first cut and the 3.6 dB (schematic) and 3.8 dB (extracted) budgets.
   * - R14
     - Drawn capacitance eats the S11 margin: +20 fF on dp/dn costs 0.6 dB at ss_cold.
     - Drains strapped inside a cross-coupled quad; MIM bottom plate on sp/sn (doc/layout.md).
     - Every row on the extracted core in the CI run, beside the schematic figure (README).
     - Extracted dp and dn wiring 25.7 fF a side, against the 10 fF budget, 16.7 fF of it to the
       device's own source (doc/layout.md). S11 loses 0.8-1.6 dB: ss_cold -8.68 dB extracted
       against -9.50 dB on the schematic, which misses the -9 dB budget and holds the -8 dB row. Every
       other row moves by less than 0.5 dB except the bias loop's gain margin (41.5 to 31.9 dB at tt,
       through 9 fF between the eo and rs tracks).
   * - R15
     - mu's least value is the sweep's 20 GHz edge, where the lumped coils stop holding.
     - mu is shown against frequency at every corner.
     - `make plots`: doc/plots/mu_corners.png from the stab runs at every corner (extracted core).
     - mu falls steadily above the band in DM and CM at every corner. Least values at 20 GHz: 1.36
       (ss_hot_rh) to 1.58 (ff_cold); in the band mu stays above 3.
   * - R16
     - CM-to-DM samples only device mismatch, while the coils, bondwires and pads are identical lumps.
     - A fixed asymmetry run.
     - cmdm at tt, samples 0, with one side's L_P and L_S +1 %, its Q -5 % and its pad +5 % (10 fF on
       sp), each alone and all three (copy of the cmdm deck run by ngspice as signoff runs it).
     - All three: -27.3 dB. L +1 % alone -37.9 dB, Q -5 % alone -44.1 dB, pad +5 % alone -30.5 dB. A
       10 fF pad imbalance alone uses the row's whole -30 dB, so the pads and their bond pads must be
       drawn as mirror images.
   * - R17
     - IIP3 from one level: the IM3 slope is not 3:1.
     - The slope is shown at -35, -30, -25 and -20 dBm per tone; the row stays at -30 dBm.
     - ip3 deck copies at each level, run by ngspice as signoff runs it, tt, schematic.
     - IM3 -65.6, -58.7, -49.3 and -37.8 dBc; IIP3 -2.7, -0.7, -0.4 and -1.1 dBm. From -30 dBm up the
       slope is 3.1:1; at -35 dBm the IM3 bin nears the simulation's floor and reads high.
   * - R18
     - The IP cannot be instantiated outside signoff.
     - `make ip` writes build/ip/tabrix_ip.spice, every leaf as a subckt (extracted core by default,
       VIEW=schematic for xschem's), with no include left; ip/example.sp is the README's testbench.
     - `make example`, part of `make test` and so of CI; tests/test_ip_netlist.py.
     - The example prints gain_db = 18.84 dB at 2 GHz at tt on the extracted core (the ac bench reads
       18.88 dB with 1 Mohm beside its bias source), inside the 12-25 dB that the target demands.
   * - R19
     - Extraction renames devices, so probes of @m...[gm] void the benches.
     - Benches probe nets only; headroom and loop are command benches that read every MOS of
       $SIGNOFF_NETLIST; op-point probes moved to records/gainx.sp.
     - Every bench on the extracted core in the CI run.
     - Every bench ran on the extracted core at every corner (sim) and in the CI run. records/gainx.sp
       runs with --schematic only. The model bench calibrates from port currents and nets of the
       block benches only (benches/model_blocks.sp, model_half.sp), so it runs on the extracted core.
   * - R20
     - LVS fails on the core's ideal elements, so the layout fault could not be caught.
     - core.sch holds kit devices only: the wire-load capacitors and RGPA/RGPB are gone.
     - tests/test_core_netlist.py; lvs in signoff/core.toml; the fault gate_crossing_same_side.
     - The test passes; lvs matches 28 devices and 10 ports; with the patch the faults check reports
       the fault caught by lvs.
   * - R21
     - Sense resistors carried the replica current: 51 uA through 5 kohm put the replica source 0.26 V
       above V(sp).
     - V(sp) and V(sn) reach the error amplifier's gate through 9.6 k each and carry no dc current.
     - op bench, bias_hold row, every corner.
     - See R11.
   * - R22
     - A bias loop's stability and start-up are invisible to stab, ac and func.
     - loop (Tian probe at the gate of MJ) and startup benches with their rows at every corner and at
       rdc 0.3 and 1.0; func reads power from 800 ns (doc/bias-loop.md).
     - loop_pm, loop_gm, startup_settle and startup_supply_settle rows in the CI run;
       tests/test_loop.py (stand-in loop with a hand-derived T) and tests/test_startup.py.
     - Extracted, every corner and dc resistance: phase margin 91.8 deg at least, gain margin 30.2 dB
       at least (ff_cold), crossover 3-19 MHz. M1 settles by 662 ns and the supply by 682 ns
       (ss_hot_rh); func reads power from 800 ns. Both tests pass.
   * - R23
     - IIP2 on an odd-only model cannot fail.
     - Each half of the model carries a2 and a3 in its channel current and b2 and b3 in its
       follower, from a two-tone block bench of the core and buffer at the same corner
       (benches/model_half.sp). measure/ip2.py fails when either output alone has no IM2 bin 20 dB
       over the simulation's floor.
     - tests/test_model.py: the compiled model with a2 of 0.11 and 0.09 A/V^2 (both orders) and of
       0.12 and 0.08 against the hand-computed IIP2, and an odd-only model; tests/test_ip2.py.
       iip2 bench, 300 mismatch samples at tt in the CI run.
     - The hand figure is met within 0.2 dB (14.18 against 14.36 dBm); the odd-only model fails as
       it must. CI run: the least IIP2 of the 300 samples is +30.4 dBm (stretch
       row, at least +30 dBm; +33.7 dBm before the core's wiring was redrawn). In 19 samples the
       halves cancel and the figure is the floor's bound, above +60 dBm.
   * - R24
     - The capacitance-only extraction hid the core's wiring resistance: 53.6 ohm from ga (gb) to the
       60 finger gates and 4.0 ohm from sp (sn) to the sources, so NF at ss_hot read 4.54 dB on the
       RC netlist. Also 5.4 fF from dp to ga, no dummies, and a guard ring in li tied at one point.
     - Gate straps with m1 buses contacted at every finger and fed from both ends, source and drain
       columns on m2 so that no m1 crosses a strap, a source strap per group, dummies, the ring
       strapped in m1 (doc/layout.md). core.toml judges core_nf on `parasitics = "rc"`.
       signoff/tabrix.toml stays on capacitance only, because its transients take hours on the RC
       netlist, and `make rc` runs ac, noise, stab, cmdm and model on it. A layout fault with one
       poly contact per strap is caught by core_nf.
     - `make wiring` (measure/wiring.py; tests/test_wiring.py: a four-terminal ladder worked by
       hand, both sides in both orders, missing port, garbled line). CI run of core.toml with the
       fault gate_strap_one_contact. `make rc` and `make noise-split` (measure/noisesplit.py;
       tests/test_noisesplit.py). The table of sources below.
     - Gate wiring 4.59 / 4.90 ohm, source 1.80 / 1.92 ohm, dp-ga 6.72 / 6.78 fF (a / b side),
       so none of the 2 ohm, 1 ohm and 2 fF budgets is met: Magic lumps each finger's gate poly at
       the centre of its channel (2.3 ohm a side alone), each source contact is 185 ohm (1.2 ohm a
       side), and the drain-gate fringe sits in the fingers (doc/layout.md). make rc: NF 2.81 dB at
       tt and 3.60 dB at ss_hot (budget 3.6 dB), S11 worst -8.99 dB at ss_cold (budget -9 dB
       missed, row -8 dB met), every binding row met at every corner. NF on RC is 0.11-0.15 dB
       above the capacitance-only figure (CI run), which the 0.1 dB aim misses; the three misses
       stand in signoff/pending. CI run: the fault reads 4.09-5.71 dB over the corners, over the
       4.0 dB row at every one.
   * - R25
     - The model row agrees by construction: it compares gain at 2 GHz, where the model's port
       parameters are read (0.04 dB). Over the band the least gain differs by 0.14 dB and NF by
       0.16 dB.
     - Two rows of the project's on the model bench, at every corner: the largest gain difference
       between model and transistors over 1.0-2.5 GHz at most 0.5 dB (model_band_gain), and the
       largest NF difference at most 0.3 dB (model_band_nf), on one frequency grid
       (measure/viewband.py).
     - sim model at each corner, core on its capacitance-only extraction. tests/test_viewband.py:
       known curves in both orders, NF compared in dB, unequal grids, a sweep short of the band, a
       missing column, file or garbled line.
     - Met at every corner, the largest difference at 1 GHz each time. model_band_gain: 0.14 dB at
       tt, 0.15 ss_hot, 0.21 ss_hot_rh, 0.16 ss_cold, 0.09 ff_cold. model_band_nf: 0.16 dB at tt,
       0.16 ss_hot, 0.15 ss_hot_rh, 0.13 ss_cold, 0.19 ff_cold. The model carries the 2 GHz values
       of the follower's input conductance and the channel noise (doc/datasheet.md). The tests pass.
       On the redrawn core (CI run, capacitance only) the rows read at most 0.21 and 0.19 dB, and on
       its RC extraction (`make rc`) at most 0.21 dB (ss_hot_rh) and 0.18 dB (ff_cold), with the
       2 GHz gain error at most 0.06 dB.
   * - R26
     - Common mode passes at about unity (CM to CM about -1 dB at 2.4 GHz), so an imbalance of the
       input network is converted: one pad 10 fF larger gave -31.8 dB at tt.
     - The datasheet states the matching that the row needs (Matching of the input network). The
       redrawn core also runs sp and sn, and ga and gb, through the same surroundings, which the
       first repaired drawing did not (doc/design-notes.md, Layout).
     - record cmdm on the record top with pad_p, pad_n (extra farads on one pad) and bond_p, bond_n
       (bondwire inductance in nH), `--samples 0`, tt, capacitance-only extracted core; once with
       300 mismatch samples and pad_n = 5 fF. tests/test_records.py: the imbalance parameters are
       off by default and the record top then equals the amplifier.
     - No imbalance: -56.3 dB (-38.6 dB on the first repaired drawing). Pad +10 fF: -31.4 dB on
       rfp's side, -30.8 dB on rfn's. Pad +5 fF: -37.7 and -36.5 dB. Bondwire +5 %: -38.5 and
       -38.3 dB. Pad +5 fF with 300 mismatch samples: worst -33.0 dB. The pads must match within
       5 fF (2.5 %) and the bondwires within 5 %. CM to CM -1.0 dB.
   * - R27
     - The includable netlist's names clash: a testbench with its own buffer got "redefinition ...
       ignored" and no output, and a testbench's .param rdc changed the coils.
     - ip/netlist.py names every subckt but tabrix tabrix_NAME and makes winding and rdc
       parameters of tabrix; it refuses input it cannot rename safely. The README states the
       pin order, the ground, the inputs' dc level, ibias's compliance and the hsa need.
     - tests/test_ip_netlist.py (renaming on small cases, one test per refused input),
       tests/test_ip_testbench.py (ngspice on the generated netlist: a testbench with its own
       buffer, core and global rdc, winding; two instances at rdc 0.3 and 1.0), `make example` in CI.
     - The clashing testbench gets the example's gain within 0.01 dB; the two instances' input dc
       levels stand in the ratio 0.318 (test window 0.30-0.34). Without hsa the followers' V_th
       moves 43 mV and the example's gain by 0.01 dB (tt, extracted core). The tests pass.
   * - R28
     - A low-gain switch across xp and xn does not conduct: its channel sits at V(x), 0.82-1.19 V
       over the corners, so with its gate at vdd V_GS - V_th is about -0.08 V at tt, -0.09 V at
       ss_cold and -0.20 V at ff_cold.
     - The shunt is ac-coupled: a MIM from each of xp and xn (24 x 24 um, 1.15 pF, top plate on x)
       into a 12 ohm poly half and a 10 um switch, the two switches in series on the axis, their
       channel held at vss through 19 kohm of poly and their gates fed from low_gain through
       4.8 kohm. The switches see the whole supply at every corner.
     - Rows low_gain_step (6-10 dB below high gain at 2 GHz), low_gain_s11, low_gain_mu and
       low_gain_nf at every corner and low_gain_iip3 at tt, on the ac, noise, stab and ip3 benches
       with at = {low_gain = 1}; function_low_gain on the func bench, whose tone goes on after
       low_gain rises; shunt_off_load and shunt_off_cost on the shunt_off bench (the extraction
       against a copy with the shunt's MIMs taken out). All in the CI run, capacitance-only cells.
       `make wiring` compares the two halves piece by piece on the RC netlist
       (measure/shunt_wiring.py, tests/test_shunt_wiring.py).
     - Met at every corner in the CI run at 4dc472c but one row: step 6.60 dB (ss_hot) to 8.46 dB
       (ss_cold), S11 at most -9.82 dB (ss_hot_rh), mu at least 1.30, NF at most 4.85 dB (ss_hot),
       IIP3 +6.21 dBm at tt, the tone 10.17-11.07 dB after the switch, off load 27.4-30.1 fF a side.
       The off shunt costs 0.39-0.56 dB at 2.5 GHz against 0.3 dB, and that row stands in
       signoff/pending with three attempts in doc/design-notes.md (Low-gain mode). High gain still
       meets every row (least gain 16.10 dB at ss_hot, 0.18 dB under the drawing before). On the RC
       view the step is 5.32 dB at ss_hot and 5.62 dB at ss_hot_rh (make rc) and low-gain IIP3 at tt
       +1.75 dBm (make ip3-rc), both pending (low-gain-rc-step, low-gain-rc-iip3). The halves'
       series wiring matches within 0.4 % (50.09 and 49.90 ohm), but the switches' drain nets carry
       6.37 and 5.70 fF (pending shunt-mirror).
   * - R29
     - Power-down by ibias = 0 leaves about 0.24 mA: eo keeps its charge with no discharge path
       but leakage, so MJ goes on feeding the replica's source, and a 1 Mohm beside the ibias
       source keeps every mirror at a few percent.
     - power_down drives four NMOS switches (MSI 1 um on ibias, MSE, MSB and MSG 0.42 um on eo, vb
       and vbg) that pull the bias to vss whatever ibias does.
     - powerdown bench at every corner in the CI run: from normal operation, power_down rises with
       ibias still driven at 50 uA from a supply of its own, the current into vdd is read 10 us later
       (row powerdown_current, at most 10 uA), and after power_down falls M1's current and the
       supply current must settle within 1 % in 1 us (rows wake_settle, wake_supply_settle). Each
       switch left out in turn, on the schematic (doc/design-notes.md, Power-down). No planted
       fault.
     - Met at every corner in the CI run at 4dc472c: 3.8-13.6 nA into vdd 10 us after power_down
       rises (ss_hot_rh worst), M1 within 1 % in 296-479 ns and the supply in 316-523 ns after it
       falls (ss_hot_rh slowest). Left out in turn (tt, ss_hot): MSI 217 and 521 uA, MSE 162 and
       36.5 uA, MSB 6.0 and 6.3 uA, MSG 7.7 and 4.4 uA, so all four stay. The start-up rows read as
       before (587 and 607 ns at ss_cold).
   * - R31
     - Low-gain NF and a 10 dB step cannot both hold: at ss_hot F - 1 is 1.23 in high gain, and a
       10 dB step multiplies the followers' share by 10 and the load's by 3.2, for 6.4-7.6 dB.
     - The step is held to 6-10 dB and NF to 8 dB in low gain. The drawn step is 6.6-8.5 dB over
       the corners.
     - low_gain_nf at every corner in the CI run (noise bench at low_gain = 1).
     - Met at every corner in the CI run at 4dc472c: NF in low gain 2.69 dB (ff_cold) to 4.85 dB
       (ss_hot, where the step is 6.60 dB). At ss_cold, with the largest step (8.46 dB), it reads
       3.01 dB. On the RC view at ss_hot NF is 5.00 dB for a 5.32 dB step.
   * - R30
     - The buffer's own row at -1.5 dB fails as built. A follower with a 400 ohm sink gains about
       -1.1 dB (g_m R 7.6), and C_B against the gate takes another 0.5 dB: the model cards give
       -1.80 to -2.37 dB over the corners.
     - The buffer's row is at least -2.6 dB, from 265 ohm per side into 150 fF per side over
       1.0-2.5 GHz. Lower sinks are no way to it (300 ohm costs 1.9 mW, over the power budget).
     - signoff/buffer.toml, row buffer_gain at every corner on the drawn buffer's RC extraction with
       the wells' junctions (benches/buffer_gain.sp, vbg fed 46.9 uA as MP2 feeds it at tt); the
       schematic for comparison with `--schematic`.
     - Met at every corner: -2.05 dB tt, -2.27 dB ss_hot, -1.95 dB ss_hot_rh, -1.72 dB ss_cold,
       -2.19 dB ff_cold (schematic -1.85, -2.04, -1.72, -1.54, -2.03 dB). The drawn buffer loses
       0.16-0.23 dB to its wiring and wells (CI run).
   * - R32
     - The deep n-well junction leaves the extracted buffer. Magic's sky130 technology has no device
       for a p-well in a deep n-well and keeps only an area overlap of 120 aF/um^2, so each output
       loses about 37 fF of its 55 fF junction. The kit's pw2dn diode cannot stand in, since LVS
       cannot match it and its model stops the supply-ramp transient.
     - layout/wells.py sizes the kit's pw2dn junction (tt) from each drawn p-well's area and
       perimeter at 1.2 V of reverse bias, takes off Magic's overlap and adds the rest as a linear
       capacitor to vdd, in both the RC and the capacitance-only netlist of the buffer. Both
       configurations name that netlist as the buffer's `extracted`.
     - tests/test_wells.py (known junction on a stand-in kit, bias and order, garbled and missing
       inputs, and the drawn buffer's wells against the areas and perimeters of Magic's own
       extraction).
     - 36.51 fF added at outp and at outn (153.01 um^2, 53.98 um, 54.88 fF at 1.2 V, 18.36 fF in
       Magic's netlist) and 14.85 fF at fr. The capacitor is linear and sized at tt, and the kit's
       spread would move it by about -9 fF at ff and +9 fF at ss. The tests pass.
   * - R33
     - A subckt parameter would silently void the rdc rows: a bench's global .param after the
       include no longer reaches the coils.
     - netlist/tabrix.spice keeps winding and rdc as global parameters, which every bench sets
       after the include; only the includable netlist turns them into parameters of tabrix.
     - tests/test_top_rdc.py: netlist/tabrix.spice with stand-in leaves and `.param rdc=` after
       the include, the input's dc level for 1 mA.
     - The input reads the bondwire plus rdc times the primary's loss to 1e-4 (10.524 mV at 0.3,
       31.415 mV at 1.0). With rdc moved onto the top's subckt line as a trial, the test failed.
   * - R34
     - Two corner dependences were unstated. The pad reads 200 fF only at tt (210 fF at ss_cold,
       221 fF at ss_hot, from its junctions), and the coils' and bondwires' loss resistors have no
       temperature coefficient (about +0.05 dB of NF at ss_hot by estimate).
     - The datasheet states both (Corner dependences). The lumped models take tc1 on every loss
       resistor, 0 by default, and the record top passes it as metal_tc, 0 by default.
     - `signoff run signoff/esd_pad.toml`, row pad_cap at every corner (the drawn pad's
       capacitance-only extraction at 2 GHz, largest of 0.078, 0.086 and 0.095 V).
       `signoff sim records/records.toml wide --corner ss_hot` with metal_tc 0 and 0.003, on the
       capacitance-only extracted core. tests/test_pad_cap.py (stand-in junctions with the largest
       at either end of the range, missing cell), tests/test_lumped.py (loss at 85 C 1.174 times that
       at 27 C with tc1 0.003 in each winding and the bondwire, unchanged with 0),
       tests/test_records.py (metal_tc reaches both bondwires and primaries, defaults equal the
       models').
     - Drawn pad: 188.8 fF at tt, 210.1 fF at ss_hot and ss_hot_rh, 198.6 fF at ss_cold, 166.1 fF at
       ff_cold, each at 0.078 V and within 0.5 fF of the reading at 0.086 V. The schematic pad with
       its 73 fF estimate of pad metal read 199.8, 221.0, 209.6 and 177.2 fF at 0.086 V; Magic gives
       the drawn m5 pad 61.7 fF. At ss_hot, metal_tc 0.003 moves the most NF from 3.47 to 3.60 dB
       and the least port gain from 16.43 to 16.26 dB, so the cost is 0.13 dB of NF, more than the
       estimate. The tests pass.
   * - R35
     - The drains ended inside the quad: dp and dn were labelled between the rows, where the gate
       lines, source bands and capacitor plates closed every way out, so their route to the coils was
       neither drawn nor extracted.
     - dp and dn rise on two m3-m5 stacks beside the axis and run down in m5 to the bottom edge, where
       the secondaries connect. Every port sits at the edge it serves (doc/layout.md, Floorplan).
     - `make wiring` (dp-ga and dp's wiring capacitance include the route); ac on the RC core at
       ss_cold; core_nf in the CI run.
     - The route adds about 7 fF a drain: dp 38.1 fF, dp-ga 7.09 fF, dn-gb 6.87 fF. S11 on RC at
       ss_cold reads -8.84 dB against -8.99 dB before (row -8 dB met, budget -9 dB missed and listed
       in signoff/pending). Taking dp-ga out of the netlist alone gives -9.41 dB, dp-dn alone
       -9.10 dB. core_nf at ss_hot 3.60 dB, as before.
   * - R36
     - The halves were not mirror images: drain wiring 2.18 against 4.01 ohm, xp 7.65 against
       9.31 fF, cmdm with no mismatch -40.5 dB on the RC core.
     - Both nets of each crossing pair pass through the same cuts; the loads sit B B A A and the
       risers over them come in mirror pairs.
     - `make wiring` (measure/wiring.py prints each pair's mismatch beside its target;
       tests/test_wiring.py: hand-worked ladder, sides swapped, missing net, open drain, garbled
       line). cmdm with `--samples 0` at tt on the RC copy of signoff/tabrix.toml and on signoff/tabrix.toml.
     - Resistance apart by 2.73 % (gate), 0.52 % (source), 2.41 % (drain), target 5 %; capacitance
       by 0.22 % (ga/gb), 0.12 % (sp/sn), 0.73 % (dp/dn), 0.03 % (xp/xn), target 2 %. cmdm with no
       mismatch -50.8 dB on RC and -50.3 dB capacitance-only (target -50 dB).
   * - R37
     - The replica was one lone finger, sensed at the capacitor plates: M1 carried 2.765 mA on the RC
       core against 2.878 mA capacitance-only at tt (-3.9 %).
     - MR is two 1.75 um fingers with a dummy at each end, fed 100 uA (MP3 doubled, R0 halved, MJ
       doubled); Kelvin taps from the pair's source bars feed RSA and RSB, and rs has its own line to
       MEA's gate.
     - op at tt on both views; loop and startup at tt, ff_cold and ss_hot_rh, rdc 0.3 and 1.0; the
       CI run at every corner.
     - V_GS at the fingers agrees within 1 mV, but M1 reads 2.817 against 2.878 mA (-2.1 %, target
       1 %, listed in signoff/pending): the load strips' contact heads and the vdd wiring take 36 mV
       off xp on RC, and M1's g_ds turns that into current. Loop and start-up rows met (CI run).
   * - R38
     - The guard ring reached vss through one stack and one 75 um m3 riser, 13.7 ohm to each side's
       bulk.
     - The ring is strapped in m1 all round, in m2 along both sides and in m3 along the bottom to
       the vss port, with two m3 risers from its top corners.
     - RC netlist, resistance from vss to the bulk nodes.
     - 7.1 ohm; the substrate under the ring sets the rest.
   * - R39
     - The gate and source budgets cannot be met by wires: the 1.75 um fingers and their contacts take
       1.96 ohm of the gate's 2 ohm and 1.16 ohm of the source's 1 ohm.
     - The analysis stands in doc/layout.md; 1.0 um fingers were drawn once (four groups of 52) and
       not kept. The budgets stay listed, with the buffer's share of F-1 and dp's capacitance.
     - make wiring, ac at ss_cold and core_noise at ss_hot on both RC netlists.
     - 1.0 um: gate 2.89 / 3.15 ohm, source 2.30 / 2.42 ohm, S11 -8.95 dB, NF 3.86 dB (3.69 dB at
       M1's current), against 4.59 / 4.90 ohm, 1.80 / 1.92 ohm, -8.99 dB and 3.60 dB with 1.75 um.
   * - R40
     - The datasheet described a view that does not ship: dc table, power and IIP3 came from the
       capacitance-only run while the IP carries the RC core; ibias read 0.982 V at ss_hot on RC; IIP3
       stood as +1.18, +0.99 and -2.18 dBm in three documents; nine prose figures were stale.
     - Record runs on both views (`make records`, `make ip3-rc`) and doc/figures.toml, from which
       `make figures` (doc/tables.py --figures) writes every figure table of README and datasheet.
       The README's ibias compliance covers both views at every corner.
     - tests/test_tables.py (figure tables from run logs and report.json, missing and garbled
       runs); `make records` and `make ip3-rc` at this layout.
     - The RC core's -2.18 dBm at -30 dBm per tone is a numerical floor, not distortion: its IM3 rises
       2.2 dB per dB from -30 to -24 dBm against 3.25 for capacitance-only (previous drawing). On this
       drawing the RC core reads -1.79 dBm at -30 dBm and +0.46 dBm at -24 dBm, against +1.15 and
       +0.54 dBm capacitance-only (make records, make ip3-rc). The IIP3 row stays as specified.
   * - R41
     - One layout gave two RC netlists: 5,768 resistors through signoff/core.toml, 5,911 through the
       RC copy of signoff/tabrix.toml, with nominal CM to DM 2.5 dB apart.
     - signoff's analog kind runs Magic with `extresist simplify off`, the models kind without it.
       Every RC consumer now reads build/extracted/core.spice (core.toml's `extracted`, the RC copies,
       make wiring, make ip); a 'tool:' row in signoff/pending records the difference.
     - `make shipped` after the sign-off in CI (ip/check_shipped.py; tests/test_ip_shipped.py:
       identical netlists, a changed value, a missing device or file).
     - The IP's core matches the core_nf run card for card at every corner, the buffer the
       buffer_gain run and the pads the ac run (CI run).
   * - R42
     - Corners could not be reproduced from the IP alone: a user needed 13 include lines from a run
       folder, and `.lib ... ss` gave typical resistors and capacitors.
     - `make ip` writes build/ip/tabrix_corners.lib, a section a corner, taken from signoff's own
       bench headers and checked against signoff/tabrix.limits.toml.
     - tests/test_ip_corners.py; `make example` runs the example at tt and ss_hot from the library.
     - Example gain 18.39 dB at tt and 17.15 dB at ss_hot (both within 12-25 dB, CI run).
   * - R43
     - The buffer's RC extraction is too slow for the amplifier's transients: Magic's network holds
       5,073 resistors among 482 nodes, and func at tt did not finish in signoff's 30 minutes.
       Thinned to 2,110 resistors it still took 19 min 23 s.
     - signoff/tabrix.toml simulates the buffer's capacitance-only extraction with the same wells, as
       it does the core. signoff/buffer.toml judges the buffer on RC, `make rc` runs the RC rows with
       the RC core and buffer, and the IP ships the RC buffer.
     - func at tt on the capacitance-only buffer (sim); CI's whole time; `make rc`.
     - func at tt took 5 min 15 s (function 18.53 dB). The whole of CI took 28 min 7 s on a clean
       clone, most of it the iip2 bench, whose 300 per-sample block benches run about 35 % longer
       with the drawn buffer's 60 fingers than with its two schematic devices.
   * - R44
     - Net labels on the buffer's p-wells moved the outp port onto the well, so the RC netlist reached
       outp through the well's kilohms and the buffer row read -3.23 dB at tt.
     - The wells' nets go in a cell property that extraction ignores, and only the ports are labels.
     - buffer_gain at tt on the RC extraction.
     - -2.05 dB at tt.
   * - R45
     - The kit's bare pad carries an m4 plate under its m5, which adds 19.8 fF from pad to vss and
       takes the pad to 229.9 fF at ss_hot, over the 225 fF row. A grounded shield under the whole pad
       would give 495.6 fF at tt.
     - The pad is m5 only, with the kit's 60 um x 70 um opening and nothing under it.
     - signoff/esd_pad.toml, row pad_cap at every corner; planted fault pad_shield (an m4 shield on
       vss under the pad), caught by the row.
     - 188.8 fF at tt and 210.1 fF at ss_hot (CI run); the fault is caught.
   * - R46
     - The core's noise bench took the pads and the buffer from their schematics, so once the ideal
       pad capacitor left esd_pad.sch, core_nf would have been judged on bare diodes and without the
       drawn buffer.
     - benches/core_noise.sp includes the buffer's RC netlist with its wells and the pad's extraction.
     - core_nf in the CI run; `make shipped` checks the IP's buffer and pads against their runs.
     - See the results table for core_nf at every corner.
   * - R47
     - tests/test_esd_pad.py could never fail: pytest.approx's default absolute tolerance covers any
       value in farads, and its deck placed no pad once the netlist was a real subckt.
     - The deck places the pad and the test compares in femtofarads.
     - tests/test_esd_pad.py.
     - The drawn pad reads 188 fF at tt, within the test's 5 %. The test passes.
   * - R48
     - Low-gain IIP3 and model agreement stood for capacitance-only cells; the shipped RC view reads
       +1.75 dBm, and the cards read its low-gain gain 0.88-1.39 dB low.
     - Modes table and Behavioural model give both views.
     - make ip3-rc; make touchstone.
     - Documents only.
   * - S1
     - M1's gate poly is absent from every simulated netlist (no gate resistance in the kit's models,
       capacitance-only extraction). With 5 um fingers contacted at one end it moved NF from 3.93 to
       4.14 dB at ss_hot.
     - 1.75 um fingers contacted at both ends, about 0.65 ohm a side. It is carried by a recorded run.
     - noise at ss_hot with 0.65 ohm in series with each M1 gate (copy of the noise deck run by ngspice
       as signoff runs it).
     - ss_hot NF 3.511 to 3.520 dB on the schematic and 3.480 to 3.489 dB on the extracted core
       (+0.009 dB), so the C-only netlist reads 0.009 dB low.

Winding capacitance (R8)
------------------------

sim ac, noise and stab at tt with `--at winding=0.5`, 1 and 2.

============  ========  ========  ================  ========  =======
Winding C     Gain min  S11 max   Re(Z_in) 1.6 GHz  NF max    mu min
============  ========  ========  ================  ========  =======
0.5x          17.69 dB  -10.95    99.2 ohm          2.744 dB  1.435
1x            17.67 dB  -10.41    92.3 ohm          2.732 dB  1.445
2x            17.55 dB  -9.85     81.5 ohm          2.717 dB  1.458
============  ========  ========  ================  ========  =======

Coil dc resistance (R11)
------------------------

sim ac, noise and headroom with `--at rdc=0.3` and 1, schematic.

=========  ====  ========  ========  ========  ========  =========
Corner     rdc   Gain min  S11 max   NF max    Headroom  M1 (op)
=========  ====  ========  ========  ========  ========  =========
tt         1.0   17.67 dB  -10.41    2.73 dB   0.300 V   2.880 mA
tt         0.3   18.00 dB  -10.23    2.62 dB   0.267 V   3.052 mA
ss_hot_rh  1.0   18.35 dB  -10.34    3.27 dB   0.132 V   2.813 mA
ss_hot_rh  0.3   18.68 dB  -10.16    3.14 dB   0.132 V   2.977 mA
=========  ====  ========  ========  ========  ========  =========

func at tt: power 16.65 mW at 1.0x and 16.99 mW at 0.3x, gain 18.79 and 19.06 dB, DM ring-down 48.4 and
52.0 dB. At ss_hot_rh: 15.23 and 15.59 mW, 19.17 and 19.44 dB, DM ring-down 49.4 and 52.0 dB. No spur
above -77 dBc in any of the four runs.

Output noise by source (R12)
----------------------------

Share of the amplifier's own output noise at the differential output (source resistors excluded),
schematic.

=======================  ========  ==========  ============  ==============
Source                   tt 1 GHz  tt 2.5 GHz  ss_hot 1 GHz  ss_hot 2.5 GHz
=======================  ========  ==========  ============  ==============
M1A, M1B                 51.7 %    54.1 %      50.3 %        52.6 %
loads RLA, RLB           18.2 %    9.9 %       18.4 %        9.5 %
followers MFA, MFB       11.7 %    23.4 %      15.1 %        26.9 %
sinks RKA, RKB           0.7 %     1.5 %       1.1 %         1.9 %
follower bias RBA, RBB   1.2 %     0.6 %       1.3 %         0.6 %
primary loss             11.1 %    1.2 %       9.3 %         0.9 %
secondary loss           0.1 %     1.4 %       0.1 %         1.2 %
bondwires                3.7 %     5.4 %       3.1 %         4.3 %
gate bias RGA, RGB       0.9 %     1.6 %       0.8 %         1.3 %
bias and the rest        0.6 %     0.9 %       0.5 %         0.8 %
=======================  ========  ==========  ============  ==============

Output noise by source on the RC core (R24)
-------------------------------------------

Share of the amplifier's own output noise at the differential output (source resistors excluded), on
the RC extraction at ss_hot: `make rc`, then `make noise-split`, which reruns the noise bench's deck
with one point at each band edge and every generator kept.

=======================  ============  ==============
Source                   ss_hot 1 GHz  ss_hot 2.5 GHz
=======================  ============  ==============
M1A, M1B                 49.0 %        51.0 %
gate wiring              2.6 %         2.3 %
source wiring            1.6 %         1.4 %
drain and load wiring    0.6 %         0.4 %
other core wiring        0.7 %         0.4 %
loads RLA, RLB           15.7 %        6.2 %
gate bias RGA, RGB       0.2 %         0.3 %
followers MFA, MFB       14.5 %        28.4 %
sinks RKA, RKB           1.1 %         2.1 %
follower bias RBA, RBB   1.4 %         0.6 %
primary loss             8.6 %         0.5 %
secondary loss           0.2 %         1.6 %
bondwires                3.0 %         3.8 %
pads                     0.0 %         0.0 %
bias and the rest        0.8 %         1.2 %
=======================  ============  ==============

The wiring's own noise is 5 % of the total. It costs more than that in NF (0.07 dB for the gate
wiring and 0.11 dB for the source wiring at ss_hot, from runs with each net's pieces shorted in turn),
because the source wiring also degenerates M1.
