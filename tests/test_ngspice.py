import pytest

from meas.ngspice import format_figure, read_figures, read_wrdata


def test_wrdata_ladder_rows(cases):
    data = read_wrdata(cases / "ladder_ac.txt", 3)
    assert data.shape == (41, 3)
    assert data[0].tolist() == [2.0e5, 4.73981463e-01, -1.59190366e-01]
    assert data[-1, 0] == 2.0e7


def test_wrdata_wrong_width(cases):
    with pytest.raises(ValueError, match="3 columns where 2"):
        read_wrdata(cases / "ladder_ac.txt", 2)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "no data"),
        ("ladder_ac_truncated.txt", ":21: 2 columns"),
        ("wrdata_header.txt", ":1: not a number"),
        ("wrdata_nan.txt", ":4: NaN"),
    ],
)
def test_wrdata_bad_input(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name, 3)


def test_figures_in_file_order(cases):
    figures = read_figures(cases / "cmfb_pm.txt")
    assert figures[0] == ("vcm", 1.64913)
    assert [name for name, _ in figures if name.startswith("pm_")] == ["pm_n1", "pm_n2", "pm_n3", "pm_n4", "pm_n5"]
    assert dict(figures)["pm_n2"] == 48.7
    assert len(figures) == 9


def test_figures_keep_repeated_names(cases):
    assert read_figures(cases / "figures_loop.txt") == [
        ("pm_deg", 52.31),
        ("pm_deg", 55.02),
        ("pm_deg", 57.80),
        ("pm_deg", 59.64),
    ]


def test_figures_garbled(cases):
    with pytest.raises(ValueError, match=":2: 'pm_n2' has no number"):
        read_figures(cases / "figures_garbled.txt")


def test_figures_missing(cases):
    with pytest.raises(ValueError, match="no such file"):
        read_figures(cases / "missing.txt")


def test_format_figure_round_trip(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(format_figure("thd_db", -52.3123456) + "\n")
    assert read_figures(path) == [("thd_db", -52.3123)]
