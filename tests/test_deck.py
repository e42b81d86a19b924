import pytest

from ifaged.spice import deck


def test_tt_models_are_the_continuous_set():
    lines = deck.model_lines("tt").splitlines()
    assert lines[0].endswith("continuous/parameters_fet_tt.spice")
    assert any(line.endswith("corners/tt/specialized_cells.spice") for line in lines)
    assert lines[-1].endswith("rescap/res_typical__cap_typical__lin.spice")
    assert not any("sky130.lib.spice" in line for line in lines)


def test_ss_models_follow_the_process():
    lines = deck.model_lines("ss")
    assert "parameters_fet_ss.spice" in lines and "parameters_fet_tt" not in lines


def test_unknown_process_fails():
    with pytest.raises(deck.DeckError, match="nokit"):
        deck.model_lines("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(deck.DeckError, match="device models not found"):
        deck.model_lines("tt")


def test_template_needs_every_field():
    with pytest.raises(deck.DeckError, match="needs field"):
        deck.render("cell.sp", title="x")


def test_spiceinit_matches_the_sign_off_settings():
    settings = deck.spiceinit_text().split("\n")
    for line in ("set num_threads=1", "set ngbehavior=hsa", "set norefvalue"):
        assert line in settings
