"""Clamp testbench: +5 dBm into an empty store and onto a running core, and vref steps at +5 and -3 dBm."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import rfbench

PERIOD = rfbench.PERIOD
EMF_P5DBM = rfbench.emf_peak(5)
EMF_M3DBM = rfbench.emf_peak(-3)
STORE = "100p"
LOAD = "100k"
STEP_MV = 10
SETTLE_MV = 0.5

# run plans in seconds: RF-on, reference step, RF removal, end
# The empty store settles to within 0.25 mV by 3.0 us at every corner, the last few millivolts
# as the trim drivers' sense nodes catch up with VOUT. A burst arrives 0.1 us after the
# start, onto a core whose bias the operating point has settled at the starting VOUT, and
# VOUT peaks within about 0.9 us of it. The -3 dBm run starts with the store at 1.80 V,
# because its 50 uA would need 5 us to fill the store from 0 V. The clamp carries only a few
# uA there, so VOUT follows the slow self-biasing of the off trim switches for about 2 us.
RAMP = 0.2e-6
EMPTY = {"emf": EMF_P5DBM, "start": 0.0, "rf_on": 0.0, "step": 3.4e-6, "off": 4.0e-6,
         "end": 5.0e-6}
BURSTS = {f"{start:.1f} V": {"emf": EMF_P5DBM, "start": start, "rf_on": 0.1e-6, "step": None,
                             "off": None, "end": 1.3e-6}
          for start in (1.0, 1.2)}
WEAK = {"emf": EMF_M3DBM, "start": 1.80, "rf_on": 0.0, "step": 2.5e-6, "off": None, "end": 4.5e-6}
MAX_STEP = PERIOD / 32
SETTLE_WINDOW = 0.3e-6
DROOP_TIME = 1e-6
PEAK_WINDOW = 0.1e-6
BIAS_RUNNING_A = 20e-9
BIAS_DRIFT = 0.05

SHUNT = "@m.xsac.xclamp.xmshunt.msky130_fd_pr__nfet_01v8[id]"
BIAS_PG = "@m.xsac.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]"
STRESSED_CELLS = ("rectifier", "trim_bank")
MOS_PINS = ("d", "g", "s", "b")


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
        raise ValueError("found no MOS device in the rectifier or the trim bank")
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


def deck(title, head, plan, record, stress=()):
    rf_on, step, off, end = plan["rf_on"], plan["step"], plan["off"], plan["end"]
    envelope = f"0 0 {rf_on:g} 0 {rf_on + RAMP:g} {plan['emf']:g}"
    if off is not None:
        envelope += f" {off:g} {plan['emf']:g} {off + 10e-9:g} 0"
    reference = "{vref}"
    if step is not None:
        reference = (f"pwl(0 {{vref}} {step:g} {{vref}} {step + 1e-9:g} "
                     f"{{vref-{STEP_MV}m}})")
    saves = {"v(vout)", "v(rf)", SHUNT, BIAS_PG}
    lines = [
        head,
        "* RF behind the package, envelope in volts of EMF peak",
        f"venvelope envelope 0 pwl({envelope})",
        f"bemf emf 0 v = v(envelope)*sin({2 * math.pi * rfbench.F0:.6e}*time)",
        "xpackage emf port rf 0 package",
        "",
        "* harvester at code 4",
        "xsac rf vout 0 vref 0 0 vout pgood sacharvest",
        f"cstore vout 0 {STORE}",
        f"rload vout 0 {LOAD}",
        "cpgood pgood 0 50f",
        "",
        "* vref holds 0.6 V from the start, and steps down once VOUT has settled",
        f"vreference reference 0 {reference}",
        "rreference reference vref 10k",
        f".ic v(vout)={plan['start']:g}",
        "",
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               f"wrdata {record} v(vout)"]
    for index, (a, b) in enumerate(stress):
        saves.update(voltage(node) for node in (a, b) if node != "0")
        control.append(f"let stress{index} = vecmax(abs({voltage(a)}-{voltage(b)}))")
        control.append(f'echo "stress{index} = $&stress{index}"')
    control += [f"let shunt = vecmax({SHUNT})", 'echo "shunt_a = $&shunt"',
                f"let bias_pg = abs({BIAS_PG})",
                "meas tran bias_start find bias_pg at=1n",
                f"meas tran bias_rf_on find bias_pg at={max(rf_on, 2e-9):g}"]
    if step is not None:
        control += [f"let shunt_current = {SHUNT}",
                    f"meas tran shunt_late avg shunt_current from={step - SETTLE_WINDOW:g} to={step:g}"]
    control.append(".endc")
    lines += [".save " + " ".join(sorted(saves)),
              f".tran {MAX_STEP:.4g} {end:g} 0 {MAX_STEP:.4g}", ""] + control + [".end"]
    return "\n".join(lines) + "\n"


def run(folder, head, name, title, plan, stress=()):
    record = folder / f"{name}.txt"
    log = rfbench.simulate(folder, name, deck(title, head, plan, record.name, stress))
    t, columns = rfbench.read(record, ["vout"])
    return rfbench.measures(log), t, columns["vout"]


# waveform figures

def check_settled(t, v, step, run):
    early = rfbench.period_mean(t, v, step - SETTLE_WINDOW, step - SETTLE_WINDOW / 2)
    late = rfbench.period_mean(t, v, step - SETTLE_WINDOW / 2, step)
    drift = abs(late - early) * 1e3
    if drift > SETTLE_MV:
        raise ValueError(f"VOUT at {run} still moves {drift:.2f} mV in the "
                         f"{SETTLE_WINDOW / 2 * 1e6:g} us before the step; move the step later")
    return late


def check_bias(values, run):
    """The bias core must run, and be settled, when a burst arrives."""
    start = rfbench.need(values, "bias_start", run)
    arrival = rfbench.need(values, "bias_rf_on", run)
    if arrival < BIAS_RUNNING_A or abs(arrival - start) > BIAS_DRIFT * arrival:
        raise ValueError(f"the bias is not settled at the {run} burst: pgood current "
                         f"{start * 1e9:.3g} nA at the start, {arrival * 1e9:.3g} nA at RF-on")


def burst_peak(t, v, end, run):
    """Highest VOUT of a burst run, once VOUT has settled by the end of the run."""
    before = rfbench.period_mean(t, v, end - 2 * PEAK_WINDOW, end - PEAK_WINDOW)
    late = rfbench.period_mean(t, v, end - PEAK_WINDOW, end)
    if abs(late - before) * 1e3 > SETTLE_MV * 2:
        raise ValueError(f"VOUT still moves {abs(late - before) * 1e3:.2f} mV at the end of the "
                         f"{run} burst run, so its peak may come later; make the run longer")
    return float(np.max(v))


def worst_stress(values, pairs, run):
    """{group: (volts, where)} of the largest voltage in each group of stress pairs."""
    worst = {}
    for index, pair in enumerate(pairs):
        group, where = pairs[pair]
        value = rfbench.need(values, f"stress{index}", run)
        if group not in worst or value > worst[group][0]:
            worst[group] = (value, f"{where} ({run})")
    return worst


def worst_of(results):
    """Merge {run: {group: (volts, where)}} into the largest of each group over the runs."""
    merged = {}
    for result in results.values():
        for group, entry in result.items():
            if group not in merged or entry[0] > merged[group][0]:
                merged[group] = entry
    if not merged:
        raise ValueError("no run to take the worst of")
    return merged


def phase_margin(record, plan, run):
    window = (plan["off"] if plan["off"] is not None else plan["end"]) - plan["step"]
    done = subprocess.run([sys.executable, "-m", "sacharvest.phase", str(record),
                           "--t-step", f"{plan['step']:g}", "--f0", f"{rfbench.F0:g}",
                           "--window", f"{window:g}"], capture_output=True, text=True,
                          cwd=rfbench.ROOT)
    found = re.search(r"(?m)^phase_margin_deg\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise ValueError(f"the phase estimator found no margin at {run}: "
                         f"{(done.stdout + done.stderr).strip()[:300]}")
    bound = re.search(r"(?m)^phase_margin_bound\s*=\s*(\S+)", done.stdout)
    return float(found[1]), bool(bound and bound[1] not in ("0", "False"))


def main():
    folder, head = rfbench.header("clamp at +5 and -3 dBm")
    _, _, netlist = rfbench.environment()
    cells = subcircuits(Path(netlist), rfbench.ROOT / "ip/sacharvest.spice")
    pairs = stress_pairs(stressed_devices(cells))
    stress = list(pairs)

    # +5 dBm into an empty store, with the step and RF removal
    empty, t, v = run(folder, head, "clamp_p5dbm", "clamp at +5 dBm from an empty store",
                      EMPTY, stress)
    peaks = {"empty store": float(np.max(v[t <= EMPTY["off"]]))}
    stresses = {"empty store": worst_stress(empty, pairs, "empty store")}
    shunt_max = rfbench.need(empty, "shunt_a", "empty store")
    settled_strong = check_settled(t, v, EMPTY["step"], "+5 dBm")
    before_off = rfbench.period_mean(t, v, EMPTY["off"] - 50 * PERIOD, EMPTY["off"])
    after_off = rfbench.period_mean(t, v, EMPTY["off"] + DROOP_TIME - 50 * PERIOD,
                                    EMPTY["off"] + DROOP_TIME)
    droop = (before_off - after_off) * 1e3
    margin_strong, bound_strong = phase_margin(folder / "clamp_p5dbm.txt", EMPTY, "+5 dBm")

    # +5 dBm onto a running core
    for label, plan in BURSTS.items():
        name = f"clamp_burst_{label.split()[0].replace('.', 'v')}"
        values, t, v = run(folder, head, name, f"clamp at +5 dBm onto a core running at {label}",
                           plan, stress)
        check_bias(values, label)
        peaks[label] = burst_peak(t, v, plan["end"], label)
        stresses[label] = worst_stress(values, pairs, label)
        shunt_max = max(shunt_max, rfbench.need(values, "shunt_a", label))

    # -3 dBm: the clamp must be carrying current when the step comes
    weak, tw, vw = run(folder, head, "clamp_m3dbm", "clamp step at -3 dBm", WEAK)
    settled_weak = check_settled(tw, vw, WEAK["step"], "-3 dBm")
    shunt_weak = rfbench.need(weak, "shunt_late", "-3 dBm")
    if shunt_weak <= 0:
        raise ValueError("the clamp carries no current at -3 dBm, so the step does not test its loop")
    margin_weak, bound_weak = phase_margin(folder / "clamp_m3dbm.txt", WEAK, "-3 dBm")

    worst = worst_of(stresses)
    peak_run = max(peaks, key=peaks.get)
    for label, peak in peaks.items():
        print(f"VOUT peak {peak:.4g} V from {label}")
    for group, (value, where) in sorted(worst.items()):
        print(f"largest {group.replace('_', ' ')} voltage {value:.4g} V at {where}")
    print(f"phase margin bounds: +5 dBm {'yes' if bound_strong else 'no'}, "
          f"-3 dBm {'yes' if bound_weak else 'no'}")
    print(f"vout_max_v = {peaks[peak_run]:.5g}")
    print(f"vout_max_empty_v = {peaks['empty store']:.5g}")
    for label in BURSTS:
        print(f"vout_max_burst_{label.split()[0].replace('.', 'v')}_v = {peaks[label]:.5g}")
    print(f"device_stress_v = {worst['device'][0]:.5g}")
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
    except ValueError as failure:
        print(f"clamp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
