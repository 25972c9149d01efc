"""Tests of the threshold draws of the mismatch seeds."""

import re
import statistics

import pytest

import spice
from spice import mismatch

CELLS = """* cells
.subckt crebs_a vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=21n $ minimum gate
Nn y a vss vss nmos_lvt nfin=1 l=21n
.ends crebs_a
.subckt crebs_b vdd vss a y
xa1 vdd vss a m crebs_a
xa2 vdd vss m y crebs_a
Nk y m vdd vdd pmos_lvt nfin=1
+ l=21n
cw m vss {cwire}
.ends crebs_b
"""

DECK = """* bench
.include header.spice
.include cells.spice
.include bias.spice
.subckt bench_inv vdd vss a y
Nbp y a vdd vdd pmos_lvt nfin=2 l=21n
.ends bench_inv
vsupply vdd 0 0.7
xin vdd 0 src a bench_inv
xb1 vdd 0 a y1 crebs_b
xb2 vdd 0 a y2 crebs_b
.control
run
.endc
.end
"""

DRAW = re.compile(r"^(N\S+) .* delvtrand=(\S+)", re.I)


def seeded(tmp_path, cells=CELLS, seed=3):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text("* tt\n.option seed=1\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bias.spice").write_text("* no bias\n")
    (tmp_path / "cells.spice").write_text(cells)
    return mismatch.mismatch_folder(tmp_path, seed)


def draws(text):
    """{instance path: shift} of a drawn deck, read back through the subcircuit copies."""
    copies, top, owner = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            owner = words[1]
            copies[owner] = []
        elif line.lower().startswith(".ends"):
            owner = None
        elif owner is not None:
            copies[owner].append(line)
        else:
            top.append(line)
    found = {}

    def walk(name, path):
        for line in copies[name]:
            match = DRAW.match(line)
            if match:
                found[f"{path}.{match.group(1).lower()}"] = float(match.group(2))
            elif line[:1].lower() == "x" and line.split()[-1] in copies:
                walk(line.split()[-1], f"{path}.{line.split()[0].lower()}")

    for line in top:
        if line[:1].lower() == "x" and line.split()[-1] in copies:
            walk(line.split()[-1], line.split()[0].lower())
    return found


def test_every_cell_finfet_draws_and_the_bench_does_not(tmp_path):
    print("-- two instances of a cell of two inverters and a keeper: 10 draws, none on the bench's own inverter")
    text = mismatch.drawn_deck(DECK, seeded(tmp_path), 3)
    found = draws(text)
    assert sorted(found) == sorted(f"{top}.{path}" for top in ("xb1", "xb2")
                                   for path in ("xa1.np", "xa1.nn", "xa2.np", "xa2.nn", "nk"))
    assert "Nbp y a vdd vdd pmos_lvt nfin=2 l=21n\n" in text
    assert ".control\nrun\n.endc" in text
    assert "$ minimum gate" in text


def test_draw_is_the_seed_and_path_alone(tmp_path):
    print("-- each draw equals the draw of its path; instances differ; the same seed repeats exactly")
    folder = seeded(tmp_path)
    text = mismatch.drawn_deck(DECK, folder, 3)
    found = draws(text)
    for path, shift in found.items():
        assert shift == pytest.approx(mismatch.draw(3, path), rel=1e-6)
    assert found["xb1.xa1.np"] != found["xb2.xa1.np"]
    assert found["xb1.xa1.np"] != found["xb1.xa2.np"]
    assert mismatch.drawn_deck(DECK, folder, 3) == text
    assert draws(mismatch.drawn_deck(DECK, folder, 4)) != found
    assert mismatch.draw(5, "XB1.Nk") == mismatch.draw(5, "xb1.nk")


def test_added_device_moves_no_other_draw(tmp_path):
    print("-- a device added at the top of one cell and one removed from another leave every other draw as it was")
    before = draws(mismatch.drawn_deck(DECK, seeded(tmp_path / "before"), 3))
    changed = CELLS.replace("Np y a vdd vdd pmos_lvt nfin=1 l=21n $ minimum gate\n",
                            "Nnew y a vss vss nmos_lvt nfin=1 l=21n\nNp y a vdd vdd pmos_lvt nfin=1 l=21n\n")
    changed = changed.replace("Nk y m vdd vdd pmos_lvt nfin=1\n+ l=21n\n", "")
    after = draws(mismatch.drawn_deck(DECK, seeded(tmp_path / "after", changed), 3))
    added = {path for path in after if path.endswith(".nnew")}
    removed = {path for path in before if path.endswith(".nk")}
    assert len(added) == 4 and len(removed) == 2
    assert set(after) - added == set(before) - removed
    for path in set(after) - added:
        assert after[path] == before[path]


def test_draws_have_the_stated_sigma():
    print("-- 4000 paths: mean near 0 and sigma within 5% of 15 mV")
    values = [mismatch.draw(1, f"x{index}.n1") for index in range(4000)]
    assert abs(statistics.fmean(values)) < 0.001
    assert statistics.stdev(values) == pytest.approx(0.015, rel=0.05)
    assert statistics.stdev(mismatch.draw(2, f"x{index}.n1", sigma=0.03) for index in range(4000)) == \
        pytest.approx(0.03, rel=0.05)


def test_nominal_folder_has_no_seed(tmp_path):
    assert mismatch.folder_seed(tmp_path) is None
    folder = seeded(tmp_path, seed=6)
    assert mismatch.folder_seed(folder) == (6, mismatch.SIGMA_VT)
    assert "seed" not in (folder / "header.spice").read_text()
    (folder / mismatch.MARKER).write_text("six\n")
    with pytest.raises((spice.SpiceError, ValueError)):
        mismatch.folder_seed(folder)


def test_broken_decks_fail(tmp_path):
    print("-- no cells, no FinFET, an undefined subcircuit and an open subcircuit each fail")
    folder = seeded(tmp_path)
    with pytest.raises(spice.SpiceError):
        mismatch.drawn_deck("* bench\nxb1 vdd 0 a y crebs_b\n.end\n", folder, 3)
    with pytest.raises(spice.SpiceError):
        mismatch.drawn_deck(DECK.replace("crebs_b\n", "crebs_c\n", 1), folder, 3)
    (folder / "cells.spice").write_text(".subckt crebs_r a b\nr1 a b 1k\n.ends crebs_r\n")
    with pytest.raises(spice.SpiceError):
        mismatch.drawn_deck("* bench\n.include cells.spice\nx1 a 0 crebs_r\n.end\n", folder, 3)
    (folder / "cells.spice").write_text(".subckt crebs_r a b\nN1 a b b b nmos_lvt nfin=1\n")
    with pytest.raises(spice.SpiceError):
        mismatch.drawn_deck("* bench\n.include cells.spice\nx1 a 0 crebs_r\n.end\n", folder, 3)
