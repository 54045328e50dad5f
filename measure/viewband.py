"""Largest gain and NF difference between two views of the amplifier over a band."""

import numpy as np

import nf
import wrdata
from wrdata import InputError

LOW = 1.0e9
HIGH = 2.5e9
RSOURCE = 50.0
TREF = 290.0


def curves(folder):
    """Gain (dB) and NF (dB) against frequency from the check deck's records in one run folder."""
    path = folder / "check_ac.txt"
    gain_frequency, columns = wrdata.read(path, "frequency", ["gain"])
    gain = wrdata.require_real(path, "gain", columns["gain"])

    path = folder / "check_noise.txt"
    noise_frequency, columns = wrdata.read(path, "frequency", nf.COLUMNS)
    values = [wrdata.require_real(path, name, columns[name]) for name in nf.COLUMNS]
    try:
        noise_db = nf.noise_figure_db(*values, RSOURCE, TREF)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    return {"gain": (gain_frequency, gain), "nf": (noise_frequency, noise_db)}


def largest_difference(first, second, low=LOW, high=HIGH):
    """(|difference|, frequency) at the worst point of two (frequency, values) curves, which must
    share one grid that reaches both band edges."""
    frequency, values = first
    other_frequency, other_values = second
    if len(frequency) != len(other_frequency) or not np.allclose(frequency, other_frequency,
                                                                 rtol=1e-9, atol=0):
        raise InputError(f"frequency grids differ ({len(frequency)} and {len(other_frequency)} points)")

    # A sweep that stops short of an edge would hide the band's ends.
    tolerance = 1e-6
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if not inside.any():
        raise InputError(f"no point between {low:.6g} and {high:.6g} Hz")
    reached = frequency[inside]
    if abs(reached[0] - low) > tolerance * low or abs(reached[-1] - high) > tolerance * high:
        raise InputError(f"the sweep does not reach both band edges, {low:.6g} and {high:.6g} Hz")

    difference = np.abs(values[inside] - other_values[inside])
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(reached[worst])


def band_errors(model_folder, transistor_folder, low=LOW, high=HIGH):
    """{name: value} of the model's largest gain and NF differences from the transistors."""
    model = curves(model_folder)
    transistors = curves(transistor_folder)
    figures = {}
    for name in ("gain", "nf"):
        try:
            error, frequency = largest_difference(model[name], transistors[name], low, high)
        except InputError as failure:
            raise InputError(f"{name} of {model_folder} and {transistor_folder}: {failure}") from None
        figures[f"band_{name}_error_db"] = error
        figures[f"band_{name}_error_hz"] = frequency
    return figures
