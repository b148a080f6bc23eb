import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunDataError(ValueError):
    pass


# READERS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one time column and one column per vector."""
    path = Path(path)
    if not path.is_file():
        raise RunDataError(f"{path} is missing")
    time, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names) or not all(NUMBER.match(word) for word in words):
            raise RunDataError(f"{path}:{number}: expected {2 * len(names)} numbers")
        values = [float(word) for word in words]
        if any(values[2 * k] != values[0] for k in range(len(names))):
            raise RunDataError(f"{path}:{number}: the vectors have different time points")
        time.append(values[0])
        for k, column in enumerate(columns):
            column.append(values[2 * k + 1])
    if len(time) < 2:
        raise RunDataError(f"{path} holds no waveform")
    return time, dict(zip(names, columns))


def read_samples(values_csv, row):
    """Mismatch samples of one row from signoff's values.csv, as {temperature: [values]}."""
    path = Path(values_csv)
    if not path.is_file():
        raise RunDataError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry.get("row") != row:
                continue
            where = re.search(r"temp=(\S+).*sample (\d+)", entry.get("where", ""))
            if not where or not NUMBER.match(entry.get("value", "")):
                raise RunDataError(f"{path}: unreadable sample of {row}: {entry}")
            found.setdefault(float(where[1]), []).append(float(entry["value"]))
    if not found:
        raise RunDataError(f"{path} has no samples of {row}")
    return found


def read_model_frame(path):
    path = Path(path)
    if not path.is_file():
        raise RunDataError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    wanted = ("time_ns", "electrode_0_0_v", "vcom_v")
    if not rows or any(name not in rows[0] for name in wanted):
        raise RunDataError(f"{path} lacks the columns {wanted}")
    try:
        return {name: [float(row[name]) for row in rows] for name in wanted}
    except ValueError as error:
        raise RunDataError(f"{path}: {error}") from None


# PLOTS

def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def hold_plot(run, target):
    rows = [f"holdb{r}" for r in range(16)]
    time, waves = read_wrdata(run / "hold" / "tt" / "hold_rows.txt", ["hold", *rows, "e15_0"])
    time_ns = [t * 1e9 for t in time]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(time_ns, waves["hold"], color="black", label="hold pin")
    for r, name in enumerate(rows):
        axis.plot(time_ns, waves[name], color=plt.cm.viridis(r / 15), linewidth=0.8,
                  label="holdb, rows 0 to 15" if r == 0 else None)
    axis.plot(time_ns, waves["e15_0"], color="tab:red", label="row 15 electrode")
    axis.set_xlim(1.5, 8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Hold edge down the rows, tt, extracted array")
    axis.legend(fontsize=7, loc="center right")
    save(figure, target)


def peak_plot(run, target):
    time, waves = read_wrdata(run / "peak" / "tt" / "peak_currents.txt", ["chain", "star"])
    # The window after the hold pin moves, so the start-up current does not set the scale
    window = [k for k, t in enumerate(time) if 1.5e-9 <= t <= 8e-9]
    if not window:
        raise RunDataError("the supply currents hold no point between 1.5 and 8 ns")
    time_ns = [time[k] * 1e9 for k in window]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    # A source's branch current is negative while it delivers current
    axis.plot(time_ns, [-1e3 * waves["star"][k] for k in window], color="tab:orange",
              label="every stage fed from the pin")
    axis.plot(time_ns, [-1e3 * waves["chain"][k] for k in window], color="tab:blue", label="chained stages")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("VDD current (mA)")
    axis.set_title("Supply current over the Hold edge, tt, extracted array")
    axis.legend(fontsize=8)
    save(figure, target)


def margins_plot(run, target):
    write = read_samples(run / "values.csv", "write_margin")
    read = read_samples(run / "values.csv", "read_snm")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for axis, samples, limit, title in ((axes[0], write, 120, "write margin"), (axes[1], read, 80, "read SNM")):
        for temp, values in sorted(samples.items()):
            axis.hist(values, bins=20, alpha=0.6, label=f"{temp:g} C")
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"{title} (mV)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("samples")
    figure.suptitle("100 mismatch samples, tt, 1.08 V, schematic pixel9t", fontsize=10)
    save(figure, target)


def model_plot(run, target):
    frame = read_model_frame(run / "model" / "tt" / "model_frame.csv")
    time_ms = [t * 1e-6 for t in frame["time_ns"]]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(time_ms, frame["vcom_v"], color="tab:gray", label="VCOM")
    axis.plot(time_ms, frame["electrode_0_0_v"], color="tab:blue", label="electrode, row 0 column 0")
    axis.plot(time_ms, [e - v for e, v in zip(frame["electrode_0_0_v"], frame["vcom_v"])], color="tab:red",
              linewidth=0.8, label="liquid-crystal voltage")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Frame pair with 1 ms displays, model fitted at tt")
    axis.legend(fontsize=7, loc="center right")
    save(figure, target)


PLOTS = {"hold_edge.png": hold_plot, "peak_current.png": peak_plot, "margins.png": margins_plot,
         "model_frame.png": model_plot}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from one signoff run of signoff/tile.toml")
    parser.add_argument("--run", default="build/signoff/tile/spec", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args()
    for name, plot in PLOTS.items():
        plot(args.run, args.out / name)


if __name__ == "__main__":
    main()
