"""Thru deck of the SFDR bench"""

from kenthal import sfdr


def transient_lines(text):
    return [line.strip() for line in text.splitlines() if line.lower().startswith((".option", "tran "))]


def test_trimmed_deck_runs_the_thru_bench_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = sfdr.thru_deck(tmp_path, [170, 1, 255, 0]).read_text()

    # same integration method and step limit as benches/thru.sp
    bench = transient_lines(sfdr.DECK.read_text())
    assert transient_lines(text) == bench
    assert any("method=trap" in line for line in bench)

    # tail codes of the trim, one source per bit
    sources = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("vp")}
    assert [sources[f"vp1_{bit}"] for bit in range(8)] == ["0", "{vdd}", "0", "{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert [sources[f"vp2_{bit}"] for bit in range(8)] == ["{vdd}"] + ["0"] * 7
    assert set(sources[f"vp3_{bit}"] for bit in range(8)) == {"{vdd}"}
    assert set(sources[f"vp4_{bit}"] for bit in range(8)) == {"0"}
