import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import stats

from ifc import model, modelbench
from ifc.bench import ROOT, BenchError

# 5 x 50.27 uS on 2 pF gives 20.0 MHz; Gm3 = Gm5 = 50.27 uS gives Q = 5 and unity gain
NOMINAL = model.Biquad(gm=50.27e-6, tau=0.0, go_a=0.0, go_b=0.0, ca=2e-12, cb=2e-12)


def test_biquad_matches_its_design_equations():
    figures = model.figures(NOMINAL)
    assert figures["f0_hz"] == pytest.approx(20.0e6, rel=2e-3)
    assert figures["q"] == pytest.approx(5.0, rel=1e-2)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.05)


def test_a_factor_of_two_in_q_shows():
    # same f0, half the Q: CB halved and CA doubled
    low_q = model.Biquad(gm=50.27e-6, tau=0.0, go_a=0.0, go_b=0.0, ca=4e-12, cb=1e-12)
    assert model.ideal(low_q)["q"] == pytest.approx(2.5, rel=1e-3)
    figures = model.figures(low_q)
    assert figures["f0_hz"] == pytest.approx(20.0e6, rel=2e-3)
    assert figures["q"] == pytest.approx(2.5, rel=2e-2)


def test_excess_phase_raises_q():
    # a delay tau in the loop gives Q / (1 - 2 Q w0 tau) to first order
    tau = 50e-12
    late = model.Biquad(gm=50.27e-6, tau=tau, go_a=0.0, go_b=0.0, ca=2e-12, cb=2e-12)
    expected = 5.0 / (1 - 2 * 5.0 * 2 * math.pi * 20e6 * tau)
    assert model.figures(late)["q"] == pytest.approx(expected, rel=1e-2)


def test_parameters_survive_a_round_trip_through_admittances():
    b = model.Biquad(gm=48e-6, tau=20e-12, go_a=1.5e-6, go_b=2.5e-6, ca=2.1e-12, cb=1.9e-12,
                     cx=30e-15, cin=5e-15)
    back = model.from_admittances(20e6, *model.admittances(b, 20e6))
    for name in ("gm", "tau", "go_a", "go_b", "ca", "cb", "cx", "cin"):
        assert getattr(back, name) == pytest.approx(getattr(b, name), rel=1e-9, abs=1e-24)


def test_a_swapped_gm_shows():
    # Gm1 and Gm2 read from each other's places turn the unit's sign, which
    # the extraction takes as half a period of delay, and Q and gain run away
    y_aa, y_ab, y_ba, y_bb, y_bv = model.admittances(NOMINAL, 20e6)
    swapped = model.from_admittances(20e6, y_aa, y_ba, y_ab, y_bb, y_bv)
    assert swapped.gm == pytest.approx(NOMINAL.gm)
    assert abs(2 * math.pi * 20e6 * swapped.tau) == pytest.approx(math.pi)
    figures = model.figures(swapped)
    assert figures["q"] > 20 and figures["gain_db"] > 10


def test_master_law():
    # 0.5 of I_REF injected against a 1989 ohm tap gives the unit's 50.27 uS
    assert model.master_unit_gm(0.5, 1989.0) == pytest.approx(50.27e-6, rel=1e-3)


def test_resistor_and_mim_fits_recover_their_terms():
    lengths = [0.83, 1.5, 10.0, 48.74]
    r = [model.resistance(l, 5.73, 325.0, 150.0) for l in lengths]
    assert model.fit_resistor(lengths, 5.73, r) == pytest.approx((325.0, 150.0))
    with pytest.raises(ValueError):
        model.fit_resistor([2.0, 2.0], 5.73, [100.0, 100.0])

    temps = [-20.0, 27.0, 85.0]
    sheets = [model.sheet_at(325.0, 0.5e-3, 1.2e-6, t) for t in temps]
    assert model.temperature_terms(temps, sheets) == pytest.approx((325.0, 0.5e-3, 1.2e-6))

    sizes = [(8.65, 8.65), (20.0, 20.0), (8.65, 30.0)]
    caps = [model.mim(w, l, 2e-15, 0.4e-15) for w, l in sizes]
    assert model.fit_mim(sizes, caps) == pytest.approx((2e-15, 0.4e-15))


