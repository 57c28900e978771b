import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import noise
from measure.table import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 0.6          # V at the integrator output, 12 nA for 100 us on 2 pF
WINDOW = 100e-6           # tint of the sweep and of the noise weighting
RANGES = (2, 4, 6, 8)
SWEEP = [2e-9 * step for step in range(7)]
MODEL_SOURCES = ("model/ctia_model.sv", "model/ctia_model_tb.sv", "rtl/ctia_seq.sv")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
COSIM = re.compile(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)')
SPICE_ERROR = re.compile(r"^\s*error\b|simulation interrupted|doanalyses: |too many iterations", re.IGNORECASE)


# NGSPICE RUNS
def compose(deck_text, header, netlist):
    """A bench deck with the corner's header and the cells put in after its title line.

    $ROOT is written out here for the d_cosim model line, whose arguments ngspice does not expand; the includes of
    included files are expanded from the environment that run_deck gives ngspice.
    """
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError("a deck needs its title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def link_cosim(deck_text, work):
    """The deck with each Icarus image that d_cosim loads linked into the run folder under a lower-case name.

    ngspice lowers the case of a path in sim_args, and Icarus then finds no file and can hang, as it did in a clone
    under a folder with capitals.
    """
    def link(match):
        target = Path(match.group(2))
        if not target.is_file():
            raise MeasureError(f"d_cosim image {target} is missing")
        place = work / f"cosim{link.count}.vvp"
        link.count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match.group(1)}./{place.name}"

    link.count = 0
    return COSIM.sub(link, deck_text)


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where}: no value for {', '.join(missing)}")
    values = [found[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{where}: a value is not finite")
    return values


def run_deck(deck, folder, header, netlist):
    """Run one bench deck in its own folder; the log's figures, or MeasureError on any ngspice error."""
    name = Path(deck).stem
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(link_cosim(compose((ROOT / deck).read_text(), header, netlist), work))
    result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=work,
                            env=dict(os.environ, ROOT=str(ROOT)), stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (work / "run.log").read_text(errors="replace") if (work / "run.log").is_file() else ""
    errors = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{work}/run.log: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")
    return work, figures(log)


# MODEL RUNS
def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


COMPILED = set()  # folders whose model was compiled by this process


def run_model(folder, parameters, *plusargs):
    """Reads of the model in Icarus, as (current, CDS output) pairs."""
    vvp = folder / "ctia_model_tb.vvp"

    # Compiled once a process, never taken from an earlier one, so that a kept folder can't run old sources.
    if folder not in COMPILED:
        subprocess.run(["iverilog", "-g2012", "-s", "ctia_model_tb", "-o", str(vvp)]
                       + [str(ROOT / source) for source in MODEL_SOURCES], check=True)
        COMPILED.add(folder)
    write_parameters(folder / "ctia_params.txt", parameters)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+ctia_params={folder / 'ctia_params.txt'}"] + list(plusargs),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"model run failed ({result.returncode}): {result.stderr[-300:]}")
    return parse_reads(result.stdout)


def parse_reads(text):
    """The 'read CURRENT OUTPUT' lines of a model run, which must end with 'done'."""
    lines = text.splitlines()
    if "done" not in lines:
        raise MeasureError(f"model run did not finish: {text[-300:]}")
    reads = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "read":
            if len(fields) != 3:
                raise MeasureError(f"model run: garbled line '{line}'")
            try:
                reads.append((float(fields[1]), float(fields[2])))
            except ValueError:
                raise MeasureError(f"model run: garbled line '{line}'") from None
    if not reads:
        raise MeasureError("model run: no reads")
    return reads


def sweep_arguments(currents, range_code=0, cds=1, tint=100, reads=1, seeded_noise=False):
    step = currents[1] - currents[0] if len(currents) > 1 else 0.0
    return [f"+range={range_code}", f"+cds={cds}", f"+tint={tint}", f"+i_first={currents[0]:.6e}",
            f"+i_step={step:.6e}", f"+points={len(currents)}", f"+reads={reads}",
            f"+ctia_noise={1 if seeded_noise else 0}"]


# PARAMETERS FROM THE BLOCKS
def bank_parameters(found, where):
    parameters = {}
    for capacitance in RANGES:
        c_int, i_dark = need(found, [f"c_int_{capacitance}p", f"i_dark_{capacitance}p"], where)
        if not 0.5 * capacitance * 1e-12 < c_int < 1.5 * capacitance * 1e-12:
            raise MeasureError(f"{where}: c_int_{capacitance}p = {c_int:.4g} F is not near {capacitance} pF")
        parameters[f"c_int_{capacitance}p"] = c_int
        parameters[f"i_dark_{capacitance}p"] = i_dark
    return parameters


def follower_parameters(found, where):
    sf_gain, sf_level, vo_high, vo_low = need(found, ["sf_gain", "sf_level", "vo_high", "vo_low"], where)
    if not 0.5 < sf_gain < 1.05:
        raise MeasureError(f"{where}: follower gain {sf_gain:.4g} is out of reason")
    return {"sf_gain": sf_gain, "sf_level": sf_level, "vo_high": vo_high, "vo_low": vo_low}


def hold_parameters(found, where):
    droop_r, droop_s = need(found, ["droop_r", "droop_s"], where)
    return {"droop_r": droop_r, "droop_s": droop_s}


def noise_parameters(folder, netlist):
    """CDS on and off output noise by range from the per-path .noise estimate, tint 100 us."""
    parameters = {}
    sorted_paths = noise.netlist_paths(Path(netlist))
    for capacitance in RANGES:
        paths = noise.estimate(*noise.read_runs(folder, capacitance), WINDOW, sorted_paths)
        parameters[f"sigma_on_{capacitance}p"] = math.sqrt(paths["cds_on"])
        parameters[f"sigma_off_{capacitance}p"] = math.sqrt(paths["cds_off"])
    return parameters


def offset_parameters(folder, parameters, found, where):
    """v_off_on and q_off, so that the model gives the two short dark reads of model_offset.sp.

    The model is run on the same reads with both offsets at zero. Its dark current and droop then stay in its own
    terms, and what is left is the sample pedestal (both modes) and the charge that reset release leaves (CDS off).
    """
    dark_on, dark_off = need(found, ["dark_on_v", "dark_off_v"], where)
    bare = dict(parameters, v_off_on=0.0, q_off=0.0)
    (_, model_on), = run_model(folder, bare, *sweep_arguments([0.0], cds=1, tint=4))
    (_, model_off), = run_model(folder, bare, *sweep_arguments([0.0], cds=0, tint=4))
    v_off_on = dark_on - model_on
    q_off = (dark_off - model_off - v_off_on) * parameters["c_int_2p"] / parameters["sf_gain"]
    return {"v_off_on": v_off_on, "q_off": q_off}


# FIGURES
def agreement_percent(model_reads, transistor_reads):
    """Largest difference of the CDS outputs at equal currents, in % of full scale."""
    if len(model_reads) != len(transistor_reads) or not model_reads:
        raise MeasureError(f"{len(model_reads)} model reads against {len(transistor_reads)} transistor reads")
    worst = 0.0
    for (model_current, model_output), (current, output) in zip(model_reads, transistor_reads):
        if abs(model_current - current) > 1e-12:
            raise MeasureError(f"model read at {model_current:.4g} A against a transistor read at {current:.4g} A")
        worst = max(worst, abs(model_output - output))
    return worst / FULL_SCALE * 100.0


def dynamic_range_db(full_scale, sigma):
    if full_scale <= 0 or sigma <= 0:
        raise MeasureError(f"dynamic range of a {full_scale:.4g} V span over {sigma:.4g} V of noise")
    return 20.0 * math.log10(full_scale / sigma)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.model FOLDER (with SIGNOFF_HEADER and SIGNOFF_NETLIST set)")
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")

    # BLOCK AND TRANSISTOR RUNS
    # The sweep is the longest, so it starts first and the block runs share the second worker.
    decks = ["benches/inl.sp", "benches/model_bank.sp", "benches/model_follower.sp", "benches/model_hold.sp",
             "benches/noise.sp", "benches/model_offset.sp"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(decks, pool.map(lambda deck: run_deck(deck, folder, header, netlist), decks)))

    # MODEL PARAMETERS
    parameters = {"vref": 0.75}
    parameters.update(bank_parameters(runs["benches/model_bank.sp"][1], "model_bank"))
    parameters.update(follower_parameters(runs["benches/model_follower.sp"][1], "model_follower"))
    parameters.update(hold_parameters(runs["benches/model_hold.sp"][1], "model_hold"))
    parameters.update(noise_parameters(runs["benches/noise.sp"][0], netlist))
    parameters.update(offset_parameters(folder, parameters, runs["benches/model_offset.sp"][1], "model_offset"))
    write_parameters(folder / "ctia_params.txt", parameters)

    # SWEEP, MODEL AGAINST TRANSISTORS
    names, rows = read_table(runs["benches/inl.sp"][0] / "inl_points.txt", columns=2)
    transistor_reads = [(row[0], row[1]) for row in rows]
    model_reads = run_model(folder, parameters, *sweep_arguments(SWEEP))
    with open(folder / "model_points.txt", "w") as points:
        points.write("current model transistors\n")
        for (current, model_output), (_, output) in zip(model_reads, transistor_reads):
            points.write(f"{current:.6e} {model_output:.9f} {output:.9f}\n")

    full_scale = model_reads[-1][1] - model_reads[0][1]
    print(f"agree_pct = {agreement_percent(model_reads, transistor_reads):.4f}")
    print(f"dr_db = {dynamic_range_db(full_scale, parameters['sigma_on_2p']):.2f}")
    print(f"fs_v = {full_scale:.5f}")
    for capacitance in RANGES:
        print(f"c_int_{capacitance}p_pf = {parameters[f'c_int_{capacitance}p'] * 1e12:.5f}")
        print(f"i_dark_{capacitance}p_pa = {parameters[f'i_dark_{capacitance}p'] * 1e12:.3f}")
        print(f"noise_on_{capacitance}p_uv = {parameters[f'sigma_on_{capacitance}p'] * 1e6:.2f}")
        print(f"noise_off_{capacitance}p_uv = {parameters[f'sigma_off_{capacitance}p'] * 1e6:.2f}")
    print(f"sf_gain = {parameters['sf_gain']:.5f}")
    print(f"v_off_on_mv = {parameters['v_off_on'] * 1e3:.4f}")
    print(f"q_off_fc = {parameters['q_off'] * 1e15:.3f}")
    print(f"droop_r_v_per_s = {parameters['droop_r']:.4f}")
    print(f"droop_s_v_per_s = {parameters['droop_s']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"measure.model: {error}")
