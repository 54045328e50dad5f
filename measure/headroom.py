import argparse
import sys

import numpy as np

import wrdata
from wrdata import InputError


def device_pairs(path, columns):
    """{device prefix: (vds, vdsat)} for every [vds]/[vdsat] column."""
    found = {}
    for name, values in columns.items():
        for suffix in ("[vds]", "[vdsat]"):
            if name.endswith(suffix):
                wrdata.require_real(path, name, values)
                found.setdefault(name[: -len(suffix)], {})[suffix] = values
    if not found:
        raise InputError(f"{path}: no [vds]/[vdsat] columns")
    pairs = {}
    for device, parts in sorted(found.items()):
        for suffix, partner in (("[vds]", "[vdsat]"), ("[vdsat]", "[vds]")):
            if suffix in parts and partner not in parts:
                raise InputError(f"{path}: {device}{suffix} has no {partner} column")
        pairs[device] = (parts["[vds]"], parts["[vdsat]"])
    return pairs


def main():
    parser = argparse.ArgumentParser(description="Least |vds| - |vdsat| over devices and time.")
    parser.add_argument("file")
    arguments = parser.parse_args()
    path = arguments.file
    time, columns = wrdata.read(path, "time")
    wrdata.uniform_step(path, time)
    margins = {device: float(np.min(np.abs(vds) - np.abs(vdsat)))
               for device, (vds, vdsat) in device_pairs(path, columns).items()}
    worst = min(margins, key=margins.get)
    wrdata.figure("headroom_min_v", margins[worst])
    print(f"worst device: {worst} (of {len(margins)})")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"headroom: {error}")
