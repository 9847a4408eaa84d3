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
        klu = ".option klu" in deck
        calls.append((name, klu))
        if fail_under_klu and klu:
            raise sim.SimulationError(f"{name}: Timestep too small; initial timepoint")
        Path(workdir, "reading.dat").write_text("time v(bp)\n0 0.1\n1e-12 0.2\n")
    return run, calls


def test_transients_run_under_klu_and_noise_decks_do_not(tmp_path):
    here = corner(tmp_path)
    assert sim.TRANSIENT_SOLVER in here.deck("t", ".tran 0.5p 1n")
    assert sim.TRANSIENT_SOLVER not in here.deck("t", ".noise v(bp) iinj lin 2 1e6 1.001e6")


def test_a_failed_klu_transient_runs_again_with_other_klu_settings_then_under_sparse(tmp_path, monkeypatch):
    run, calls = fake_ngspice(fail_under_klu=True)
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    wave = here.run("reading", here.deck("t", ".tran 0.5p 1n"), ["v(bp)"])
    assert calls == [("reading", True), ("reading_klu1", True), ("reading_klu2", True), ("reading_klu3", True),
                     ("reading_sparse", False)]
    assert list(wave["v(bp)"]) == [0.1, 0.2]


def test_the_first_klu_setting_that_runs_is_the_last_run(tmp_path, monkeypatch):
    calls = []

    def run(deck, workdir, name):
        calls.append(name)
        if sim.KLU_RETRIES[0] not in deck:
            raise sim.SimulationError(f"{name}: Timestep too small; initial timepoint")
        Path(workdir, "reading.dat").write_text("time v(bp)\n0 0.1\n1e-12 0.2\n")
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    here.run("reading", here.deck("t", ".tran 0.5p 1n"), ["v(bp)"])
    assert calls == ["reading", "reading_klu1"]


def test_a_transient_that_fails_under_every_solver_fails(tmp_path, monkeypatch):
    def run(deck, workdir, name):
        raise sim.SimulationError(f"{name}: Timestep too small")
    monkeypatch.setattr(sim, "run_ngspice", run)
    here = corner(tmp_path)
    with pytest.raises(sim.SimulationError, match="reading_sparse"):
        here.run("reading", here.deck("t", ".tran 0.5p 1n"), ["v(bp)"])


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


# EACH BENCH ITS OWN TRIM

def die(folder, header=".temp 25\n.param vdd=1.8\n.param vcode=1.2\n"):
    folder.mkdir(parents=True)
    here = corner(folder)
    here.header.write_text(header)
    here.text = header
    return here


def fake_tester(monkeypatch, calls, top=(56.0, 61.0)):
    from nincol import tester, trim

    def band_table(here, header):
        calls.append(("bands", here.folder.parent.name))
        return {code: {0.0: top[0] + code, 1.2: top[1] + code} for code in trim.CODES}

    def detector_table(here, header, band):
        calls.append(("detector", here.folder.parent.name))
        return {4: {level: 0.30 for level in trim.DETECTOR_VTUNE}, 3: {level: 0.20 for level in trim.DETECTOR_VTUNE}}

    monkeypatch.setattr(tester, "band_table", band_table)
    monkeypatch.setattr(tester, "detector_table", detector_table)


def test_each_bench_trims_its_own_die_in_its_own_folder(tmp_path, monkeypatch):
    from nincol import tester
    calls = []
    fake_tester(monkeypatch, calls)
    run = tmp_path / "run" / "spec"
    first = tester.production_trim(die(run / "pn" / "tt"))
    second = tester.production_trim(die(run / "trimmed" / "tt"))
    assert calls == [("bands", "pn"), ("detector", "pn"), ("bands", "trimmed"), ("detector", "trimmed")]
    assert (first.band, first.current) == (second.band, second.current) == (3, 4)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == [f"run/spec/{bench}/tt/{name}" for bench in ("pn", "trimmed")
                       for name in ("header.spice", "tester_bands.csv", "tester_detector.csv")]


def test_a_trim_never_reads_tester_files_left_in_its_folder(tmp_path, monkeypatch):
    from nincol import tester
    calls = []
    fake_tester(monkeypatch, calls)
    here = die(tmp_path / "run" / "spec" / "pn" / "tt")
    (here.folder / "tester_bands.csv").write_text("band,vtune,f_ghz\n0,0,fifty\n")
    (here.folder / "tester_detector.csv").write_text("cur,vtune,det_v\n")
    assert tester.production_trim(here).band == 3
    assert calls == [("bands", "pn"), ("detector", "pn")]


def test_reltol_is_replaced_in_the_option_line_alone(tmp_path):
    here = corner(tmp_path)
    here.text = ".option seed=1 method=gear reltol=3e-4\n.temp 25\n.param vdd=1.8\n"
    assert here.header_at(reltol=1e-4) == ".option seed=1 method=gear reltol=0.0001\n.temp 25\n.param vdd=1.8\n"
    here.text = ".temp 25\n.param vdd=1.8\n"
    with pytest.raises(sim.SimulationError):
        here.header_at(reltol=1e-4)


def test_a_temperature_of_0_c_is_written_into_the_header(tmp_path):
    here = corner(tmp_path)
    here.text = ".option seed=1 method=gear reltol=3e-4\n.temp 85\n.param vdd=1.89\n.param vcode=1.26\n"
    assert here.header_at(temp=0.0, vdd=1.71) == (".option seed=1 method=gear reltol=3e-4\n.temp 0\n"
                                                  ".param vdd=1.71\n.param vcode=1.26\n")
