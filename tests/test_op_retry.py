import sys
from pathlib import Path

import pytest

from nasrel import spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import oscillator  # noqa: E402

DECK = "* core\n.nodeset v(ictl)=0.3\nV1 a 0 1\n.nodeset v(x)=0\n.end\n"


def fake_ngspice(monkeypatch, outcomes):
    """Replace one ngspice run by the next of outcomes (a log text, or None for a good run) and record each deck."""
    decks = []

    def run_once(deck, name, folder, timeout, expect):
        decks.append(deck)
        text = outcomes.pop(0)
        (folder / f"{name}.log").write_text(text or "done")
        if text is not None:
            raise spice.SimulationError(f"{name}: ngspice exited 1")
        return "done"

    monkeypatch.setattr(spice, "_run_once", run_once)
    return decks


def test_failed_operating_point_is_run_again_without_nodesets(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: The operating point could not be simulated successfully.", None])
    assert spice.run(DECK, "core", tmp_path, retries=oscillator.op_retries(DECK)) == "done"
    assert len(decks) == 2
    assert ".nodeset" in decks[0] and ".nodeset" not in decks[1]
    assert "V1 a 0 1" in decks[1]
    assert (tmp_path / "core_nodeset.log").is_file()


def test_third_try_keeps_only_the_ico_input_guess(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_ngspice(monkeypatch, [failed, failed, None])
    assert spice.run(DECK, "core", tmp_path, retries=oscillator.op_retries(DECK)) == "done"
    assert len(decks) == 3
    assert ".nodeset v(ictl)=0.3" in decks[2] and "v(x)=0" not in decks[2]
    assert (tmp_path / "core_bare.log").is_file()


def test_third_failure_is_raised(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_ngspice(monkeypatch, [failed, failed, failed])
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "core", tmp_path, retries=oscillator.op_retries(DECK))
    assert len(decks) == 3


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: no such vector v(ictl)"])
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "core", tmp_path, retries=oscillator.op_retries(DECK))
    assert len(decks) == 1


def test_deck_without_nodesets_is_not_retried(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: The operating point could not be simulated successfully."])
    with pytest.raises(spice.SimulationError):
        deck = "* core\nV1 a 0 1\n.end\n"
        spice.run(deck, "core", tmp_path, retries=oscillator.op_retries(deck))
    assert len(decks) == 1


def test_runner_tries_no_other_start_of_its_own(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, ["Error: The operating point could not be simulated successfully."])
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, "core", tmp_path)
    assert len(decks) == 1


def test_retries_are_only_the_starts_that_differ():
    assert oscillator.op_retries("* core\nV1 a 0 1\n.end\n") == []
    loop = "* loop\n.nodeset v(xpll.ictl)=0.3\nV1 a 0 1\n.end\n"
    assert [label for label, _ in oscillator.op_retries(loop)] == ["bare"]
    assert [label for label, _ in oscillator.op_retries(DECK)] == ["bare", "ictl"]
