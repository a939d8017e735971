"""Codes command bench: the whole circuit stepped through the eight codes, and the Fourier model fed from the same corner."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, tones

ROOT = Path.cwd()
SAMPLES_PER_PERIOD = 1250

# grids of benches/switch_iv.sp
IV_DRAIN = np.linspace(-0.5, 1.5, 81)
IV_SOURCE_OFFSETS = np.linspace(-0.30, 0.20, 11)
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class BenchError(RuntimeError):
    """A simulation or a file of the codes bench that cannot give its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (the codes bench runs under signoff)")
    return value


def write_spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(bench, folder, name, top_level):
    """A deck from a bench file with its own includes replaced by the corner header, the cells and the top level."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")]
    if top_level:
        includes += [ROOT / "spice" / "upmix.spice", ROOT / "benches" / "pa_input.sp"]
    deck = [lines[0]] + [f".include {path}" for path in includes] + body
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(deck, folder):
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = [line for line in text.splitlines() if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", line, re.I)]
    if done.returncode or failed:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {' | '.join(failed[:3]) or 'see ' + log.name}")
    return text


def echoed(text, label, columns):
    """Rows of numbers from the lines that a deck's control loop echoes as 'label value value ...'."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(label + " ")]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"a '{label}' line of the log is not numeric") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"the log holds no table of '{label}' lines with {columns} numbers each")
    return table


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"the log holds no line '{name} = value'")
    return float(found[-1])


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise BenchError(f"benches/pa_input.sp: cannot read the value {text!r}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]


def tank():
    """The PA-input tank of benches/pa_input.sp: 8 nH, the two capacitors in parallel and the loss."""
    values = {}
    for line in (ROOT / "benches" / "pa_input.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("cgate", "ctrim", "ltank", "rloss"):
            values[fields[0]] = spice_number(fields[3])
    if len(values) != 4:
        raise BenchError(f"benches/pa_input.sp: expected cgate, ctrim, ltank and rloss, found {sorted(values)}")
    return {"inductance": values["ltank"], "capacitance": values["cgate"] + values["ctrim"], "resistance": values["rloss"]}


def one_period(time, values, start, stop):
    """The waveform folded onto one LO period from the window start, averaged over the whole periods inside."""
    period = measure.PERIOD
    count = int(round((stop - start) / period))
    grid = start + np.arange(SAMPLES_PER_PERIOD) * period / SAMPLES_PER_PERIOD
    return np.mean([np.interp(grid + k * period, time, values) for k in range(count)], axis=0)


def output_noise(density_on, density_off, conduction):
    """Noise density of the switched core as the time average of its two states: A or B conducts 2D of a period."""
    share = 2 * conduction
    return np.sqrt(share * density_on**2 + (1 - share) * density_off**2)


def device_tables(folder, vcm):
    """Switch current from source to drain against gate, drain and source level, and one foot stack's
    current against gate and drain, from the nested DC sweep (gate inner, drain outer)."""
    path = folder / "switch_iv.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the device tables ({error})") from None
    columns = 2 + len(IV_SOURCE_OFFSETS)
    if data.shape[1] != columns or len(data) % len(IV_DRAIN):
        raise BenchError(f"{path}: expected {columns} columns and whole drain steps, got an array of {data.shape}")
    gate = data[: len(data) // len(IV_DRAIN), 0]
    grid = data[:, 1:].reshape(len(IV_DRAIN), len(gate), columns - 1)
    switch = -np.transpose(grid[:, :, :-1], (2, 1, 0))
    foot = grid[:, :, -1].T
    return ({"gate": gate.tolist(), "drain": IV_DRAIN.tolist(), "source": (vcm + IV_SOURCE_OFFSETS).tolist(),
             "current": switch.tolist()},
            {"gate": gate.tolist(), "drain": IV_DRAIN.tolist(), "current": foot.tolist()})


def parameters(folder, load):
    table = measure.switch_table(folder)
    time, columns = tones.read_wave(folder / "codes.txt", measure.code_window(0)[0], measure.code_window(7)[1])
    codes = []
    for code in range(8):
        start, stop = measure.code_window(code)
        codes.append({"code": code,
                      "gate_a": one_period(time, columns["v(xdut.xcore.ga_n)"], start, stop).tolist(),
                      "gate_b": one_period(time, columns["v(xdut.xcore.gb_n)"], start, stop).tolist(),
                      "vbb": tones.average(time, columns["bb_diff"], start, stop)})
    vbb = float(np.mean([code.pop("vbb") for code in codes]))
    vcm = float(environment("SIGNOFF_VCM"))
    switch_iv, foot_iv = device_tables(folder, vcm)
    return {"corner": environment("SIGNOFF_CORNER"), "lo_frequency": tones.LO_FREQUENCY,
            "vcm": vcm, "vbb": vbb, "r_source": 50.0,
            "tank": dict(tank(), c_out=float(np.interp(vcm, *load["c_out_curve"].T))), "g_feet": load["g_out"],
            "c_pin": load["c_pin"], "switch_iv": switch_iv, "foot_iv": foot_iv,
            "c_out_curve": {"voltage": load["c_out_curve"][:, 0].tolist(), "capacitance": load["c_out_curve"][:, 1].tolist()},
            "gate_coupling": dict(zip(("gate", "switch_drain", "switch_source", "foot_drain"), load["coupling"].T.tolist())),
            "switch_table": {key: table[key].tolist() for key in ("gate", "hi", "mid", "lo")},
            "codes": codes}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    write_spiceinit(folder)
    try:
        core = simulate(compose("core_load.sp", folder, "core_load", top_level=False), folder)
        load = {name: printed(core, name) for name in ("g_out", "c_pin")}
        load["c_out_curve"] = echoed(core, "c_out_at", 2)
        devices = simulate(compose("switch_iv.sp", folder, "switch_iv", top_level=False), folder)
        load["coupling"] = echoed(devices, "coupling", 4)
        noise = simulate(compose("core_noise.sp", folder, "core_noise", top_level=True), folder)
        simulate(compose("codes.sp", folder, "codes", top_level=True), folder)

        # transistors
        gains, shares = measure.codes(folder)
        measure.show("noise_nv_rthz", 1e9 * output_noise(printed(noise, "noise_on"), printed(noise, "noise_off"), shares[7]))

        # model from the gate waveforms, the switch table and the core load of the same corner
        values = parameters(folder, load)
        for code, gain in zip(values["codes"], gains):
            code["transistor_cg3_db"] = gain
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(values))
        model.main([str(path)])
        measure.show("c_out_ff", 1e15 * values["tank"]["c_out"])
    except (BenchError, tones.ToneError, model.ModelError) as error:
        sys.exit(f"codes: {error}")


if __name__ == "__main__":
    main()
