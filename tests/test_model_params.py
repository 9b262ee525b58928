import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model_params import (
    DECKS,
    PARAMETERS,
    block_figures,
    compose,
    linear_range,
    range_law,
    range_switch_time,
    read_figures,
    run_deck,
    switch_resistance,
    tanh_ratio,
    trim_law,
    write_parameters,
)

FIGURES = {
    "gmcell.gm_us": 50.0,
    "gmcell.rout_mohm": 60.0,
    "gmcell.gm_peak_us": 49.7,
    "capbank.c_code0_pf": 6.0,
    "capbank.c_code3_pf": 8.0,
    "capbank.c_code7_pf": 10.6,
    "capbank.bank_c_code0_pf": 5.9,
    "capbank.bank_c_code7_pf": 10.5,
    "capbank.bank_esr_code7_ohm": 25.0,
    "capbank.range_ratio_code0": 1.97,
    "capbank.range_ratio_code3": 1.985,
    "capbank.range_ratio_code7": 2.005,
    "capbank.bank_esr_range1_code7_ohm": 12.0,
    "buffer.gain_db": -0.04,
    "buffer.bandwidth_mhz": 60.0,
    "buffer.output_cm_v": 2.1,
    "bias.ok_delay_us": 0.5,
    "supply_ramp.ok_rise_vdd_v": 1.6,
    "supply_ramp.ok_fall_vdd_v": 1.5,
}


# LINEAR RANGE
def test_tanh_ratio_small_signal():
    # tanh(u) = u - u^3/3 puts 3/4 of the cube into the fundamental: 1 - x^2/4.
    for x in (0.01, 0.05, 0.1):
        assert tanh_ratio(x) == pytest.approx(1 - x**2 / 4, abs=x**4)


def test_tanh_ratio_hard_limit():
    # A hard limiter of level 1 driven at peak x has fundamental 4/pi.
    assert tanh_ratio(200.0) == pytest.approx(4 / (math.pi * 200.0), rel=0.02)


@pytest.mark.parametrize("vlin", [0.4, 1.0, 1.88, 5.0])
def test_linear_range_round_trip(vlin):
    assert linear_range(tanh_ratio(0.3 / vlin), 0.3) == pytest.approx(vlin, rel=1e-6)


def test_linear_range_order():
    # More compression is a smaller linear range, so a swapped ratio shows.
    assert linear_range(0.98, 0.3) < linear_range(0.995, 0.3)
    assert linear_range(0.995, 0.3) == pytest.approx(0.3 / math.sqrt(4 * 0.005), rel=0.01)


@pytest.mark.parametrize("ratio", [1.0, 1.01, 0.0, -0.5, math.nan])
def test_linear_range_refused(ratio):
    with pytest.raises(ValueError, match="no tanh"):
        linear_range(ratio, 0.3)


# TRIM LAW
def test_trim_law_exact_line():
    figures = {"capbank.c_code0_pf": 6.0, "capbank.c_code3_pf": 7.95, "capbank.c_code7_pf": 10.55}
    node_c, fixed, unit = trim_law(figures)
    assert node_c == pytest.approx(7.95, rel=1e-12)
    assert fixed * node_c == pytest.approx(6.0, rel=1e-12)
    assert unit * node_c == pytest.approx(0.65, rel=1e-12)
    assert fixed + 3 * unit == pytest.approx(1.0, rel=1e-12)


def test_trim_law_design():
    cnode = 7.958
    figures = {f"capbank.c_code{code}_pf": cnode * (0.754 + 0.082 * code) for code in (0, 3, 7)}
    node_c, fixed, unit = trim_law(figures)
    assert (node_c, fixed, unit) == pytest.approx((cnode, 0.754, 0.082), rel=1e-9)


@pytest.mark.parametrize("codes", [(8.0, 6.0, 10.6), (6.0, 10.6, 8.0), (6.0, 0.0, 10.6)])
def test_trim_law_not_rising(codes):
    figures = {f"capbank.c_code{code}_pf": value for code, value in zip((0, 3, 7), codes)}
    with pytest.raises(ValueError, match="not positive and rising"):
        trim_law(figures)


# SWITCH RESISTANCE
def test_switch_resistance_known_bank():
    # Seven units of 0.65 pF behind 960 ohm each beside a fixed 6 pF, at 2 MHz.
    w, unit, resistance, fixed = 2 * math.pi * 2e6, 0.65e-12, 960.0, 6e-12
    admittance = 1j * w * fixed + 7 * 1j * w * unit / (1 + 1j * w * unit * resistance)
    figures = {
        "capbank.bank_c_code0_pf": fixed * 1e12,
        "capbank.bank_c_code7_pf": admittance.imag / w * 1e12,
        "capbank.bank_esr_code7_ohm": (1 / admittance).real,
    }
    assert switch_resistance(figures) == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("c0, c7, esr", [(10.5, 5.9, 25.0), (5.9, 5.9, 25.0), (0.0, 10.5, 25.0), (5.9, 10.5, -1.0)])
