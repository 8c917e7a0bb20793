"""Clamp testbench: the whole harvester at +5 dBm into an empty store, and vref steps at +5 and -3 dBm."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

F0 = 915e6
PERIOD = 1 / F0
EMF_P5DBM = 1.125
EMF_M3DBM = 0.448
STORE = "100p"
LOAD = "100k"
STEP_MV = 10
SETTLE_MV = 0.5

# run plan in seconds: RF-on ramp, reference step, RF removal, end
# The +5 dBm run starts from an empty store and settles by about 3.4 us at every corner.
# The -3 dBm run starts with the store at 1.80 V, because its 50 uA would need 5 us to fill
# the store from 0 V. The clamp carries only a few uA there, so its loop gain is low and VOUT
# follows the slow self-biasing of the off trim switches for about 2.5 us.
RAMP = 0.2e-6
STRONG = {"emf": EMF_P5DBM, "start": 0.0, "step": 3.6e-6, "off": 4.2e-6, "end": 5.2e-6}
WEAK = {"emf": EMF_M3DBM, "start": 1.80, "step": 3.0e-6, "off": None, "end": 3.8e-6}
MAX_STEP = PERIOD / 32
SETTLE_WINDOW = 0.3e-6
DROOP_TIME = 1e-6

SHUNT = "@m.xsac.xclamp.xmshunt.msky130_fd_pr__nfet_01v8[id]"
STRESSED_CELLS = ("rectifier", "trim_bank")
MOS_PINS = ("d", "g", "s", "b")


class BenchError(Exception):
    pass


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


# netlist reading

def subcircuits(*paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files, continuation lines joined."""
    cells = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        current = None
        for line in text.split("\n"):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells[words[1].lower()] = (ports, [])
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                current[1].append((words[0].lower(), [node.lower() for node in plain[:-1]],
                                   plain[-1].lower()))
    return cells


def stressed_devices(cells):
    """Kit MOS devices of the rectifier and the trim bank, and any other with a pin on rf,
    as (name, {pin: top-level node})."""
    ports, instances = cells["sacharvest"]
    devices = []

    def walk(cell, prefix, mapping, inside):
        cell_ports, cell_instances = cells[cell]
        for instance, nodes, model in cell_instances:
            flat = [mapping.get(node, f"{prefix}.{node}") for node in nodes]
            if model in cells:
                walk(model, f"{prefix}.{instance}", dict(zip(cells[model][0], flat)),
                     inside or model in STRESSED_CELLS)
            elif model.startswith("sky130_fd_pr__") and "fet" in model and (inside or "rf" in flat):
                devices.append((f"{prefix}.{instance}", dict(zip(MOS_PINS, flat))))

    top = {port: port for port in ports}
    top.update({"rf": "rf", "vout": "vout", "vss": "0", "vref": "vref",
                "trim0": "0", "trim1": "0", "trim2": "vout", "pgood": "pgood"})
    walk("sacharvest", "xsac", top, False)
    if not devices:
        raise BenchError("found no MOS device in the rectifier or the trim bank")
    return devices


def stress_pairs(devices):
    """Node pairs whose difference is a device voltage: {pair: (group, where)}.

    Group "device" holds every voltage across a gate oxide or a channel (gate to source,
    drain and body, drain to source) and rf to vss (the pad). Group "body" holds the
    source and drain junctions to the body, and "rf_vout" the swing of rf against VOUT,
    which no device sits across. MIM capacitors are not counted.
    """
    pairs = {("rf", "0"): ("device", "rf to vss")}
    for name, pins in devices:
        for first in range(len(MOS_PINS)):
            for second in range(first + 1, len(MOS_PINS)):
                one, other = MOS_PINS[first], MOS_PINS[second]
                a, b = pins[one], pins[other]
                if a == b:
                    continue
                group = "body" if "b" in (one, other) and "g" not in (one, other) else "device"
                key = tuple(sorted((a, b)))
                if key not in pairs or (group == "device" and pairs[key][0] == "body"):
                    pairs[key] = (group, f"{name} {one}{other}")
    pairs.setdefault(("rf", "vout"), ("rf_vout", "rf to vout"))
    return pairs


