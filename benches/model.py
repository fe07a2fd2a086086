#!/usr/bin/env python3
"""Real-number model of potbandpass at one corner and code: gain, rejection, centre and noise."""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)
from capplan import capfile, codes, design  # noqa: E402
from capplan import noise as measure  # noqa: E402
import decks  # noqa: E402
import noise as noise_bench  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "pbp_filter_model.sv"),
           os.path.join(ROOT, "model", "pbp_filter_model_tb.sv")]
BUILD_DIR = os.path.join(ROOT, "build", "model")
TOP = "pbp_filter_model_tb"
OTA_DC = os.path.join(BENCHES, "ota_dc.cir")
OTA_NOISE = os.path.join(BENCHES, "ota_noise.cir")

# capacitors split into a fixed part and three banks, and those left whole
BANKED = {1: ("CA", "CB", "CI"), 2: ("CA", "CB")}
BANKS = (1, 2, 3)


def part_name(cap, biquad, part=0):
    """Return the parameter name of a capacitor's fixed part (0) or bank, or of a whole capacitor."""
    if cap not in BANKED[biquad]:
        return f"{cap.lower()}{biquad}"
    return f"{cap.lower()}{biquad}_fix" if part == 0 else f"{cap.lower()}{biquad}_b{part}"


def _capacitor_names(biquad):
    names = []
    for cap in ("CA", "CB", "CF", "CC", "CI", "CQ"):
        names += [part_name(cap, biquad, part) for part in ((0,) + BANKS if cap in BANKED[biquad] else (0,))]
    return names


PARAMETERS = (
    ("vdd", "vcm", "temperature_c", "clock_hz")
    + tuple(_capacitor_names(1)) + tuple(_capacitor_names(2))
    + ("ota_gain_db", "ota_offset_v", "ota_out_low_v", "ota_out_high_v", "ota_noise_v_rthz")
)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

CENTRE_HZ = design.CENTRE_HZ
AMPLITUDE_V = 0.1
REJECTION_HZ = {"600": 600.0, "3k": 3000.0}
SWEEP_HZ = (300.0, 5000.0)
SWEEP_POINTS = 30
# Runs at code k last 2^(-k/2) of these, because the envelope time constants scale so.
SETTLE_S = 30e-3
RECORD_S = 10e-3
NOISE_SETTLE_S = 20e-3
NOISE_RECORD_CYCLES = 16384
NOISE_SEED = 1
SLOPE_LIMIT = 0.99
EDGE_DB = 10 * math.log10(2)
EDGE_TOLERANCE = 1e-6
EDGE_STEPS = 60


class ModelError(Exception):
    pass


# parameter file

