"""Model testbench: fits the Verilog-A model from the block testbenches at one corner, then runs the
model and the transistor macro in the tone testbench and prints how far they part."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from measure import detector, tone
from measure.model import (Knob, bias_start, calibrate, detector_line, envelope_time_constant,
                           line_before_and_after, read_figures, read_record)
from measure.spectrum import analyse
from measure.waveform import MeasurementError, whole_periods

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK_INCLUDE = re.compile(r"^\.include\s+(spice/addit_(input|core|detector|output)\.spice|build/extracted/\S+)\s*$",
                           re.IGNORECASE)
MODULES = ("input", "core", "detector", "output")
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
F0 = 12.5e9
# the output block's coupling capacitors, 9 um square MIM (the model's default of c_couple)
COUPLING = 123e-15
RANGE_DBM = (-5, -2.5, 0, 2.5, 5)
# the band and drive fit of make model-sweep runs the core testbench at the band's edges and the
# drive's ends beside its centre
EDGES = {"lo": {"fin_ghz": 11.7}, "hi": {"fin_ghz": 13.3}, "weak": {"pin_dbm": -5}, "strong": {"pin_dbm": 5}}

CORE_FIGURES = ["vos_mv", "a_d1_v", "c3_f3_mv", "c3_f5_mv", "core_null_mv", "f0_slope_uv_per_mv",
                "f0_floor_db", "f0_slope_deg", "f0_floor_deg", "d1_deg", "c3_f3_deg", "out_f0_gain_db",
                "out_f3_gain_db", "p_dc_mw"]

# first guesses of the fitted parameters, and the fixed ones: the DC tails of the core and the
# output pair and the output's capacitance; third_at_fit and fifth_at_fit become i_third and i_fifth, and c3_total, the whole
# capacitance at C3, becomes the core's c_c3 beside the pair's bases (fit, parameters_of)
START = {
    "input": {"i_tail": 5.9e-3, "v_limit": 0.15, "c_d1": 145e-15},
    "core": {"nu": 1.3, "mu": 2.9, "third_at_fit": 1.4e-3, "fifth_at_fit": 0.22e-3, "c_feed": 1.4e-15,
             "c3_total": 85e-15, "i_tail": 6.3e-3},
    "detector": {"i_rest": 3e-3},
    "output": {"i_limit": 14e-3, "v_limit": 0.21, "c_base": 40e-15, "i_bias": 9.5e-3, "c_out": 97e-15,
               "tau_pair": 1e-12},
}


class Runner:
    """Writes and runs the decks of one corner, each in its own folder under the run's."""

    def __init__(self, folder, header, netlist, reuse=False):
        # with reuse, a transistor run whose folder holds the same deck and a log is read again
        # rather than rerun; make model-sweep's band fit reads the fit's and its own runs so
        self.folder, self.header, self.netlist, self.reuse = pathlib.Path(folder), header, netlist, reuse
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in KIT_OSDI]
        lines += [f"osdi {ROOT}/build/addit_{name}.osdi" for name in MODULES]
        for name in MODULES:
            if not (ROOT / f"build/addit_{name}.osdi").exists():
                raise MeasurementError(f"build/addit_{name}.osdi is missing; make model builds it")
        self.spiceinit = "\n".join(lines) + "\n"

    def cells(self, model):
        if model:
            return [ROOT / "spice/addit_model.spice", model]
        return [pathlib.Path(self.netlist)] + [ROOT / f"build/extracted/addit_{name}.spice"
                                               for name in ("input", "detector", "output")]

    def run(self, name, deck, model=None, parameters=None):
        """Runs benches/DECK with the transistor cells, or with the model whose cards are in the
        file `model`, and returns the run's folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        body = []
        for line in lines[1:]:
            if BLOCK_INCLUDE.match(line.strip()):
                continue
            include = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
            if include:
                line = f".include {ROOT / include.group(1)}"
            if parameters and line.lower().startswith(".param"):
                for key, value in parameters.items():
                    line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            body.append(line)
        cells = [f".include {path}" for path in self.cells(model)]
        text = "\n".join([lines[0], f".include {self.header}"] + cells + body) + "\n"
        if (self.reuse and model is None and (folder / "run.log").exists() and (folder / "run.sp").exists()
                and (folder / "run.sp").read_text() == text):
            returncode = 0
        else:
            (folder / "run.sp").write_text(text)
            (folder / ".spiceinit").write_text(self.spiceinit)
            with open(folder / "run.log", "w") as log:
                returncode = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT).returncode
        output = (folder / "run.log").read_text()
        failed = [line for line in output.splitlines()
                  if line.startswith(("Error", "error:")) or "Timestep too small" in line]
        if returncode != 0 or failed:
            raise MeasurementError(f"{folder}: ngspice failed ({failed[0] if failed else returncode})")
        return folder


def model_cards(parameters, constants):
    cards = []
    for name in MODULES:
        values = {**constants.get(name, {}), **parameters[name]}
        text = " ".join(f"{key}={value:.8g}" for key, value in values.items())
        cards.append(f".model addit_{name}_fit addit_{name}_va {text}")
    return "\n".join(cards) + "\n"


def output_figures(path):
    """HRR, the 3f0 output and their change over the last 4 ns of a tone record, with the drive and
    Vos; reads the tone testbench's record or the core testbench's run at the macro's own Vos."""
    names = ["outp", "outn", "d1p", "d1n", "vb1", "vb2", "f0"]
    time, record = read_record(path, names)
    f0 = record["f0"][0]
    if np.ptp(record["f0"]) != 0:
        raise MeasurementError(f"{path}: the f0 column is not constant")
    first, last = whole_periods(time, f0, tone.PERIODS)
    earlier = whole_periods(time, f0, tone.PERIODS, end=time[last - 1] - tone.DRIFT_SECONDS)
    output = record["outp"] - record["outn"]
    now = analyse(output[first:last], tone.PERIODS)
    before = analyse(output[earlier[0]:earlier[1]], tone.PERIODS)

    def to_f0(result):
        return 20 * math.log10(result["lines"][3] / result["lines"][1])

    figures = {"hrr_db": now["hrr_db"], "p3f0_dbm": now["p3f0_dbm"], "hrr_worst_order": now["worst"],
               "hrr_drift_db": abs(now["hrr_db"] - before["hrr_db"]),
               "p3f0_drift_db": abs(now["p3f0_dbm"] - before["p3f0_dbm"]),
               "hrr_f0_db": to_f0(now), "hrr_f0_drift_db": abs(to_f0(now) - to_f0(before)),
               "vos_mv": float(np.mean(record["vb1"][first:last] - record["vb2"][first:last])) * 1e3,
               "a_d1_v": tone.line(record["d1p"][first:last] - record["d1n"][first:last], 1)}
    for order, amplitude in now["lines"].items():
        figures[f"line{order}_mv"] = amplitude * 1e3
    return figures


