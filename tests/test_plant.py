"""Tests of the plant around the control logic"""

import json

import numpy as np
import pytest

from sahel import blocks, decks, plant

F_REF = 250e6
BAND = [2.0e9, 3.0e9, 0.5e9, -0.2e9]


def table(**changes):
    data = {"source": {"generator": "test", "corner": "tt", "commit": "none"},
            "f_ref": F_REF, "bands": [[c * 0.9 ** band for c in BAND] for band in range(8)],
            "pump": [25e-6 * 1.12 ** (code - 4) for code in range(8)],
            "r": 4e3, "c1": 25e-12, "c2": 1.4e-12, "k_reg": 3e9, "vreg_settled": 0.55,
            "start": {"delay": 0.0, "tau_fast": 40e-9, "tau_slow": 6e-6, "tau_reg": 30e-9,
                      "wake": 0.0}}
    data.update(changes)
    return data


def settled_plant(**controls):
    p = plant.Parameters.from_dict(table())
    model = plant.Plant(p)
    model.reference = model.rail = 1.0
    model.apply(plant.Controls(ring_rst=0, fast=0, **controls))
    return model


def test_fixed_vctrl_gives_n_periods_of_the_fitted_frequency():
    model = settled_plant(band=2, nsel=1, preset=1)
    events = model.run(40e-9, [], 4e-9)
    rises = np.array([t for t, name, level in events if name == "fb_clk" and level == 1])
    frequency = plant.Parameters.from_dict(table()).band_frequency(2, decks.LOCK_POINTS[50])
    assert rises.size >= 5
    assert np.allclose(np.diff(rises), 12 / frequency, rtol=0, atol=1e-17)


def test_divider_select_sets_n():
    for nsel, n in plant.DIVIDERS.items():
        model = settled_plant(band=0, nsel=nsel, preset=1)
        events = model.run(60e-9, [], 4e-9)
        rises = [t for t, name, level in events if name == "fb_clk" and level == 1]
        frequency = model.p.band_frequency(0, decks.LOCK_POINTS[50])
        assert rises[1] - rises[0] == pytest.approx(n / frequency, rel=1e-12)


def test_filter_charge_and_resistor_jump():
    r, c1, c2 = 4e3, 25e-12, 1.4e-12
    current, width = 25e-6, 100e-9

    # A short pulse lands on C2 alone
    v, z = plant.filter_step(0.3, 0.3, current, 1e-12, r, c1, c2)
    assert v - 0.3 == pytest.approx(current * 1e-12 / c2, rel=1e-3)

    v, z = plant.filter_step(0.3, 0.3, current, width, r, c1, c2)

    # Charge on both capacitors, and the drop across R once the pulse has lasted many tau_p
    assert c2 * v + c1 * z == pytest.approx((c1 + c2) * 0.3 + current * width, rel=1e-12)
    assert v - z == pytest.approx(current * r * c1 / (c1 + c2), rel=1e-6)

    # Step on C1 + C2 once the pulse has gone
    v, z = plant.filter_step(v, z, 0.0, 1e-6, r, c1, c2)
    assert v == pytest.approx(0.3 + current * width / (c1 + c2), rel=1e-9)
    assert z == pytest.approx(v, abs=1e-12)


def comparison(lag, window_code):
    """A period with fb lagging the reference by lag on both edges (leading when negative)."""
    model = settled_plant(pump_en=1, preset=0, win=window_code, gain=4)
    model.cut_control(12 * F_REF)
    start = model.v, model.z
    reference = [(2e-9 - lag, True), (4e-9 - lag, False)]
    events = model.run(4.6e-9, reference, 4e-9)
    charge = (model.p.c2 * (model.v - start[0]) + model.p.c1 * (model.z - start[1]))
    late = [level for t, name, level in events if name == "late"]
    return model, charge, late


def test_lagging_fb_pumps_up_by_the_pulse_charge():
    model, charge, _ = comparison(30e-12, 3)
    assert charge == pytest.approx(2 * model.p.pump[4] * 30e-12, rel=1e-6)