def write_parameters(params, path):
    """Write every model parameter as a 'name value' line, in the model's order."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"parameters missing {missing} or unknown {unknown}")
    lines = ["# potbandpass model parameters, name and value in SI units"]
    for name in PARAMETERS:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.10e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file with the model's own rules: every name once, nothing else."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot read parameter file ({error.strerror})") from None
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not NUMBER.match(words[1]):
            raise ModelError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        if words[0] not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter {words[0]}")
        if words[0] in params:
            raise ModelError(f"{path}:{number}: {words[0]} given twice")
        params[words[0]] = float(words[1])
        if not math.isfinite(params[words[0]]):
            raise ModelError(f"{path}:{number}: {words[0]} is out of range")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return params


def capacitors_of(params, code=0):
    """Return {biquad: {"CA": F, ...}} from a parameter set, with the banks that a code engages."""
    engaged = codes.engaged(code)
    out = {}
    for biquad in design.BIQUADS:
        out[biquad] = {}
        for cap in design.CAPACITORS:
            value = params[part_name(cap, biquad)]
            if cap in BANKED[biquad]:
                value += sum(params[part_name(cap, biquad, bank)] for bank in engaged)
            out[biquad][cap] = value
    return out


# OTA DC figures

def read_printed(text, names):
    """Return {name: value} from ngspice 'name = value' lines, each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ModelError(f"expected one printed {name}, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"cannot read {name} = {values[0]}") from None
        if not math.isfinite(found[name]):
            raise ModelError(f"{name} is {values[0]}")
    return found


def read_sweep(path):
    """Return (input, output) of the -1 stage from its wrdata file."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: the OTA DC run wrote no sweep")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or (number == 1 and not NUMBER.match(fields[0])):
                continue
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                raise ModelError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) < 10:
        raise ModelError(f"{path}: fewer than 10 sweep points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the sweep input must rise")
    return data[:, 0], data[:, 1]


def output_range(source, output, vcm, slope_limit=SLOPE_LIMIT):
    """Return (low, high) output voltages where the -1 stage's slope falls to slope_limit.

    The range is the run of points around the one whose output is nearest vcm
    in which -d(output)/d(input) holds at least slope_limit; its ends are
    interpolated linearly in the slope.
    """
    source, output = np.asarray(source, dtype=float), np.asarray(output, dtype=float)
    slope = -np.gradient(output, source)
    centre = int(np.argmin(np.abs(output - vcm)))
    if slope[centre] < slope_limit:
        raise ModelError(f"the -1 stage has a slope of {slope[centre]:.4f} at vcm")

    def edge(step):
        i = centre
        while 0 <= i + step < len(slope) and slope[i + step] >= slope_limit:
            i += step
        if not 0 <= i + step < len(slope):
            raise ModelError("the -1 stage stays linear over the whole sweep")
        j = i + step
        fraction = (slope[i] - slope_limit) / (slope[i] - slope[j])
        return output[i] + fraction * (output[j] - output[i])

    # A rising input drives the output down, so the low end lies above the centre index.
    return edge(+1), edge(-1)


def ota_figures(log, sweep_path):
    """Return the OTA's DC gain, input offset and output range from its DC run."""
    printed = read_printed(log, ("ota_vcm", "ota_follower", "ota_gain"))
    if printed["ota_gain"] <= 1:
        raise ModelError(f"OTA open-loop gain {printed['ota_gain']:g} is not above 1")
    vcm = printed["ota_vcm"]
    source, output = read_sweep(sweep_path)
    low, high = output_range(source, output, vcm)
    # The follower closes the loop through the inductor, so its output sits at vcm plus the offset.
    return {
        "ota_gain_db": 20 * math.log10(printed["ota_gain"]),
        "ota_offset_v": printed["ota_follower"] - vcm,
        "ota_out_low_v": low,
        "ota_out_high_v": high,
    }


def band_density(frequency, density, band_hz=design.BAND_HZ):
    """Return the mean of a density (V^2/Hz) over band_hz."""
    grid = np.linspace(*band_hz, 341)
    return float(np.mean(np.interp(grid, frequency, density)))


# capacitor parts at the corner

def subckt_ports(text, name):
    """Return the ports of a subcircuit in a netlist, continuation lines joined."""
    lines = decks.subckt_body(text, name)
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word.lower() for word in words]