def test_false_one_term_is_the_rayleigh_tail():
    sigma = 0.01
    for a_on in (0.015, 0.03, 0.05):
        assert model.false_one_rate(a_on, sigma) == pytest.approx(
            stats.rayleigh.sf(a_on, scale=sigma), rel=1e-9)

    # the envelope of Gaussian noise drawn in both quadratures
    rng = np.random.default_rng(20261225)
    envelope = np.abs(rng.normal(0, sigma, 400000) + 1j * rng.normal(0, sigma, 400000))
    for a_on in (0.01, 0.02, 0.03):
        assert model.false_one_rate(a_on, sigma) == pytest.approx(np.mean(envelope > a_on), rel=0.03)
    with pytest.raises(ValueError):
        model.false_one_rate(0.03, 0.0)


def test_a_false_one_is_counted_at_the_set_level():
    # far above the noise no 1 is missed, so the estimate is half the false-one rate at a_on
    sigma = 1e-3
    for a_on in (3e-3, 4e-3):
        ber = model.bit_error_rate(100 * sigma, sigma, a_on)
        assert ber == pytest.approx(0.5 * math.exp(-a_on ** 2 / (2 * sigma ** 2)), rel=1e-6)
    # without a carrier every 0 and every 1 is a coin toss between the two terms
    assert model.bit_error_rate(0.0, sigma, 3e-3) == pytest.approx(0.5, rel=1e-9)


def test_ber_with_a_strong_carrier_is_gaussian():
    # far above the noise the Rician envelope is Gaussian about the carrier,
    # so three sigma below it misses a one with probability Q(3) = 1.35e-3
    sigma = 1e-3
    nu = 100 * sigma
    ber = model.bit_error_rate(nu, sigma, nu - 3 * sigma)
    assert ber == pytest.approx(0.5 * 1.3499e-3, rel=0.03)


def test_amplitude_at_ber_inverts_the_estimate():
    ber = lambda a: model.bit_error_rate(a, 1e-3, 5e-3)
    a = model.amplitude_at_ber(ber, 1e-3, 1e-4, 0.1)
    assert ber(a) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(ValueError):
        model.amplitude_at_ber(ber, 1e-3, 0.05, 0.1)


def single_pole(offsets, corner):
    return 1 / (1 + 1j * np.asarray(offsets) / corner)


def test_shaped_noise_of_a_flat_density():
    freq = np.linspace(10e6, 40e6, 3001)
    density = np.full(freq.size, 2e-6)
    offsets = np.geomspace(1e4, 1e8, 161)
    flat = model.shaped_noise(freq, density, offsets, np.ones(offsets.size), 25e6)
    assert flat == pytest.approx(2e-6 * math.sqrt(30e6), rel=1e-6)

    # a single pole at fc about the centre passes 2 fc atan(15 MHz / fc) of the band
    for corner in (3e6, 6e6):
        shaped = model.shaped_noise(freq, density, offsets, single_pole(offsets, corner), 25e6)
        expected = 2e-6 * math.sqrt(2 * corner * math.atan(15e6 / corner))
        assert shaped == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("case", ["short response", "negative density", "lengths", "falling offsets"])
def test_bad_noise_or_response_fails(case):
    freq = np.linspace(10e6, 40e6, 31)
    density = np.full(freq.size, 1e-6)
    offsets = np.geomspace(1e4, 1e8, 81)
    response = single_pole(offsets, 5e6)
    if case == "short response":
        offsets, response = offsets[:40], response[:40]
    elif case == "negative density":
        density[3] = -1e-6
    elif case == "lengths":
        density = density[:-1]
    else:
        offsets = offsets[::-1]
    with pytest.raises(ValueError):
        model.shaped_noise(freq, density, offsets, response, 25e6)