# decks

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck(title, header, netlist, root, plan, record, stress=None):
    step, off, end = plan["step"], plan["off"], plan["end"]
    envelope = f"0 0 {RAMP:g} {plan['emf']:g}"
    if off is not None:
        envelope += f" {off:g} {plan['emf']:g} {off + 10e-9:g} 0"
    saves = {"v(vout)", "v(rf)"}
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'ip/sacharvest.spice'}",
        f".include {root / 'benches/package.spice'}",
        "",
        "* RF behind the package, envelope in volts of EMF peak",
        f"venvelope envelope 0 pwl({envelope})",
        f"bemf emf 0 v = v(envelope)*sin({2 * math.pi * F0:.6e}*time)",
        "xpackage emf port rf 0 package",
        "",
        "* harvester at code 4",
        "xsac rf vout 0 vref 0 0 vout pgood sacharvest",
        f"cstore vout 0 {STORE}",
        f"rload vout 0 {LOAD}",
        "cpgood pgood 0 50f",
        "",
        "* vref holds 0.6 V from the start and steps down once VOUT has settled",
        f"vreference reference 0 pwl(0 {{vref}} {step:g} {{vref}} {step + 1e-9:g} {{vref-{STEP_MV}m}})",
        "rreference reference vref 10k",
        f".ic v(vout)={plan['start']:g}",
        "",
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               f"wrdata {record} v(vout)"]
    if stress is not None:
        saves.add(SHUNT)
        for index, (a, b) in enumerate(stress):
            saves.update(voltage(node) for node in (a, b) if node != "0")
            control.append(f"let stress{index} = vecmax(abs({voltage(a)}-{voltage(b)}))")
            control.append(f'echo "stress{index} = $&stress{index}"')
        control += [f"let shunt = vecmax({SHUNT})", 'echo "shunt_a = $&shunt"']
    saves.add(SHUNT)
    control += [f"let shunt_current = {SHUNT}",
                f"meas tran shunt_late avg shunt_current from={step - SETTLE_WINDOW:g} to={step:g}",
                ".endc"]
    lines += [".save " + " ".join(sorted(saves)),
              f".tran {MAX_STEP:.4g} {end:g} 0 {MAX_STEP:.4g}", ""] + control + [".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|"
                                         r"timestep too small", output):
        raise BenchError(f"ngspice failed on {name}; see {log}")
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", output):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return values


def need(values, name, run):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"the measure {name} is missing from the {run} run")
    return values[name]


# waveform figures

