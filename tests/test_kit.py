import pytest

from lewtile.kit import Kit, KitError, ParameterError, snap, to_um


def test_kit_loads_layers_and_pcells(kit, layout):
    print("kit: layer map and SG13_dev")
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("EmWind") == (33, 0)
    cell = kit.device(layout, "npn13G2", Nx=2)
    assert cell.dbbox().width() > 0


def test_unknown_kit_fails():
    print("kit: the made-up name nokit")
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_kit_without_layer_map_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="sg13g2.lyp"):
        Kit(pdk_root=str(tmp_path))


@pytest.mark.parametrize("nx", [0, 0.5, 1.5, 11, "2", True])
def test_npn_emitter_count_just_past_limits(kit, nx):
    print(f"kit: npn13G2 Nx = {nx!r} must fail")
    with pytest.raises(ParameterError, match="Nx"):
        kit.check("npn13G2", Nx=nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_npn_emitter_count_at_limits(kit, nx):
    assert kit.check("npn13G2", Nx=nx) == {"Nx": nx}


@pytest.mark.parametrize("device, params, name", [
    ("nmosHV", {"w": "0.255u", "l": "0.45u"}, "w"),
    ("nmosHV", {"w": "1u", "l": "0.445u"}, "l"),
    ("pmosHV", {"w": "1u", "l": "0.395u"}, "l"),
    ("nmosHV", {"w": "0.6u", "l": "0.45u", "ng": 3}, "per finger"),
    ("nmosHV", {"w": "10.005u", "l": "0.45u"}, "per finger"),
    ("nmosHV", {"w": "1.002u", "l": "0.45u"}, "grid"),
    ("rppd", {"w": "0.495u", "l": "2u"}, "w"),
    ("cmim", {"w": "1.135u", "l": "2u"}, "w"),
])
def test_sizes_just_past_limits(kit, device, params, name):
    print(f"kit: {device} {params} must fail on {name}")
    with pytest.raises(ParameterError, match=name):
        kit.check(device, **params)


def test_sizes_at_limits_pass_unsnapped(kit):
    values = kit.check("nmosHV", w="0.3u", l="0.45u", ng=1)
    assert values == {"w": 0.3, "l": 0.45, "ng": 1}
    assert kit.check("nmosHV", w="20u", l="2u", ng=2)["w"] == 20.0


@pytest.mark.parametrize("value", ["abc", "", "1x", None, float("nan")])
def test_garbled_length_fails(kit, value):
    with pytest.raises(ParameterError):
        kit.check("rppd", w=value)


def test_unknown_device_and_parameter_fail(kit):
    with pytest.raises(KitError):
        kit.check("nokit_device", w="1u")
    with pytest.raises(ParameterError, match="le"):
        kit.check("npn13G2", le="0.9u")


def test_pcell_never_called_with_a_bad_size(kit, layout):
    cells = layout.cells()
    with pytest.raises(ParameterError):
        kit.device(layout, "npn13G2", Nx=0.5)
    assert layout.cells() == cells


def test_lengths_and_snap():
    assert to_um("2u") == 2.0
    assert to_um("450n") == pytest.approx(0.45)
    assert to_um(1.5) == 1.5
    assert snap(1.0024) == 1.0
    assert snap(1.0026) == 1.005
