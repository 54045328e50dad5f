"""Parameters of model/tabrix.va from the block benches' records (benches/model_blocks.sp, model_half.sp)."""

import math

import numpy as np

import wrdata
from wrdata import InputError

DRIVE = 0.5
LOAD = 150e-15
PORTS = "sdx"
SIDES = "pn"
CURRENTS = [f"i(va{terminal}{side})" for terminal in ("s", "d", "x", "pad") for side in SIDES]


def point(path, names, frequency):
    """{name: value} at one frequency of a wrdata record; fails when the sweep misses it."""
    scale, columns = wrdata.read(path, "frequency", names)
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise InputError(f"{path}: no point at {frequency:.6g} Hz")
    return {name.lower(): columns[name.lower()][index] for name in names}


def per_half(differential, common):
    """Responses to 1 V on side p alone and on side n alone, from a pair of runs driven with
    +-0.5 V (differential) and +0.5 V on both sides (common)."""
    alone_p = {name: differential[name] + common[name] for name in differential}
    alone_n = {name: common[name] - differential[name] for name in differential}
    return alone_p, alone_n


def core_admittances(folder, frequency):
    """Y[(to, from)] of each half: 'self' from its own port, 'cross' from the other side's port."""
    table = {}
    for port in PORTS:
        runs = {}
        for mode in ("dm", "cm"):
            values = point(folder / f"core_{port}_{mode}.txt", CURRENTS, frequency)
            for name, value in values.items():
                if not np.iscomplexobj(value):
                    raise InputError(f"core_{port}_{mode}.txt: column '{name}' is not complex")
            runs[mode] = values
        alone_p, alone_n = per_half(runs["dm"], runs["cm"])
        for terminal in ("s", "d", "x", "pad"):
            for side, other in (("p", "n"), ("n", "p")):
                own = alone_p if side == "p" else alone_n
                far = alone_n if side == "p" else alone_p
                table[(side, terminal, port, "self")] = complex(own[f"i(va{terminal}{side})"])
                table[(side, terminal, port, "cross")] = complex(far[f"i(va{terminal}{side})"])
    return table


def core_parameters(folder, frequency=2e9):
    omega = 2 * math.pi * frequency
    table = core_admittances(folder, frequency)

    def mean(terminal, port, kind):
        return (table[("p", terminal, port, kind)] + table[("n", terminal, port, kind)]) / 2

    gds = mean("d", "d", "self").real
    gm_side = {side: -table[(side, "d", "s", "self")].real - table[(side, "d", "d", "self")].real
               for side in SIDES}
    gm = (gm_side["p"] + gm_side["n"]) / 2
    if gm <= 0:
        raise InputError(f"the core's transconductance is not positive ({gm * 1e3:.3g} mS)")
    aneg = mean("d", "s", "cross").real / gm
    gs = mean("s", "s", "self").real - gm - gds
    rl_side = {}
    for side in SIDES:
        conductance = table[(side, "x", "x", "self")].real
        if conductance <= 0:
            raise InputError(f"the load conductance of side {side} is not positive")
        rl_side[side] = 1 / conductance
    rl = (rl_side["p"] + rl_side["n"]) / 2
    pad = (table[("p", "pad", "s", "self")] + table[("n", "pad", "s", "self")]) / 2

    parameters = {
        "gm": gm, "aneg": aneg, "gds": gds, "gs": gs,
        "css": mean("s", "s", "self").imag / omega,
        "cssx": mean("s", "s", "cross").imag / omega,
        "csd": mean("s", "d", "self").imag / omega,
        "csdx": mean("s", "d", "cross").imag / omega,
        "cds": mean("d", "s", "self").imag / omega,
        "cdsx": mean("d", "s", "cross").imag / omega,
        "cdd": mean("d", "d", "self").imag / omega,
        "cddx": mean("d", "d", "cross").imag / omega,
        "rl": rl,
        "cx": mean("x", "x", "self").imag / omega,
        "gpad": pad.real,
        "cpad": pad.imag / omega,
        "dgm": (gm_side["p"] - gm_side["n"]) / gm,
        "drl": (rl_side["p"] - rl_side["n"]) / rl,
    }

    # real parts that the model's channel does not carry
    leftover = [
        mean("s", "d", "self").real + gds,
        mean("s", "s", "cross").real + gm * aneg,
        mean("s", "d", "cross").real,
        mean("d", "d", "cross").real,
    ]
    leftover += [mean(to, come, kind) for to in "sd" for come in "x" for kind in ("self", "cross")]
    leftover += [mean("x", come, kind) for come in "sd" for kind in ("self", "cross")]
    leftover += [mean("x", "x", "cross")]
    residual = max(abs(value) for value in leftover)
    return parameters, residual


