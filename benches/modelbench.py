#!/usr/bin/env python3
"""Command benches of the modulator model: its parameters from block runs at the corner, then the model."""

# signoff runs this once for each corner, from the project's root, with the corner's models and the listed cells
# in $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the integrator as its layout's extraction). Each block deck below is
# simulated again here, in its own folder under $SIGNOFF_DIR: nothing is shared with other benches or cached.
#   python3 benches/modelbench.py sndr    prints sndr_db (with the bench's 50 mV ripple), sndr_clean_db and
#                                         ripple_loss_db, for a -3 dBFS sine near 1 kHz at OSR 256
#   python3 benches/modelbench.py agree   prints count_err: the modulator on transistors against the model,
#                                         ones-counts over 256 cycles at three DC levels
# Any failed simulation, missing figure or unread record exits non-zero.

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ones  # noqa: E402
from deckrun import BenchError, env, need, simulate  # noqa: E402
from probe import ProbeError, probe_text  # noqa: E402
from words import DecodeError, read_table  # noqa: E402

MODEL = ["model/modulator_model.sv", "model/tb_model.sv"]
FS, NBITS, KSIG, BAND = 10e6, 262144, 27, 10e6 / (2 * 256)   # 10 MHz, 2^18 cycles, 1030 Hz, 19.53 kHz
RIPPLE = 0.025                                                # the testbed's VDDA ripple amplitude (V)
AGREE_STARTS = [20, 282, 544]                                 # as benches/agree.sp and model/tb_model.sv
CMP_STEP_V = 1e-4    # the smallest differential input that benches/cmp.sp must resolve (+/-50 uV on each side)


def block_parameters(work, header, netlist):
    """The model's parameters from the block decks at this corner, each with the deck that gives it."""
    p = {}
    # the drawn core with its OTA's outputs and summing nodes brought out, for the open-loop decks (review U2)
    with open(netlist) as stream:
        core = probe_text(stream.read())
    dc = simulate("benches/ota_dc.sp", os.path.join(work, "ota_dc"), header, netlist, extra=core)
    p["A0"] = need(dc, "a0", "ota_dc")
    p["A1"] = need(dc, "a1", "ota_dc")
    p["VCLIP"] = need(dc, "vclip_v", "ota_dc")
    p["VOS"] = 1e-3 * need(dc, "vos_mv", "ota_dc")
    settle = simulate("benches/settle.sp", os.path.join(work, "settle"), header, netlist)
    p["EPS"] = 1e-6 * need(settle, "residual_ppm", "settle")
    noise = simulate("benches/noise.sp", os.path.join(work, "noise"), header, netlist, extra=core)
    p["VN"] = 1e-3 * need(noise, "total_in_mv", "noise")
    # psrr.sp draws mismatch (mc_mm_switch=1, the header's fixed seed): without it the differential circuit has no
    # path from VDDA to OUTP - OUTN at all, and a column's ripple path is its mismatch
    psrr = simulate("benches/psrr.sp", os.path.join(work, "psrr"), header, netlist, deck_sets=("mc_mm_switch",))
    p["PSR"] = 10 ** (-need(psrr, "psrr_db", "psrr") / 20)
    cmp = simulate("benches/cmp.sp", os.path.join(work, "cmp"), header, netlist)
    if need(cmp, "errors", "cmp") != 0:
        raise BenchError("the comparator bench reads decision errors: its offset is over the bench's smallest step")
    # the cmp bench resolves every +/-0.1 mV input, so the comparator's offset is below that: the model takes the
    # bound, with the sign that adds to a positive OTA offset
    p["VCMP"] = CMP_STEP_V
    return p


def run_model(work, params, extra, name):
    """Build and run the model's bench with the parameters; its printed lines and its folder."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    defs = [f"-Ptb_model.{k}={v!r}" if isinstance(v, int) else f"-Ptb_model.{k}={v:.9g}"
            for k, v in {**params, **extra}.items()]
    image = os.path.join(folder, "tb_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model", "-o", image, *defs,
                    *[os.path.join(ROOT, f) for f in MODEL]], check=True)
    done = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the model's run {name} failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    return done.stdout, folder


def sndr_of(folder):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sndr.py"), os.path.join(folder, "bits.txt"),
                           "--n", str(NBITS), "--ksig", str(KSIG), "--fs", str(FS), "--band", str(BAND)],
                          capture_output=True, text=True)
    m = re.search(r"sndr_db = (\S+)", done.stdout)
    if done.returncode != 0 or not m:
        raise BenchError(f"tools/sndr.py: {done.stderr.strip()}")
    return float(m.group(1))


def show(params):
    for k, v in params.items():
        print(f"model_{k.lower()} = {v:.6g}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("sndr", "agree"):
        print("usage: modelbench.py sndr|agree", file=sys.stderr)
        return 2
    try:
        header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        params = block_parameters(work, header, netlist)
        params["SEED"] = int(os.environ.get("SIGNOFF_SEED") or 1)
        show(params)
        if argv[0] == "sndr":
            _, clean = run_model(work, params, {"DC": 0, "RIPPLE": 0.0}, "sine_clean")
            _, rippled = run_model(work, params, {"DC": 0, "RIPPLE": RIPPLE}, "sine_ripple")
            s_clean, s_ripple = sndr_of(clean), sndr_of(rippled)
            print(f"sndr_clean_db = {s_clean:.3f}")
            print(f"sndr_db = {s_ripple:.3f}")
            print(f"ripple_loss_db = {s_clean - s_ripple:.3f}")
        else:
            simulate("benches/agree.sp", os.path.join(work, "agree"), header, netlist)
            table = read_table(os.path.join(work, "agree", "agree.dat"), equal_times=True)
            counted = ones.count(table, AGREE_STARTS)
            levels = {f"V{k}": vin for k, (_, vin) in enumerate(counted, start=1)}
            out, _ = run_model(work, params, {"DC": 1, "RIPPLE": RIPPLE, **levels}, "dc")
            model = []
            for k in range(1, 4):
                m = re.search(rf"ones_{k} = (\d+)", out)
                if not m:
                    raise BenchError(f"the model printed no ones_{k}")
                model.append(int(m.group(1)))
            for k, ((n, vin), nm) in enumerate(zip(counted, model), start=1):
                print(f"vin_{k}_v = {vin:.6f}")
                print(f"ones_transistors_{k} = {n}")
                print(f"ones_model_{k} = {nm}")
            print(f"count_err = {ones.worst_difference([n for n, _ in counted], model)}")
    except (BenchError, DecodeError, ProbeError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
