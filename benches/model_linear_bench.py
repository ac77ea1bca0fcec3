import os
import sys
from pathlib import Path

# signoff starts the script from the project root, and Python puts only benches/ on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sparam_post  # noqa: E402
from model_bench import BenchError, Decks, fit_linear, macro_runs, with_run_times, write_model  # noqa: E402


def bench(decks: Decks) -> dict:
    # TRANSISTORS
    macro, _ = macro_runs(decks)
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
    return with_run_times(figures, decks)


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
