# ============================================================
# characterise.py -- block simulations that give the model's parameters
# ============================================================

import re
import subprocess
from pathlib import Path

from .measure import MeasurementError, output_range
from .netlist_caps import loop_capacitances
from .settling import step_response
from .wrdata import read_table

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find a valid modelname|unable to open", re.I)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# XSPICE devices and the clocked benches run at the trtol that signoff/dsm.toml sets
TRANSIENT_SPICEINIT = SPICEINIT + "set xtrtol=20\n"


class CharacterisationError(MeasurementError):
    """A block simulation failed or did not print a figure that the model needs."""


def extracted(netlist_text, cell):
    """True where an integrator is the extracted layout, whose op-amp nets are xota_NAME."""
    return bool(re.search(rf"^\.subckt {cell} .*?\sxota_cmc\s.*?^\.ends", netlist_text, re.M | re.S | re.I))


def flat_names(netlist_text, cell, instance):
    """Deck text replacements that name the op-amp's nets as an extracted layout does."""
    if not extracted(netlist_text, cell):
        return []
    return [("xdut.xota.", "xdut.xota_"), (f"{instance}.xota.", f"{instance}.xota_")]


def deck_text(deck, header, netlist, replace=()):
    """A project deck with the corner's header and the bench's cells in place of
    its own title and includes, as signoff would run it."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:]
            if not re.match(r"^\s*\.(include|lib|end)\b", line, re.I)]
    text = "\n".join(body)
    for old, new in replace:
        text = text.replace(old, new)
    return "\n".join([f"{lines[0]} (model characterisation)", f".include {header}", f".include {netlist}",
                      text, ".end", ""])


def run_ngspice(name, text, folder, spiceinit=SPICEINIT):
    """Runs one deck text in batch mode in folder, with its log beside it, and
    returns ngspice's output; any error line or a non-zero status raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)

    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise CharacterisationError(f"{name}: ngspice failed ({'; '.join(errors[:2]) or result.returncode}), "
                                    f"see {log}")
    return output


def run_deck(name, deck, folder, header, netlist, figures, replace=()):
    """Runs one deck in a folder of its own and returns the figures asked for."""
    folder = Path(folder) / name
    output = run_ngspice(name, deck_text(deck, header, netlist, replace), folder)
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise CharacterisationError(f"{name}: no {', '.join(missing)} in {folder / (name + '.log')}")
    return {figure: values[figure] for figure in figures}


def run_step(name, state, folder, header, netlist, vdd, replace=()):
    """Slew and settling of an integrator step bench, from the state it writes."""
    folder = Path(folder) / name
    run_ngspice(name, deck_text(BENCHES / f"{name}.sp", header, netlist, replace), folder, TRANSIENT_SPICEINIT)
    positive, negative = f"v({state}p)", f"v({state}n)"
    table = read_table(folder / f"{name}.txt", ["time", positive, negative, "v(p2)"])
    return step_response(table["time"], table[positive] - table[negative], table["v(p2)"], vdd)


def run_range(name, folder, header, netlist, replace=()):
    """Differential output (V) at which an op-amp's gain in its integrator
    falls to half, from the sweep that its range bench writes."""
    folder = Path(folder) / name
    run_ngspice(name, deck_text(BENCHES / f"{name}.sp", header, netlist, replace), folder)
    table = read_table(folder / f"{name}.txt", ["vout", "gain"])
    return output_range(table["vout"], table["gain"], RANGE_POINTS)


# ------------------------------------------------------------ op-amp noise

def noise_terms(density_1k_nv, density_100k_nv):
    """White density (V^2/Hz) and 1/f coefficient Kf (V^2, S = Kf/f) through the
    densities at 1 kHz and 100 kHz, with S(f) = white + Kf/f."""
    low = (density_1k_nv * 1e-9) ** 2
    high = (density_100k_nv * 1e-9) ** 2
    if not (low > 0 and high > 0):
        raise CharacterisationError(f"noise densities {density_1k_nv} and {density_100k_nv} nV/rtHz")
    flicker = max(0.0, (low - high) / (1 / 1e3 - 1 / 1e5))
    white = high - flicker / 1e5
    if white <= 0:
        raise CharacterisationError(f"noise densities {density_1k_nv} and {density_100k_nv} nV/rtHz "
                                    "leave no white floor")
    return white, flicker


# ------------------------------------------------------------ all blocks at the corner

OTA_FIGURES = ["gain_db", "pm_deg", "beta", "ugf_mhz", "noise_1k_nv", "noise_100k_nv"]

SEED = 1
RANGE_POINTS = 33

# The quantizer's offset in the model is its static offset plus three sigma of
# a short mismatch run of the quant bench at the same corner (fixed seeds).
QUANT_SEEDS = (1, 2, 3, 4, 5)


