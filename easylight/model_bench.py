# ============================================================================
# model_bench.py - fit, own bandwidth and records of the channel model
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from easylight import ExtractionError, read_wrdata
from easylight import eye as eye_extractor
from easylight import model
from easylight import prbs
from easylight import noise as noise_extractor
from easylight import overload as overload_extractor

ROOT     = Path(__file__).resolve().parent.parent
DECKS    = ROOT / "benches" / "model"
SOURCES  = [ROOT / "model" / "tia_model.sv", ROOT / "model" / "record_tb.sv"]

I_MEAN   = 200e-6     # A, mean of the PRBS31 record and of the block runs
SAMPLES  = 40         # mismatch samples of the offset deck, seeds 1 to 40
MISMATCH = ("mos_", "res_", "cap_", "hbt_")
PARTS    = ("bandwidth", "records")
HELD     = 1e-6       # integrator over output swing at 1 kHz, most for a held loop
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Overload behaviour that no block run gives. Fitted once at tt against the
# transistors' overload record (make overload) and used at every corner.
OVERLOAD_FIT = {
    "C_IN_F":       0.5e-12,   # F, input node outside the loop
    "DROOP_RATE":   6.0e3,     # A/s, sink current lost while the input is overdriven low
    "DROOP_TAU_S":  50e-9,     # s, recovery of the sink drive
    "MEMORY_A":     0.4e-3,    # A, pull of the stage's slow nodes after overdrive
    "MEMORY_TAU_S": 0.5e-9,    # s
}


class BenchError(Exception):
    """A run of the bench that failed."""


# ---------------------------------------------------------------- ngspice

