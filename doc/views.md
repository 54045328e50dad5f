# Views for RF tools and xschem

Besides the includable netlist (README.md, Using the IP), Tabrix comes as Touchstone files for RF
simulators and as an xschem symbol with a testbench. Both are made from build/ip/tabrix_ip.spice, the
view that the datasheet describes: the RC extractions of the core and the buffer, the
capacitance-only extraction of the pads, and the lumped transformers and bondwires.

## Touchstone files

`make touchstone` simulates the IP netlist at every corner in both gain modes and writes these files
into build/touchstone/. They are generated and not committed.

| File | Content | Reference |
|---|---|---|
| tabrix_CORNER_MODE.s4p | single-ended four-port, 0.1-6 GHz in 50 MHz steps | 50 ohm at each port |
| tabrix_CORNER_MODE.s2p | differential two-port S_dd over 0.1-6 GHz, and its noise parameters over 1.0-2.5 GHz in 50 MHz steps | 100 ohm |
| summary.md | the figures at 2 GHz and the checks below, a row for each file pair | |

CORNER is tt, ss_hot, ss_hot_rh, ss_cold or ff_cold (the sections of tabrix_corners.lib). MODE is
high, with low_gain at vss, or low, with low_gain at vdd. power_down is at vss in both.

| Port of the .s4p | Pin | Port of the .s2p |
|---|---|---|
| 1 | rfp | 1 (rfp - rfn) |
| 2 | rfn | 1 |
| 3 | outp | 2 (outp - outn) |
| 4 | outn | 2 |

The network is the amplifier with the next stage's 150 fF on each of outp and outn, so the load
capacitance is inside the files and must not be added again. The amplifier is biased as on the
benches: 50 uA into ibias (with 1 MOhm from vdd beside the source), vdd from the corner, winding=1
and rdc=1. Every port reaches its pin through a dc block, so the ports do not move the bias.

### Format

The files use the version 1 syntax of Touchstone (option line `# Hz S RI R 50`, or `R 100` for the
two-port), real and imaginary parts. A two-port point is one line in the order S11 S21 S12 S22, and a
four-port point is four lines, one matrix row each. We chose this pair over one Touchstone 2.0 file
with `[Mixed-Mode Order]` because version 1 files are read by nearly every RF simulator and network
analysis package, while support for the 2.0 keywords varies from tool to tool. The .s4p keeps the
mode conversion, and a tool that works in mixed mode converts it itself with the pairs (1, 2) and
(3, 4). The .s2p holds the differential two-port against 100 ohm, which is S_dd of the .s4p (a
common-mode reference of 25 ohm goes with it), and it carries the noise block, which version 1
allows in two-port files only. Each noise line gives the frequency, NF_min in dB, the magnitude and
angle in degrees of Gamma_opt against 100 ohm, and R_n divided by 100 ohm.

### Writing and reading the files

The files are made with scikit-rf (skrf 2.3.0, which .ci/run installs), and measure/touchstone.py
holds the steps. The measured four-port becomes an skrf.Network against 50 ohm. Network.se2gmm with
two differential ports converts a copy of it to mixed mode against 100 ohm differential and 25 ohm
common-mode references, and S_dd is the first two ports of the result. skrf orders the mixed-mode
ports D1 D2 C1 C2 and forms D1 from ports 1 (+) and 2 (-) and D2 from ports 3 (+) and 4 (-), which is
the pin order of the .s4p. The fitted noise parameters are given to the two-port with
Network.set_noise_a, and Network.write_touchstone writes both files with 13 significant digits for
S, six decimals for NF_min, |Gamma_opt| and R_n / 100 ohm, and four for the angle.

Every file is read back with skrf.Network as soon as it is written. S, NF_min, Gamma_opt and R_n must
match what was written to within half a unit of the last printed digit. The R_n column is also
checked as printed, so a file whose R_n is in ohm rather than divided by 100 ohm fails. The summary
gives the largest difference in units of that rounding, which cannot exceed 1 in a file that passed.
A file that fails this or any later check of its run is removed from build/touchstone.

A colleague reading the files needs no project code. For example, at tt in high gain:

