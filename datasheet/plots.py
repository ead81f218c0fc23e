import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100
CORNER_STYLES = {"tt": "-", "ss_rlow": "--", "ff_rhigh": ":"}


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(folder, name):
    path = os.path.join(folder, f"{name}.csv")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        fail(f"{path} holds no data")
    header, body = rows[0], rows[1:]
    table = {column: [] for column in header}
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            fail(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        for column, value in zip(header, row):
            table[column].append(value)
    return table


def numbers(values, path):
    result = []
    for value in values:
        try:
            number = float(value)
        except ValueError:
            fail(f"{path} holds {value!r}, which is not a number")
        if not math.isfinite(number):
            fail(f"{path} holds {value!r}")
        result.append(number)
    return result


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, f"{name}.png"), dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def copy_curves(draw, x, table, column, path, label="copy {}"):
    for copy in range(1, 5):
        draw(x, numbers(table[column.format(copy)], path), label=label.format(copy))


# One curve a corner of a figure against temperature.
def corner_curves(axes, table, key, path):
    curves = {}
    for corner, temperature, value in zip(table["corner"], numbers(table["temperature_c"], path), numbers(table[key], path)):
        curves.setdefault(corner, []).append((temperature, value))
    for corner, points in curves.items():
        axes.plot(*zip(*sorted(points)), CORNER_STYLES.get(corner, "-."), marker="o", markersize=3, label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.grid(True)


# IOUT AGAINST TEMPERATURE
def iout_temperature(data, plots):
    table = read_table(data, "iout_temperature")
    figure, axes = plt.subplots(figsize=SIZE)
    corner_curves(axes, table, "iout_ua", "iout_temperature")
    axes.set_ylabel("Iout (uA)")
    axes.legend()
    save(figure, plots, "iout_temperature")


# IOUT AGAINST VDD
def iout_vdd(data, plots):
    table = read_table(data, "iout_vdd")
    supply = numbers(table["vdd_v"], "iout_vdd")
    figure, axes = plt.subplots(figsize=SIZE)
    copy_curves(axes.plot, supply, table, "iout{}_ua", "iout_vdd")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Iout (uA)")
    axes.grid(True)
    axes.legend()
    save(figure, plots, "iout_vdd")


# GM R AGAINST TEMPERATURE
def gm_r_temperature(data, plots):
    table = read_table(data, "gm_r_temperature")
    band = read_table(data, "gm_r_band")
    strong, weak, predicted = (numbers(band[key], "gm_r_band")[0] for key in ("strong", "weak", "predicted"))
    figure, axes = plt.subplots(figsize=SIZE)
    corner_curves(axes, table, "gm_r", "gm_r_temperature")
    axes.axhline(strong, color="grey", linestyle="--", linewidth=0.8, label="strong inversion")
    axes.axhline(weak, color="grey", linestyle="-.", linewidth=0.8, label="weak inversion")
    axes.axhline(predicted, color="grey", linestyle=":", linewidth=0.8, label="sizing's level")
    axes.set_ylabel("gm R of N1")
    axes.legend(fontsize="small")
    save(figure, plots, "gm_r_temperature")


# SUPPLY REJECTION
def supply_rejection(data, plots):
    table = read_table(data, "supply_rejection")
    frequency = numbers(table["frequency_hz"], "supply_rejection")
    figure, axes = plt.subplots(figsize=SIZE)
    copy_curves(axes.loglog, frequency, table, "copy{}_pct_v", "supply_rejection")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Change of Iout (%/V)")
    axes.grid(True)
    axes.legend()
    save(figure, plots, "supply_rejection")


# LOOP GAIN
def loop_gain(data, plots):
    table = read_table(data, "loop_gain")
    frequency = numbers(table["frequency_hz"], "loop_gain")
    gain = [complex(real, imaginary) for real, imaginary in
            zip(numbers(table["real"], "loop_gain"), numbers(table["imaginary"], "loop_gain"))]
    magnitude = [20.0 * math.log10(abs(value)) for value in gain]
    phase = []
    for value in gain:
        angle = math.degrees(math.atan2(value.imag, value.real))
        if phase:
            while angle - phase[-1] > 180.0:
                angle -= 360.0
            while angle - phase[-1] < -180.0:
                angle += 360.0
        phase.append(angle)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    top.semilogx(frequency, magnitude)
    top.axhline(0.0, color="grey", linewidth=0.8)
    top.set_ylabel("Magnitude (dB)")
    top.grid(True, which="both")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both")
    save(figure, plots, "loop_gain")


# START-UP AT THE SLOWEST CONDITION
# The window shows the 1 us ramp and three settle times after it, two
# microseconds at least, so that the event is not lost in the run's length.
def startup_slowest(data, plots, where, settle):
    table = read_table(data, "startup_slowest")
    time = numbers(table["time_us"], "startup_slowest")
    figure, axes = plt.subplots(figsize=SIZE)
    copy_curves(axes.plot, time, table, "iout{}_ua", "startup_slowest", "Iout {}")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Iout (uA)")
    axes.grid(True)
    supply = axes.twinx()
    supply.plot(time, numbers(table["vdd_v"], "startup_slowest"), color="black", linestyle="--", label="VDD")
    supply.set_ylabel("VDD (V)")
    axes.set_xlim(0.0, min(time[-1], 1.0 + max(2.0, 3.0 * settle)))
    axes.set_title(where, fontsize="small")
    lines = axes.get_legend_handles_labels()
    more = supply.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize="small", loc="center right")
    save(figure, plots, "startup_slowest")


def main():
    if len(sys.argv) != 5:
        print("usage: python3 datasheet/plots.py DATA PLOTS WHERE SETTLE_US", file=sys.stderr)
        sys.exit(2)
    data, plots, where, settle = sys.argv[1:]
    settle = numbers([settle], "the settle time")[0]
    os.makedirs(plots, exist_ok=True)
    iout_temperature(data, plots)
    iout_vdd(data, plots)
    gm_r_temperature(data, plots)
    supply_rejection(data, plots)
    loop_gain(data, plots)
    startup_slowest(data, plots, where, settle)


if __name__ == "__main__":
    main()
