import math
import os
import sys
from pathlib import Path

# signoff starts the script from the project root, and Python puts only benches/ on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sparam_post  # noqa: E402
from lna_meas import mixed_mode, network_from_raw, read_raw  # noqa: E402
from model_bench import BenchError, Decks, fit_linear, write_model  # noqa: E402


def bench(decks: Decks) -> dict:
    # TRANSISTORS
    decks.run("macro_sparam", decks.prepare("model_macro_sparam.sp"))
    macro = {state: mixed_mode(network_from_raw(read_raw(decks.folder / "macro_sparam" / f"macro_{state}.raw")))
             for state in ("high", "low")}
    decks.run("sparam", decks.prepare("sparam.sp"))
    transistors = sparam_post.measure(decks.folder / "sparam")

    # LINEAR FIT AND MODEL RUN
    # The fit sees the macro's own pins; the comparison runs both views in the bench's fixture.
    write_model(decks.folder, fit_linear(macro))
    decks.run("model_sparam", decks.prepare("sparam.sp", model=True))
    model = sparam_post.measure(decks.folder / "model_sparam")

    figures = {
        "gain_step_db": model["gain_step_db"],
        "s21_band_error_db": sparam_post.band_s21_error_db(decks.folder / "model_sparam", decks.folder / "sparam"),
        "transistor_gain_step_db": transistors["gain_step_db"],
        "model_s21_high_db": model["s21_high_db"],
        "model_s21_low_db": model["s21_low_db"],
        "transistor_s21_high_db": transistors["s21_high_db"],
        "transistor_s21_low_db": transistors["s21_low_db"],
    }
    for name, seconds in decks.times.items():
        figures[f"{name}_run_s"] = seconds
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return figures


def main() -> int:
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise BenchError(f"{key} is not set")
        decks = Decks(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]))
        figures = bench(decks)
    except Exception as error:
        print(f"model_linear_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