```python
import numpy as np
import skrf

two_port = skrf.Network("build/touchstone/tabrix_tt_high.s2p")
at = np.argmin(abs(two_port.f - 2e9))
print(20 * np.log10(abs(two_port.s[at, 1, 0])))  # S21dd, 10.16 dB

# skrf interpolates noise onto the network's frequencies (NaN outside 1.0-2.5 GHz),
# so resample onto the noise frequencies to see the file's own values
noise = two_port.copy()
noise.resample(two_port.noise_freq)
print(noise.nfmin_db[20], noise.rn[20], abs(noise.g_opt[20]))  # 2.12 dB, 39.2 ohm, 0.330 at 2 GHz

four_port = skrf.Network("build/touchstone/tabrix_tt_high.s4p")
four_port.se2gmm(p=2)  # D1 D2 C1 C2 against 100 and 25 ohm
```

### How the S-parameters are taken

ip/touchstone/network.sp drives each of the four ports in turn through 50 ohm, with the other three
ended in 50 ohm, and records the voltage and the current at every port. With the four runs as the
columns of V and I, S = (V - Z0 I)(V + Z0 I)^-1 with Z0 = 50 ohm (measure/nport.py). skrf builds
networks from S, Z or Y but not from such port runs, so this step is the project's own. With equal
real references at the four ports, skrf's mixed-mode matrix is S_mm = M S M^T, where the rows of M
are (1, -1, 0, 0), (0, 0, 1, -1), (1, 1, 0, 0) and (0, 0, 1, 1), each divided by the square root
of 2. tests/test_touchstone.py checks the conversion on known four-ports, with one pair swapped.

S21dd is the gain into a 100 ohm differential load, so it lies well below the voltage gain into
150 fF that the datasheet quotes (10.16 dB against 17.61 dB at tt and 2 GHz).

### Noise parameters

ngspice gives noise spectra but no correlations, so the noise parameters come from the noise factor
at seven source impedances. Each source is a pair of equal networks, one on each side, so the
differential source impedance Z_s is twice that of a side and the common mode sees half of a side.

| Source | Each side | Z_s at 2 GHz (ohm) |
|---|---|---|
| 1 | 50 ohm | 100 |
| 2 | 25 ohm | 50 |
| 3 | 100 ohm | 200 |
| 4 | 50 ohm, 4 nH | 100 + j101 |
| 5 | 50 ohm, 1.6 pF | 100 - j99 |
| 6 | 25 ohm, 2 nH | 50 + j50 |
| 7 | 100 ohm, 0.8 pF | 200 - j199 |

For each source the noise factor is found as in benches/noise.sp: the source resistors are
noiseless in the run, and their noise is added at 290 K afterwards from the transfer of each side's
EMF to the output. Z_s is taken from the run itself, as the voltage across the source network over
its current. At every frequency the fit is F(Y_s) = F_min + R_n / G_s |Y_s - Y_opt|^2 with Y_s =
1/Z_s. Multiplied by G_s, this is linear in four coefficients (R_n, F_min - 2 R_n G_opt, -2 R_n B_opt
and R_n |Y_opt|^2), so one least-squares solve gives them (measure/noiseparams.py). skrf carries
noise parameters and computes them for a circuit, but it has no fit to noise factors measured at
several sources, so the fit is the project's own. The tests check it against skrf's noise
parameters of a resistive L-section at 290 K.

Each run checks its results and stops with a message if a check fails:

- The fit must reproduce every one of the seven noise factors to 1e-4 of F.
- The NF at the 100 ohm source, from the fit and from the .s2p as skrf reads it back, must agree
  within 0.01 dB, at each of the 31 frequencies, with benches/noise.sp run on the same netlist,
  corner and mode.
