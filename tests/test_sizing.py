import pytest

from sizing import kit, lookup


def table(points, corner="tt_027C_1v80", device="nfet", length=0.5):
    """Rows as gmid.py writes them, from (vgs, gm_id, density) points."""
    return [{"corner": corner, "device": device, "l_um": str(length), "vgs": str(vgs), "gm_id": str(gm_id),
             "id_ua_per_um": str(density), "gm_gds": "100", "ft_ghz": str(density), "vdsat": str(vgs / 10)}
            for vgs, gm_id, density in points]


SWEEP = table([(0.4, 25.0, 0.01), (0.6, 20.0, 1.0), (0.8, 10.0, 3.0), (1.0, 6.0, 8.0)])


def test_point_interpolates_between_sweep_points():
    result = lookup.point(SWEEP, "tt_027C_1v80", "nfet", 0.5, 15.0)
    assert result["vgs"] == pytest.approx(0.7)
    assert result["id_ua_per_um"] == pytest.approx(2.0)


def test_point_takes_the_strong_inversion_side():
    # gm/ID falls again at the bottom of the sweep, where leakage sets the current
    sweep = table([(0.0, 18.0, 1e-6), (0.2, 30.0, 1e-4), (0.6, 20.0, 1.0), (0.8, 10.0, 3.0)])
    result = lookup.point(sweep, "tt_027C_1v80", "nfet", 0.5, 19.0)
    assert result["vgs"] == pytest.approx(0.62)


def test_point_keeps_corners_and_devices_apart():
    rows = SWEEP + table([(0.6, 20.0, 5.0), (0.8, 10.0, 9.0)], corner="ss_n40C_1v62")
    rows += table([(0.6, 20.0, 7.0), (0.8, 10.0, 11.0)], device="pfet")
    assert lookup.point(rows, "ss_n40C_1v62", "nfet", 0.5, 15.0)["id_ua_per_um"] == pytest.approx(7.0)
    assert lookup.point(rows, "tt_027C_1v80", "pfet", 0.5, 15.0)["id_ua_per_um"] == pytest.approx(9.0)


def test_point_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        lookup.point(SWEEP, "tt_027C_1v80", "nfet", 0.5, 40.0)
    with pytest.raises(KeyError):
        lookup.point(SWEEP, "tt_027C_1v80", "nfet", 1.0, 15.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.load(tmp_path / "gmid.csv")


def test_read_columns_pairs(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1e-6 0.1 2e-3\n 0.2 2e-6 0.2 4e-3\n")
    assert kit.read_columns(path, ("id", "gm")) == [[0.1, 1e-6, 2e-3], [0.2, 2e-6, 4e-3]]


def test_read_columns_refuses_a_short_line(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1e-6 0.1\n")
    with pytest.raises(ValueError):
        kit.read_columns(path, ("id", "gm"))


def test_read_columns_refuses_an_empty_file(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("\n")
    with pytest.raises(ValueError):
        kit.read_columns(path, ("id",))


def test_header_names_the_corner_files():
    text = kit.header("ss_n40C_1v62")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_cap_high.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=1.62" in text


def test_header_of_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        kit.header("nokit_corner")
