import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.ac import response  # noqa: E402
from meas.linearity import Run, change  # noqa: E402
from meas.raw import MeasError, read  # noqa: E402

FIGURE_SIZE = (5.0, 3.2)

# the settings of the linearity bench's post script in benches/linearity.toml
TONE_HZ = 2.44e9
FRAME_S = 25e-9
SETTLE_S = 10e-9
LEVELS = ["m40", "m36", "m33", "m30"]


def ac_plot(raw_path, out_path):
    frequency, reflection, gain = response(raw_path)
    frequency = frequency / 1e9
    gain = 20 * np.log10(np.abs(gain))
    s11 = 20 * np.log10(np.abs(reflection))

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axis.plot(frequency, gain, label="gain, rfin to rfout")
    axis.plot(frequency, s11, label="S11 at the port")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("ac bench, tt, core, follower and buffer extracted", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out_path)


def wake_plot(raw_path, out_path):
    raw = read(raw_path)
    time = raw.axis("time") * 1e6
    current = -raw.real("i(vsup)") * 1e3

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axis.plot(time, current, color="C0")
    axis.set_ylim(0, 12)
    axis.set_ylabel("supply current (mA)", color="C0")
    other = axis.twinx()
    other.plot(time, raw.real("v(rfout)"), color="C1")
    other.set_ylim(0, 1.2)
    other.set_ylabel("rfout (V)", color="C1")
    axis.set_xlim(0, 1)
    axis.set_xlabel("time (us), enable edge at 0.1 us")
    axis.set_title("wake bench, tt, three blocks extracted (header inrush clipped)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_path)


def linearity_plot(run_folder, out_path):
    def load(label):
        return Run(run_folder / f"linearity_{label}.raw", TONE_HZ, FRAME_S, SETTLE_S, None)

    reference = load("m60")
    power = [reference.power]
    gain_change = [0.0]
    phase_change = [0.0]
    intercepts = []
    for label in LEVELS:
        level = load(label)
        if not level.same_grid(reference):
            raise MeasError(f"{level.path}: not on the time grid of the -60 dBm run")
        ratio, _, intercept = change(level.gain, reference.gain, level.power, reference.power)
        power.append(level.power)
        gain_change.append(20 * np.log10(abs(ratio)))
        phase_change.append(np.degrees(np.angle(ratio)))
        intercepts.append((level.power, intercept))

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axis.plot(power, gain_change, "o-", color="C0", markersize=4, linewidth=0.8)
    axis.set_ylabel("gain change (dB)", color="C0")
    span = max(0.05, 1.3 * max(abs(value) for value in gain_change))
    axis.set_ylim(-span, span)
    other = axis.twinx()
    other.plot(power, phase_change, "s-", color="C1", markersize=4, linewidth=0.8)
    other.set_ylabel("phase change (deg)", color="C1")
    other.set_ylim(min(-1.0, 1.3 * min(phase_change)), 0.5)
    axis.set_xlabel("available power of the tone (dBm)")
    axis.set_title("linearity bench, tt, rfout over the source EMF, three blocks extracted", fontsize=9)
    axis.grid(True, linewidth=0.3)
    lines = ["IIP3 implied (dBm)"] + [f"{level:.0f} dBm: {value:.2f}" for level, value in intercepts]
    axis.text(0.03, 0.05, "\n".join(lines), transform=axis.transAxes, fontsize=7.5,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    figure.tight_layout()
    figure.savefig(out_path)


if __name__ == "__main__":
    if sys.argv[1] == "--linearity":
        linearity_plot(Path(sys.argv[2]), Path(sys.argv[3]))
        sys.exit()

    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    ac_plot(runs / "ac/spec/ac/tt/ac.raw", out / "ac_tt.png")
    wake_plot(runs / "wake/spec/wake/tt/wake.raw", out / "wake_tt.png")