def test_switch_resistance_refused(c0, c7, esr):
    figures = {"capbank.bank_c_code0_pf": c0, "capbank.bank_c_code7_pf": c7, "capbank.bank_esr_code7_ohm": esr}
    with pytest.raises(ValueError):
        switch_resistance(figures)


# RANGE LAW
def test_range_law_exact_line():
    figures = {"capbank.range_ratio_code0": 1.97, "capbank.range_ratio_code3": 1.985, "capbank.range_ratio_code7": 2.005}
    ratio, slope = range_law(figures)
    assert ratio == pytest.approx(1.985, rel=1e-12)
    assert slope == pytest.approx(0.005, rel=1e-9)


def test_range_law_undoubled_strays():
    # The range section doubles every part, but the strays of the units that
    # are off stay single: C1 = 2 C0 - s (7 - code). A 2% drift over the codes
    # is close enough to a line that it misses no measured ratio by 0.2%.
    base = {code: 0.754 + 0.082 * code for code in range(8)}
    stray = 0.03 * base[0] / 7 / 2
    exact = {code: 2 - stray * (7 - code) / base[code] for code in range(8)}
    ratio, slope = range_law({f"capbank.range_ratio_code{code}": exact[code] for code in (0, 3, 7)})
    assert slope > 0
    for code in range(8):
        assert ratio + slope * (code - 3) == pytest.approx(exact[code], rel=2e-3)


@pytest.mark.parametrize("ratios", [(1.97, 1.0, 2.0), (0.5, 0.51, 0.52), (1.97, math.nan, 2.0)])
def test_range_law_refused(ratios):
    figures = {f"capbank.range_ratio_code{code}": value for code, value in zip((0, 3, 7), ratios)}
    with pytest.raises(ValueError, match="not above 1"):
        range_law(figures)


# RANGE SWITCHES
def bank_figures(time, unit_resistance=960.0):
    """The bank of test_switch_resistance_known_bank at code 7, and beside it a
    range section of a 6.6 pF fixed part and three 0.8 pF units, each behind a
    switch of Ron C = time, as the capbank bench would print them; the middle
    node adds 0.2 pF of cell load at both ranges."""
    w, unit, fixed, load = 2 * math.pi * 2e6, 0.65e-12, 6e-12, 0.2e-12
    bank = 1j * w * fixed + 7 * 1j * w * unit / (1 + 1j * w * unit * unit_resistance)
    doubled = bank + sum(1j * w * part / (1 + 1j * w * time) for part in (6.6e-12, 0.8e-12, 0.8e-12, 0.8e-12))
    return {
        "capbank.bank_c_code7_pf": bank.imag / w * 1e12,
        "capbank.bank_esr_code7_ohm": (1 / bank).real,
        "capbank.bank_esr_range1_code7_ohm": (1 / doubled).real,
        "capbank.c_code7_pf": bank.imag / w * 1e12 + load * 1e12,
        "capbank.range_ratio_code7": (doubled.imag / w + load) / (bank.imag / w + load),
    }


@pytest.mark.parametrize("time_ns", [0.0, 0.7, 1.4])
def test_range_switch_time_known_bank(time_ns):
    assert range_switch_time(bank_figures(time_ns * 1e-9)) == pytest.approx(time_ns, rel=2e-3, abs=1e-4)


def test_range_switch_time_below_dilution():
    # Ideal range switches dilute the bank's ESR by (C0 / C1)^2; a range-1 ESR
    # below that has no positive Ron C.
    figures = bank_figures(0.0)
    figures["capbank.bank_esr_range1_code7_ohm"] *= 0.9
    with pytest.raises(ValueError, match="less than the added capacitance alone explains"):
        range_switch_time(figures)


@pytest.mark.parametrize(
    "name, value",
    [
        ("capbank.range_ratio_code7", 1.0),
        ("capbank.range_ratio_code7", 0.9),
        ("capbank.bank_c_code7_pf", 0.0),
        ("capbank.bank_esr_range1_code7_ohm", -1.0),
        ("capbank.bank_esr_code7_ohm", math.nan),
    ],
)
def test_range_switch_time_refused(name, value):
    figures = dict(bank_figures(1.4e-9), **{name: value})
    with pytest.raises(ValueError):
        range_switch_time(figures)


