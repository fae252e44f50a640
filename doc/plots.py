import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.ac import response  # noqa: E402
from meas.raw import read  # noqa: E402

FIGURE_SIZE = (5.0, 3.2)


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


if __name__ == "__main__":
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    ac_plot(runs / "ac/spec/ac/tt/ac.raw", out / "ac_tt.png")
    wake_plot(runs / "wake/spec/wake/tt/wake.raw", out / "wake_tt.png")
