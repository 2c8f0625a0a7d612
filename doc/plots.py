import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# python3 doc/plots.py puts doc/ on the path, so the project root is added for benches and plavro
sys.path.insert(0, str(ROOT))

from benches.curves import read_gain_law, read_record, read_trimmed_gains  # noqa: E402
from benches.gain_law import law_db  # noqa: E402
from plavro.errors import MeasurementError  # noqa: E402

RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("tt_027C_1v80", "ss_085C_1v62", "ss_n40C_1v62", "ff_n40C_1v98")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:purple", "tab:green")))
SIZE = (6.0, 3.5)
DPI = 100


def corner_curves(path, bench):
    record = read_record(path, bench)
    missing = [corner for corner in CORNERS if corner not in record]
    if missing:
        raise MeasurementError(f"{path}: no {bench} block for {', '.join(missing)}")
    return record


def limit(axes, value, text):
    axes.axhline(value, color="black", linestyle=":", linewidth=1.0)
    axes.annotate(text, (1.0, value), xycoords=("axes fraction", "data"), xytext=(-4, 3),
                  textcoords="offset points", ha="right", fontsize=7)


def s11(axes, runs):
    record = corner_curves(runs / "s11_curves.txt", "s11")
    for corner in CORNERS:
        curves = record[corner]
        label = f"{corner}, code {curves.fields['worst_code']}"
        axes.plot(curves.columns["frequency_ghz"], curves.columns["worst_db"],
                  color=COLOURS[corner], label=label)
    limit(axes, -7.0, "-7 dB, every corner")
    limit(axes, -10.0, "-10 dB, typical")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input match, worst trim code at each corner", fontsize=9)
    axes.set_ylim(-32.0, -4.0)
    axes.legend(fontsize=7, ncol=2, loc="lower right")


def noise_figure(axes, runs):
    record = corner_curves(runs / "nf_curves.txt", "nf")
    for corner in CORNERS:
        columns = record[corner].columns
        for code, style in ((0, "-"), (8, "--")):
            axes.plot(columns["frequency_ghz"], columns[f"code{code}_db"], style,
                      color=COLOURS[corner], label=f"{corner}, code {code}")
    limit(axes, 7.0, "7 dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("LNA noise figure (dB)")
    axes.set_title("LNA noise figure, source at 290 K", fontsize=9)
    axes.set_ylim(0.0, 8.0)
    axes.legend(fontsize=6, ncol=4, loc="lower center")


def trim_law(axes, runs):
    table = read_gain_law(runs / "gain_law.txt", "4ghz")
    codes = np.arange(16)
    for corner, gains in table.items():
        axes.plot(codes, gains - gains[8], "o-", markersize=3,
                  color=COLOURS.get(corner), label=corner)
    axes.plot(codes, law_db(codes), color="black", linestyle=":", linewidth=1.0,
              label="20 log((29 + code) / 37)")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("LNA gain against code 8 (dB)")
    axes.set_title("Trim law at 4 GHz", fontsize=9)
    axes.set_xticks(codes)
    axes.legend(fontsize=7, loc="upper left")


def conversion_gain(axes, runs):
    model = corner_curves(runs / "model_gain.txt", "model_gain")
    transistors = read_trimmed_gains(runs / "signoff_values.csv")
    for corner in CORNERS:
        if corner not in transistors:
            raise MeasurementError(f"{runs / 'signoff_values.csv'}: no trimmed gains at {corner}")
        curves = model[corner]
        code = int(curves.fields["trim_code"])
        axes.plot(curves.columns["frequency_ghz"], curves.columns[f"code{code:02d}_db"],
                  color=COLOURS[corner], label=f"{corner}, model, code {code}")
        axes.plot([3.0, 4.0, 5.0], transistors[corner], "o", color=COLOURS[corner], markersize=4)
    axes.plot([], [], "o", color="grey", markersize=4, label="extracted transistors, trimmed")
    limit(axes, 10.0, "10 dB")
    limit(axes, 15.0, "15 dB")
    axes.axvspan(3.0, 5.0, color="grey", alpha=0.08)
    axes.set_xlabel("RF frequency (GHz), 100 MHz IF")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Trimmed conversion gain, model against transistors", fontsize=9)
    axes.set_ylim(0.0, 18.0)
    axes.legend(fontsize=6, ncol=2, loc="lower center")


PLOTS = {
    "plot_s11.png": s11,
    "plot_nf.png": noise_figure,
    "plot_trim_law.png": trim_law,
    "plot_conversion_gain.png": conversion_gain,
}


def main(runs=RUNS, doc=DOC):
    for name, draw in PLOTS.items():
        figure, axes = plt.subplots(figsize=SIZE)
        try:
            draw(axes, runs)
        except MeasurementError as error:
            plt.close(figure)
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        axes.grid(True, linewidth=0.4, alpha=0.5)
        figure.tight_layout()
        figure.savefig(Path(doc) / name, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"wrote {Path(doc) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
