"""Datasheet plots from a signoff run folder: python3 -m upmix.plots build/signoff/upmix/spec doc/"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, settle, tones

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def spectrum(runs, out):
    time, columns = tones.read_wave(runs / "sideband" / "tt" / "sideband.txt", 50e-9, 250e-9, names=["out_diff"])
    frequencies = np.arange(2.30e9, 2.50e9 + 1, 5e6)
    levels = [tones.db(max(abs(tones.tone(time, columns["out_diff"], f, 50e-9, 250e-9)), 1e-9) / 1e-3) for f in frequencies]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequencies / 1e9, levels, bottom=-120, markerfmt=" ")
    axes.set(xlabel="frequency (GHz)", ylabel="dB re 1 mV peak", ylim=(-100, 40),
             title="Differential output at the PA input, code 7, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out / "sideband_spectrum.png", dpi=100)


def codes(runs, out):
    figure, (gain, duty) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        values = measure.figures(runs / "codes" / corner / "command.log")
        cg3 = [values[f"cg3_db_{code}"] for code in range(8)]
        fitted = [values[f"model_cg3_db_{code}"] for code in range(8)]
        shares = [values[f"duty_{code}"] for code in range(8)]
        live = [code for code in range(8) if shares[code] >= 0.005]
        line, = gain.plot(live, [cg3[code] for code in live], "o-", label=corner)
        gain.plot(range(8), fitted, "x--", color=line.get_color())
        duty.plot(range(8), shares, "o-", label=corner)
    gain.set(xlabel="code", ylabel="cg3 (dB)", title="cg3, transistors (o) and model (x)")
    duty.axhline(1 / 6, color="grey", linestyle="--")
    duty.set(xlabel="code", ylabel="effective duty", title="Effective conduction")
    duty.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "codes.png", dpi=100)


def startup(runs, out):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2))
    for panel, (name, ramp_end) in zip(panels, settle.RAMPS.items()):
        for corner in CORNERS:
            time, columns = tones.read_wave(runs / "startup" / corner / f"startup_{name}.txt",
                                            names=[settle.SUPPLY_COLUMN, settle.PIN_COLUMN])
            line, = panel.plot(time * 1e9, columns[settle.SUPPLY_COLUMN], label=corner)
            panel.plot(time * 1e9, columns[settle.PIN_COLUMN], ":", color=line.get_color())
        panel.set(xlabel="time (ns)", ylabel="V", xlim=(0, ramp_end * 1e9 + 60), ylim=(0, 1.4),
                  title=f"{name} ns ramp")
    panels[1].legend(fontsize=8, loc="lower right")
    figure.suptitle("Start-up: vdd_f (solid) and the vdd pin (dotted), whole circuit", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=100)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m upmix.plots RUN_SPEC_FOLDER OUTPUT_FOLDER")
    runs, out = Path(arguments[0]), Path(arguments[1])
    spectrum(runs, out)
    codes(runs, out)
    startup(runs, out)


if __name__ == "__main__":
    main(sys.argv[1:])