def base_ratio(path):
    """3f0 at the output pair's bases over 3f0 at C3, from the core testbench's record at the macro's
    own Vos."""
    time, record = read_record(path, ["c3p", "c3n", "bp", "bn", "f0"])
    first, last = whole_periods(time, record["f0"][0], tone.PERIODS)
    at_c3 = tone.line(record["c3p"][first:last] - record["c3n"][first:last], 3)
    at_bases = tone.line(record["bp"][first:last] - record["bn"][first:last], 3)
    if at_c3 <= 0:
        raise MeasurementError(f"{path}: no 3f0 at C3")
    return at_bases / at_c3


def tone_figures(folder):
    """The figures of one run of the tone testbench."""
    return {**output_figures(folder / "tone.txt"), **read_figures(folder / "run.log", ["p_dc_mw"])}


def third_ratio(time, record):
    """3f0 at C3 at +5 dBm over 3f0 at C3 at -5 dBm, from the detector testbench's record."""
    low, high = line_before_and_after(time, record["c3p"] - record["c3n"], F0, 3, detector.STEP_SECONDS)
    if low <= 0:
        raise MeasurementError("no 3f0 at C3 before the drive steps")
    return high / low


def core_figures(folder):
    """The figures of one run of the core testbench, with those the fit derives from them."""
    figures = read_figures(folder / "run.log", CORE_FIGURES)
    tone_run = output_figures(folder / "core_tone.txt")
    figures["out_f5_gain_db"] = 20 * math.log10(tone_run["line5_mv"] / figures["c3_f5_mv"])
    figures["base_f3_ratio"] = base_ratio(folder / "core_tone.txt")
    figures["floor_mv"] = figures["c3_f3_mv"] / 10 ** (figures["f0_floor_db"] / 20)
    figures["out_f3_gain"] = 10 ** (figures["out_f3_gain_db"] / 20)
    figures["out_gain_ratio"] = 10 ** ((figures["out_f0_gain_db"] - figures["out_f3_gain_db"]) / 20)
    figures["out_fifth_db"] = figures["out_f5_gain_db"] - figures["out_f0_gain_db"]
    figures["slope_ratio"] = figures["f0_slope_uv_per_mv"] / figures["c3_f3_mv"]
    return figures, tone_run