def buffer_parameters(folder, frequency=2e9):
    omega = 2 * math.pi * frequency
    driven = point(folder / "buffer_in.txt", ["i(vbxp)", "i(vbxn)", "v(outp)", "v(outn)"], frequency)
    loaded = point(folder / "buffer_out.txt", ["v(outp)", "v(outn)"], frequency)
    for name, value in list(driven.items()) + list(loaded.items()):
        if not np.iscomplexobj(value):
            raise InputError(f"buffer record: column '{name}' is not complex")
    sign = {"p": 1.0, "n": -1.0}
    transfer = {}
    inputs = []
    outputs = []
    for side in SIDES:
        drive = sign[side] * DRIVE
        gain = complex(driven[f"v(out{side})"]) / drive
        impedance = complex(loaded[f"v(out{side})"]) / drive
        if impedance == 0:
            raise InputError(f"buffer output {side}: zero impedance")
        output = 1 / impedance - 1j * omega * LOAD
        transfer[side] = gain / impedance
        outputs.append(output)
        # the source's current flows into it, out of the buffer
        inputs.append(-complex(driven[f"i(vbx{side})"]) / drive)
    mean_transfer = (transfer["p"] + transfer["n"]) / 2
    mean_input = sum(inputs) / 2
    mean_output = sum(outputs) / 2
    if mean_output.real <= 0:
        raise InputError("the buffer's output conductance is not positive")
    return {
        "gbi": mean_input.real, "cbi": mean_input.imag / omega,
        "gbt": mean_transfer.real, "cbt": mean_transfer.imag / omega,
        "gbo": mean_output.real, "cbo": mean_output.imag / omega,
        "dgb": (abs(transfer["p"]) - abs(transfer["n"])) / abs(mean_transfer),
    }, mean_output


def noise_parameters(folder, buffer_output, frequency=2e9):
    """Noise current densities per half, from the differential densities of the block bench."""
    psd = {}
    for name in ("s", "d", "x", "out"):
        value = point(folder / f"noise_{name}.txt", ["psd"], frequency)["psd"]
        if np.iscomplexobj(value) or value < 0:
            raise InputError(f"noise_{name}.txt: psd is not a real, non-negative density")
        psd[name] = float(value)
    omega = 2 * math.pi * frequency
    channel = psd["d"] / 2
    return {
        "nch": channel,
        "nsx": max(psd["s"] / 2 - channel, 0.0),
        "nld": psd["x"] / 2,
        "nbuf": psd["out"] / 2 * abs(buffer_output + 1j * omega * LOAD) ** 2,
    }


def shunt_parameters(folder):
    """R_SH and C_SH of the low-gain shunt per half, from the x ports driven in differential mode
    with low gain off (core_x_dm.txt) and on (core_x_dm_low_gain.txt), fitted as a series RC
    over the sweep."""
    names = ["i(vaxp)", "i(vaxn)"]
    scale, high = wrdata.read(folder / "core_x_dm.txt", "frequency", names)
    low_scale, low = wrdata.read(folder / "core_x_dm_low_gain.txt", "frequency", names)
    if len(scale) != len(low_scale) or np.any(np.abs(scale - low_scale) > 1e-6 * scale):
        raise InputError("core_x_dm.txt and core_x_dm_low_gain.txt are not on one sweep")
    for name in names:
        for columns in (high, low):
            if not np.iscomplexobj(columns[name]):
                raise InputError(f"x-port record: column '{name}' is not complex")
    # each side's extra current into the core per volt on its own x node, +0.5 V on p and -0.5 V on n
    admittance = ((low["i(vaxp)"] - high["i(vaxp)"]) - (low["i(vaxn)"] - high["i(vaxn)"])) / (2 * DRIVE)
    if np.any(admittance == 0):
        raise InputError("low gain does not change the x ports' admittance")
    impedance = 1 / admittance
    omega = 2 * math.pi * scale
    resistance = float(np.mean(impedance.real))
    elastance = -float(np.sum(impedance.imag / omega) / np.sum(1 / omega ** 2))
    if resistance <= 0 or elastance <= 0:
        raise InputError(f"the low-gain shunt is no series RC (R {resistance:.4g} ohm, 1/C {elastance:.4g} per F)")
    return {"rsh": resistance, "csh": 1 / elastance}


