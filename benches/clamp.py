"""Clamp testbench: +5 dBm onto a running core at every strap code, then at the worst code into an empty store and onto 1.0 V, and vref steps at +5 and -3 dBm."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import rfbench
from sacharvest import phase
from sacharvest.errors import InputError

EMF_P5DBM = rfbench.emf_peak(5)
EMF_M3DBM = rfbench.emf_peak(-3)
STORE_F = 100e-12
LOAD_OHM = 100e3
STEP_MV = 10
RAMP = 0.2e-6
CODES = range(8)

# Run plans in seconds: RF-on, reference step, RF removal, end. Every run but the empty
# store starts from the operating point at its starting VOUT, so the bias is running.
# The screen bursts +5 dBm onto a core at 1.70 V at every strap code, and the code with
# the highest VOUT is then run in full. The strong run is a burst onto a core at 1.0 V,
# held until settled, stepped, and then RF is removed. At -3 dBm the rectifier gives
# little more than the load takes, and the shunt carries only microamps, so VOUT creeps
# onto its level from either side. That run starts at 1.75 V, between its levels at
# ss_cold and ff_hot, and its RF rises in 0.05 us, before the load has drained the store.
# Its loop is slow there, and its step response takes 0.86 us to settle at ff_hot.
SCREEN = {"emf": EMF_P5DBM, "start": 1.70, "rf_on": 0.0, "step": None, "off": None,
          "end": 0.5e-6}
EMPTY = {"emf": EMF_P5DBM, "start": 0.0, "rf_on": 0.0, "step": None, "off": None,
         "end": 1.7e-6}
STRONG = {"emf": EMF_P5DBM, "start": 1.0, "rf_on": 0.1e-6, "step": 1.2e-6, "off": 1.6e-6,
          "end": 2.0e-6}
WEAK = {"emf": EMF_M3DBM, "start": 1.75, "rf_on": 0.0, "ramp": 0.05e-6, "step": 1.3e-6,
        "off": None, "end": 2.3e-6}

# Slowest time constant of a clamp run: after a fast rise the trim drivers' sense nodes
# pull VOUT down by a few millivolts, a creep whose slope halves in about 0.3 us.
TAU = 0.5e-6
SETTLE_WINDOW = 0.1e-6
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


def straps(code):
    """Top-level node of each strap at code: vout for a set bit, vss otherwise."""
    if code not in CODES:
        raise ValueError(f"no strap code {code}")
    return {f"trim{bit}": "vout" if (code >> bit) & 1 else "0" for bit in range(3)}


def stressed_devices(cells, code):
    """Kit MOS devices of the rectifier and the trim bank, and any other with a pin on rf,
    as (name, {pin: top-level node}) with the straps tied for code."""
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
    top.update({"rf": "rf", "vout": "vout", "vss": "0", "vref": "vref", "pgood": "pgood"})
    top.update(straps(code))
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


def deck(title, head, plan, code, record, stress=()):
    rf_on, step, off, end = plan["rf_on"], plan["step"], plan["off"], plan["end"]
    ramp = plan.get("ramp", RAMP)
    envelope = (f"0 0 {rf_on:g} 0" if rf_on > 0 else "0 0") + f" {rf_on + ramp:g} {plan['emf']:g}"
    if off is not None:
        envelope += f" {off:g} {plan['emf']:g} {off + 10e-9:g} 0"
    reference = "{vref}"
    if step is not None:
        reference = (f"pwl(0 {{vref}} {step:g} {{vref}} {step + 1e-9:g} "
                     f"{{vref-{STEP_MV}m}})")
    tied = straps(code)
    saves = {"v(vout)", "v(rf)", SHUNT, BIAS_PG}
    lines = [
        head,
        "* RF behind the package, envelope in volts of EMF peak",
        f"venvelope envelope 0 pwl({envelope})",
        f"bemf emf 0 v = v(envelope)*sin({2 * math.pi * rfbench.F0:.6e}*time)",
        "xpackage emf port rf 0 package",
        "",
        f"* harvester strapped to code {code}",
        f"xsac rf vout 0 vref {tied['trim0']} {tied['trim1']} {tied['trim2']} pgood sacharvest",
        f"cstore vout 0 {STORE_F:g}",
        f"rload vout 0 {LOAD_OHM:g}",
        "cpgood pgood 0 50f",
        "",
        "* vref holds 0.6 V from the start, and steps down once VOUT has settled",
        f"vreference reference 0 {reference}",
        "rreference reference vref 10k",
        f".ic v(vout)={plan['start']:g}",
        "",
    ]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               f"let shunt_current = {SHUNT}",
               f"wrdata {record} v(vout) shunt_current"]
    for index, (a, b) in enumerate(stress):
        saves.update(voltage(node) for node in (a, b) if node != "0")
        control.append(f"let stress{index} = vecmax(abs({voltage(a)}-{voltage(b)}))")
        control.append(f'echo "stress{index} = $&stress{index}"')
    control += ["let shunt = vecmax(shunt_current)", 'echo "shunt_a = $&shunt"',
                f"let bias_pg = abs({BIAS_PG})",
                "meas tran bias_start find bias_pg at=1n",
                f"meas tran bias_rf_on find bias_pg at={max(rf_on, 2e-9):g}"]
    if step is not None:
        control.append(f"meas tran shunt_late avg shunt_current from={step - SETTLE_WINDOW:g} "
                       f"to={step:g}")
    control.append(".endc")
    lines += [".save " + " ".join(sorted(saves)), rfbench.transient(end, rfbench.STORE_STEP), ""] + control + [".end"]
    return "\n".join(lines) + "\n"


def run(folder, head, name, title, plan, code, stress=()):
    record = folder / f"{name}.txt"
    log = rfbench.simulate(folder, name, deck(title, head, plan, code, record.name, stress))
    t, columns = rfbench.read(record, ["vout", "shunt_current"])
    return rfbench.measures(log), t, columns["vout"], columns["shunt_current"]


# waveform figures

def settled_before(t, v, step, run):
    """Settled VOUT before a reference step."""
    return rfbench.settled(t, v, step, SETTLE_WINDOW, TAU, run)


def check_bias(values, run):
    """The bias core must run, and be settled, when a burst arrives."""
    start = rfbench.need(values, "bias_start", run)
    arrival = rfbench.need(values, "bias_rf_on", run)
    if arrival < BIAS_RUNNING_A or abs(arrival - start) > BIAS_DRIFT * arrival:
        raise ValueError(f"the bias is not settled at the {run} burst: pgood current "
                         f"{start * 1e9:.3g} nA at the start, {arrival * 1e9:.3g} nA at RF-on")


def peak_of(t, v, end, run):
    """Highest VOUT of a run, refused while VOUT still rises at its end.

    A level that falls at the end is allowed, since the creep after a fast rise can only
    lower it. A rising one could still pass the peak found so far.
    """
    _, gradient = rfbench.slope(t, v, end, SETTLE_WINDOW)
    if gradient * TAU > rfbench.SETTLED_V:
        raise ValueError(f"{run}: VOUT still rises {gradient * 1e-3:.3g} V/ms at the end of the "
                         f"run, so its peak may come later")
    return float(np.max(v[t <= end]))


def droop(t, shunt, off, end, run):
    """Charge that the shunt takes after RF removal, as mV on the store.

    The shunt current must have fallen and settled by the end of the run.
    """
    rfbench.settled(t, shunt * LOAD_OHM, end, SETTLE_WINDOW, TAU, f"{run} shunt after RF removal")
    span = (t >= off) & (t <= end)
    if span.sum() < 10:
        raise ValueError(f"{run}: the record does not cover the RF removal")
    return float(np.trapezoid(shunt[span], t[span])) / STORE_F * 1e3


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


def worst_code(values):
    """Code with the highest value; the lower code on a tie."""
    if not values:
        raise ValueError("no code was screened")
    return max(sorted(values), key=lambda code: values[code])


def phase_margin(t, v, plan, run):
    """(phase margin in degrees, whether it is only the bound) from the step in plan."""
    window = (plan["off"] if plan["off"] is not None else plan["end"]) - plan["step"]
    try:
        found = phase.measure(t, v, plan["step"], rfbench.F0, window=window)
    except InputError as error:
        raise ValueError(f"the phase estimator found no margin at {run}: {error}") from None
    return found["phase_margin_deg"], bool(found["phase_margin_bound"])


def code_of(label):
    """Strap code named at the end of a run label."""
    found = re.search(r"code (\d)\)?$", label)
    if not found:
        raise ValueError(f"no code in the run label {label!r}")
    return int(found[1])


class Bench:
    """Runs of one corner, with the stress pairs of each strap code."""

    def __init__(self):
        self.folder, self.head = rfbench.header("clamp at +5 and -3 dBm")
        _, _, netlist = rfbench.environment()
        self.cells = subcircuits(Path(netlist), rfbench.ROOT / "ip/sacharvest.spice")
        self.peaks = {}
        self.stresses = {}
        self.shunt_max = 0.0

    def pairs(self, code):
        return stress_pairs(stressed_devices(self.cells, code))

    def run(self, name, title, plan, code, label):
        """One run with every stress pair; its peak and stresses are kept under label."""
        pairs = self.pairs(code)
        values, t, v, shunt = run(self.folder, self.head, name, title, plan, code, list(pairs))
        self.stresses[label] = worst_stress(values, pairs, label)
        self.shunt_max = max(self.shunt_max, rfbench.need(values, "shunt_a", label))
        return values, t, v, shunt


def main():
    bench = Bench()

    # screen: +5 dBm onto a core at 1.70 V at every code
    screen_peaks, screen_stress = {}, {}
    for code in CODES:
        label = f"screen code {code}"
        values, t, v, _ = bench.run(f"clamp_screen_code{code}",
                                    f"clamp screen, +5 dBm onto 1.70 V, code {code}",
                                    SCREEN, code, label)
        check_bias(values, label)
        screen_peaks[code] = bench.peaks[label] = peak_of(t, v, SCREEN["end"], label)
        screen_stress[code] = bench.stresses[label]["device"][0]
    vout_code = worst_code(screen_peaks)

    # catch, peak and stress from an empty store at the VOUT code
    label = f"empty store, code {vout_code}"
    _, t, v, _ = bench.run(f"clamp_empty_code{vout_code}",
                           f"clamp at +5 dBm from an empty store, code {vout_code}",
                           EMPTY, vout_code, label)
    bench.peaks[label] = peak_of(t, v, EMPTY["end"], label)
    empty_peak = bench.peaks[label]

    # burst onto a core at 1.0 V, step at +5 dBm and RF removal
    label = f"1.0 V, code {vout_code}"
    values, t, v, shunt = bench.run("clamp_p5dbm", f"clamp at +5 dBm onto 1.0 V, step and RF "
                                    f"removal, code {vout_code}", STRONG, vout_code, label)
    check_bias(values, label)
    settled_strong = settled_before(t, v, STRONG["step"], "+5 dBm")
    bench.peaks[label] = float(np.max(v[t <= STRONG["step"]]))
    burst_peak_v = bench.peaks[label]
    droop_mv = droop(t, shunt, STRONG["off"], STRONG["end"], "+5 dBm")
    margin_strong, bound_strong = phase_margin(t, v, STRONG, "+5 dBm")

    # The code with the highest screened device voltage also gets an empty store, whose
    # catch lifts VOUT, and with it the gates of the switches that are on, above the screen.
    stress_code = worst_code(screen_stress)
    if stress_code != vout_code:
        label = f"empty store, code {stress_code}"
        _, t, v, _ = bench.run(f"clamp_empty_code{stress_code}",
                               f"clamp at +5 dBm from an empty store, code {stress_code}",
                               EMPTY, stress_code, label)
        bench.peaks[label] = peak_of(t, v, EMPTY["end"], label)

    # -3 dBm: the clamp must be carrying current when the step comes
    weak, tw, vw, _ = run(bench.folder, bench.head, "clamp_m3dbm",
                          f"clamp step at -3 dBm, code {vout_code}", WEAK, vout_code)
    settled_weak = settled_before(tw, vw, WEAK["step"], "-3 dBm")
    shunt_weak = rfbench.need(weak, "shunt_late", "-3 dBm")
    if shunt_weak <= 0:
        raise ValueError("the clamp carries no current at -3 dBm, so the step does not test its loop")
    margin_weak, bound_weak = phase_margin(tw, vw, WEAK, "-3 dBm")

    worst = worst_of(bench.stresses)
    peak_run = max(bench.peaks, key=bench.peaks.get)
    for code in CODES:
        print(f"screen code {code}: VOUT peak {screen_peaks[code]:.4f} V, "
              f"device {screen_stress[code]:.4f} V")
    for label, peak in bench.peaks.items():
        print(f"VOUT peak {peak:.4f} V from {label}")
    for group, (value, where) in sorted(worst.items()):
        print(f"largest {group.replace('_', ' ')} voltage {value:.4g} V at {where}")
    print(f"phase margin bounds: +5 dBm {'yes' if bound_strong else 'no'}, "
          f"-3 dBm {'yes' if bound_weak else 'no'}")
    print(f"vout_max_v = {bench.peaks[peak_run]:.5g}")
    print(f"vout_max_code = {code_of(peak_run)}")
    print(f"vout_max_empty_v = {empty_peak:.5g}")
    print(f"vout_max_burst_1v0_v = {burst_peak_v:.5g}")
    print(f"vout_max_screen_v = {max(screen_peaks.values()):.5g}")
    print(f"device_stress_code = {code_of(worst['device'][1])}")
    print(f"device_stress_v = {worst['device'][0]:.5g}")
    print(f"body_stress_v = {worst['body'][0]:.5g}")
    print(f"rf_to_vout_v = {worst['rf_vout'][0]:.5g}")
    print(f"vout_settled_p5dbm_v = {settled_strong:.5g}")
    print(f"vout_settled_m3dbm_v = {settled_weak:.5g}")
    print(f"phase_margin_p5dbm_deg = {margin_strong:.4g}")
    print(f"phase_margin_m3dbm_deg = {margin_weak:.4g}")
    print(f"phase_margin_deg = {min(margin_strong, margin_weak):.4g}")
    print(f"i_shunt_max_ma = {bench.shunt_max * 1e3:.5g}")
    print(f"i_shunt_m3dbm_ua = {shunt_weak * 1e6:.5g}")
    print(f"droop_mv = {droop_mv:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as failure:
        print(f"clamp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
