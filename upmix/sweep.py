"""cg3 against conduction of mixer_core alone: python3 -m upmix.sweep [RUN_FOLDER], or
python3 -m upmix.sweep record OUTPUT.md SOURCE CORNER=RUN_FOLDER ..."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, tones
from .tones import ToneError, db

# each step settles for 5 LO periods and is measured over the next 8
WINDOW = (6.25e-9, 16.25e-9)

# |Vtp| by constant current: 100 nA per square of the 32u/0.13u switch, saturated
THRESHOLD_CURRENT = 100e-9 * 32 / 0.13

CG3_TARGET_DB = -24.0
CODE0_BAND_EDGE = 0.00425
RECORD_CONDUCTIONS = (0.002, 0.003, 0.004, 0.00425, 0.005, 0.006, 0.007, 0.008, 0.010, 0.0125, 0.015, 0.020,
                      0.030, 0.040, 0.050, 0.060, 0.070, 0.080, 0.090, 0.100, 0.110, 0.120, 0.130, 0.140)

STEP_NAME = re.compile(r"core_sweep_(\d+(?:\.\d+)?)\.txt")


def steps(folder):
    """The waveform file of each step, by the overlap at the sources in ps, shortest first."""
    found = sorted((float(match.group(1)), path) for path in Path(folder).glob("core_sweep_*.txt")
                   if (match := STEP_NAME.fullmatch(path.name)))
    if len(found) < 2:
        raise ToneError(f"{folder}: fewer than two core_sweep_OVERLAP.txt steps")
    return found


def threshold_gate(table):
    """Gate voltage at which the saturated replica (source at vcm + 100 mV) draws the threshold current."""
    gate, current = table["gate"], table["i_sat"]
    on = current >= THRESHOLD_CURRENT
    if on.all() or not on.any():
        raise ToneError("the replica's saturated current never crosses the threshold current")
    index = np.flatnonzero(on[:-1] != on[1:])[0]
    return float(np.interp(THRESHOLD_CURRENT, current[[index + 1, index]], gate[[index + 1, index]]))


def curve(folder):
    """Per step: overlap, conduction, cg3 in dB, the lowest gate voltage, and whether the switches stayed off."""
    folder = Path(folder)
    table = measure.switch_table(folder, "core_sweep_switch.txt", ("mid", "hi", "lo", "i_sat", "source_hi"))
    off_above = threshold_gate(table)
    rows = []
    for overlap, path in steps(folder):
        time, columns = tones.read_wave(path, *WINDOW, names=["out_diff", "bb_diff", "v(xdut.ga_n)", "v(xdut.gb_n)"])
        gate_a, gate_b = columns["v(xdut.ga_n)"], columns["v(xdut.gb_n)"]
        dc_input = tones.average(time, columns["bb_diff"], *WINDOW)
        cg3 = db(tones.third_harmonic_gain(time, columns["out_diff"], dc_input, *WINDOW))
        share = measure.conduction(time, gate_a, table["gate"], table["mid"], *WINDOW)
        lowest = min(measure.window(time, gate, *WINDOW)[1].min() for gate in (gate_a, gate_b))
        rows.append((overlap, share, cg3, lowest, lowest > off_above))
    overlap, share, cg3, lowest, dead = (np.array(column) for column in zip(*rows))
    vtp = float(np.mean(table["source_hi"])) - off_above
    return {"overlap_ps": overlap, "conduction": share, "cg3_db": cg3, "gate_min": lowest, "dead": dead, "vtp": vtp,
            "threshold_gate": off_above}


def live(sweep):
    """Conduction and cg3 of the steps whose switches turn on; the conduction must rise with the overlap."""
    share, cg3 = sweep["conduction"][~sweep["dead"]], sweep["cg3_db"][~sweep["dead"]]
    if len(share) < 2:
        raise ToneError("fewer than two steps turn the switches on")
    if np.any(np.diff(share) <= 0) or share[0] <= 0:
        raise ToneError("the conduction does not rise with the overlap")
    return share, cg3


def residue(sweep):
    """cg3 of a code whose gates just reach vbb - |Vtp|, the most that a step with the switches off can
    give: interpolated against the lowest gate voltage between the last dead step and the next one.
    Returned with the overlap of the last dead step."""
    dead = np.flatnonzero(sweep["dead"])
    if not dead.size:
        raise ToneError("no step keeps the switches off, so there is no residue")
    last = dead[-1]
    if np.any(~sweep["dead"][:last]) or last + 1 == len(sweep["dead"]):
        raise ToneError("the dead steps are not the shortest overlaps of the sweep")
    gates = sweep["gate_min"][[last + 1, last]]
    gains = sweep["cg3_db"][[last + 1, last]]
    return float(np.interp(sweep["threshold_gate"], gates, gains)), sweep["overlap_ps"][last]


def cg3_at(sweep, conduction):
    """cg3 in dB at a conduction, interpolated against the logarithm of the conduction."""
    share, cg3 = live(sweep)
    if not share[0] <= conduction <= share[-1]:
        raise ToneError(f"the conduction {conduction:g} lies outside the sweep ({share[0]:.3g} to {share[-1]:.3g})")
    return float(np.interp(np.log(conduction), np.log(share), cg3))


def conduction_at(sweep, cg3_db):
    """The smallest conduction at which cg3 reaches cg3_db, interpolated against the logarithm of the conduction."""
    share, cg3 = live(sweep)
    above = np.flatnonzero(cg3 >= cg3_db)
    if not above.size or above[0] == 0:
        raise ToneError(f"cg3 of {cg3_db:g} dB is not crossed inside the sweep ({cg3[0]:.1f} to {cg3.max():.1f} dB)")
    index = above[0]
    fraction = (cg3_db - cg3[index - 1]) / (cg3[index] - cg3[index - 1])
    return float(np.exp(np.log(share[index - 1]) + fraction * np.log(share[index] / share[index - 1])))


def figures(folder):
    sweep = curve(folder)
    for index, values in enumerate(zip(sweep["overlap_ps"], sweep["conduction"], sweep["cg3_db"], sweep["gate_min"])):
        for name, value in zip(("overlap_ps", "conduction", "cg3_db", "gate_min"), values):
            measure.show(f"{name}_{index}", value)
    worst, overlap = residue(sweep)
    measure.show("vtp_mv", 1e3 * sweep["vtp"])
    measure.show("dead_steps", sweep["dead"].sum())
    measure.show("residue_db", worst)
    measure.show("dead_overlap_ps", overlap)
    measure.show("floor_margin_db", measure.DEAD_CG3_DB - worst)
    measure.show("conduction_at_floor", conduction_at(sweep, measure.DEAD_CG3_DB))
    measure.show("conduction_at_m24db", conduction_at(sweep, CG3_TARGET_DB))
    measure.show("cg3_db_at_0p00425", cg3_at(sweep, CODE0_BAND_EDGE))
    measure.show("cg3_db_at_0p005", cg3_at(sweep, 0.005))
    measure.show("cg3_db_at_0p10", cg3_at(sweep, 0.10))


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |" for row in rows]


def record(path, source, folders):
    """The curves of several corners, interpolated onto common conductions, with each corner's residue."""
    sweeps = {corner: curve(folder) for corner, folder in folders.items()}
    corners = list(sweeps)

    def cell(sweep, conduction):
        share, _ = live(sweep)
        return f"{cg3_at(sweep, conduction):.2f}" if share[0] <= conduction <= share[-1] else ""

    curves = [[f"{conduction:g}"] + [cell(sweeps[corner], conduction) for corner in corners] for conduction in RECORD_CONDUCTIONS]
    residues = {corner: residue(sweep) for corner, sweep in sweeps.items()}
    summary = []
    for corner in corners:
        sweep = sweeps[corner]
        worst, overlap = residues[corner]
        summary.append([corner, f"{1e3 * sweep['vtp']:.0f}", f"{overlap:g}", f"{worst:.1f}", f"{sweep['cg3_db'][0]:.0f}",
                        f"{conduction_at(sweep, measure.DEAD_CG3_DB):.5f}", f"{conduction_at(sweep, CG3_TARGET_DB):.5f}",
                        f"{cg3_at(sweep, 0.005):.2f}", f"{cg3_at(sweep, 0.10):.2f}"])
    lines = ["# cg3 against conduction, mixer_core alone", "",
             "These curves come from the extracted mixer_core (capacitance only) alone, in benches/core_sweep.sp. "
             "Kit inverters of the driver's last-stage size (16u/8u) drive t, tdn, c and cdn from 800 MHz squares with "
             "20 ps edges, the baseband sits at vcm +/- 100 mV DC behind 50 ohm per pin, and the PA input of "
             "benches/pa_input.sp is the load. The overlap of t and tdn at the sources (and of c and cdn half a period "
             "later) is stepped from 0 to 230 ps in one ngspice run per corner, in 1 ps steps from 10 to 95 ps (0.5 ps "
             "from 57 to 70 ps) and coarser outside. Each step runs for 16.25 ns and is measured over its last 8 LO periods. "
             "The conduction is taken from ga_n and the replica switch table of the same deck (source at vcm, 10 mV "
             "across), as in the codes bench, and cg3 is the 3fLO tone of the differential output over twice the "
             "differential DC input at the bb pins. There is no mismatch in these runs.", "",
             source, "",
             "cg3 in dB at each conduction, interpolated between the steps against the logarithm of the conduction "
             "(blank where the sweep does not reach it):", ""]
    lines += table(["conduction"] + corners, curves)
    lines += ["", "A step is dead when neither gate falls below vbb - |Vtp|, with vbb = vcm + 100 mV and |Vtp| read where "
              "the saturated replica draws 100 nA per square. The residue is the cg3 of a code whose gates just reach "
              "that level, interpolated between the last dead step and the next, so it is the most that switches which "
              "never turn on can give. The cg3 at overlap 0 is the numerical floor of the run. measure.py calls a code "
              f"dead below {measure.DEAD_CG3_DB:g} dB, and the conduction at the floor is read from the same curve.", ""]
    lines += table(["corner", "\\|Vtp\\| (mV)", "longest dead overlap (ps)", "residue (dB)", "cg3 at overlap 0 (dB)",
                    "conduction at the floor", f"conduction at {CG3_TARGET_DB:g} dB", "cg3 at 0.005 (dB)",
                    "cg3 at 0.10 (dB)"], summary)
    highest = max(corners, key=lambda corner: residues[corner][0])
    above = min(cg3_at(sweep, CODE0_BAND_EDGE) for sweep in sweeps.values()) - measure.DEAD_CG3_DB
    lines += ["", f"The floor sits {measure.DEAD_CG3_DB - residues[highest][0]:.1f} dB above the highest residue ({highest}) "
              f"and at least {above:.1f} dB below the cg3 at {CODE0_BAND_EDGE:g} of a period, the lowest edge of the "
              "code-0 band."]
    for corner in corners:
        sweep = sweeps[corner]
        keep = (sweep["conduction"] >= 0.002) & (sweep["conduction"] <= 0.01)
        lines += ["", f"Steps of {corner} between 0.002 and 0.01 of a period:", ""]
        lines += table(["overlap at the sources (ps)", "conduction", "cg3 (dB)"],
                       [[f"{overlap:g}", f"{share:.5f}", f"{gain:.2f}"] for overlap, share, gain
                        in zip(sweep["overlap_ps"][keep], sweep["conduction"][keep], sweep["cg3_db"][keep])])
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    try:
        if arguments[:1] == ["record"]:
            if len(arguments) < 4 or not all("=" in argument for argument in arguments[3:]):
                sys.exit("usage: python3 -m upmix.sweep record OUTPUT.md SOURCE CORNER=FOLDER ...")
            record(arguments[1], arguments[2], dict(argument.split("=", 1) for argument in arguments[3:]))
        else:
            figures(Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")))
    except ToneError as error:
        sys.exit(f"core sweep: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