# FIGURES OF A LOG
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cell_a              =  9.500157e-05 from=  2.500000e-05 to=  3.000000e-05
gm_us = 5.0083478204e+01
rout_mohm = 5.7130780554e+01
tail_vds_cm_v = 2.95e-01
tail_vds_cm_v = 4.52e-01
"""


def test_read_figures():
    assert read_figures(LOG, ["gm_us", "rout_mohm"]) == {"gm_us": 50.083478204, "rout_mohm": 57.130780554}


def test_read_figures_missing():
    with pytest.raises(ValueError, match="gm_peak_us printed 0 times"):
        read_figures(LOG, ["gm_us", "gm_peak_us"])


def test_read_figures_twice():
    with pytest.raises(ValueError, match="tail_vds_cm_v printed 2 times"):
        read_figures(LOG, ["tail_vds_cm_v"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "5.0e+01x"])
def test_read_figures_garbled(value):
    with pytest.raises(ValueError, match="gm_us is not"):
        read_figures(f"gm_us = {value}\n", ["gm_us"])


# DECK COMPOSITION
DECK = """title line
Xdut inp inn outp outn vcm vbn vbcn vbp vbcp vdd 0 gmcell
.control
meas tran tail_v min v(xdut.xota.sp) from=25u to=30u
save xbias.start v(xdut.xota.sn)
.endc
.end
"""


def test_compose_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gmcell inp inn\nXota inp inn ota\n.ends gmcell\n")
    text = compose("* header\n.temp 27\n", str(netlist), DECK)
    lines = text.splitlines()
    assert lines[:3] == ["* header", ".temp 27", f".include {netlist}"]
    assert "title line" not in text
    assert "v(xdut.xota.sp)" in text and "xbias.start" in text


def test_compose_extracted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gmcell inp inn\nX0 xota_sn vbn vss vss sg13_hv_nmos\nX1 xota_sp vbn vss vss sg13_hv_nmos\n.ends\n")
    text = compose("* header\n", str(netlist), DECK)
    assert "v(xdut.xota_sp)" in text and "v(xdut.xota_sn)" in text
    assert "xota.s" not in text and "xbias.start" in text


# RUNNING A DECK
# ngspice writes its messages apart from its printed figures; both are read.
TINY = """tiny
R1 a 0 1k
V1 a 0 1
.control
op
let current = -i(V1)*1e3
echo "current_ma = $&current"
{extra}
.endc
.end
"""


def test_run_deck_reads_figures(tmp_path):
    text = run_deck(tmp_path, "tiny", TINY.format(extra=""))
    assert read_figures(text, ["current_ma"]) == {"current_ma": 1.0}


def test_run_deck_error_message_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"Error: RHS .* invalid, see .*run\.err"):
        run_deck(tmp_path, "tiny", TINY.format(extra="let bad = nosuch + 1"))


# PARAMETER FILE
def test_write_parameters(tmp_path):
    path = write_parameters(tmp_path / "alrif.params", FIGURES)
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    assert list(values) == [name for name, _, _ in PARAMETERS]
    assert values["cell_gm_us"] == 50.0
    assert values["cell_rout_mohm"] == 60.0
    assert values["buffer_cm_v"] == 2.1
    assert values["startup_us"] == 0.5
    assert (values["vdd_rise_v"], values["vdd_fall_v"]) == (1.6, 1.5)
    assert values["cell_linear_range_v"] == pytest.approx(linear_range(49.7 / 50.0, 0.3), rel=1e-8)
    assert values["trim_fixed"] + 3 * values["trim_unit"] == pytest.approx(1.0, rel=1e-8)
    assert values["trim_switch_ohm"] == pytest.approx(7 * 25.0 * (10.5 / 4.6) ** 2, rel=1e-8)
    assert values["range_ratio"] == pytest.approx(1.985, rel=1e-8)
    assert values["range_ratio_slope"] == pytest.approx(0.005, rel=1e-7)
    added = 1.005 * 10.6
    assert values["range_switch_ns"] == pytest.approx((12.0 * (10.5 + added) ** 2 - 25.0 * 10.5**2) / added * 1e-3, rel=1e-8)


@pytest.mark.parametrize("figure", sorted(FIGURES))
def test_write_parameters_missing_figure(tmp_path, figure):
    figures = {name: value for name, value in FIGURES.items() if name != figure}
    with pytest.raises(SystemExit, match=figure):
        write_parameters(tmp_path / "alrif.params", figures)


def test_write_parameters_expanding_cell(tmp_path):
    figures = dict(FIGURES, **{"gmcell.gm_peak_us": 50.2})
    with pytest.raises(SystemExit, match="cell_linear_range_v"):
        write_parameters(tmp_path / "alrif.params", figures)


def test_missing_deck(tmp_path):
    decks = dict(DECKS, supply_ramp=(tmp_path / "nodeck.spice", ["ok_rise_vdd_v", "ok_fall_vdd_v"]))
    with pytest.raises(SystemExit, match="nodeck.spice is missing"):
        block_figures(tmp_path, "* header\n", str(tmp_path / "cells.spice"), decks)


def test_deck_list_covers_parameters():
    sources = {f"{deck}.{name}" for deck, (_, names) in DECKS.items() for name in names}
    assert sources == set(FIGURES)
    assert all(path.is_file() for path, _ in DECKS.values())