def edge_figures(centre, edges):
    """Figures of the band edges and of the drive's ends against the centre's, from the core
    testbench at 11.7 and 13.3 GHz (lo, hi) and at -5 and +5 dBm (weak, strong)."""
    lo, hi, weak, strong = (edges[name] for name in EDGES)
    return {"a_band": hi["a_d1_v"] / lo["a_d1_v"],
            "a_edges": math.sqrt(hi["a_d1_v"] * lo["a_d1_v"]) / centre["a_d1_v"],
            "c3_band": hi["c3_f3_mv"] / lo["c3_f3_mv"],
            "out_band_db": hi["out_f3_gain_db"] - lo["out_f3_gain_db"],
            "null_ratio": strong["core_null_mv"] / weak["core_null_mv"],
            "out_drive_db": weak["out_f3_gain_db"] - strong["out_f3_gain_db"],
            "fifth_ratio": strong["c3_f5_mv"] / weak["c3_f5_mv"]}


def transistor_targets(runner, edges=False):
    """The block testbenches with the transistor cells, and what the model must match. The core
    testbench's run at the macro's own Vos is the macro in the tone testbench's surroundings (the
    same balun, load, reference, enable, record and integration), so it is also the transistors' tone.
    With `edges` the core testbench runs at the band's edges and the drive's ends as well."""
    core, transistor = core_figures(runner.run("transistor/core_block", "core_block.sp"))
    transistor["p_dc_mw"] = core["p_dc_mw"]
    if edges:
        core["edges"] = {name: core_figures(runner.run(f"transistor/core_{name}", "core_block.sp", None,
                                                       EDGES[name]))[0] for name in EDGES}
    folder = runner.run("transistor/detector_block", "detector_block.sp")
    step = detector.measure(folder / "detector.txt")
    time, record = read_record(folder / "detector.txt", ["vb1", "vb2", "c3p", "c3n"])
    tau_envelope, _ = envelope_time_constant(time, record["vb1"] - record["vb2"], F0, detector.STEP_SECONDS)
    step["third_ratio"] = third_ratio(time, record)
    folder = runner.run("transistor/bias_block", "bias_block.sp")
    time, record = read_record(folder / "bias.txt", ["en", "supply"])
    tau_bias, seed = bias_start(time, record["en"], record["supply"])
    return core, transistor, step, tau_envelope, (tau_bias, seed)


def bases_load(pair):
    """Capacitance that the output pair's bases put on C3: the coupling capacitor in series with
    the base capacitance."""
    coupling = pair.get("c_couple", COUPLING)
    return coupling * pair["c_base"] / (coupling + pair["c_base"])


