"""Records from the Fourier model, too long for CI: python3 -m upmix.records RUN_SPEC_FOLDER OUTPUT_FOLDER [RUN_NAME]"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, model, tones

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# vdd_f filter of the top level at tt: 17.4 ohm into 32 x 38 pF of MOS decoupling
FILTER_RC = 17.4 * 32 * 38e-12
RIPPLE_AMPLITUDE = 10e-3  # peak, as benches/ripple.sp applies it


def harmonics(parameters, code_entry, orders):
    """Complex harmonics of the differential output of one code, from the model."""
    response = model.code_response(parameters, code_entry)
    return [model.harmonic(response["out_p"] - response["out_n"], k) for k in orders]


def write_table(path, title, source, header, rows):
    lines = [f"# {title}", "", source, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    path.write_text("\n".join(lines) + "\n")


def codes(runs, out, source):
    """cg3 and the sideband gain against code at every corner, transistors and model."""
    rows = []
    for corner in CORNERS:
        values = measure.figures(runs / "codes" / corner / "command.log")
        sideband = measure.figures(runs / "sideband" / corner / "post.log")
        for code in range(8):
            measured = f"{sideband['cg_db']:.2f}" if code == 7 else ""
            rows.append([corner, str(code), f"{values[f'duty_{code}']:.4f}", f"{values[f'cg3_db_{code}']:.2f}",
                         f"{values[f'model_cg3_db_{code}']:.2f}", f"{values[f'model_error_db_{code}']:+.2f}", measured])
    write_table(out / "cg3_codes.md", "cg3 and the sideband gain against code",
                f"Transistor figures and model figures from the codes bench of {source} "
                "(schematic leaves, extracted mixer_core), written by `make records`. cg3 is the 3fLO tone over twice "
                "the DC input, which equals the 2.41 GHz sideband gain of a baseband sine of the same peak, so the model's "
                "cg3 is also its sideband gain. The last column is the sideband bench (code 7, 10 MHz sine).",
                ["corner", "code", "conduction", "cg3 transistors (dB)", "cg3 model (dB)", "model less transistors (dB)",
                 "sideband gain, transistors (dB)"], rows)


def products(runs, out, source):
    """fLO, 5fLO and 2fLO products against the wanted 3fLO tone, per code and corner, from the model."""
    rows = []
    for corner in CORNERS:
        parameters = model.load_parameters(runs / "codes" / corner / "model_parameters.json")
        sideband = measure.figures(runs / "sideband" / corner / "post.log") if (runs / "sideband" / corner / "post.log").exists() else {}
        for entry in parameters["codes"]:
            first, second, third, fifth = harmonics(parameters, entry, (1, 2, 3, 5))
            transistor = f"{sideband['flo_plus_dbc']:.1f}" if entry["code"] == 7 and "flo_plus_dbc" in sideband else ""
            rows.append([corner, str(entry["code"]), f"{tones.db(abs(first) / abs(third)):.1f}", transistor,
                         f"{tones.db(abs(fifth) / abs(third)):.1f}", f"{tones.db(abs(second) / abs(third)):.1f}"])
    write_table(out / "products.md", "Products at the PA input",
                f"Model output harmonics for a DC baseband, relative to the 3fLO tone, from the parameter files of "
                f"{source}. A baseband tone puts each product at k fLO +/- fBB with the same ratio. The transistor "
                "column is flo_plus_dbc of the sideband bench (code 7). Written by `make records`.",
                ["corner", "code", "fLO +/- fBB (dBc)", "fLO + fBB, transistors (dBc)", "5fLO +/- fBB (dBc)",
                 "2fLO from the recorded gates (dBc)"], rows)


def ripple(runs, out, source):
    """Ripple spur against ripple frequency, from the edge modulation of the ripple bench and the filter pole."""
    frequencies = np.logspace(6, 8, 41)
    amplitude = f"{RIPPLE_AMPLITUDE * 1e3:.0f} mV peak"
    figure, axes = plt.subplots(figsize=(6, 3.2))
    rows = []
    for corner in CORNERS:
        values = measure.figures(runs / "ripple" / corner / "post.log")
        duty = measure.figures(runs / "codes" / corner / "command.log")["duty_best"]

        # start and end edges of pulse A at the switch gate, per volt of ripple at the vdd pin
        window = measure.RIPPLE_START, measure.RIPPLE_STOP
        time, columns = tones.read_wave(runs / "ripple" / corner / "ripple.txt", *window)
        starts, ends = measure.pulses(time, columns["v(xdut.xcore.ga_n)"], *window)
        start, end = (measure.phasor(edges, tones.RIPPLE_FREQUENCY) / RIPPLE_AMPLITUDE for edges in (starts, ends))
        pole = 1 / (1 + 2j * math.pi * tones.RIPPLE_FREQUENCY * FILTER_RC)

        def spur(frequency, both=True):
            scale = abs(1 / (1 + 2j * math.pi * frequency * FILTER_RC)) / abs(pole)
            return model.ripple_spur_dbc(duty, start * scale, RIPPLE_AMPLITUDE,
                                         end_sensitivity=(end if both else start) * scale)

        spurs = [spur(f) for f in frequencies]
        axes.semilogx(frequencies / 1e6, spurs, label=corner)
        for f, level in zip(frequencies, spurs):
            if round(math.log10(f) * 4) == math.log10(f) * 4:
                rows.append([corner, f"{f / 1e6:.3g}", f"{level:.1f}"])
        rows.append([corner, "35 (model, every edge moving as the starts)", f"{spur(tones.RIPPLE_FREQUENCY, both=False):.1f}"])
        rows.append([corner, "35 (model, starts and ends)", f"{spur(tones.RIPPLE_FREQUENCY):.1f}"])
        rows.append([corner, "35 (ripple bench, transistors)", f"{values['spur_dbc']:.1f}"])
    axes.axhline(-30, color="grey", linestyle="--")
    axes.set(xlabel="ripple frequency (MHz)", ylabel="spur (dBc)", title=f"{amplitude} supply ripple, model")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "ripple_spur.png", dpi=100)
    write_table(out / "ripple_spur.md", "Ripple spur against frequency",
                f"Model: the start and end edges of pulse A move as they did in the ripple bench's waveforms "
                f"({source}), {amplitude} ({2 * RIPPLE_AMPLITUDE * 1e3:.0f} mV peak to peak) at 35 MHz on vdd, with their own amplitude and phase, and are referred to other "
                f"frequencies through a single pole at the vdd_f filter's tt RC of {FILTER_RC * 1e9:.1f} ns. The tank "
                "is taken as flat within 100 MHz of 3fLO. The rows at 35 MHz compare the model, with the starts alone "
                "and with both edges, against the transistors. Written by `make records`.",
                ["corner", "ripple frequency (MHz)", "spur at 3fLO +/- f (dBc)"], rows)


def lo2(runs, out, source):
    """2fLO at the output against A/B offset and width difference, tt, best code, from the model."""
    parameters = model.load_parameters(runs / "codes" / "tt" / "model_parameters.json")
    entry = parameters["codes"][7]
    samples = len(entry["gate_b"])
    gate_a, gate_b = np.asarray(entry["gate_a"]), np.asarray(entry["gate_b"])
    duty = measure.figures(runs / "codes" / "tt" / "command.log")["duty_best"]
    errors = np.arange(0, 16, 2) * 1e-12
    rows = []
    for kind in ("offset", "width difference"):
        for error in errors:
            shifted = dict(entry)
            step = error / model.PERIOD * samples
            if kind == "offset":
                shifted["gate_b"] = np.interp(np.arange(samples) - step, np.arange(samples), gate_b, period=samples).tolist()
            else:
                shifted["gate_a"] = stretch(gate_a, error / 2 / model.PERIOD * samples).tolist()
                shifted["gate_b"] = stretch(gate_b, -error / 2 / model.PERIOD * samples).tolist()
            second, third = harmonics(parameters, shifted, (2, 3))
            pair = model.lo2_db(duty, error if kind == "width difference" else 0.0, error if kind == "offset" else 0.0)
            rows.append([kind, f"{error * 1e12:.0f}", f"{tones.db(abs(second) / abs(third)):.1f}", f"{pair:.1f}"])
    write_table(out / "lo2_timing.md", "2fLO against A/B timing error",
                f"Model at tt, code 7, from the parameter file of {source}: gate B moved late (offset) or "
                "the pulses widened and narrowed by half the difference each, at mid-swing. The last column is the "
                "switching function alone, before the tank. Written by `make records`.",
                ["error", "size (ps)", "2fLO at the output (dB re 3fLO)", "2fLO of s(t) alone (dB)"], rows)


def stretch(gate, samples):
    """An active-low pulse waveform whose low part is widened by the given number of samples at its end."""
    low = gate < 0.5 * (gate.max() + gate.min())
    index = np.arange(gate.size)
    end = index[low & ~np.roll(low, -1)]
    if end.size != 1:
        raise model.ModelError("the gate waveform does not hold exactly one pulse a period")
    moved = np.where(index > end[0], index - samples, index)
    return np.interp(moved, index, gate, period=gate.size)


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: python3 -m upmix.records RUN_SPEC_FOLDER OUTPUT_FOLDER [RUN_NAME]")
    runs, out = Path(arguments[0]), Path(arguments[1])
    source = f"{arguments[2]}, folder {runs}" if len(arguments) == 3 else f"the run in {runs}"
    out.mkdir(parents=True, exist_ok=True)
    try:
        codes(runs, out, source)
        ripple(runs, out, source)
        products(runs, out, source)
        lo2(runs, out, source)
    except (OSError, KeyError, model.ModelError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
