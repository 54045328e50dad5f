Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. Each row below is a fault they could show with a concrete case, the fix taken into the design,
and the test or run that now covers it. Results of those runs are in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Buffer DC-coupled to x: with R_L 300 ohm and 3 mA, V(x) is 0.62 V at ss_hot_rh, the follower's
       sink falls into triode and the gain row fails at ss.
     - High
     - Each follower is AC-coupled (C_B, gate biased from vbg through res_generic_po) and sits in a
       deep n-well with its body on its source.
     - headroom bench and its own row, every corner.
   * - R2
     - Gain to x taken as R_L/Z_in leaves out the transformer's current gain 1/(1-n k), so a model
       written from it reads about 7 dB low.
     - High
     - Gain to x is g_m(1+A) R_L Z_N; R_L chosen again.
     - ac prints the gain to x beside g_m(1+A) R_L; the model's known-answer test (not built yet).
   * - R3
     - At L = 0.15 um, r_o near 500 ohm lowers R_in to about 77 ohm and S11 to about -9 dB.
     - Medium
     - M1 at 0.18 um; G_in includes g_ds.
     - ac prints Re(Z_in) at 1.6 GHz at every corner.
   * - R4
     - Corners paired poly resistance the wrong way: ss, hot, res low has 2.4 dB less gain than the
       corner that was run.
     - High
     - Five corners: tt, ss_hot (res low), ss_hot_rh (res high), ss_cold, ff_cold; the other crossings
       run once outside CI.
     - The locked corners; the crossings record (not run yet, listed as pending).
   * - R5
     - CM-to-DM judged as mean + 3 sigma of dB values: one nearly perfect sample inflates sigma.
     - Medium
     - Every one of 300 samples must hold.
     - cm_to_dm row; tests/test_cmdm.py on a stand-in with known unequal gains.
   * - R6
     - L_S with the drain capacitance resonates near 4.7 GHz and raises the effective n k to about 0.9
       at ff_cold; mu and a 2 GHz bin both pass an oscillating circuit.
     - High
     - func kicks the amplifier in DM and CM and prints no gain on a slow ring-down or a spur above
       -40 dBc.
     - func bench at every corner; tests/test_func.py.
   * - R7
     - Source resistors at the circuit temperature: at 85 C a true 4.0 dB reads 3.5 dB.
     - High
     - Source resistors noiseless in the bench, their noise added at 290 K in measure/nf.py.
     - tests/test_nf.py: 50 ohm into 50 ohm reads F = 1 + T/290 through ngspice.
   * - R8
     - Transformer model without capacitance: 30 fF between windings moves the input by -4 mS, and a
       20 nH coil self-resonates within the mu band.
     - Medium
     - 5 fF/nH to the substrate and 20 fF between windings in the lumped model.
     - ac, noise and stab at 0.5x and 2x, recorded.
   * - R9
     - Dots at sp and xp give Y_in = g_m(1+A)(1+n k): about 15 ohm and S11 near -5 dB.
     - High
     - Pin map p1 = sp, p2 = vss, s1 = dp, s2 = xp, K > 0.
     - tests/test_lumped.py; ac's Re(Z_in).
   * - R10
     - Function gain divided by the source EMF reads 6 dB under the AC gain.
     - Medium
     - Gain is DFT of V(outp,outn) over DFT of V(rfp,rfn) at 2.0 GHz over the same periods.
     - func against ac at 2 GHz, recorded.
   * - S1
     - M1's gate poly is absent from every simulated netlist (the kit's models have no gate
       resistance and the extraction is capacitance only). With 5 um fingers contacted at one end it
       adds about 20 ohm a gate, which moved NF from 3.93 to 4.14 dB at ss_hot (noise bench, schematic,
       sizes of attempt 4 in doc/design-notes.md).
     - High
     - M1 is drawn as 60 fingers of 1.75 um. The schematic carries each gate's poly resistance as a
       noisy resistor from the finger geometry (2.6 ohm). The layout must keep that resistance in the
       netlist it signs off.
     - nf row with the resistor in place; tests/test_core_netlist.py; the layout rule stands with
       layout-core in signoff/pending.