- The four-port put in the setup of benches/ac.sp (+-0.5 V through 50 ohm per side, outputs open
  with their 150 fF, input impedance from rfp's current) must give the ac bench's gain and S11
  within 0.01 dB, at the 31 frequencies that the two share.

### Results

`make touchstone` at every corner in both modes took about 12 minutes while other runs shared the
machine (ac and noise benches included). Writing and reading back the two files of a corner takes
under a second. The figures below are from that run on the IP netlist (RC core and buffer), at
2 GHz, read from the files with skrf, after the CI run at 4dc472c.

| Corner | Mode | S21dd (dB) | S11dd (dB) | S22dd (dB) | Gain into 150 fF (dB) | NF_min (dB) | NF at 100 ohm, fit (dB) | NF at 100 ohm, noise bench (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | high | 10.16 | -14.09 | -24.51 | 17.61 | 2.12 | 2.406 | 2.406 |
| tt | low | 5.58 | -18.70 | -22.38 | 11.44 | 3.27 | 3.468 | 3.468 |
| ss_hot | high | 8.83 | -14.54 | -21.30 | 16.36 | 2.85 | 3.235 | 3.235 |
| ss_hot | low | 4.85 | -16.32 | -21.84 | 11.03 | 4.10 | 4.389 | 4.389 |
| ss_hot_rh | high | 9.37 | -14.43 | -19.35 | 17.40 | 2.69 | 3.108 | 3.108 |
| ss_hot_rh | low | 5.37 | -15.52 | -20.82 | 11.78 | 3.87 | 4.206 | 4.206 |
| ss_cold | high | 11.13 | -13.11 | -23.68 | 18.94 | 1.55 | 1.801 | 1.801 |
| ss_cold | low | 6.42 | -18.48 | -21.09 | 12.44 | 2.43 | 2.606 | 2.606 |
| ff_cold | high | 10.85 | -13.58 | -18.66 | 17.69 | 1.53 | 1.685 | 1.685 |
| ff_cold | low | 5.62 | -23.73 | -16.93 | 11.06 | 2.51 | 2.595 | 2.595 |

At every corner and mode the fit and the file met the noise bench within 1.8e-5 dB and the ac bench
within 2.2e-6 dB, and the fit reproduced the seven noise factors within 1.4e-7 of F. Every file read
back within its rounding. The largest NF at 100 ohm over 1.0-2.5 GHz equals the RC rows of
doc/layout.md in both modes (2.89 dB high and 4.05 dB low at tt, 3.71 and 5.00 dB at ss_hot). In low
gain S21dd falls by 4.0-5.2 dB while the gain into 150 fF, a ratio of port voltages, falls by
5.3-6.6 dB. S21dd also carries the input match, which improves in low gain (S11dd from -14.1 to
-18.7 dB at tt), and the 100 ohm load on the outputs.

## Placing Tabrix in xschem

ip/xschem/tabrix.sym is a black box for the included netlist. Its type is primitive, so xschem writes
the instance from the symbol's format and looks for no schematic behind it, and the subckt itself
comes from tabrix_ip.spice. An instance named xlna is netlisted as

    xlna rfp rfn outp outn ibias lg 0 vdd 0 tabrix winding=1 rdc=1

| Pin | Side of the symbol | Direction |
|---|---|---|
| rfp, rfn | left, top | in |
| outp, outn | right | out |
| ibias, low_gain, power_down | left, bottom | in |
| vdd | top | supply |
| vss | bottom | ground |

The parameters winding and rdc default to 1 and mean what the README's table says. To place Tabrix in
a schematic of your own:

1. Make the symbol visible to xschem, either by adding the folder to the library path in your
   xschemrc (`append XSCHEM_LIBRARY_PATH :/path/to/tabrix/ip/xschem`) or by keeping tabrix.sym
   beside your schematic and starting xschem in that folder.
2. Place tabrix.sym. The instance name must begin with x.
3. Add a code block (code_shown.sym) with `.lib tabrix_corners.lib tt` and `.include
   tabrix_ip.spice`, and put both files beside the netlist that xschem writes.
4. Run ngspice in that folder with a .spiceinit that sets `ngbehavior=hsa`, and keep to the
   testbench rules of the README (vss on node 0, no dc through the source, 50 uA into ibias).

ip/xschem/tabrix_tb.sch is such a testbench. It draws the circuit of ip/example.sp: a floating 100
ohm source (Vs with Rsp and Rsn), 50 uA from vdd into ibias, 150 fF on each output and power_down
at vss. low_gain is driven by Vlg at `{low_gain*vdd}`, and the code block sets `.param low_gain=0`,
so setting it to 1 selects low gain. The testbench prints gain_db, the gain from the input port to
the outputs at 2 GHz.

`make xschem-example` netlists the testbench with xschem into build/xschem_tb/, copies the IP netlist
and the corners library beside it, runs ngspice at tt and fails unless gain_db lies within 12-25 dB.
xschem runs in ip/xschem so that it finds tabrix.sym there, and the target makes $HOME/.xschem
first, so it also runs with an empty HOME. `make test` runs it. In the CI run at 4dc472c it printed 17.58 dB,
the same as `make example` at tt on the same netlist.