def compose(deck, header, netlist, params):
    """A run deck: the deck's title, the corner, the cells, then its body
    with project paths made absolute."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    extra = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", *extra, f".include {netlist}", *body]) + "\n"


def ngspice(name, deck_text, folder):
    """Run a deck in folder and return the figures that it echoes."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in text.splitlines()
              if re.match(r"^\s*(Error|.*simulation\(s\) aborted)", line, re.IGNORECASE)]
    if result.returncode != 0 or failed or not text:
        reason = failed[0].strip() if failed else f"exit code {result.returncode}"
        raise BenchError(f"ngspice run {name} failed: {reason} (log {log})")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, names, run):
    missing = [name for name in names if not np.isfinite(figures.get(name, np.nan))]
    if missing:
        raise BenchError(f"ngspice run {run} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed."""
    lines = []
    for line in Path(header).read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == ".lib" and parts[2].startswith(MISMATCH):
            line = f"{parts[0]} {parts[1]} {parts[2]}_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "_mismatch" not in text or f"seed={seed}" not in text:
        raise BenchError(f"{header}: no .lib section or seed option to switch to mismatch")
    return text


# ---------------------------------------------------------------- Icarus

def icarus(name, folder, parameters):
    """Compile and run the record testbench; returns the noisy and the quiet
    output files."""
    binary = folder / f"{name}.vvp"
    out, quiet = folder / f"{name}.txt", folder / f"{name}_quiet.txt"
    flags = [f"-Precord_tb.{key}={value}" for key, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(binary),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog {name}: {compiled.stderr.strip()}")
    log = folder / f"{name}.vvp.log"
    with log.open("w") as stream:
        result = subprocess.run(["vvp", "-n", str(binary), f"+out={out}", f"+quiet={quiet}"],
                                cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "Error" in log.read_text():
        raise BenchError(f"vvp {name} failed (log {log})")
    return out, quiet


def real(value):
    return f"{value:.9e}"


# ---------------------------------------------------------------- fit

def fit(folder, header, netlist, figures, statistics):
    """Fit the model at the corner; returns its parameters and the rms input
    noise. Noise and offset are run only with statistics, and are zero
    otherwise."""
    params = {"iavg": real(I_MEAN)}

    def deck(name, extra=None):
        return ngspice(name, compose(DECKS / f"{name}.sp", header, netlist,
                                     {**params, **(extra or {})}), folder)

    # whole channel: the transistors' transfer
    deck("channel")
    f_channel, h_channel = model.load_response(folder / "channel_ac.txt")
    figures["bw_transistors_ghz"] = model.bandwidth(f_channel, np.abs(h_channel)) / 1e9
    f_low = low_cutoff(f_channel, np.abs(h_channel))
    zt_100mhz = float(np.interp(np.log(100e6), np.log(f_channel), np.abs(h_channel)))

    # blocks, each with its next stage as load and the loop held at its integrator
    held, = need(deck("blocks"), ["held_ratio"], "blocks")
    if not held < HELD:
        raise BenchError(f"blocks: the integrator moves by {held:.3g} of the output at 1 kHz, "
                         f"so the offset loop is not held")
    f, h = model.product([model.load_response(folder / f"{block}_ac.txt")
                          for block in ("tia", "postamp", "driver")])
    poles = model.fit_pole_pair(f, h)

    # limiting from the transfer over 0 to 2 mA about the 1 mA point
    deck("transfer")
    _, data = read_wrdata(folder / "transfer.txt")
    current, (volts, node) = model.rising_part(data[:, 1], data[:, 2], data[:, 3])
    _, v_high, v_low = model.fit_limits(current, volts, poles.zt)
    stage = model.input_range(current, volts, node)

    figures.update({
        "zt_dbohm":      20 * np.log10(poles.zt),
        "f_natural_ghz": poles.f_natural / 1e9,
        "damping":       poles.damping,
        "fit_error_db":  poles.rms_error_db,
        "f_low_khz":     f_low / 1e3,
        "v_high_mv":     v_high * 1e3,
        "v_low_mv":      v_low * 1e3,
        "i_pos_ua":      stage.positive * 1e6,
        "i_neg_ua":      stage.negative * 1e6,
        "v_in_high_mv":  stage.node_high * 1e3,
        "v_in_low_mv":   stage.node_low * 1e3,
    })
    fitted = {
        "ZT_OHM": poles.zt, "F_NATURAL_HZ": poles.f_natural, "DAMPING": poles.damping,
        "F_LOW_HZ": f_low, "OFFSET_A": 0.0, "V_HIGH": v_high, "V_LOW": v_low,
        "I_POS_A": stage.positive, "I_NEG_A": stage.negative,
        "V_IN_HIGH": stage.node_high, "V_IN_LOW": stage.node_low, **OVERLOAD_FIT,
    }
    if not statistics:
        return fitted, 0.0

    # noise at the corner, integrated as the noise row does
    ngspice("noise", compose(ROOT / "benches" / "noise.sp", header, netlist, params), folder)
    noise_rms = noise_extractor.rms_file(folder / "noise.txt")
    figures["noise_ua"] = noise_rms * 1e6

    # offset: the seeded mismatch samples of the offset row, each referred to
    # the input through the nominal 100 MHz transimpedance
    offsets = []
    for seed in range(1, SAMPLES + 1):
        sample_header = folder / f"offset_{seed}.header.spice"
        sample_header.write_text(mismatch_header(header, seed))
        result = ngspice(f"offset_{seed}", compose(DECKS / "offset.sp",
                                                    sample_header, netlist, params), folder)
        offsets.append(need(result, ["vout_mv"], f"offset_{seed}")[0] * 1e-3 / zt_100mhz)
    offset = model.offset_bound(offsets)
    figures["offset_ua"] = offset * 1e6

    return {**fitted, "OFFSET_A": offset}, noise_rms


def parameters(fitted):
    return {name: real(value) for name, value in fitted.items()}


# ---------------------------------------------------------------- own bandwidth

def bandwidth(folder, fitted, figures):
    """The model's bandwidth from a small step against the transistors' from
    the fit's channel run. The step runs without noise and offset, as that
    run has no mismatch."""
    _, quiet = icarus("step", folder, {**parameters(fitted), "RECORD": 0, "WRITE_EVERY": 1,
                                       "I_MEAN_A": real(I_MEAN)})
    _, step = read_wrdata(quiet)
    bw_model = model.step_bandwidth(step[:, 0], step[:, 1])
    bw_transistors = figures["bw_transistors_ghz"] * 1e9
    figures["bw_model_ghz"] = bw_model / 1e9
    figures["bw_error_pct"] = abs(bw_model - bw_transistors) / bw_transistors * 100


# ---------------------------------------------------------------- records

def records(folder, fitted, noise_rms, figures):
    """PRBS31 record with noise and offset, and the overload record."""

    # PRBS31 record, 2^16 bits, 50 uApp about 200 uA. The pole pair is exact
    # for a held input, so 20 steps a bit serve here: against 50 they moved the
    # DJ by 0.02 ps at ss_hot and hbt_slow_hot and halved the record's time.
    noisy, quiet = icarus("prbs31", folder, {**parameters(fitted),
                                             "RECORD": 1, "NOISE_RMS_A": real(noise_rms),
                                             "STEPS_PER_UI": 20, "WRITE_EVERY": 2,
                                             "LENGTH": prbs.TAPS["prbs31"][0],
                                             "TAP": prbs.TAPS["prbs31"][1],
                                             "BITS": prbs.RECORD_BITS["prbs31"],
                                             "I_MEAN_A": real(I_MEAN), "I_PP_A": real(50e-6)})
    record = eye_extractor.measure_file(noisy, pattern="prbs31")
    figures["prbs31_eye_mv"] = record.height * 1e3
    figures["prbs31_tj_ps"] = record.jitter * 1e12
    figures["prbs31_dj_ps"] = eye_extractor.measure_file(quiet, pattern="prbs31").jitter * 1e12

    # Overload record, from the quiet output as the transistors' record is
    # silent. It runs again without the offset, which is how the nominal
    # transistors run it (make overload).
    record = overload_extractor.RECORD
    overload = {
        "RECORD": 2, "LENGTH": prbs.TAPS[record.pattern][0], "TAP": prbs.TAPS[record.pattern][1],
        "BITS": record.bits, "LEAD_BITS": record.lead_bits, "BURST_BITS": record.burst_bits,
        "UI_S": real(record.ui), "EDGE_S": real(record.edge), "I_MEAN_A": real(record.mean),
        "I_PP_A": real(record.swing), "I_BURST_PP_A": real(record.burst_swing)}
    for name, offset_a, suffix in (("overload", fitted["OFFSET_A"], ""),
                                   ("overload_nominal", 0.0, "_nominal")):
        _, quiet = icarus(name, folder, {**parameters(fitted), **overload,
                                         "OFFSET_A": real(offset_a)})
        result = overload_extractor.measure_file(quiet)
        figures[f"overload{suffix}_eye_mv"] = result.eye_height * 1e3
        figures[f"overload{suffix}_dj_ps"] = result.jitter * 1e12
        figures[f"overload{suffix}_bits_wrong"] = result.bits_wrong
        figures[f"recovery{suffix}_ns"] = result.recovery * 1e9
        figures[f"overload{suffix}_tail_eye_mv"] = result.tail_height * 1e3


def run(part, folder, header, netlist, figures):
    """Fill figures as the runs complete, so a failure still shows the earlier ones."""
    if part == "bandwidth":
        fitted, _ = fit(folder, header, netlist, figures, statistics=False)
        bandwidth(folder, fitted, figures)
    else:
        fitted, noise_rms = fit(folder, header, netlist, figures, statistics=True)
        records(folder, fitted, noise_rms, figures)


def low_cutoff(frequency, magnitude):
    """Low -3 dB corner below the reference, where the offset loop sets it."""
    return model.bandwidth(1.0 / frequency[::-1], magnitude[::-1],
                           f_reference=1.0 / model.F_REFERENCE) ** -1


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m easylight.model_bench")
    parser.add_argument("part", choices=PARTS)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"{args.part}: environment variable {missing} is not set", file=sys.stderr)
        return 1

    figures, failure = {}, None
    try:
        run(args.part, folder, header, netlist, figures)
    except (BenchError, ExtractionError) as error:
        failure = error

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if failure is not None:
        print(f"{args.part}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
