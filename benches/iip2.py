"""Tabrix IIP2 on the model: one mismatch sample's imbalance and second-order terms, two tones."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import ip2  # noqa: E402
import model as model_bench  # noqa: E402
import modelfit  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    model_bench.add_run_arguments(parser)
    folder, run = model_bench.run_factory(parser.parse_args())

    # the header carries this sample's mismatch into both block benches
    parameters, _ = model_bench.calibrate(run("blocks"))
    card = modelfit.model_card(model_bench.CARD, parameters)
    (folder / "model_card.spice").write_text(card)

    model = run("model")
    model.write("tabrix.spice", model_bench.MODEL_TOP.format(card=model_bench.CARD) + card)
    figures = ip2.measure(model.two_tone(), 2.40e9, 2.44e9, -30.0, 2, 20.0)

    for name, value in figures.items():
        wrdata.figure(name, value)
    mean_a2 = (parameters["a2p"] + parameters["a2n"]) / 2
    wrdata.figure("da2", (parameters["a2p"] - parameters["a2n"]) / mean_a2)
    for name in ("dgm", "drl", "dgb"):
        wrdata.figure(name, parameters[name])


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"iip2: {error}")
