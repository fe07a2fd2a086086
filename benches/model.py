#!/usr/bin/env python3
"""Real-number model of potbandpass at one corner: gain, rejection and a noise estimate."""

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
from capplan import capfile, design  # noqa: E402
from capplan import noise as measure  # noqa: E402
import noise as noise_bench  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "pbp_filter_model.sv"),
           os.path.join(ROOT, "model", "pbp_filter_model_tb.sv")]
BUILD_DIR = os.path.join(ROOT, "build", "model")
TOP = "pbp_filter_model_tb"
OTA_DC = os.path.join(BENCHES, "ota_dc.cir")
OTA_NOISE = os.path.join(BENCHES, "ota_noise.cir")

PARAMETERS = (
    "vdd", "vcm", "temperature_c", "clock_hz",
    "ca1", "cb1", "cf1", "cc1", "ci1", "cq1",
    "ca2", "cb2", "cf2", "cc2", "ci2", "cq2",
    "ota_gain_db", "ota_offset_v", "ota_out_low_v", "ota_out_high_v", "ota_noise_v_rthz",
)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

CENTRE_HZ = design.CENTRE_HZ
AMPLITUDE_V = 0.1
REJECTION_HZ = {"600": 600.0, "3k": 3000.0}
SWEEP_HZ = (300.0, 5000.0)
SWEEP_POINTS = 30
SETTLE_S = 30e-3
RECORD_S = 10e-3
NOISE_SETTLE_S = 20e-3
NOISE_RECORD_CYCLES = 16384
NOISE_SEED = 1
SLOPE_LIMIT = 0.99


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


def capacitors_of(params):
    """Return {biquad: {"CA": F, ...}} from a parameter set."""
    return {b: {cap: params[f"{cap.lower()}{b}"] for cap in design.CAPACITORS} for b in design.BIQUADS}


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

    # measure both arrays
    print("model: measuring the capacitor arrays at the corner", flush=True)
    capacitors = noise_bench.read_capacitances(
        noise_bench.run_ngspice(noise_bench.capacitor_deck(header, netlist), folder, "caps"))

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
    for biquad, caps in capacitors.items():
        for cap, value in caps.items():
            params[f"{cap.lower()}{biquad}"] = value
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
             noise=False, seed=1, name="model"):
    """Run the model and return its samples as rows (t_out, vout, t_in, vin).

    vout is taken 1 ns before each rising clk edge (the end of phase 2) and
    vin is the input that the preceding phase 1 sampled.
    """
    binary = build_model()
    out = f"{name}.txt"
    path = os.path.join(folder, out)
    if os.path.exists(path):
        os.remove(path)
    arguments = [binary, f"+params={os.path.abspath(params_path)}", f"+freq={float(frequency_hz):.10g}",
                 f"+amp={float(amplitude_v):.10g}", f"+settle={int(settle_cycles)}",
                 f"+record={int(record_cycles)}", f"+out={out}"]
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


def run_model(params_path, frequency_hz, amplitude_v, folder, noise=False, seed=1):
    """Run the model with a sine of amplitude_v peak and return its gain in dB at frequency_hz.

    The output is sampled at the end of phase 2, after 30 ms of settling, over
    whole periods lasting at least 10 ms.
    """
    clock_hz = read_parameters(params_path)["clock_hz"]
    name = f"model_{frequency_hz:.1f}hz" + (f"_noise{seed}" if noise else "")
    samples = simulate(params_path, folder, frequency_hz, amplitude_v,
                       int(round(SETTLE_S * clock_hz)), record_cycles(frequency_hz, clock_hz),
                       noise=noise, seed=seed, name=name)
    source = fit_sinusoid(samples[:, 2], samples[:, 3], frequency_hz)
    if abs(source - amplitude_v) > 0.01 * amplitude_v:
        raise ModelError(f"the model's input reads {source:g} V peak, not {amplitude_v:g} V")
    return gain_from_samples(samples, frequency_hz)


def rejection_db(centre_db, other_db):
    """Return how far the gain at another frequency lies below the centre gain, in dB."""
    return centre_db - other_db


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


def agreement_gain_db(folder, frequency_hz=CENTRE_HZ, amplitude_v=AMPLITUDE_V):
    """Measure the parameters at the corner in folder, then return the model's gain in dB.

    Every failure, of a simulation or of a parse, is raised as ModelError.
    """
    try:
        params = measure_parameters(folder)
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params, params_path)
        return run_model(params_path, frequency_hz, amplitude_v, folder)
    except (noise_bench.decks.DeckError, capfile.CapacitorFileError) as error:
        raise ModelError(str(error)) from None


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
        # parameters from this corner's block simulations
        params = measure_parameters(folder)
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params, params_path)
        print(f"model: parameters written to {params_path}")
        print(f"ota_gain_db = {params['ota_gain_db']:.2f}")
        print(f"ota_offset_mv = {params['ota_offset_v'] * 1e3:.4f}")
        print(f"ota_out_low_v = {params['ota_out_low_v']:.4f}")
        print(f"ota_out_high_v = {params['ota_out_high_v']:.4f}")
        print(f"ota_noise_nv = {params['ota_noise_v_rthz'] * 1e9:.2f}", flush=True)

        # gain and rejection
        build_model()
        print(f"model: sine runs at {AMPLITUDE_V * 1e3:g} mV peak", flush=True)
        centre = run_model(params_path, CENTRE_HZ, AMPLITUDE_V, folder)
        rejection = {key: rejection_db(centre, run_model(params_path, f, AMPLITUDE_V, folder))
                     for key, f in REJECTION_HZ.items()}

        # response for the datasheet
        frequencies = np.geomspace(*SWEEP_HZ, SWEEP_POINTS)
        gains = [run_model(params_path, f, AMPLITUDE_V, folder) for f in frequencies]
        write_response(os.path.join(folder, "response.csv"), frequencies, gains)
        print(f"model: response at {SWEEP_POINTS} points from {SWEEP_HZ[0]:g} to {SWEEP_HZ[1]:g} Hz "
              "written to response.csv", flush=True)

        # noise
        print(f"model: noise run, seed {NOISE_SEED}, {NOISE_RECORD_CYCLES} cycles recorded", flush=True)
        noise = run_noise(params_path, folder, centre)
        predicted = measure_noise(params)
    except (ModelError, noise_bench.decks.DeckError, capfile.CapacitorFileError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = list(gains) + [centre, noise, predicted] + list(rejection.values())
    if not all(math.isfinite(value) for value in figures):
        print("model: a figure is not finite", file=sys.stderr)
        return 1
    print(f"gain_db = {centre:.4f}")
    print(f"rejection_600_db = {rejection['600']:.3f}")
    print(f"rejection_3k_db = {rejection['3k']:.3f}")
    print("model: noise is an estimate, the sampled crossing-point kT/C measure and the OTAs' "
          ".noise density injected into the model, because ngspice has no periodic noise analysis")
    print(f"noise_measure_uv = {predicted * 1e6:.2f}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
