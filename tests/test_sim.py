from pathlib import Path

import pytest

from nincol import sim


def corner(folder):
    header = folder / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n.param vcode=1.2\n")
    return sim.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_VCODE": "1.2"})


def fake_ngspice(fail_under_klu):
    calls = []

    def run(deck, workdir, name):
        calls.append((name, sim.TRANSIENT_SOLVER in deck))
        if fail_under_klu and sim.TRANSIENT_SOLVER in deck:
            raise sim.SimulationError(f"{name}: Timestep too small; initial timepoint")
        Path(workdir, "reading.dat").write_text("time v(bp)\n0 0.1\n1e-12 0.2\n")
    return run, calls


def test_transients_run_under_klu_and_noise_decks_do_not(tmp_path):
    here = corner(tmp_path)
    assert sim.TRANSIENT_SOLVER in here.deck("t", ".tran 0.5p 1n")
    assert sim.TRANSIENT_SOLVER not in here.deck("t", ".noise v(bp) iinj lin 2 1e6 1.001e6")


def test_a_failed_klu_transient_runs_again_under_sparse(tmp_path, monkeypatch):
    run, calls = fake_ngspice(fail_under_klu=True)
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    wave = here.run("reading", here.deck("t", ".tran 0.5p 1n"), ["v(bp)"])
    assert calls == [("reading", True), ("reading_sparse", False)]
    assert list(wave["v(bp)"]) == [0.1, 0.2]


def test_a_klu_transient_that_runs_is_not_repeated(tmp_path, monkeypatch):
    run, calls = fake_ngspice(fail_under_klu=False)
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    here.run("reading", here.deck("t", ".tran 0.5p 1n"), ["v(bp)"])
    assert calls == [("reading", True)]


def test_a_failed_noise_deck_is_not_run_again(tmp_path, monkeypatch):
    def run(deck, workdir, name):
        raise sim.SimulationError("singular matrix")
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    with pytest.raises(sim.SimulationError):
        here.run("noise", here.deck("t", ".noise v(bp) iinj lin 2 1e6 1.001e6"), ["onoise_spectrum"])