def parts_deck(netlist_text, header, netlist):
    """Return an AC deck that measures every fixed part and bank of both arrays at 1 kHz, and its labels.

    Each part is driven alone with every other port of its array grounded. A
    bank drives its own port <cap>_b<n>; a part that an array has no port for
    holds no units.
    """
    lines = ["potbandpass capacitor parts at the corner", f".include {header}", f".include {netlist}"]
    labels = []
    for biquad in design.BIQUADS:
        name = capfile.subckt_name(biquad)
        ports = subckt_ports(netlist_text, name)
        if tuple(ports[:len(capfile.PORTS)]) != capfile.PORTS:
            raise ModelError(f"{name} must begin with the ports {' '.join(capfile.PORTS)}, has {' '.join(ports)}")
        drives = [(cap, 0, noise_bench.DRIVEN[cap]) for cap in design.CAPACITORS]
        for port in ports[len(capfile.PORTS):]:
            match = re.fullmatch(r"(c[a-z])_b(\d)", port)
            if not match or match.group(1).upper() not in BANKED[biquad] or int(match.group(2)) not in BANKS:
                raise ModelError(f"{name} has a port {port} that the model holds no part for")
            drives.append((match.group(1).upper(), int(match.group(2)), port))

        # one instance per part
        for cap, part, node in drives:
            label = f"{biquad}_{cap.lower()}_{part}"
            nets = [f"n_{label}" if port == node else "0" for port in ports]
            lines.append(f"x_{label} {' '.join(nets)} {name}")
            lines.append(f"v_{label} n_{label} 0 dc 0 ac 1")
            labels.append(label)

    lines += [".control", "ac lin 1 1k 1k"]
    for label in labels:
        lines.append(f"let c_{label} = abs(imag(i(v_{label}))) / (2 * pi * 1e3)")
        lines.append(f"print c_{label}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), labels


def read_parts(text, labels):
    """Return the parameters {name: F} of every part from the printed c_<label> lines.

    Each label must be printed exactly once with a value from 1 fF to 1 nF.
    Banks without a label hold no units and read 0 F.
    """
    params = {}
    for biquad in design.BIQUADS:
        for cap in design.CAPACITORS:
            for part in ((0,) + BANKS if cap in BANKED[biquad] else (0,)):
                params[part_name(cap, biquad, part)] = 0.0
    for label in labels:
        values = re.findall(rf"^c_{label}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise ModelError(f"expected one printed c_{label}, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise ModelError(f"cannot read c_{label} = {values[0]}") from None
        if not 1e-15 < value < 1e-9:
            raise ModelError(f"c_{label} measures {value:g} F")
        biquad, cap, part = label.split("_")
        params[part_name(cap.upper(), int(biquad), int(part))] = value
    return params


# measurement at the corner

def measure_parameters(folder, header=None, netlist=None, temperature_c=None, vdd=None):
    """Simulate the arrays and one OTA at the corner and return the model's parameters.

    header, netlist, temperature_c and vdd default to $SIGNOFF_HEADER,
    $SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_VDD. The decks and their
    logs are left in folder.
    """
    try:
        header = header or os.environ["SIGNOFF_HEADER"]
        netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"] if temperature_c is None else temperature_c)
        vdd = float(os.environ["SIGNOFF_VDD"] if vdd is None else vdd)
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; run this bench through signoff") from None
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(noise_bench.SPICEINIT)

    # measure every part of both arrays
    print("model: measuring the fixed parts and banks of both arrays at the corner", flush=True)
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
    except OSError as error:
        raise ModelError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    deck, labels = parts_deck(netlist_text, header, netlist)
    parts = read_parts(noise_bench.run_ngspice(deck, folder, "caps"), labels)

    # OTA gain, offset and range
    print("model: OTA DC run (gain, offset, output range)", flush=True)
    with open(OTA_DC) as handle:
        deck = f"potbandpass OTA DC figures\n.include {header}\n.include {netlist}\n{handle.read()}"
    sweep = os.path.join(folder, "ota_dc_sweep.txt")
    if os.path.exists(sweep):
        os.remove(sweep)
    log = noise_bench.run_ngspice(deck, folder, "ota_dc")
    ota = ota_figures(log, sweep)

    # OTA input noise
    print("model: OTA .noise run", flush=True)
    with open(OTA_NOISE) as handle:
        deck = (f"potbandpass OTA noise\n.include {header}\n.option sparse\n.include {netlist}\n"
                f"{handle.read()}")
    noise_bench.run_ngspice(deck, folder, "ota_noise")
    frequency, density = noise_bench.read_density(os.path.join(folder, "ota_noise.txt"))

    params = {"vdd": vdd, "vcm": vdd / 2, "temperature_c": temperature_c, "clock_hz": design.CLOCK_HZ}
    params.update(parts)
    params.update(ota)
    params["ota_noise_v_rthz"] = math.sqrt(band_density(frequency, density))
    return params


# model build

def build_model(build_dir=BUILD_DIR):
    """Build the model and its testbench in Verilator once, and return the binary.

    The build is reused while the sources, the command and the Verilator
    version stay the same; a lock keeps parallel corners from building at once.
    """
    os.makedirs(build_dir, exist_ok=True)
    binary = os.path.join(build_dir, TOP)
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-ZERODLY",
               "--timescale", "1ns/1ps", "--top-module", TOP,
               "--Mdir", os.path.join(build_dir, "obj"), "-o", binary] + SOURCES
    try:
        version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    except OSError as error:
        raise ModelError(f"cannot run verilator ({error.strerror})") from None
    digest = hashlib.sha256(("\n".join(command) + version).encode())
    for source in SOURCES:
        with open(source, "rb") as handle:
            digest.update(handle.read())
    stamp = os.path.join(build_dir, "stamp")

    with open(os.path.join(build_dir, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(binary) and os.path.isfile(stamp):
            with open(stamp) as handle:
                if handle.read().strip() == digest.hexdigest():
                    return binary
        print("model: building the model in Verilator", flush=True)
        if os.path.exists(stamp):
            os.remove(stamp)
        result = subprocess.run(command, cwd=build_dir, capture_output=True, text=True)
        with open(os.path.join(build_dir, "build.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or not os.path.isfile(binary):
            raise ModelError(f"Verilator failed, see {os.path.join(build_dir, 'build.log')}")
        with open(stamp, "w") as handle:
            handle.write(digest.hexdigest() + "\n")
    return binary


# model runs

def simulate(params_path, folder, frequency_hz, amplitude_v, settle_cycles, record_cycles,
             noise=False, seed=1, name="model", code=0, offset_cycles=0, second=None):
    """Run the model and return its samples as rows (t_out, vout, t_in, vin).

    vout is taken 1 ns before each rising clk edge (the end of phase 2) and
    vin is the input that the preceding phase 1 sampled. rst falls in phase 2
    of cycle offset_cycles, which is also where the input's time starts.
    second is an optional (frequency_hz, amplitude_v) added to the input.
    """
    binary = build_model()
    out = f"{name}.txt"
    path = os.path.join(folder, out)
    if os.path.exists(path):
        os.remove(path)
    arguments = [binary, f"+params={os.path.abspath(params_path)}", f"+freq={float(frequency_hz):.10g}",
                 f"+amp={float(amplitude_v):.10g}", f"+settle={int(settle_cycles)}",
                 f"+record={int(record_cycles)}", f"+out={out}", f"+code={int(code)}",
                 f"+offset={int(offset_cycles)}"]
    if second is not None:
        arguments += [f"+freq2={float(second[0]):.10g}", f"+amp2={float(second[1]):.10g}"]
    clock_hz = read_parameters(params_path)["clock_hz"]
    arguments.append(f"+clock={float(clock_hz):.10g}")
    if noise:
        arguments += ["+noise=1", f"+seed={int(seed)}"]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed, see {name}.log: "
                         f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return read_samples(path, record_cycles)


def read_samples(path, count):
    """Read exactly count rows of four numbers written by the model's testbench."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: the model wrote no samples")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: cannot read samples ({error})") from None
    if data.shape != (count, 4) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {count} rows of 4 finite numbers, got {data.shape}")
    return data


def fit_sinusoid(t, y, frequency_hz):
    """Return the amplitude of the frequency_hz component of y(t) by least squares.

    The fit holds a constant, a cosine and a sine, so an offset does not leak in.
    """
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if len(t) < 4 or len(t) != len(y):
        raise ModelError("too few samples to fit a sinusoid")
    phase = 2 * np.pi * frequency_hz * t
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < 3:
        raise ModelError(f"the samples cannot resolve {frequency_hz:g} Hz")
    return float(np.hypot(coefficients[1], coefficients[2]))


def gain_from_samples(samples, frequency_hz):
    """Return the gain in dB of the output against the input component at frequency_hz."""
    samples = np.asarray(samples, dtype=float)
    output = fit_sinusoid(samples[:, 0], samples[:, 1], frequency_hz)
    source = fit_sinusoid(samples[:, 2], samples[:, 3], frequency_hz)
    if source <= 0 or output <= 0:
        raise ModelError(f"no {frequency_hz:g} Hz component to compare")
    return 20 * math.log10(output / source)


def record_cycles(frequency_hz, clock_hz, record_s=RECORD_S):
    """Return the clock cycles nearest to whole periods of frequency_hz lasting at least record_s."""
    periods = math.ceil(record_s * frequency_hz)
    return int(round(periods * clock_hz / frequency_hz))


def run_model(params_path, frequency_hz, amplitude_v, folder, noise=False, seed=1, code=0):
    """Run the model at a code with a sine of amplitude_v peak and return its gain in dB at frequency_hz.

    The output is sampled at the end of phase 2, after 30 ms of settling, over
    whole periods lasting at least 10 ms, both shortened by 2^(k/2) at code k.
    """
    clock_hz = read_parameters(params_path)["clock_hz"]
    name = f"model_code{code}_{frequency_hz:.1f}hz" + (f"_noise{seed}" if noise else "")
    samples = simulate(params_path, folder, frequency_hz, amplitude_v,
                       int(round(SETTLE_S / codes.scale(code) * clock_hz)),
                       record_cycles(frequency_hz, clock_hz, RECORD_S / codes.scale(code)),
                       noise=noise, seed=seed, name=name, code=code)
    source = fit_sinusoid(samples[:, 2], samples[:, 3], frequency_hz)
    if abs(source - amplitude_v) > 0.01 * amplitude_v:
        raise ModelError(f"the model's input reads {source:g} V peak, not {amplitude_v:g} V")
    return gain_from_samples(samples, frequency_hz)


def rejection_db(centre_db, other_db):
    """Return how far the gain at another frequency lies below the centre gain, in dB."""
    return centre_db - other_db


# centre of the passband

def crossing_hz(gain_at, target_db, inside_hz, outside_hz, tolerance=EDGE_TOLERANCE, steps=EDGE_STEPS):
    """Return the frequency between inside_hz and outside_hz at which gain_at(f) falls to target_db.

    gain_at(inside_hz) must lie above the target and gain_at(outside_hz) below
    it. The search is regula falsi on log frequency with the Illinois step,
    until the bracket is narrower than tolerance (relative) or steps run out,
    which fails.
    """
    a, b = math.log(inside_hz), math.log(outside_hz)
    fa, fb = gain_at(inside_hz) - target_db, gain_at(outside_hz) - target_db
    if not (fa > 0 > fb):
        raise ModelError(f"no -3 dB edge between {inside_hz:.2f} and {outside_hz:.2f} Hz "
                         f"({fa + target_db:.3f} and {fb + target_db:.3f} dB against {target_db:.3f} dB)")
    side = 0
    for _ in range(steps):
        c = b - fb * (b - a) / (fb - fa)
        fc = gain_at(math.exp(c)) - target_db
        if fc == 0:
            return math.exp(c)
        if fc > 0:
            a, fa = c, fc
            if side == 1:
                fb /= 2
            side = 1
        else:
            b, fb = c, fc
            if side == -1:
                fa /= 2
            side = -1
        if abs(b - a) < tolerance:
            return math.exp(b - fb * (b - a) / (fb - fa))
    raise ModelError(f"the -3 dB edge search did not close within {steps} steps")


def centre_error_pct(low_hz, high_hz, centre_hz):
    """Return the geometric mean of the two edges against centre_hz, absolute, in percent."""
    if not 0 < low_hz < centre_hz < high_hz:
        raise ModelError(f"edges {low_hz:g} and {high_hz:g} Hz do not enclose {centre_hz:g} Hz")
    return 100 * abs(math.sqrt(low_hz * high_hz) / centre_hz - 1)


def code_figures(params_path, folder, code, amplitude_v=AMPLITUDE_V):
    """Return the gain at f_k, both rejections, the -3 dB edges and the centre error of one code."""
    centre = codes.centre_hz(code)

    def gain_at(frequency_hz):
        return run_model(params_path, frequency_hz, amplitude_v, folder, code=code)

    gain = gain_at(centre)
    low = crossing_hz(gain_at, gain - EDGE_DB, centre, codes.REJECTION_LOW * centre)
    high = crossing_hz(gain_at, gain - EDGE_DB, centre, codes.REJECTION_HIGH * centre)
    return {
        "gain_db": gain,
        "rejection_low_db": rejection_db(gain, gain_at(codes.REJECTION_LOW * centre)),
        "rejection_high_db": rejection_db(gain, gain_at(codes.REJECTION_HIGH * centre)),
        "edge_low_hz": low,
        "edge_high_hz": high,
        "centre_error_pct": centre_error_pct(low, high, centre),
    }


# same window as a transistor run

def release_offset(release_s, clock_hz):
    """Return the model's cycle offset whose release in phase 2 lies nearest a transistor release."""
    offset = int(round(release_s * clock_hz - 0.75))
    if offset < 0:
        raise ModelError(f"a release at {release_s * 1e3:.4f} ms comes before the first clock cycle")
    return offset


def window_mask(times, stop_s, frequencies_hz, periods, skip=0):
    """Return the samples in whole periods of the lowest frequency, ending skip periods before stop_s."""
    period = periods / min(frequencies_hz)
    stop = stop_s - skip / min(frequencies_hz)
    start = stop - period
    times = np.asarray(times, dtype=float)
    if len(times) < 2:
        raise ModelError("too few samples for a window")
    spacing = float(np.median(np.diff(times)))
    if start < times[0] or stop > times[-1] + 1.5 * spacing:
        raise ModelError(f"window {start * 1e3:.4f} to {stop * 1e3:.4f} ms is outside the samples "
                         f"{times[0] * 1e3:.4f} to {times[-1] * 1e3:.4f} ms")
    return (times > start) & (times <= stop)


def tones_fit(times, samples, frequencies_hz, harmonics=5):
    """Return the amplitude of each frequency by least squares with an offset and the harmonics.

    Every harmonic up to the given order of every frequency is fitted once,
    because over a window of samples they are not exactly orthogonal.
    """
    times, samples = np.asarray(times, dtype=float), np.asarray(samples, dtype=float)
    basis = sorted({round(n * f, 6) for f in frequencies_hz for n in range(1, harmonics + 1)})
    if len(times) < 2 * len(basis) + 2 or len(times) != len(samples):
        raise ModelError(f"{len(times)} samples are too few to fit {len(basis)} tones")
    columns = [np.ones_like(times)]
    for f in basis:
        columns += [np.cos(2 * np.pi * f * times), np.sin(2 * np.pi * f * times)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    found = {f: math.hypot(coefficients[1 + 2 * i], coefficients[2 + 2 * i]) for i, f in enumerate(basis)}
    return [found[round(f, 6)] for f in frequencies_hz]


def window_gains(t_out, vout, t_in, vin, frequencies_hz, stop_s, periods):
    """Return the gain in dB at each frequency over the window ending at stop_s."""
    out_mask = window_mask(t_out, stop_s, frequencies_hz, periods)
    in_mask = window_mask(t_in, stop_s, frequencies_hz, periods)
    a_out = tones_fit(np.asarray(t_out)[out_mask], np.asarray(vout)[out_mask], frequencies_hz)
    a_in = tones_fit(np.asarray(t_in)[in_mask], np.asarray(vin)[in_mask], frequencies_hz)
    if min(a_in) <= 0 or min(a_out) <= 0:
        raise ModelError("no component to compare at a measurement frequency")
    return [20 * math.log10(o / i) for o, i in zip(a_out, a_in)]


def window_change_db(times, samples, frequencies_hz, stop_s, limit_db):
    """Return the largest change of each tone from the second last to the last period, or fail above limit_db."""
    amplitudes = []
    for skip in (1, 0):
        mask = window_mask(times, stop_s, frequencies_hz, 1, skip)
        amplitudes.append(tones_fit(np.asarray(times)[mask], np.asarray(samples)[mask], frequencies_hz))
    changes = []
    for before, after, frequency in zip(*amplitudes, frequencies_hz):
        if min(before, after) <= 0:
            raise ModelError(f"no {frequency:g} Hz component in the last two periods")
        changes.append(20 * math.log10(after / before))
    worst = max(changes, key=abs)
    if abs(worst) > limit_db:
        raise ModelError(f"a tone moves by {worst:+.4f} dB between the last two periods "
                         f"(at most {limit_db:g} dB): the model has not settled")
    return worst


def windowed_run(params_path, folder, frequencies_hz, amplitude_v, release_s, stop_s, periods,
                 limit_db, code=0, name="model_window"):
    """Run the model released as a transistor run was and judge it over the same window.

    The model is released in the clock cycle nearest release_s, its input keeps
    the transistor run's time, and it stops at the last valid sample at or
    before stop_s. Returns (gains in dB, settling change in dB).
    """
    clock_hz = read_parameters(params_path)["clock_hz"]
    offset = release_offset(release_s, clock_hz)
    # The last transistor sample is 0.2 us before the last rising edge that the run completes.
    cycles = int(math.floor((stop_s - 0.1e-6) * clock_hz)) - offset
    if cycles < 4:
        raise ModelError(f"the run stops {stop_s * 1e3:.4f} ms, before the model's release")
    second = (frequencies_hz[1], amplitude_v) if len(frequencies_hz) > 1 else None
    if len(frequencies_hz) > 2:
        raise ModelError("the model's input holds at most two tones")
    samples = simulate(params_path, folder, frequencies_hz[0], amplitude_v, 0, cycles, name=name, code=code,
                       offset_cycles=offset, second=second)
    t_out, vout, t_in, vin = samples.T
    change = window_change_db(t_out, vout, frequencies_hz, stop_s, limit_db)
    return window_gains(t_out, vout, t_in, vin, frequencies_hz, stop_s, periods), change


# noise

def band_power(y, clock_hz, band_hz=design.BAND_HZ):
    """Return the mean square of y within band_hz from a Hann-windowed periodogram.

    The mean is removed first. The one-sided density is 2 |X|^2 / (fs sum w^2),
    summed over the bins inside the band.
    """
    y = np.asarray(y, dtype=float)
    if len(y) < 64 or not np.all(np.isfinite(y)):
        raise ModelError("too few or non-finite samples for a noise estimate")
    window = np.hanning(len(y))
    spectrum = np.fft.rfft((y - np.mean(y)) * window)
    frequency = np.fft.rfftfreq(len(y), 1 / clock_hz)
    density = 2 * np.abs(spectrum) ** 2 / (clock_hz * np.sum(window ** 2))
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError("the noise record is too short to resolve the band")
    return float(np.sum(density[inside]) * clock_hz / len(y))


def run_noise(params_path, folder, centre_gain_db, seed=NOISE_SEED, record=NOISE_RECORD_CYCLES):
    """Return the model's input-referred in-band noise in V rms from a seeded run with vin at vcm.

    An estimate: the model injects the crossing-point kT/C samples and the
    OTAs' .noise density as sampled sources.
    """
    clock_hz = read_parameters(params_path)["clock_hz"]
    samples = simulate(params_path, folder, CENTRE_HZ, 0.0, int(round(NOISE_SETTLE_S * clock_hz)),
                       record, noise=True, seed=seed, name=f"model_noise{seed}")
    return math.sqrt(band_power(samples[:, 1], clock_hz)) / 10 ** (centre_gain_db / 20)


def measure_noise(params):
    """Return the crossing-point measure and the OTA term for params, input-referred in V rms."""
    capacitors = capacitors_of(params)
    ktc = measure.ktc_noise(capacitors, params["temperature_c"])
    amplifiers = measure.ota_noise(capacitors, params["ota_noise_v_rthz"] ** 2)
    return math.sqrt(ktc.mean_square + amplifiers.mean_square) / ktc.centre_gain


def corner_parameters(folder):
    """Measure the parameters at the corner in folder and write model_params.txt; return its path.

    Every failure, of a simulation or of a parse, is raised as ModelError.
    """
    try:
        params = measure_parameters(folder)
    except (decks.DeckError, noise_bench.NoiseBenchError, capfile.CapacitorFileError) as error:
        raise ModelError(str(error)) from None
    path = os.path.join(folder, "model_params.txt")
    write_parameters(params, path)
    return params, path


def write_response(path, frequencies, gains):
    with open(path, "w") as handle:
        handle.write("frequency_hz,gain_db\n")
        for frequency, gain in zip(frequencies, gains):
            handle.write(f"{frequency:.2f},{gain:.4f}\n")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        print("model: SIGNOFF_DIR is not set; run this bench through signoff", file=sys.stderr)
        return 1

    try:
        code = decks.code_from_environment()
        print(f"model: code {code}, centre {codes.centre_hz(code):.2f} Hz, banks engaged "
              f"{' '.join(str(bank) for bank in codes.engaged(code)) or 'none'}", flush=True)

        # parameters from this corner's block simulations
        params, params_path = corner_parameters(folder)
        print(f"model: parameters written to {params_path}")
        print(f"ota_gain_db = {params['ota_gain_db']:.2f}")
        print(f"ota_offset_mv = {params['ota_offset_v'] * 1e3:.4f}")
        print(f"ota_out_low_v = {params['ota_out_low_v']:.4f}")
        print(f"ota_out_high_v = {params['ota_out_high_v']:.4f}")
        print(f"ota_noise_nv = {params['ota_noise_v_rthz'] * 1e9:.2f}", flush=True)

        # gain, rejection and centre at this code
        build_model()
        print(f"model: sine runs at {AMPLITUDE_V * 1e3:g} mV peak", flush=True)
        figures = code_figures(params_path, folder, code)
        print(f"model: -3 dB edges at {figures['edge_low_hz']:.2f} and {figures['edge_high_hz']:.2f} Hz",
              flush=True)
        if code == 0:
            figures.update({f"rejection_{key}_db": rejection_db(
                figures["gain_db"], run_model(params_path, f, AMPLITUDE_V, folder)) for key, f in REJECTION_HZ.items()})

        # response for the datasheet
        frequencies = np.geomspace(*SWEEP_HZ, SWEEP_POINTS) * codes.scale(code)
        gains = [run_model(params_path, f, AMPLITUDE_V, folder, code=code) for f in frequencies]
        write_response(os.path.join(folder, "response.csv"), frequencies, gains)
        print(f"model: response at {SWEEP_POINTS} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz "
              "written to response.csv", flush=True)

        # noise over the band of code 0
        if code == 0:
            print(f"model: noise run, seed {NOISE_SEED}, {NOISE_RECORD_CYCLES} cycles recorded", flush=True)
            figures["noise"] = run_noise(params_path, folder, figures["gain_db"])
            figures["noise_measure"] = measure_noise(params)
    except (ModelError, decks.DeckError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(value) for value in list(gains) + list(figures.values())):
        print("model: a figure is not finite", file=sys.stderr)
        return 1
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"rejection_low_db = {figures['rejection_low_db']:.3f}")
    print(f"rejection_high_db = {figures['rejection_high_db']:.3f}")
    print(f"centre_error_pct = {figures['centre_error_pct']:.4f}")
    if code == 0:
        print(f"rejection_600_db = {figures['rejection_600_db']:.3f}")
        print(f"rejection_3k_db = {figures['rejection_3k_db']:.3f}")
        print("model: noise is an estimate, the sampled crossing-point kT/C measure and the OTAs' "
              ".noise density injected into the model, because ngspice has no periodic noise analysis")
        print(f"noise_measure_uv = {figures['noise_measure'] * 1e6:.2f}")
        print(f"noise_uv = {figures['noise'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