def read_vout(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise BenchError(f"{path} holds no VOUT record")
    return data[:, 0], data[:, 1]


def period_mean(t, v, start, stop):
    """Mean of VOUT over whole RF periods between start and stop."""
    periods = max(1, math.floor((stop - start) * F0))
    grid = np.linspace(stop - periods * PERIOD, stop, periods * 64 + 1)
    return float(np.mean(np.interp(grid, t, v)))


def check_settled(t, v, step, run):
    early = period_mean(t, v, step - SETTLE_WINDOW, step - SETTLE_WINDOW / 2)
    late = period_mean(t, v, step - SETTLE_WINDOW / 2, step)
    drift = abs(late - early) * 1e3
    if drift > SETTLE_MV:
        raise BenchError(f"VOUT at {run} still moves {drift:.2f} mV in the "
                         f"{SETTLE_WINDOW / 2 * 1e6:g} us before the step; move the step later")
    return late


def phase_margin(record, plan, run):
    window = (plan["off"] if plan["off"] is not None else plan["end"]) - plan["step"]
    done = subprocess.run([sys.executable, "-m", "sacharvest.phase", str(record),
                           "--t-step", f"{plan['step']:g}", "--f0", f"{F0:g}",
                           "--window", f"{window:g}"], capture_output=True, text=True)
    found = re.search(r"(?m)^phase_margin_deg\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise BenchError(f"the phase estimator found no margin at {run}: "
                         f"{(done.stdout + done.stderr).strip()[:300]}")
    bound = re.search(r"(?m)^phase_margin_bound\s*=\s*(\S+)", done.stdout)
    return float(found[1]), bool(bound and bound[1] not in ("0", "False"))


def main():
    header, netlist, folder = environment()
    root = Path.cwd()

    cells = subcircuits(netlist, root / "ip/sacharvest.spice")
    pairs = stress_pairs(stressed_devices(cells))
    stress = list(pairs)

    strong_record = folder / "vout_p5dbm.txt"
    strong = simulate(folder, "clamp_p5dbm",
                      deck("clamp at +5 dBm from an empty store", header, netlist, root,
                           STRONG, strong_record, stress))
    weak_record = folder / "vout_m3dbm.txt"
    weak = simulate(folder, "clamp_m3dbm",
                    deck("clamp step at -3 dBm", header, netlist, root, WEAK, weak_record))

    # +5 dBm: peak VOUT and device voltages from RF-on
    t, v = read_vout(strong_record)
    vout_max = float(np.max(v[t <= STRONG["off"]]))
    worst = {}
    for index, pair in enumerate(stress):
        group = pairs[pair][0]
        value = need(strong, f"stress{index}", "+5 dBm")
        if group not in worst or value > worst[group][0]:
            worst[group] = (value, pairs[pair][1])
    device_stress = worst["device"][0]
    shunt_max = need(strong, "shunt_a", "+5 dBm")
    settled_strong = check_settled(t, v, STRONG["step"], "+5 dBm")
    before_off = period_mean(t, v, STRONG["off"] - 50 * PERIOD, STRONG["off"])
    after_off = period_mean(t, v, STRONG["off"] + DROOP_TIME - 50 * PERIOD, STRONG["off"] + DROOP_TIME)
    droop = (before_off - after_off) * 1e3

    # -3 dBm: the clamp must be carrying current when the step comes
    tw, vw = read_vout(weak_record)
    settled_weak = check_settled(tw, vw, WEAK["step"], "-3 dBm")
    shunt_weak = need(weak, "shunt_late", "-3 dBm")
    if shunt_weak <= 0:
        raise BenchError("the clamp carries no current at -3 dBm, so the step does not test its loop")

    margin_strong, bound_strong = phase_margin(strong_record, STRONG, "+5 dBm")
    margin_weak, bound_weak = phase_margin(weak_record, WEAK, "-3 dBm")

    for group, (value, where) in sorted(worst.items()):
        print(f"largest {group.replace('_', ' ')} voltage {value:.4g} V at {where}")
    print(f"phase margin bounds: +5 dBm {'yes' if bound_strong else 'no'}, "
          f"-3 dBm {'yes' if bound_weak else 'no'}")
    print(f"vout_max_v = {vout_max:.5g}")
    print(f"device_stress_v = {device_stress:.5g}")
    print(f"body_stress_v = {worst['body'][0]:.5g}")
    print(f"rf_to_vout_v = {worst['rf_vout'][0]:.5g}")
    print(f"vout_settled_p5dbm_v = {settled_strong:.5g}")
    print(f"vout_settled_m3dbm_v = {settled_weak:.5g}")
    print(f"phase_margin_p5dbm_deg = {margin_strong:.4g}")
    print(f"phase_margin_m3dbm_deg = {margin_weak:.4g}")
    print(f"phase_margin_deg = {min(margin_strong, margin_weak):.4g}")
    print(f"i_shunt_max_ma = {shunt_max * 1e3:.5g}")
    print(f"i_shunt_m3dbm_ua = {shunt_weak * 1e6:.5g}")
    print(f"droop_mv = {droop:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"clamp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
