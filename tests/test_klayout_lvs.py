import runpy
from pathlib import Path

import pytest

import klayout_lvs
from klayout_lvs import LvsError

# The two databases are the kit's deck on the pair cell of this folder. The mismatched one had
# the gate of XMQ on inp in its reference instead of outp.
CASES = Path(__file__).parent / "cases" / "klayout_lvs"


@pytest.fixture(scope="module")
def plan():
    return klayout_lvs.drawing_plan(CASES / "pair.py")


@pytest.fixture(scope="module")
def reference(plan):
    return klayout_lvs.reference_netlist(plan).splitlines()


# READING A RESULT

def test_full_match_counts_zero():
    assert klayout_lvs.mismatches(CASES / "match.lvsdb") == 0


def test_mismatch_counts_nets_and_devices():
    # five nets and XMQ itself, labelled by reading each record of the cross reference
    assert klayout_lvs.mismatches(CASES / "mismatch.lvsdb") == 6


def test_missing_result_fails(tmp_path):
    with pytest.raises(LvsError, match="missing"):
        klayout_lvs.mismatches(tmp_path / "pair.lvsdb")


@pytest.mark.parametrize("cut", ["half", "before the cross reference", "near the end"])
def test_cut_result_fails(tmp_path, cut):
    text = (CASES / "match.lvsdb").read_text()
    end = {"half": len(text) // 2, "before the cross reference": text.index("\nZ("),
           "near the end": len(text) - 30}[cut]
    (tmp_path / "pair.lvsdb").write_text(text[:end])
    with pytest.raises(LvsError):
        klayout_lvs.mismatches(tmp_path / "pair.lvsdb")


def test_garbled_result_fails(tmp_path):
    (tmp_path / "pair.lvsdb").write_text("#%lvsdb-klayout\nnot a database\n")
    with pytest.raises(LvsError):
        klayout_lvs.mismatches(tmp_path / "pair.lvsdb")


def test_deck_verdict(tmp_path):
    log = tmp_path / "pair.log"
    log.write_text("INFO : Congratulations! Netlists match.\n")
    assert klayout_lvs.verdict(log)
    log.write_text("ERROR : Netlists don't match\n")
    assert not klayout_lvs.verdict(log)
    log.write_text("Starting SG13G2 LVS Comparison\n")
    with pytest.raises(LvsError, match="no verdict"):
        klayout_lvs.verdict(log)
    with pytest.raises(LvsError):
        klayout_lvs.verdict(tmp_path / "other.log")


# REFERENCE NETLIST

def test_reference_has_no_comments(reference):
    assert not any("$" in line or line.startswith("*") for line in reference)
    assert reference[0] == ".subckt pair inp inn outp outn bias vdda vss"
    assert reference[-1] == ".ends pair"


def test_devices_sit_on_their_row_bulk(reference):
    assert "MXM1 outp inp tail sub sg13_lv_nmos w=2u l=1u" in reference
    assert "MXMT tail bias vss sub sg13_lv_nmos w=1u l=2u ng=2" in reference
    assert "MXMP outp outn vdda nwell1 sg13_lv_pmos w=0.5u l=1u" in reference


def test_dummies_of_the_pattern(reference):
    dummies = [line.split(" ", 1)[1] for line in reference if line.startswith("MXM1_XM2_D")]
    assert dummies == ["vss vss vss sub sg13_lv_nmos w=2.000u l=1u ng=1"] * 2


def test_one_tap_a_row(reference):
    taps = [line.split()[1:4] for line in reference if line.startswith("R")]
    assert taps == [["vss", "sub", "ptap1"], ["vdda", "nwell1", "ntap1"]]
    assert all(line.endswith(("l=0.78u", "l=1u")) for line in reference if line.startswith("R"))


def test_only_inner_nets_are_labelled(plan):
    assert list(klayout_lvs.net_labels(plan)) == ["tail"]


def test_labelled_copy_keeps_the_drawing(plan, tmp_path):
    import klayout.db as db

    drawn = tmp_path / "drawn.gds"
    runpy.run_path(str(CASES / "pair.py"), init_globals={"output": str(drawn)}, run_name="__main__")
    klayout_lvs.labelled_copy(drawn, "pair", {"tail": (1.0, 2.0)}, tmp_path / "pair.gds")
    before, after = db.Layout(), db.Layout()
    before.read(str(drawn))
    after.read(str(tmp_path / "pair.gds"))
    texts = [shape.text_string for shape in after.top_cell().shapes(after.layer(30, 25)).each()]
    assert texts == ["tail"]
    assert after.top_cell().bbox() == before.top_cell().bbox()


def test_joined_wells_share_a_net():
    rows = [
        {"kind": "pmos", "wells": [(0, 0, 10, 5)]},
        {"kind": "nmos", "wells": []},
        {"kind": "pmos", "wells": [(0, 5, 10, 8)]},
        {"kind": "pmos", "wells": [(0, 20, 10, 25)]},
    ]
    assert klayout_lvs.well_nets(rows) == ["nwell1", "sub", "nwell1", "nwell2"]


# DRAWN CELLS

def test_cells_with_a_layout(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[[cell]]\nname = "ota1"\nlayout = "build/layout/ota1.gds"\n\n'
                      '[[cell]]\nname = "bias"\n\n'
                      '[[cell]]\nname = "ota2"\nlayout = "build/layout/ota2.gds"\n')
    cells = klayout_lvs.drawn_cells(config)
    assert list(cells) == ["ota1", "ota2"]
    assert cells["ota2"] == klayout_lvs.ROOT / "build" / "layout" / "ota2.gds"


def test_unreadable_config_fails(tmp_path):
    (tmp_path / "cells.toml").write_text("[[cell]\n")
    with pytest.raises(LvsError):
        klayout_lvs.drawn_cells(tmp_path / "cells.toml")