def test_leading_fb_pumps_down():
    model, charge, _ = comparison(-30e-12, 3)
    assert charge == pytest.approx(-2 * model.p.pump[4] * 30e-12, rel=1e-6)


@pytest.mark.parametrize("lag", [50e-12, -50e-12])
def test_late_against_the_window_both_ways(lag):
    _, _, late = comparison(lag, 1)
    assert late and late[-1] == 1
    _, _, late = comparison(lag, 2)
    assert not late or late[-1] == 0


def test_stopped_ring_gives_no_edges():
    model = settled_plant(preset=1)
    model.apply(plant.Controls(ring_rst=1))
    assert not [e for e in model.run(20e-9, [], 4e-9) if e[1] == "fb_clk"]


def test_rail_follows_its_reference_through_the_lag():
    model = settled_plant(preset=1)
    model.rail = 0.0
    assert model.rail_at(30e-9) == pytest.approx(1 - np.exp(-1), rel=1e-9)


def test_rail_stays_down_below_the_wake_share():
    p = plant.Parameters.from_dict(table(start={"delay": 0.0, "tau_fast": 40e-9,
                                                "tau_slow": 6e-6, "tau_reg": 30e-9,
                                                "wake": 0.3}))
    model = plant.Plant(p)
    model.apply(plant.Controls(fast=0))
    model.reference, model.rail = 0.2, 0.0
    assert model.rail_at(100e-9) == 0.0
    model.reference = 0.4
    assert model.rail_at(100e-9) > 0.35

    # An unstarted rail slows the ring by k_reg times the missing volts
    low = model.ring_frequency(0.325, 0.0)
    assert low == pytest.approx(p.band_frequency(4, 0.325) - p.k_reg * p.vreg_settled)


def test_parameters_from_fits_keep_the_curve():
    points = np.array(decks.SWEEP_VCTRL)
    fits = {band: blocks.ring_fit(np.polyval([-0.2e9, 0.5e9, 3e9, 2e9 - band * 1e8], points))
            for band in range(8)}
    currents = {code: (20e-6 + code * 1e-6, 22e-6 + code * 1e-6) for code in range(8)}
    start = blocks.RegulatorStart(50e-9, 40e-9, 6e-6, 30e-9, 0.27, 0.55, 0.01)
    source = {"generator": "test", "corner": "tt", "commit": "none"}
    data = plant.parameters(fits, currents, (4e3, 25e-12, 1.4e-12), 3e9, 0.55, start, source)
    p = plant.Parameters.from_dict(json.loads(json.dumps(data)))
    for band in (0, 7):
        assert p.band_frequency(band, 0.3) == pytest.approx(fits[band](0.3), rel=1e-12)
    assert p.pump[3] == pytest.approx(24e-6)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(plant.PlantError, match="cannot read"):
        plant.load("tt", tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{\"bands\": [1, 2", "[]", "{}"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "plant_tt.json"
    path.write_text(text)
    with pytest.raises(plant.PlantError):
        plant.load("tt", path)


@pytest.mark.parametrize("changes", [
    {"bands": [[1.0, 2.0, 3.0]] * 8},
    {"pump": [25e-6] * 7},
    {"r": "4k"},
    {"c1": -1e-12},
    {"start": {"delay": 0.0, "tau_fast": 40e-9, "tau_slow": 6e-6, "wake": 0.3}},
    {"extra": 1},
])
def test_bad_parameter_table_fails(changes):
    with pytest.raises(plant.PlantError):
        plant.Parameters.from_dict(table(**changes))


def test_parameter_file_of_another_corner_fails(tmp_path):
    path = tmp_path / "plant_ss.json"
    path.write_text(json.dumps(table()))
    with pytest.raises(plant.PlantError, match="corner"):
        plant.load("ss", path)


def test_divider_select_of_three_fails():
    model = settled_plant()
    with pytest.raises(plant.PlantError):
        model.apply(plant.Controls(nsel=3))
