# =============================================================================
# plots.py    Datasheet curves from the recorded data
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench" / "scripts"))

from wavedata import DataError, main_guard  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
SUPPLY_COLOURS = {2.7: "tab:blue", 3.3: "tab:green", 3.6: "tab:red"}
SIZE = (6.4, 4.0)
DPI = 90


def finish(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def count_against_x(data, path):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        record = data["corners"][corner]["conv64"]
        axis.plot(record["curve_x"], record["ideal"], color="0.6", lw=1, label="64 dC/Cr")
        axis.step(record["curve_x"], record["curve_count"], where="mid", color=COLOURS[corner], lw=1,
                  label="model")
        axis.plot(record["x"], record["count"], "ko", ms=4, label="transistors, extracted integrator")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("x")
    for axis in axes[:, 0]:
        axis.set_ylabel("COUNT, 64 cycles")
    axes[0, 0].legend(fontsize=7, loc="upper left")
    finish(figure, path, f"conv64 at 1 MHz, {data['ci_run']}")


def pressure_error(data, path):
    record = data["corners"]["tt"]["linearity"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(record["pressure_x"], record["pressure_error_pct"], color=COLOURS["tt"], lw=1)
    axis.axhline(1.5, color="0.5", ls="--", lw=0.8)
    axis.axhline(-1.5, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("x")
    axis.set_ylabel("linearized pressure error (% FS)")
    axis.set_title("Pressure error, 1024 cycles, tt, model with stored zero count", fontsize=9)
    axis.grid(alpha=0.3)
    finish(figure, path, f"model bench blocks at tt, {data['ci_run']}")


def inl(data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = data["corners"][corner]["linearity"]
        codes = [count for count, keep in zip(record["count"], record["clear"]) if keep]
        axis.plot(codes, record["deviation"], ".", ms=3, color=COLOURS[corner], label=corner)
    axis.axhline(2, color="0.5", ls="--", lw=0.8)
    axis.axhline(-2, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("COUNT, 1024 cycles")
    axis.set_ylabel("deviation from best line (counts)")
    axis.set_title("INL against code, codes below over range, model", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, path, f"model bench blocks at each corner, {data['ci_run']}")


def zero_count(data, path):
    figure, axis = plt.subplots(figsize=SIZE)
    points = data["zero_grid"]["points"]
    for vdd, colour in SUPPLY_COLOURS.items():
        chosen = sorted((point for point in points if abs(point["vdd"] - vdd) < 1e-6), key=lambda point: point["temp"])
        temps = [point["temp"] for point in chosen]
        axis.plot(temps, [point["fraction"] for point in chosen], "-", color=colour, lw=1,
                  label=f"{vdd:g} V, N dC/Cr")
        axis.plot(temps, [point["count"] for point in chosen], "o", color=colour, ms=4, label=f"{vdd:g} V, COUNT")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("zero count, 1024 cycles")
    axis.set_title(f"Zero count, tt, trim code {data['zero_grid']['trim_code']:g} set at 3.3 V and 27 C, model",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    finish(figure, path, f"zero_grid at tt, {data['hand_runs']}")


def supply(data, path):
    points = sorted(data["supply"], key=lambda point: point["vdd"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([point["vdd"] for point in points], [point["idd_ua"] for point in points], "o-", color="tab:green")
    axis.axhline(350, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("VDDA (V)")
    axis.set_ylabel("IDDA (uA)")
    axis.set_title("Supply current during conversion, tt, 27 C, x = 0.5", fontsize=9)
    axis.grid(alpha=0.3)
    finish(figure, path, f"supply over VDDA at tt, {data['hand_runs']}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("data", nargs="?", default="doc/data/datasheet.json")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args(arguments)

    path = Path(options.data)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    data = json.loads(path.read_text())
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    count_against_x(data, out / "count_against_x.png")
    pressure_error(data, out / "pressure_error.png")
    inl(data, out / "inl.png")
    zero_count(data, out / "zero_count.png")
    supply(data, out / "supply_current.png")


if __name__ == "__main__":
    main_guard(main)
    sys.exit(0)
