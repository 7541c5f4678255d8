import pytest

from glowswing import tech


def test_layers_agree_with_ihp_gdsfactory():
    tech.layer_check()


def test_snap_rounds_to_grid():
    assert tech.snap(1.2012) == 1.2
    assert tech.snap(0.6669) == 0.665


def test_vbe_table_falls_with_temperature():
    for current in (1.0, 2.0):
        assert tech.VBE_V[(-40, current)] > tech.VBE_V[(25, current)] > tech.VBE_V[(125, current)]


def test_moved_layer_is_caught(monkeypatch):
    monkeypatch.setattr(tech, "METAL1", (8, 1))
    with pytest.raises(ValueError, match="Metal1drawing"):
        tech.layer_check()
