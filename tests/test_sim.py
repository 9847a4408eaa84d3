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
    assert calls == [("reading", True), ("reading_klu1", True), ("reading_klu2", True), ("reading_sparse", False)]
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


# ONE TRIM FOR EACH DIE

def die(folder, bench, header=".temp 25\n.param vdd=1.8\n.param vcode=1.2\n"):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt nincol_core a b\n.ends\n")
    here = corner(folder)
    here.header.write_text(header)
    here.text = header
    return here


def test_a_die_has_one_key_whichever_bench_asks(tmp_path):
    pn = die(tmp_path / "run" / "spec" / "pn" / "tt", "pn")
    trimmed = die(tmp_path / "run" / "spec" / "trimmed" / "tt", "trimmed")
    assert pn.die_key(pn.text) == trimmed.die_key(trimmed.text)
    assert pn.dies() == trimmed.dies() == (tmp_path / "run" / "dies").resolve()


def test_another_header_or_netlist_is_another_die(tmp_path):
    here = die(tmp_path / "run" / "spec" / "pn" / "tt", "pn")
    key = here.die_key(here.text)
    assert here.die_key(here.text.replace(".temp 25", ".temp 26")) != key
    here.netlist.write_text(here.netlist.read_text().replace("a b", "a b c"))
    assert here.die_key(here.text) != key


def test_the_second_bench_takes_the_first_trim_of_the_die(tmp_path, monkeypatch):
    from nincol import tester, trim
    calls = []
    bands = {code: {0.0: 56.0 + code, 1.2: 61.0 + code} for code in trim.CODES}

    def band_table(here, header):
        calls.append(("bands", here.folder.name))
        return bands

    def detector_table(here, header, band):
        calls.append(("detector", here.folder.name))
        return {4: {level: 0.30 for level in trim.DETECTOR_VTUNE}, 3: {level: 0.20 for level in trim.DETECTOR_VTUNE}}

    monkeypatch.setattr(tester, "band_table", band_table)
    monkeypatch.setattr(tester, "detector_table", detector_table)
    first = tester.production_trim(die(tmp_path / "run" / "spec" / "pn" / "tt", "pn"))
    second = tester.production_trim(die(tmp_path / "run" / "spec" / "trimmed" / "tt", "trimmed"))
    other = tester.production_trim(die(tmp_path / "run" / "spec" / "trimmed" / "slow", "trimmed",
                                       header=".temp 25\n.param vdd=1.8\n.param vcode=1.2\n* slow\n.lib slow\n"))
    assert calls == [("bands", "tt"), ("detector", "tt"), ("bands", "slow"), ("detector", "slow")]
    assert (first.band, first.current) == (second.band, second.current) == (other.band, other.current)
    assert (tmp_path / "run" / "spec" / "trimmed" / "tt" / "tester_bands.csv").read_text() == \
        (tmp_path / "run" / "spec" / "pn" / "tt" / "tester_bands.csv").read_text()


def test_a_garbled_shared_trim_fails(tmp_path, monkeypatch):
    from nincol import tester, trim
    monkeypatch.setattr(tester, "band_table",
                        lambda here, header: {code: {0.0: 56.0 + code, 1.2: 61.0 + code} for code in trim.CODES})
    monkeypatch.setattr(tester, "detector_table",
                        lambda here, header, band: {4: {level: 0.30 for level in trim.DETECTOR_VTUNE},
                                                   3: {level: 0.20 for level in trim.DETECTOR_VTUNE}})
    tester.production_trim(die(tmp_path / "run" / "spec" / "pn" / "tt", "pn"))
    stored = next((tmp_path / "run" / "dies").glob("*/tester_bands.csv"))
    stored.write_text("band,vtune,f_ghz\n0,0,fifty\n")
    with pytest.raises(ValueError):
        tester.production_trim(die(tmp_path / "run" / "spec" / "trimmed" / "tt", "trimmed"))


def test_reltol_is_replaced_in_the_option_line_alone(tmp_path):
    here = corner(tmp_path)
    here.text = ".option seed=1 method=gear reltol=3e-4\n.temp 25\n.param vdd=1.8\n"
    assert here.header_at(reltol=1e-4) == ".option seed=1 method=gear reltol=0.0001\n.temp 25\n.param vdd=1.8\n"
    here.text = ".temp 25\n.param vdd=1.8\n"
    with pytest.raises(sim.SimulationError):
        here.header_at(reltol=1e-4)
