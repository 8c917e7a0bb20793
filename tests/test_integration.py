import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import integration  # noqa: E402
import rfbench  # noqa: E402


def test_judge_of_current_and_vout():
    assert integration.judge("iout_ua", 15.5, 15.5 / 1.005) == ("+0.500%", True)
    assert integration.judge("iout_ua", 15.0, 15.2) == ("-1.316%", False)
    assert integration.judge("iout_ua", -15.0, -15.2)[1] is False
    assert integration.judge("vout_end_v", 1.339, 1.3361) == ("+2.90 mV", False)
    assert integration.judge("vout_end_v", 1.3361, 1.339) == ("-2.90 mV", False)
    assert integration.judge("vout_peak_v", 1.7905, 1.7914) == ("-0.90 mV", True)


def test_refine_swaps_the_transient_once():
    deck = "* title\nr1 a 0 1k\n" + rfbench.transient(0.8e-6) + "\n.end\n"
    fine = integration.refine(deck, 0.8e-6, rfbench.MAX_STEP)
    assert ".tran 5e-12 8.0000e-07 0 5e-12" in fine
    assert "method=trap" in fine
    assert rfbench.transient(0.8e-6) not in fine

    with pytest.raises(ValueError):
        integration.refine(deck, 0.4e-6, rfbench.MAX_STEP)
    with pytest.raises(ValueError):
        integration.refine(deck, 0.8e-6, rfbench.HELD_STEP)
    with pytest.raises(ValueError):
        integration.refine(deck + rfbench.transient(0.8e-6), 0.8e-6, rfbench.MAX_STEP)


def test_reference_taken_only_from_an_identical_deck(tmp_path, monkeypatch):
    earlier, folder = tmp_path / "earlier", tmp_path / "now"
    earlier.mkdir()
    folder.mkdir()
    (earlier / "run_fine.sp").write_text(f".include {earlier}/header.spice\nr1 a 0 1k\n")
    (earlier / "run_fine.txt").write_text("1 2\n")
    deck = f".include {folder}/header.spice\nr1 a 0 1k\n"

    monkeypatch.delenv("REFERENCE_RUNS", raising=False)
    assert integration.reused(folder, "run_fine", deck) is None

    monkeypatch.setenv("REFERENCE_RUNS", str(earlier))
    assert integration.reused(folder, "run_fine", deck.replace("1k", "2k")) is None
    assert integration.reused(folder, "other_fine", deck) is None
    path = integration.reused(folder, "run_fine", deck)
    assert path == folder / "run_fine.txt" and path.read_text() == "1 2\n"