def tone_phasor(time, values, frequency):
    """Complex amplitude at one frequency, with phase against t = 0 (cos reference)."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def _tone_record(path, names, f1, f2, amplitude, window):
    if amplitude <= 0 or window <= 0 or not 0 < f1 < f2:
        raise InputError("tones, amplitude and window must be positive, f1 below f2")
    time, columns = wrdata.read(path, "time", names)
    step = wrdata.uniform_step(path, time)
    count = wrdata.whole_samples(path, window, step, "window")
    if count + 1 > len(time):
        raise InputError(f"{path}: window of {window:.6g} s does not fit in the record")
    for frequency in (f1, f2, f2 - f1):
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise InputError(f"window of {window:.6g} s does not hold whole periods of {frequency:.6g} Hz")
    picked = {name: wrdata.require_real(path, name, columns[name])[-count - 1:-1] for name in names}
    return time[-count - 1:-1], picked


def _orders(phasor, drive, f1, f2):
    """First-, second- and third-order coefficients from the phasors of a response to sin tones
    of amplitude `drive`: the fundamental and 2 f1 - f2 come as -j, f2 - f1 as +1 (cos)."""
    first = phasor(f1) / (-1j * drive)
    second = phasor(f2 - f1) / drive ** 2
    third = phasor(2 * f1 - f2) / (-1j * 0.75 * drive ** 3)
    return first, second, third


def half_terms(path, f1, f2, amplitude, window, aneg):
    """a2 and a3 of each half's channel current in its gate-source voltage, from two tones of
    `amplitude` on each source (side n in opposite phase) and the drain currents over the last
    `window` seconds, which must hold whole periods of f1, f2 and f2 - f1."""
    if not 0 <= aneg < 1:
        raise InputError(f"boost {aneg} is outside 0 to 1")
    time, currents = _tone_record(path, ["i(vadp)", "i(vadn)"], f1, f2, amplitude, window)
    terms = {}
    boost = 1 + aneg
    for side, sign in (("p", 1.0), ("n", -1.0)):
        current = currents[f"i(vad{side})"]
        first, second, third = _orders(lambda frequency: tone_phasor(time, current, frequency),
                                       sign * amplitude, f1, f2)
        if first.real >= 0:
            raise InputError(f"{path}: side {side}: drain current does not fall as the source rises")
        terms[f"a1{side}"] = first.real
        terms[f"a2{side}"] = second.real / boost ** 2
        terms[f"a3{side}"] = -third.real / boost ** 3
    return terms


def buffer_terms(path, f1, f2, amplitude, window, gbo, cbo):
    """b2 and b3 of each follower's output (Norton) current in its input voltage, from two tones
    of `amplitude` on each input and the output voltages across the buffer's own output
    admittance and the 150 fF load."""
    time, voltages = _tone_record(path, ["v(outp)", "v(outn)"], f1, f2, amplitude, window)
    terms = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        output = voltages[f"v(out{side})"]

        def norton(frequency):
            return tone_phasor(time, output, frequency) * (gbo + 2j * math.pi * frequency * (cbo + LOAD))

        first, second, third = _orders(norton, sign * amplitude, f1, f2)
        if first.real <= 0:
            raise InputError(f"{path}: side {side}: the follower's output does not follow its input")
        terms[f"b1{side}"] = first.real
        terms[f"b2{side}"] = second.real
        terms[f"b3{side}"] = third.real
    return terms


def model_card(name, parameters):
    """A .model card for tabrix_model, one parameter a line."""
    lines = [f".model {name} tabrix_model"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise InputError(f"model parameter {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
