import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.samples import MeasureError, column, read_table, sample, sample_instants


def plot_samples(data, image, vdd, settle=5e-6, window=10e-6, fs=5e6):
    table = read_table(data)
    time = column(table, "time")
    src, vout, valid = (column(table, name) for name in ("v(src)", "v(vout)", "v(valid)"))
    instants, _ = sample_instants(time, valid, vdd / 2, settle, fs, window)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    shown = time >= settle
    axes.plot(time[shown] * 1e6, vout[shown], color="0.75", linewidth=0.8, label="VOUT")
    axes.plot(instants * 1e6, sample(time, src, instants), "o", markersize=3, label="source at VALID fall")
    axes.plot(instants * 1e6, sample(time, vout, instants), "s", markersize=3, label="VOUT at VALID fall")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("volts")
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, fontsize=7, frameon=False)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot",
                                     description="Plot a filter transient's samples at the falling edges of VALID.")
    parser.add_argument("data")
    parser.add_argument("image")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    try:
        plot_samples(arguments.data, arguments.image, arguments.vdd)
    except MeasureError as error:
        print(f"measure.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
