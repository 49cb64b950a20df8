#!/usr/bin/env python3
"""The model bench: characterise the blocks, run the model, compare its PCE with the receiver's."""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import modelmeas  # noqa: E402
import rxmeas  # noqa: E402

CHAR_DECKS = ("char_sw", "char_rest", "char_node", "char_core", "char_logic")
RUN_US = 21.0           # from discharged outputs, past the 20 us that the row allows
PCE_PERIODS = 27        # the steady window at the run's end, 2 us
ROW_EVERY = 20          # model steps between waveform rows (0.5 ns)

_SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                          r"timestep too small|failed!|no such command|unable to open", re.I)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(cmd, cwd, log):
    with open(log, "w") as fh:
        done = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} failed (exit {done.returncode}); see {log}")


def ngspice(deck, folder):
    log = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    run(["ngspice", "-b", deck], folder, log)
    with open(log) as fh:
        bad = [line.strip() for line in fh if _SPICE_ERROR.search(line)]
    if bad:
        raise BenchError(f"ngspice: {bad[0][:160]}; see {log}")
    return log


def inline(path, root):
    """A deck's text with $ROOT filled in and every $ROOT include inlined."""
    lines = []
    with open(path) as fh:
        for line in fh:
            line = line.replace("$ROOT", root)
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(root):
                lines.append(inline(words[1], root))
            else:
                lines.append(line)
    return "".join(lines)


def top_devices():
    """C_RX's and CL1's device cards and AC's wire load from ip/alnor.spice."""
    found = {}
    with open(os.path.join(ROOT, "ip", "alnor.spice")) as fh:
        for line in fh:
            words = line.split(";")[0].split()
            if words and words[0] in ("XCrx", "XCL1"):
                found[words[0]] = " ".join(words[3:])
            elif words and words[0] == "Cw_ac":
                found[words[0]] = words[3]
    if len(found) != 3:
        raise BenchError("ip/alnor.spice has no XCrx, XCL1 or Cw_ac line")
    return found


def fills(header, netlist):
    """What the decks' placeholders stand for."""
    stdcells = os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    top = top_devices()
    return {"@HEADER@": header, "@NETLIST@": netlist, "@STDCELLS@": stdcells, "@ROOT@": ROOT,
            "@C_RX@": top["XCrx"], "@C_L1@": top["XCL1"], "@C_WIRE_AC@": top["Cw_ac"]}


# ---------------------------------------------------------------- steps
def characterise(folder, fill):
    for deck in CHAR_DECKS:
        with open(os.path.join(HERE, deck + ".spice")) as fh:
            text = fh.read()
        for key, value in fill.items():
            text = text.replace(key, value)
        if "@" in text:
            raise BenchError(f"{deck}: a placeholder is left: {text[text.index('@'):][:20]}")
        path = os.path.join(folder, deck + ".spice")
        with open(path, "w") as fh:
            fh.write(text)
        ngspice(path, folder)
    return modelmeas.extract(folder, os.path.join(ROOT, "bench", "link.spice"))


def build_model(folder):
    sources = [os.path.join(HERE, "alnor_model.sv"), os.path.join(HERE, "model_tb.sv"),
               os.path.join(ROOT, "rtl", "ctrl.sv")]
    image = os.path.join(folder, "model.vvp")
    run(["iverilog", "-g2012", f"-I{folder}", "-s", "model_tb", "-o", image, *sources],
        folder, os.path.join(folder, "iverilog.log"))
    return image


def run_model(sim, folder, name, stop_us):
    out = os.path.join(folder, name + ".dat")
    run(["vvp", "-n", sim, f"+stop_us={stop_us}", f"+every={ROW_EVERY}", f"+out={out}"],
        folder, os.path.join(folder, name + ".log"))
    data = modelmeas.load(out)
    if data["time"][-1] < stop_us * 1e-6 * (1 - 1e-6) - ROW_EVERY * 25e-12:
        raise modelmeas.ModelError(f"{name} stopped at {data['time'][-1]:g} s")
    return data


def transistor_pce(folder, fill, corner):
    body = inline(os.path.join(ROOT, "bench", "pce.spice"), ROOT).split("\n", 1)[1]
    deck = os.path.join(folder, "rx_pce.spice")
    with open(deck, "w") as fh:
        fh.write(f"model rx_pce: the receiver's PCE at full load at {corner} (bench/pce.spice)\n")
        fh.write(f".include {fill['@HEADER@']}\n.include {fill['@NETLIST@']}\n"
                 f".include {fill['@STDCELLS@']}\n")
        fh.write(body)
    ngspice(deck, folder)
    data = rxmeas.load(os.path.join(folder, "rx.dat"))
    rxmeas.check_run_end("pce", rxmeas.need(data, "time"))
    return rxmeas.bench_function(data)


def main():
    folder = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    fill = fills(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    clock = time.time()
    params = characterise(folder, fill)
    modelmeas.write_svh(params, os.path.join(folder, "model_params.svh"), corner)
    print(f"model: characterised in {time.time() - clock:.0f} s", file=sys.stderr)

    # One run from discharged outputs gives the start-up and, over its last
    # periods, the regulated steady state. A start-up that never gets within
    # 5 % is the receiver's result, not a failed run: t_start_us is left out,
    # so its row fails, and the PCE still counts.
    clock = time.time()
    data = run_model(build_model(folder), folder, "model", RUN_US)
    try:
        start = modelmeas.startup_us(data)
    except modelmeas.NotSettled as exc:
        start = None
        print(f"model: no t_start_us: {exc}", file=sys.stderr)
    steady = modelmeas.steady_pce(data, PCE_PERIODS)
    print(f"model: built and run in {time.time() - clock:.0f} s", file=sys.stderr)

    clock = time.time()
    rx = transistor_pce(folder, fill, corner)
    print(f"model: transistor PCE in {time.time() - clock:.0f} s", file=sys.stderr)

    figures = {"pce_err_pts": modelmeas.pce_error_pts(steady["pce_pct"], rx["pce_pct"])}
    if start is not None:
        figures["t_start_us"] = start["t_start_us"]
    figures.update({
        "model_pce_pct": steady["pce_pct"],
        "rx_pce_pct": rx["pce_pct"],
        "model_pin_mw": steady["pin_mw"],
        "rx_pin_mw": rx["pin_mw"],
        "model_vdc1_v": steady["vdc1_mean_v"],
        "model_vdc2_v": steady["vdc2_mean_v"],
        "rx_vdc1_v": rx["vdc1_mean_v"],
        "rx_vdc2_v": rx["vdc2_mean_v"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelmeas.ModelError, rxmeas.MeasureError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