def test_response_edge_finds_the_pole():
    offsets = np.geomspace(1e4, 1e8, 81)
    for corner in (2e6, 7e6):
        assert model.response_edge(offsets, single_pole(offsets, corner)) == pytest.approx(corner, rel=0.01)
    with pytest.raises(ValueError):
        model.response_edge(offsets, np.ones(offsets.size))


def test_detector_curve_must_rise():
    assert model.detector_amplitude([0, 0.1, 0.2], [0, 0.01, 0.04], 0.025) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        model.detector_amplitude([0, 0.1, 0.2], [0, 0.02, 0.01], 0.015)
    with pytest.raises(ValueError):
        model.detector_amplitude([0, 0.1, 0.2], [0, 0.01, 0.04], 0.05)


class Printed:
    """Stands in for an ngspice session that printed `text`."""

    def __init__(self, text):
        self.text = text

    def run(self, commands):
        return self.text


def test_block_results_are_read_by_name():
    values = modelbench.scalars(Printed("v(vc) = 1.2345e+00\nv(ap) = 9.9e-01\n"), ["v(vc)", "v(ap)"])
    assert values == {"v(vc)": 1.2345, "v(ap)": 0.99}


@pytest.mark.parametrize("text", ["v(ap) = 9.9e-01\n", "v(vc) = 1.2e+0x\n", "v(vc) = nan\n", ""])
def test_a_missing_or_garbled_block_result_fails(text):
    with pytest.raises(BenchError):
        modelbench.scalars(Printed(text), ["v(vc)"])


def test_array_capacitance_counts_the_differential_coupling_twice():
    text = "\n".join([
        ".subckt ifc_gmc ap an bpp bpn vss",
        "X1 ap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "X1b an vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "X2 bpp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "X3 bpn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "C1 ap an 10e-15",
        "C2 ap vss 5e-15",
        "C3 an vss 5e-15",
        "C4 bpp ap 1e-15",
        "C5 bpn an 1e-15",
        ".ends",
    ])
    flat, _ = modelbench.flatten(text)
    caps = modelbench.node_caps(flat, (2e-15, 0.0))
    assert caps["ca_mim"] == pytest.approx(200e-15)
    assert caps["cb_mim"] == pytest.approx(200e-15)
    assert caps["ca_wire"] == pytest.approx(26e-15)
    assert caps["cb_wire"] == pytest.approx(1e-15)
    assert caps["cx"] == pytest.approx(1e-15)
    flat, _ = modelbench.flatten(".subckt ifc_gmc ap vss\nC1 ap vss 1e-15\n.ends")
    with pytest.raises(BenchError):
        modelbench.node_caps(flat, (2e-15, 0.0))


# Synthetic block results: a unit of 50.27 uS with no losses or parasitics,
# and 2 pF on each node, give the design's 20 MHz and Q = 5
UNIT = {"g": 50.27e-6, "tau": 0.0, "g_out": 0.0, "c_out": 0.0, "c_in": 0.0}
NODE = {"c": 2e-12, "g": 0.0}


def test_laws_give_the_design_figures():
    b = model.from_laws(UNIT, NODE, NODE)
    figures = model.figures(b)
    assert model.ideal(b)["f0_hz"] == pytest.approx(20.0e6, rel=1e-3)
    assert figures["f0_hz"] == pytest.approx(20.0e6, rel=2e-3)
    assert figures["q"] == pytest.approx(5.0, rel=1e-2)


def test_laws_count_the_units_on_each_node():
    # A carries Gm1's outputs and Gm2's inputs, B the outputs of Gm2, Gm3 and
    # Gm5 and the inputs of Gm1 and Gm3
    unit = dict(UNIT, c_out=10e-15, c_in=4e-15, g_out=0.2e-6)
    b = model.from_laws(unit, NODE, dict(NODE, g=0.1e-6))
    assert b.ca == pytest.approx(2e-12 + 5 * 10e-15 + 5 * 4e-15)
    assert b.cb == pytest.approx(2e-12 + 7 * 10e-15 + 6 * 4e-15)
    assert b.go_a == pytest.approx(5 * 0.2e-6)
    assert b.go_b == pytest.approx(0.1e-6 + 7 * 0.2e-6)


