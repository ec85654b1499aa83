import argparse
import os

import numpy as np

from newsa import measure, post


def tone0_spectrum(run_folder, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.environ["SIGNOFF_DIR"] = run_folder
    time, waves = post._load("tone0", ["ph0", "heldp", "heldn", "tap0", "tap1", "tap2", "tap3"], post.STOP["tone0"])
    _, held = post._held(time, waves, 1e-6, 128)
    bins = np.abs(measure.spectrum(held))
    level = 20 * np.log10(np.maximum(bins, 1e-12) / bins[2])
    frequency = np.arange(bins.size) / (128 * post.PERIOD) / 1e6

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.stem(frequency[1:], level[1:], bottom=-120, basefmt=" ", markerfmt=".")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.set_title(f"0 dB setting, 128 held samples, THD {measure.thd_dbc(held, 2):.1f} dBc")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", help="a tone0 run folder of signoff")
    parser.add_argument("output")
    arguments = parser.parse_args()
    tone0_spectrum(arguments.run_folder, arguments.output)


if __name__ == "__main__":
    main()