def null_ratio_at_fit(card, vos):
    """r at the fitted drive and Vos for a core card, (Vos_null / Vos)^nu: I_3 r^3 and I_5 r^5 are
    the 3f0 and 5f0 currents that flow there."""
    return (card["vos_null"] / vos) ** card["nu"]


def fit(runner, core, step, tau_envelope, start, begin=None):
    """Model parameters of this corner: the detector and bias directly from the records, the rest by
    matching the model's core and detector testbenches to the transistors'. When `core` holds the
    core testbench's runs at the band's edges and the drive's ends, the band and drive fit of make
    model-sweep turns the tanks, the null's track and the 5f0 current to them as well. `begin` holds
    the parameters of an earlier fit of the same corner, from which the knobs start."""
    line = detector_line([(step["a_low_v"], step["vos_low_mv"] * 1e-3), (core["a_d1_v"], core["vos_mv"] * 1e-3),
                          (step["a_high_v"], step["vos_high_mv"] * 1e-3)])
    constants = {"core": {"a_null": core["a_d1_v"], "vos_fit": core["vos_mv"] * 1e-3},
                 "detector": {**line, "tau_envelope": tau_envelope, "tau_bias": start[0], "seed": start[1]}}
    edges = core.get("edges")
    knobs = {
        "a_d1_v": Knob("input.i_tail", START["input"]["i_tail"], core["a_d1_v"]),
        "a_ratio": Knob("input.v_limit", START["input"]["v_limit"], step["a_high_v"] / step["a_low_v"],
                        slope=0.5, low=5e-3, high=2.0),
        "d1_deg": Knob("input.c_d1", START["input"]["c_d1"], core["d1_deg"], kind="angle", slope=-2e14,
                       low=0, high=1e-12, largest=50e-15),
        "third_ratio_log": Knob("core.mu", START["core"]["mu"], math.log(step["third_ratio"]), kind="linear",
                                slope=0.5, low=0, high=8, largest=1.0),
        "c3_f3_mv": Knob("core.third_at_fit", START["core"]["third_at_fit"], core["c3_f3_mv"]),
        "c3_f5_mv": Knob("core.fifth_at_fit", START["core"]["fifth_at_fit"], core["c3_f5_mv"]),
        "slope_ratio": Knob("core.nu", START["core"]["nu"], core["slope_ratio"], low=0.1, high=10),
        "f0_slope_deg": Knob("core.theta_slope", 0.0, core["f0_slope_deg"], kind="angle", slope=-180 / math.pi,
                             low=-4.0, high=4.0, largest=0.5),
        "floor_mv": Knob("core.c_feed", START["core"]["c_feed"], core["floor_mv"]),
        "core_null_mv": Knob("core.vos_null", core["core_null_mv"] * 1e-3, core["core_null_mv"],
                             kind="linear", slope=1e3, low=0.02, high=0.6, largest=0.02),
        "c3_f3_deg": Knob("core.c3_total", START["core"]["c3_total"], core["c3_f3_deg"], kind="angle", slope=-3e15,
                          low=0, high=400e-15, largest=15e-15),
        "base_f3_ratio": Knob("output.c_base", START["output"]["c_base"], core["base_f3_ratio"], slope=-0.25,
                              low=1e-15, high=500e-15),
        "out_f3_gain": Knob("output.i_limit", START["output"]["i_limit"], core["out_f3_gain"]),
        "out_gain_ratio": Knob("output.v_limit", START["output"]["v_limit"], core["out_gain_ratio"],
                               slope=0.3, low=0.02, high=5.0, largest=math.log(1.5)),
        "out_fifth_db": Knob("output.tau_pair", START["output"]["tau_pair"], core["out_fifth_db"], kind="linear",
                             slope=-1.5e12, low=0, high=20e-12, largest=1e-12),
    }
    drive = ["a_d1_v", "a_ratio", "d1_deg"]
    core_stage = ["third_ratio_log", "c3_f3_mv", "c3_f5_mv", "slope_ratio", "f0_slope_deg", "floor_mv",
                  "core_null_mv", "c3_f3_deg", "base_f3_ratio"]
    pair = ["out_f3_gain", "out_gain_ratio", "out_fifth_db"]
    if edges:
        # the band and drive fit: the f0 tank's capacitance and width follow A at the band's edges
        # rather than the phase of d1, nu follows the null's move between -5 and +5 dBm, and the
        # f0 slope and the 5f0 current's rise with the drive get knobs of their own
        wanted = edge_figures(core, edges)
        del knobs["d1_deg"]
        knobs["a_band"] = Knob("input.c_d1", START["input"]["c_d1"], wanted["a_band"], slope=-3.0,
                               low=1e-15, high=1e-12)
        knobs["a_edges"] = Knob("input.r_d1", 2e3, wanted["a_edges"], slope=0.1, low=50.0, high=1e6)
        knobs["null_ratio"] = Knob("core.nu", START["core"]["nu"], wanted["null_ratio"], slope=-0.3,
                                   low=0.1, high=10)
        knobs["slope_ratio"] = Knob("core.k_slope", 1.0, core["slope_ratio"], low=0.05, high=20)
        knobs["fifth_ratio"] = Knob("core.mu_fifth", START["core"]["mu"], wanted["fifth_ratio"], slope=0.5,
                                    low=0, high=12)
        drive = ["a_d1_v", "a_ratio", "a_band", "a_edges"]
        core_stage += ["null_ratio", "fifth_ratio"]

    if begin:
        for knob in knobs.values():
            block, name = knob.name.split(".")
            earlier = begin[block]
            if name == "c3_total":
                value = earlier["c_c3"] + bases_load(begin["output"])
            elif name in ("third_at_fit", "fifth_at_fit"):
                ratio = null_ratio_at_fit(earlier, core["vos_mv"] * 1e-3)
                value = earlier["i_third"] * ratio ** 3 if name == "third_at_fit" else earlier["i_fifth"] * ratio ** 5
            elif name in earlier:
                value = earlier[name]
            else:
                continue
            knob.move(knob._map(value))

    # the drive is held to 0.2% because the detector turns 1% of it into about 2.5 mV of Vos, which
    # moves f0 at the output by 1 to 2 dB near the null
    tolerance = {name: 0.01 for name in knobs}
    tolerance.update({"a_d1_v": 0.002, "a_ratio": 0.003, "d1_deg": 1.0, "core_null_mv": 0.3, "slope_ratio": 0.02,
                      "floor_mv": 0.03, "c3_f5_mv": 0.02, "out_gain_ratio": 0.02, "out_fifth_db": 0.3,
                      "c3_f3_deg": 2.0, "base_f3_ratio": 0.005, "f0_slope_deg": 2.0, "third_ratio_log": 0.02,
                      "a_band": 0.003, "a_edges": 0.003, "null_ratio": 0.002, "fifth_ratio": 0.03})
    state = {"count": 0, "done": {}}
    # the f0 that no Vos removes lies a quarter turn from the f0 that Vos moves; the model's
    # feedthrough leads its slope at phi_feed = theta_slope and lags it half a turn further on
    feed_side = 0.0 if (core["f0_floor_deg"] - core["f0_slope_deg"]) % 360 < 180 else math.pi

    def parameters_of(values):
        parameters = {name: dict(START[name]) for name in MODULES}
        for key, value in values.items():
            block, name = key.split(".")
            parameters[block][name] = value

        # the 3f0 and 5f0 currents are turned as they flow at the fitted drive and Vos, where the
        # drive is r times the tuned amplitude, so that moving the null or nu leaves them alone
        model = parameters["core"]
        ratio = null_ratio_at_fit(model, core["vos_mv"] * 1e-3)
        model["i_third"] = model.pop("third_at_fit") / ratio ** 3
        model["i_fifth"] = model.pop("fifth_at_fit") / ratio ** 5

        # the capacitance at c3 is turned as the whole that c3 sees, the core's own and the pair's
        # bases through their coupling capacitors in series, so that the pair's fit leaves c3 tuned
        model["c_c3"] = model.pop("c3_total") - bases_load(parameters["output"])
        if model["c_c3"] < 0:
            raise MeasurementError(f"the fit asks for {model['c_c3'] * 1e15:.1f} fF at c3 beside the pair's bases")

        # the 5f0 current follows Vos as the 3f0 current does, unless its own power is fitted
        model.setdefault("mu_fifth", model["mu"])

        # the feedthrough stays in quadrature with the f0 that Vos moves, on the transistors' side
        model["phi_feed"] = model["theta_slope"] + feed_side
        return parameters

    def held_at(vos_mv):
        """Cards whose detector holds Vos at the transistors' own, so that the model core is fitted
        where the transistors' core ran."""
        return {**constants, "detector": {**constants["detector"], "vos_zero": vos_mv * 1e-3,
                                          "vos_slope": 0.0, "vos_curve": 0.0}}

    def simulate(values, detector_run=True):
        # each stage starts where the last one ended, so its first run may be known already
        key = tuple(sorted(values.items()))
        known = state["done"].get(key)
        if known and (not detector_run or "a_ratio" in known):
            return dict(known)
        state["count"] += 1
        name = f"fit/{state['count']:02d}"
        (runner.folder / "fit").mkdir(parents=True, exist_ok=True)
        parameters = parameters_of(values)
        cards, held_cards = runner.folder / f"{name}.spice", runner.folder / f"{name}_held.spice"
        cards.write_text(model_cards(parameters, constants))
        held_cards.write_text(model_cards(parameters, held_at(core["vos_mv"])))
        # the runs of one trial are independent; with the band's edges make model-sweep runs them
        # side by side, one ngspice thread each, while make check runs them one after another
        runs = {"core": (f"{name}_core", "core_block.sp", held_cards, None)}
        for edge in EDGES if edges else ():
            edge_cards = runner.folder / f"{name}_held_{edge}.spice"
            edge_cards.write_text(model_cards(parameters, held_at(edges[edge]["vos_mv"])))
            runs[edge] = (f"{name}_{edge}", "core_block.sp", edge_cards, EDGES[edge])
        if detector_run:
            runs["detector"] = (f"{name}_detector", "detector_block.sp", cards, None)
        if edges:
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
                folders = dict(zip(runs, pool.map(lambda job: runner.run(*job), runs.values())))
        else:
            folders = {label: runner.run(*job) for label, job in runs.items()}
        model, _ = core_figures(folders["core"])
        if edges:
            found = {edge: core_figures(folders[edge])[0] for edge in EDGES}
            model["edges"] = found
            model.update(edge_figures(model, found))
        if detector_run:
            folder = folders["detector"]
            steps = detector.measure(folder / "detector.txt")
            time, record = read_record(folder / "detector.txt", ["c3p", "c3n"])
            model["third_ratio_log"] = math.log(third_ratio(time, record))
            model["a_ratio"] = steps["a_high_v"] / steps["a_low_v"]
        state["done"][key] = dict(model)
        return model

    # the drive first, because every other figure moves with it, then the core at that drive, and
    # last the output pair on the core testbench alone; each of the pair's figures follows all
    # three of its parameters, so they move together on a probed Jacobian. A second pass of the
    # core and the pair takes up what each moved of the other's figures
    # with the band's edges the drive's four figures each follow every one of its parameters, so they
    # too move together
    stages = [(drive, 12 if edges else 8, bool(edges)), (core_stage, 14, False), (pair, 16, True),
              (core_stage, 6, False), (pair, 12, True)]
    values = {knob.name: knob.value for knob in knobs.values()}
    for names, iterations, coupled in stages:
        stage = {name: knobs[name] for name in names}
        for knob in stage.values():
            knob.move(knob._map(values[knob.name]))
            knob.last = None
        detector_run = names is not pair
        fitted, _, _, _ = calibrate(stage, lambda turned: simulate({**values, **turned}, detector_run),
                                    tolerance, iterations, coupled)
        values.update(fitted)

    # the residual is read from one run of both testbenches with the final parameters, over every figure
    figures = simulate(values, True)
    errors = {name: abs(knob.error(figures[name])) / tolerance[name] for name, knob in knobs.items()}
    figures["worst_figure"] = max(errors, key=errors.get)
    return parameters_of(values), constants, figures, max(errors.values()), state["count"]


