import re
import shutil
import subprocess

import pytest

from conftest import ROOT

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?"


def measures(bench, sources, tmp_path, stop=None):
    """Figures printed by the bench deck's own measure when its nodes carry the given sources.

    The deck keeps its .tran, .save and .control lines and loses its circuit, so the
    measure reads waveforms with a known answer. stop cuts the run short, and then only the
    measures' complaints about windows past the end are allowed.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if control is None:
        pytest.fail(f"{bench}: no .control block")
    kept = [line for line in text[:control.start()].splitlines()
            if line.startswith((".tran", ".save"))]
    block = control.group(0)
    if stop is not None:
        kept = [re.sub(r"^(\.tran \S+) \S+", rf"\1 {stop}", line) for line in kept]
        block = re.sub(r"(?m)^(tran \S+) \S+", rf"\1 {stop}", block)
    deck = "\n".join([f"* {bench} measure on known waveforms", sources, *kept, block, ".end",
                      ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    if stop is not None:
        log = re.sub(r"(?m)^Error: measure .*out of interval$", "", log)
    if result.returncode != 0 or re.search(r"(?i)\berror\b", log):
        pytest.fail(f"{bench}: ngspice failed\n{log}")
    return {name: float(value) for name, value
            in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", result.stdout)}, result.stdout


def pwl(name, node, points):
    corners = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    return f"v{name} {node} 0 pwl({corners})\nr{name} {node} 0 1meg"


# clamp_mismatch

def clamp_sources(peak, level, end_slope=0.0):
    """VOUT from 1.7 V to a peak at 0.25 us, down to level by 0.4 us, then end_slope V/s."""
    points = [(0, 1.7), (0.05e-6, 1.7), (0.25e-6, peak), (0.4e-6, level), (0.6e-6, level),
              (0.8e-6, level + end_slope * 0.2e-6)]
    return pwl("out", "vout", points)


def test_clamp_mismatch_reads_the_peak_and_the_settled_level(tmp_path):
    values, _ = measures("clamp_mismatch", clamp_sources(1.83, 1.82), tmp_path)
    assert values["vout_max_v"] == pytest.approx(1.83, abs=1e-4)
    assert values["vout_late_v"] == pytest.approx(1.82, abs=1e-4)


def test_clamp_mismatch_peak_late_in_the_run_still_counts(tmp_path):
    # a level above the early peak, reached by a slow rise that has stopped
    points = [(0, 1.7), (0.2e-6, 1.80), (0.5e-6, 1.85), (0.8e-6, 1.85)]
    values, _ = measures("clamp_mismatch", pwl("out", "vout", points), tmp_path)
    assert values["vout_max_v"] == pytest.approx(1.85, abs=1e-4)


@pytest.mark.parametrize("slope, printed", [(1.0e3, True), (1.5e3, False), (-1.5e3, False),
                                            (-1.0e3, True)])
def test_clamp_mismatch_refuses_a_vout_still_moving(tmp_path, slope, printed):
    # 100 pF against 20 kohm and 100 kohm is 1.67 us, so 1.2 mV/us is the bar
    values, log = measures("clamp_mismatch", clamp_sources(1.83, 1.82, slope), tmp_path)
    assert ("vout_max_v" in values) is printed, log
    if not printed:
        assert "still moving" in log


def test_clamp_mismatch_refuses_a_run_cut_short(tmp_path):
    values, log = measures("clamp_mismatch", clamp_sources(1.83, 1.82), tmp_path, stop="0.7u")
    assert "vout_max_v" not in values, log


# pgood

def pgood_sources(rise, fall, bump=0.0):
    """The deck's sweep on VOUT, and PGOOD high from VOUT rise on the way up to fall on the way down.

    bump puts a PGOOD pulse of that height at VOUT 0.5 V on the start-up ramp.
    """
    def up(level):
        return 10e-6 + (level - 0.85) / 2e3

    def down(level):
        return 95e-6 + (1.02 - level) / 2e3

    vout = [(0, 0), (10e-6, 0.85), (95e-6, 1.02), (205e-6, 0.8)]
    edge = 10e-9
    pgood = [(0, 0)]
    if bump:
        t_bump = 10e-6 * 0.5 / 0.85
        pgood += [(t_bump - 0.2e-6, 0), (t_bump, bump), (t_bump + 0.2e-6, 0)]
    if rise is not None:
        pgood += [(up(rise) - edge / 2, 0), (up(rise) + edge / 2, 1.0)]
        if fall is not None:
            pgood += [(down(fall) - edge / 2, 1.0), (down(fall) + edge / 2, 0)]
    return pwl("out", "vout", vout) + "\n" + pwl("pg", "pgood", pgood)


def test_pgood_reads_both_trips_and_the_start(tmp_path):
    values, _ = measures("pgood", pgood_sources(0.955, 0.870, bump=0.05), tmp_path)
    assert values["vth_rise_v"] == pytest.approx(0.955, abs=2e-4)
    assert values["hyst_mv"] == pytest.approx(85.0, abs=0.4)
    assert values["pg_low_max_v"] == pytest.approx(0.05, abs=1e-3)


def test_pgood_hysteresis_keeps_its_sign(tmp_path):
    values, _ = measures("pgood", pgood_sources(0.940, 0.990), tmp_path)
    assert values["hyst_mv"] == pytest.approx(-50.0, abs=0.4)


@pytest.mark.parametrize("rise, fall, missing", [(None, None, {"vth_rise_v", "hyst_mv"}),
                                                 (0.955, None, {"hyst_mv"})])
def test_pgood_prints_no_trip_it_did_not_see(tmp_path, rise, fall, missing):
    values, _ = measures("pgood", pgood_sources(rise, fall), tmp_path)
    assert not missing & values.keys()
    assert "pg_low_max_v" in values


# pgood_brownout

def brownout_sources(first, second, low_before=False, creep=0.0):
    """The deck's VOUT, and PGOOD at VOUT until a fall, then a pulse of first or second just
    after VOUT passes 0.6 V. low_before holds PGOOD low before the second fall. creep
    lifts PGOOD by that many volts over the last microsecond of the second hold.
    """
    vout = [(0, 0), (10e-6, 1.2), (18e-6, 1.2), (19e-6, 0.4), (23e-6, 0.4), (33e-6, 1.2),
            (41e-6, 1.2), (51e-6, 0.4), (55e-6, 0.4)]
    pass_first = 18e-6 + 0.75e-6
    pass_second = 41e-6 + 7.5e-6
    high = 0.0 if low_before else 1.2
    pgood = [(0, 0), (9e-6, 0), (9.01e-6, 1.2),
             # PGOOD follows VOUT down to 0.7 V, which lies before the window
             (18e-6, 1.2), (18e-6 + 0.625e-6, 0.7), (pass_first - 0.05e-6, 0.0),
             (pass_first + 0.05e-6, first), (pass_first + 0.25e-6, 0.0),
             (30e-6, 0.0), (30.01e-6, high), (41e-6, high), (45e-6, 0.0),
             (pass_second + 0.1e-6, 0.0), (pass_second + 0.3e-6, second),
             (pass_second + 0.5e-6, 0.0), (54e-6, 0.0), (55e-6, creep)]
    return pwl("out", "vout", vout) + "\n" + pwl("pg", "pgood", pgood)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_brownout_takes_the_worse_fall(tmp_path, first, second):
    values, _ = measures("pgood_brownout", brownout_sources(first, second), tmp_path)
    assert values["pg_brownout_max_v"] == pytest.approx(0.05, abs=1e-3)


def test_brownout_window_opens_at_vout_0_6_volt(tmp_path):
    # PGOOD is still 0.7 V above VOUT 0.65 V; only what follows the 0.6 V pass counts
    values, _ = measures("pgood_brownout", brownout_sources(0.0, 0.0), tmp_path)
    assert values["pg_brownout_max_v"] == pytest.approx(0.0, abs=1e-3)


def test_brownout_needs_pgood_high_before_each_fall(tmp_path):
    values, log = measures("pgood_brownout", brownout_sources(0.05, 0.02, low_before=True),
                           tmp_path)
    assert "pg_brownout_max_v" not in values, log


def test_brownout_refuses_a_run_cut_short(tmp_path):
    values, log = measures("pgood_brownout", brownout_sources(0.05, 0.02), tmp_path, stop="50u")
    assert "pg_brownout_max_v" not in values, log


@pytest.mark.parametrize("creep, printed", [(0.05e-3, True), (0.2e-3, False)])
def test_brownout_refuses_pgood_still_moving(tmp_path, creep, printed):
    # 0.05 mV over the last 1 us carries on to about 0.6 mV over 12 us; 0.2 mV to about 2.4 mV
    values, log = measures("pgood_brownout", brownout_sources(0.05, 0.02, creep=creep), tmp_path)
    assert ("pg_brownout_max_v" in values) is printed, log


# idle

def idle_sources(first_ua, last_ua):
    """Supply current, in uA through 1 Mohm, falling linearly from first_ua at 40 us to last_ua
    at 60 us."""
    return "\n".join([pwl("supply", "supply", [(0, 0), (10e-6, first_ua), (40e-6, first_ua),
                                                (60e-6, last_ua)]),
                      pwl("out", "vout", [(0, 0), (10e-6, 1.2)]),
                      pwl("pg", "pgood", [(0, 0), (10e-6, 1.2)])])


def test_idle_reads_the_mean_current(tmp_path):
    values, _ = measures("idle", idle_sources(0.956, 0.954), tmp_path)
    assert values["i_vout_ua"] == pytest.approx(0.955, abs=1e-4)


@pytest.mark.parametrize("last, printed", [(0.948, True), (0.944, False), (0.968, False)])
def test_idle_refuses_a_current_still_moving(tmp_path, last, printed):
    # the two 10 us means of a ramp differ by half its change, carried over 40 us that is
    # twice the change: 16 nA passes and 24 nA does not
    values, log = measures("idle", idle_sources(0.956, last), tmp_path)
    assert ("i_vout_ua" in values) is printed, log


def test_idle_refuses_a_run_cut_short(tmp_path):
    values, log = measures("idle", idle_sources(0.956, 0.954), tmp_path, stop="50u")
    assert "i_vout_ua" not in values, log
