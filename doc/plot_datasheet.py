#!/usr/bin/env python3

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

USAGE = "usage: plot_datasheet.py SPEC_DIR OUT_DIR [LINEARITY_RUN] [DYNAMIC_RUN]"
ROUTED = "flow/{run}/reports/ihp-sg13g2/kosar_ctrl/base/final_routing.webp.png"


def read_table(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"plot_datasheet: {path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def linearity_plot(profile, title, path):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    dnl_axis.plot(profile["code"], profile["dnl_lsb"], linewidth=0.6)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.plot(profile["code"], profile["inl_lsb"], linewidth=0.8)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    for axis in (dnl_axis, inl_axis):
        axis.set_ylim(-1.0, 1.0)
        axis.grid(True, linewidth=0.3)
    dnl_axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spectrum_plot(spectrum, title, path, sample_rate_khz=250.0):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    frequency = spectrum["frequency_fraction"][1:] * sample_rate_khz
    axis.plot(frequency, spectrum["dbfs"][1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, sample_rate_khz / 2)
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def layout_picture(source, path, width=360):
    image = plt.imread(source)
    height = width * image.shape[0] / image.shape[1]
    figure = plt.figure(figsize=(width / 100, height / 100))
    axis = figure.add_axes([0, 0, 1, 1])
    axis.imshow(image)
    axis.axis("off")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    if len(sys.argv) < 3:
        sys.exit(USAGE)
    spec, output = sys.argv[1], sys.argv[2]
    linearity_run = sys.argv[3] if len(sys.argv) > 3 else "tt_sample_1"
    dynamic_run = sys.argv[4] if len(sys.argv) > 4 else "tt"

    profile = read_table(os.path.join(spec, "linearity", linearity_run, "profile.csv"))
    linearity_plot(profile, f"kosar_model, extracted array, linearity {linearity_run}",
                   os.path.join(output, "dnl_inl.png"))

    spectrum = read_table(os.path.join(spec, "dynamic", dynamic_run, "spectrum.csv"))
    spectrum_plot(spectrum, f"kosar_model, 4096 samples, 124 kHz at 250 kS/s, dynamic {dynamic_run}",
                  os.path.join(output, "spectrum.png"))

    # The flow's own picture of the routed controller, scaled down.
    layout_picture(os.path.join(spec, ROUTED.format(run="tt")), os.path.join(output, "ctrl_layout.png"))


if __name__ == "__main__":
    main()