def test_laws_show_a_factor_of_two_in_q():
    b = model.from_laws(UNIT, dict(NODE, c=4e-12), dict(NODE, c=1e-12))
    figures = model.figures(b)
    assert figures["f0_hz"] == pytest.approx(20.0e6, rel=2e-3)
    assert figures["q"] == pytest.approx(2.5, rel=2e-2)


def test_a_gm1_group_of_four_disagrees_with_the_laws():
    laws = model.figures(model.from_laws(UNIT, NODE, NODE))
    four = replace(model.from_laws(UNIT, NODE, NODE), counts=(4, 5, 1, 1))
    channel = model.figures(four)
    assert model.error_pct(laws["f0_hz"], channel["f0_hz"]) > 2.0
    assert model.error_pct(laws["f0_hz"], laws["f0_hz"]) == 0.0


def test_swapped_groups_disagree_with_the_laws():
    # Gm1 of one unit and Gm3 of five: f0 falls by sqrt(5) and Q by about 11,
    # below the model's sweep, so the lossless figures compare
    laws = model.ideal(model.from_laws(UNIT, NODE, NODE))
    swapped = model.ideal(replace(model.from_laws(UNIT, NODE, NODE), counts=(1, 5, 5, 1)))
    assert swapped["f0_hz"] == pytest.approx(laws["f0_hz"] / math.sqrt(5), rel=1e-9)
    assert model.error_pct(laws["f0_hz"], swapped["f0_hz"]) > 2.0
    assert swapped["q"] < laws["q"] / 2


@pytest.mark.parametrize("missing", ["g", "tau", "g_out", "c_out", "c_in"])
def test_a_missing_or_garbled_unit_result_fails(missing):
    unit = {k: v for k, v in UNIT.items() if k != missing}
    with pytest.raises(ValueError):
        model.from_laws(unit, NODE, NODE)
    with pytest.raises(ValueError):
        model.from_laws(dict(UNIT, **{missing: math.nan}), NODE, NODE)


def test_a_missing_node_result_fails():
    with pytest.raises(ValueError):
        model.from_laws(UNIT, {"c": 2e-12}, NODE)
    with pytest.raises(ValueError):
        model.from_laws(UNIT, NODE, {"c": math.inf, "g": 0.0})


def test_tuned_vc_follows_the_chord():
    grid = np.linspace(0.5, 1.8, 14)
    chord = 40e-6 + 10e-6 * (grid - 0.5)
    vc, inside = modelbench.tuned_vc(grid, chord, 45e-6)
    assert inside and vc == pytest.approx(1.0)
    assert modelbench.tuned_vc(grid, chord, 60e-6) == (1.8, False)
    with pytest.raises(BenchError):
        modelbench.tuned_vc(grid, chord, 30e-6)
    with pytest.raises(BenchError):
        modelbench.tuned_vc(grid, chord[::-1], 45e-6)


def test_master_group_is_carved_from_the_array():
    text = (ROOT / "cells/ifc_gmc.spice").read_text()
    flat, ports = modelbench.flatten(text)
    group, wiring, inner = modelbench.master_group(flat, ports)
    unit, _ = modelbench.flatten(text, "ifc_gm")
    assert len(group) == model.UNITS["master"] * len(unit)
    assert all(node in inner or node in modelbench.GROUP_PORTS for e in group for node in e[1])
    assert not any("cap_mim" in kind for _, _, kind, _ in group)
    lines = modelbench.group_subckt(group, wiring)
    assert lines[0].split()[1:] == ["ifc_master_group", "inp", "inn", "outp", "outn", "vc", "ncas",
                                    "pfix", "pcm", "nbias", "vdd", "vss"]


def test_a_group_that_reaches_a_slave_node_fails():
    text = "\n".join([
        ".subckt ifc_gmc tp tn mp mn ap vc vss",
        "X1 mp tp s1 vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X2 mn tn s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X3 s1 vc s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X4 s2 ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends",
    ])
    flat, ports = modelbench.flatten(text)
    with pytest.raises(BenchError):
        modelbench.master_group(flat, ports)