def mismatch_header(header, folder, seed):
    """A copy of the corner's header with device mismatch on and a fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M):
        raise CharacterisationError(f"{header}: no '.param MC_MM_SWITCH=0' line to switch mismatch on")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option seed=\d+\s*$", "", text, flags=re.M) + f"\n.option seed={seed}\n"
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def quantizer_offset(folder, header, netlist, seeds=QUANT_SEEDS):
    """Static offset (mV) and the sigma of its mismatch samples (mV), 0 with no seeds."""
    static = run_deck("quant", BENCHES / "quant.sp", folder, header, netlist, ["quant_offset_mv"])
    if not seeds:
        return static["quant_offset_mv"], 0.0
    samples = [run_deck(f"quant_seed{seed}", BENCHES / "quant.sp", folder,
                        mismatch_header(header, folder, seed), netlist, ["quant_offset_mv"])["quant_offset_mv"]
               for seed in seeds]
    mean = sum(samples) / len(samples)
    sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
    return static["quant_offset_mv"], sigma


def characterise(folder, header, netlist, temp_c, vdd, quant_seeds=QUANT_SEEDS):
    """The model's parameters at the corner of the header, and the block
    figures behind them (printed by the benches)."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    int1_names = flat_names(text, "dsm_int1", "xint1")
    int2_names = flat_names(text, "dsm_int2", "xint2")

    ota1 = run_deck("int1_ac", BENCHES / "int1_ac.sp", folder, header, netlist, OTA_FIGURES + ["noise_uv"],
                    int1_names)
    ota2 = run_deck("int2_ac", BENCHES / "int2_ac.sp", folder, header, netlist, OTA_FIGURES, int2_names)
    range1 = run_range("int1_range", folder, header, netlist, int1_names)
    range2 = run_range("int2_range", folder, header, netlist, int2_names)
    quant_static, quant_sigma = quantizer_offset(folder, header, netlist, quant_seeds)
    summer = run_deck("summer_tran", BENCHES / "summer_tran.sp", folder, header, netlist, ["summer_gain"])
    step1 = run_step("int1_step", "x1", folder, header, netlist, vdd, int1_names)
    step2 = run_step("int2_step", "x2", folder, header, netlist, vdd, int2_names)
    caps = loop_capacitances(text, header)
    capacitance = {
        "cs1_f": (caps["cs1p"] + caps["cs1n"]) / 2, "ci1_f": (caps["ci1p"] + caps["ci1n"]) / 2,
        "cs2_f": (caps["cs2p"] + caps["cs2n"]) / 2, "ci2_f": (caps["ci2p"] + caps["ci2n"]) / 2,
        "csum_f": sum(caps[name] for name in ("cup", "cun", "cx1p", "cx1n", "cx2p", "cx2n")) / 2,
    }

    white1, flicker1 = noise_terms(ota1["noise_1k_nv"], ota1["noise_100k_nv"])
    white2, flicker2 = noise_terms(ota2["noise_1k_nv"], ota2["noise_100k_nv"])
    parameters = {
        "k1": 0.3, "k2": 0.7, "w_u": 1.0, "w_x1": 2.0, "w_x2": 1.0,
        "summer_gain": summer["summer_gain"], "vref": 1.0, "clock_hz": 2.048e6, "temp_k": temp_c + 273.15,
        "gain1": 10 ** (ota1["gain_db"] / 20), "beta1": ota1["beta"], "cs1_f": capacitance["cs1_f"],
        "slew1_v_us": step1.slew_v_per_us, "tau1_ns": step1.tau_ns, "window1_ns": step1.window_ns,
        "white1_v2hz": white1, "flicker1_v2": flicker1, "ugf1_hz": ota1["ugf_mhz"] * 1e6,
        "gain2": 10 ** (ota2["gain_db"] / 20), "beta2": ota2["beta"], "cs2_f": capacitance["cs2_f"],
        "slew2_v_us": step2.slew_v_per_us, "tau2_ns": step2.tau_ns, "window2_ns": step2.window_ns,
        "white2_v2hz": white2, "flicker2_v2": flicker2, "ugf2_hz": ota2["ugf_mhz"] * 1e6,
        "csum_f": capacitance["csum_f"], "quant_offset_v": (quant_static + 3 * quant_sigma) / 1e3,
        "limit1_v": range1, "limit2_v": range2, "seed": SEED,
    }
    figures = {
        "ota1_gain_db": ota1["gain_db"], "ota1_pm_deg": ota1["pm_deg"], "ota1_beta": ota1["beta"],
        "ota1_ugf_mhz": ota1["ugf_mhz"], "ota1_noise_uv": ota1["noise_uv"],
        "ota1_white_nv": white1 ** 0.5 * 1e9, "ota1_flicker_1k_nv": (flicker1 / 1e3) ** 0.5 * 1e9,
        "ota1_slew_v_us": step1.slew_v_per_us, "ota1_tau_ns": step1.tau_ns,
        "ota2_gain_db": ota2["gain_db"], "ota2_pm_deg": ota2["pm_deg"], "ota2_beta": ota2["beta"],
        "ota2_ugf_mhz": ota2["ugf_mhz"], "ota2_white_nv": white2 ** 0.5 * 1e9,
        "ota2_flicker_1k_nv": (flicker2 / 1e3) ** 0.5 * 1e9,
        "ota2_slew_v_us": step2.slew_v_per_us, "ota2_tau_ns": step2.tau_ns,
        "window_ns": step1.window_ns, "ota1_range_v": range1, "ota2_range_v": range2,
        "cs1_pf": capacitance["cs1_f"] * 1e12, "ci1_pf": capacitance["ci1_f"] * 1e12,
        "cs2_pf": capacitance["cs2_f"] * 1e12, "ci2_pf": capacitance["ci2_f"] * 1e12,
        "csum_pf": capacitance["csum_f"] * 1e12,
        "quant_offset_mv": quant_static, "quant_offset_sigma_mv": quant_sigma,
        "model_quant_offset_mv": quant_static + 3 * quant_sigma, "summer_gain": summer["summer_gain"],
    }
    return parameters, figures
