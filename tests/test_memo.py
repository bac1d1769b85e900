"""The memo of ngspice runs: what its key holds, and a deck run once and read back in another folder."""

import shutil

import pytest

from ammolite import memo

CELLS = """* cells of one bench
.subckt inv a y vdd vss
m1 y a vss vss nch w=1 l=1
.ends
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends
.subckt filter a
r1 a 0 1k
.ends
"""


def deck(folder, cells, body, name="run"):
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(".temp 27\n")
    text = f"title\n.include {folder}/header.spice\n.include {folder}/cells.spice\n{body}\n.end\n"
    (folder / f"{name}.sp").write_text(text)
    return text


def test_the_key_holds_the_reached_cells_only(tmp_path):
    text = deck(tmp_path, CELLS, "xtop in out vdd 0 chain")
    first = memo.key(text, tmp_path)
    # a change to a cell the deck does not reach keeps the key
    deck(tmp_path, CELLS.replace("r1 a 0 1k", "r1 a 0 4k"), "xtop in out vdd 0 chain")
    assert memo.key(text, tmp_path) == first
    # one the deck reaches through another cell, on a continued line, changes it
    deck(tmp_path, CELLS.replace("w=1 l=1", "w=2 l=1"), "xtop in out vdd 0 chain")
    assert memo.key(text, tmp_path) != first


def test_the_key_changes_with_the_header_and_the_deck(tmp_path):
    text = deck(tmp_path, CELLS, "xtop in out vdd 0 chain")
    first = memo.key(text, tmp_path)
    (tmp_path / "header.spice").write_text(".temp 125\n")
    assert memo.key(text, tmp_path) != first
    (tmp_path / "header.spice").write_text(".temp 27\n")
    assert memo.key(text.replace("chain", "inv"), tmp_path) != first
    assert memo.key(text, tmp_path) == first


def test_the_key_leaves_out_the_run_folder_and_comments(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    first = memo.key(deck(one, CELLS, "xtop in out vdd 0 chain"), one)
    second = memo.key(deck(two, "* cells of another bench\n" + CELLS, "* a note\nxtop in out vdd 0 chain"), two)
    assert first == second


def test_the_instance_names_its_subcircuit():
    assert memo.instance_of("x1 a b vdd vss inv") == "inv"
    assert memo.instance_of("XTOP a b CHAIN w = 2 l=1") == "chain"
    assert memo.instance_of("m1 a b c d nch") is None


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_deck_runs_once_and_is_read_back_in_another_folder(tmp_path, monkeypatch):
    monkeypatch.setenv(memo.VARIABLE, str(tmp_path / "memo"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    body = ("v1 a 0 1\nr1 a 0 2k\n.control\nset num_threads=1\nop\nprint i(v1)\n"
            "wrdata out.txt v(a)\n.endc")
    results = []
    for name in ("one", "two"):
        folder = tmp_path / name
        folder.mkdir()
        deck(folder, CELLS, body)
        results.append(memo.simulate("run.sp", folder))
    assert results[0].returncode == 0 and not results[0].hit
    assert results[1].hit and results[1].seconds == 0.0
    assert results[1].stdout == results[0].stdout
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(memo.VARIABLE, str(tmp_path / "memo"))
    body = "v1 a 0 1\nxbad a nosuchcell\n.control\nop\n.endc"
    deck(tmp_path, CELLS, body)
    first = memo.simulate("run.sp", tmp_path)
    second = memo.simulate("run.sp", tmp_path)
    assert not second.hit
    assert first.returncode == second.returncode


def test_the_key_leaves_out_the_project_root_in_the_spiceinit(tmp_path, monkeypatch):
    text = deck(tmp_path, CELLS, "xtop in out vdd 0 chain")
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{memo.ROOT}' )\n")
    first = memo.key(text, tmp_path)
    monkeypatch.setattr(memo, "ROOT", tmp_path / "copy")
    (init / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{tmp_path / 'copy'}' )\n")
    assert memo.key(text, tmp_path) == first