def finish(runner, parameters, constants, transistor, core, step, tau_envelope, start, fitted, residual, count,
           levels, supply=None):
    """Writes the fitted cards and fit.json beside the runs, and returns the model's tone figures at
    each input power of `levels` at 12.5 GHz, of which 0 dBm sets the rest of the rail current."""
    cards = runner.folder / "addit_model_params.spice"
    cards.write_text(model_cards(parameters, constants))
    ranged = {level: tone_figures(runner.run(f"model/tone_{level:+g}dbm", "tone.sp", cards, {"pin_dbm": level}))
              for level in levels}

    # supply current: the rest of the transistors' rail current goes to the detector module, which
    # moves no signal, so the tone runs above stand
    if supply is None:
        supply = float(os.environ.get("SIGNOFF_VDD", "1.5"))
    parameters["detector"]["i_rest"] += (transistor["p_dc_mw"] - ranged[0]["p_dc_mw"]) * 1e-3 / supply
    cards.write_text(model_cards(parameters, constants))
    (runner.folder / "fit.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "parameters": parameters, "constants": constants,
         "transistor_targets": {**core, **step, "tau_envelope_s": tau_envelope, "tau_bias_s": start[0],
                                "seed": start[1]},
         "model_at_fit": fitted, "residual": residual, "runs": count}, indent=1))
    return ranged


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    runner = Runner(folder, header, netlist)

    core, transistor, step, tau_envelope, start = transistor_targets(runner)
    parameters, constants, fitted, residual, count = fit(runner, core, step, tau_envelope, start)

    ranged = finish(runner, parameters, constants, transistor, core, step, tau_envelope, start, fitted,
                    residual, count, RANGE_DBM)
    model = ranged[0]

    figures = {
        "hrr_f0_error_db": abs(model["hrr_f0_db"] - transistor["hrr_f0_db"]),
        "hrr_f0_model_db": model["hrr_f0_db"],
        "hrr_f0_transistor_db": transistor["hrr_f0_db"],
        "hrr_f0_drift_db": max(model["hrr_f0_drift_db"], transistor["hrr_f0_drift_db"]),
        "hrr_range_db": min(result["hrr_db"] for result in ranged.values()),
        "hrr_range_drift_db": max(result["hrr_drift_db"] for result in ranged.values()),
        "hrr_model_db": model["hrr_db"],
        "hrr_transistor_db": transistor["hrr_db"],
        "hrr_error_db": abs(model["hrr_db"] - transistor["hrr_db"]),
        "hrr_drift_db": max(model["hrr_drift_db"], transistor["hrr_drift_db"]),
        "p3f0_model_dbm": model["p3f0_dbm"],
        "p3f0_transistor_dbm": transistor["p3f0_dbm"],
        "p3f0_error_db": abs(model["p3f0_dbm"] - transistor["p3f0_dbm"]),
        "p3f0_drift_db": max(model["p3f0_drift_db"], transistor["p3f0_drift_db"]),
        "vos_model_mv": model["vos_mv"],
        "vos_transistor_mv": transistor["vos_mv"],
        "a_d1_model_v": model["a_d1_v"],
        "a_d1_transistor_v": transistor["a_d1_v"],
        "fit_residual": residual,
        "fit_runs": count,
    }
    for level, result in ranged.items():
        figures[f"hrr_model_db_{level:+g}dbm".replace("+", "p").replace("-", "m").replace(".", "p")] = result["hrr_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
