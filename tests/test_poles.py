from dataclasses import fields, replace

import numpy as np
import pytest

from lednam import poles
from lednam.poles import HalfCircuit
from lednam.wave import DataError

TWO_PI = 2 * np.pi


def nested(cc=2e-12):
    # unity 3 MHz, gm2/C2 at 6 MHz and gm3/C3 at 12 MHz, as a hand design would set them
    return HalfCircuit(
        gm1=TWO_PI * 3e6 * cc, gm2=TWO_PI * 6e6 * cc, gm3=TWO_PI * 12e6 * cc, gmp=9e-3, gmn=9e-3,
        g_o1=1e-6, g_o2=1e-6, g_o3=1e-6, g_out=1e-5,
        c_o1=50e-15, c_o2=50e-15, c_o3=200e-15, c_out=1e-12,
        cc1=cc, cc2=cc, cc3=cc, g_load=20e-3, c_load=100e-12)


def test_without_miller_capacitors_each_node_is_a_pole():
    circuit = HalfCircuit(
        gm1=1e-4, gm2=2e-4, gm3=3e-4, gmp=5e-3, gmn=4e-3,
        g_o1=1e-6, g_o2=4e-6, g_o3=2e-5, g_out=1e-4,
        c_o1=1e-12, c_o2=2e-12, c_o3=1e-12, c_out=2e-12,
        cc1=0, cc2=0, cc3=0, g_load=1e-2, c_load=50e-12)
    expected = sorted([1e-6 / 1e-12, 4e-6 / 2e-12, 2e-5 / 1e-12, (1e-4 + 1e-2) / 52e-12])

    roots = poles.poles(circuit)
    assert np.abs(roots) == pytest.approx(np.array(expected) / TWO_PI, rel=1e-9)
    assert np.all(roots.real < 0)


def test_dc_gain_of_the_transfer():
    circuit = nested()
    gain = poles.transfer(circuit, [1e-6])[0]
    v1 = circuit.gm1 / circuit.g_o1
    v2 = v1 * circuit.gm2 / circuit.g_o2
    v3 = v2 * circuit.gm3 / circuit.g_o3
    expected = -(circuit.gmp * v3 + circuit.gmn * v2) / (circuit.g_out + circuit.g_load)
    assert gain == pytest.approx(expected, rel=1e-6)


def test_textbook_passes_but_exact_poles_pair_up():
    circuit = nested()
    estimate = poles.textbook(circuit)
    assert estimate["unity"] == pytest.approx(3e6)
    assert estimate["f2"] == pytest.approx(6e6)
    assert estimate["f2"] / estimate["unity"] == pytest.approx(2.0)
    assert estimate["f3"] == pytest.approx(12e6 * 9 / 38)
    assert estimate["f4"] == pytest.approx(38e-3 / (TWO_PI * 100e-12))

    result = poles.summary(circuit)
    pair = result.poles_hz[1:3]
    assert pair[0] == pytest.approx(np.conj(pair[1]))
    assert abs(pair[0].imag) > 0.5 * abs(pair[0])
    assert 4e6 < result.magnitudes_hz[1] < 5e6
    assert 3e6 < result.unity_hz < 4e6
    assert result.spacing == pytest.approx(1.0)
    assert result.magnitudes_hz[1] / result.unity_hz < 2


def test_spread_real_poles_give_their_least_ratio():
    circuit = HalfCircuit(
        gm1=1e-4, gm2=2e-4, gm3=3e-4, gmp=5e-3, gmn=4e-3,
        g_o1=1e-6, g_o2=4e-5, g_o3=4e-3, g_out=1e-4,
        c_o1=10e-12, c_o2=1e-12, c_o3=1e-12, c_out=1e-12,
        cc1=0, cc2=0, cc3=0, g_load=1e-2, c_load=20e-12)
    result = poles.summary(circuit)
    f1, f2, f3, f4 = result.magnitudes_hz

    # node poles at 15.9 kHz, 6.37 MHz, 76.5 MHz and 637 MHz, unity near 3.1 MHz
    assert np.all(np.abs(result.poles_hz.imag) < 1e-6 * result.magnitudes_hz)
    assert f3 / f2 > 10 and f4 / f3 > 8
    assert result.spacing == pytest.approx(f2 / result.unity_hz)
    assert 1.9 < result.spacing < 2.2


def test_unity_frequency_of_an_integrator():
    f = np.logspace(3, 8, 501)
    assert poles.unity_frequency(f, 1e6 / (1j * f)) == pytest.approx(1e6, rel=1e-9)
    with pytest.raises(DataError, match="below 1"):
        poles.unity_frequency(f, 1e2 / (1j * f))
    with pytest.raises(DataError, match="stays above 1"):
        poles.unity_frequency(f, 1e9 / (1j * f))


def test_node_without_capacitance_raises():
    circuit = HalfCircuit(
        gm1=1e-4, gm2=2e-4, gm3=3e-4, gmp=5e-3, gmn=4e-3,
        g_o1=1e-6, g_o2=4e-6, g_o3=2e-5, g_out=1e-4,
        c_o1=0, c_o2=2e-12, c_o3=1e-12, c_out=2e-12,
        cc1=0, cc2=0, cc3=0, g_load=1e-2, c_load=50e-12)
    with pytest.raises(DataError, match="singular"):
        poles.poles(circuit)
    with pytest.raises(DataError, match="Miller"):
        poles.textbook(circuit)


# general nodal systems

def test_half_circuit_as_a_nodal_system():
    circuit = nested()
    system = circuit.system()
    f = np.logspace(2, 9, 50)
    assert poles.poles(system) == pytest.approx(poles.poles(circuit), rel=1e-12)
    assert poles.transfer(system, f) == pytest.approx(poles.transfer(circuit, f), rel=1e-12)

    # the hand model of the unloaded system, loaded again, is the same circuit
    bare = replace(circuit, g_load=0, c_load=0).system()
    back = poles.half_circuit(bare, circuit.g_load, circuit.c_load)
    for field in fields(HalfCircuit):
        assert getattr(back, field.name) == pytest.approx(getattr(circuit, field.name), rel=1e-12), field.name


def test_nodal_system_with_a_source_capacitance():
    # one node: g + sC driven by gm - s cf, a right-half-plane zero at gm/cf
    system = poles.NodalSystem([[1e-3]], [[1e-12]], [1e-3], [-1e-12 / 10])
    f = np.array([1.0, 1e9 / TWO_PI])
    gain = poles.transfer(system, f)
    assert gain[0] == pytest.approx(1.0, rel=1e-6)
    assert gain[1] == pytest.approx((1 - 0.1j) / (1 + 1j))
    assert poles.poles(system) == pytest.approx([-1e9 / TWO_PI])


def test_loaded_adds_to_the_output_only():
    system = nested().system()
    loaded = system.loaded(1e-3, 50e-12)
    assert loaded.conductance - system.conductance == pytest.approx(np.diag([0, 0, 0, 1e-3]))
    assert loaded.capacitance - system.capacitance == pytest.approx(np.diag([0, 0, 0, 50e-12]))
    assert np.array_equal(system.conductance, nested().system().conductance)


def test_nodal_system_shapes():
    with pytest.raises(DataError, match="square"):
        poles.NodalSystem(np.eye(3), np.eye(2), np.zeros(3))
    with pytest.raises(DataError, match="3 entries"):
        poles.NodalSystem(np.eye(3), np.eye(3), np.zeros(4))
    with pytest.raises(DataError, match="not finite"):
        poles.NodalSystem(np.eye(2), [[1, 0], [0, np.nan]], np.zeros(2))
    with pytest.raises(DataError, match="4 nodes"):
        poles.half_circuit(poles.NodalSystem(np.eye(3), np.eye(3), np.zeros(3)), 0, 0)


@pytest.mark.parametrize("magnitudes, unity, expected", [
    ([1, 3e6, 12e6, 48e6], 2e6, 1.5),
    ([1, 8e6, 12e6, 48e6], 2e6, 1.5),
    ([1, 8e6, 32e6, 48e6], 2e6, 1.5),
    ([1, 8e6, 12e6, 18e6], 4e6, 1.5),
])
def test_spacing_takes_the_least_ratio(magnitudes, unity, expected):
    assert poles.spacing(magnitudes, unity) == pytest.approx(expected)


@pytest.mark.parametrize("magnitudes, unity, expected", [
    ([1, 3e6], 2e6, 1.5),
    ([1, 8e6, 12e6, 48e6, 60e6, 200e6], 2e6, 1.25),
    ([60e6, 8e6, 1, 48e6, 12e6], 2e6, 1.25),
])
def test_spacing_of_any_number_of_poles_in_any_order(magnitudes, unity, expected):
    assert poles.spacing(magnitudes, unity) == pytest.approx(expected)


def test_spacing_needs_two_poles_and_a_unity_frequency():
    with pytest.raises(DataError, match="one more"):
        poles.spacing([1], 2e6)
    with pytest.raises(DataError, match="positive"):
        poles.spacing([1, 3e6], 0)


def test_summary_with_an_outside_unity_frequency():
    circuit = nested()
    own = poles.summary(circuit)
    other = poles.summary(circuit, unity_hz=own.unity_hz / 2)
    assert np.array_equal(other.poles_hz, own.poles_hz)
    assert other.unity_hz == pytest.approx(own.unity_hz / 2)
    assert poles.unity(circuit) == pytest.approx(own.unity_hz)


# admittance fit

SWEEP = np.logspace(3, 9, 61)


def test_fit_of_an_exact_admittance():
    G = np.array([[1e-6, -2e-4, 0], [3e-3, 5e-4, -1e-5]])
    C = np.array([[2e-12, 0, -3e-12], [-1.5e-12, 4e-13, 7e-12]])
    Y = G[None] + 2j * np.pi * SWEEP[:, None, None] * C[None]
    fit = poles.fit_admittance(SWEEP, Y, 1e4, 1e7)

    assert fit.conductance == pytest.approx(G, rel=1e-9, abs=1e-18)
    assert fit.capacitance == pytest.approx(C, rel=1e-9, abs=1e-24)
    assert fit.f_fit == pytest.approx(1e4) and fit.f_check == pytest.approx(1e7)
    assert fit.error < 1e-9


def test_fit_error_of_a_series_resistor():
    # 1 kohm in series with 1 pF: wRC is 1 at the check, where Y = wC (1 + j) / 2
    R, C = 1e3, 1e-12
    check = 1 / (TWO_PI * R * C)
    f = np.sort(np.append(SWEEP, check))
    branch = 2j * np.pi * f * C / (1 + 2j * np.pi * f * R * C)
    Y = np.zeros((len(f), 2, 2), dtype=complex)
    Y[:, 0, 0] = branch
    Y[:, 1, 1] = 1e-3
    fit = poles.fit_admittance(f, Y, 1e4, check)

    assert fit.capacitance[0, 0] == pytest.approx(C, rel=1e-6)
    assert fit.error == pytest.approx(1.0, rel=1e-4)
    assert fit.worst == (0, 0)

    swapped = poles.fit_admittance(f, Y[:, ::-1, ::-1], 1e4, check)
    assert swapped.error == pytest.approx(1.0, rel=1e-4)
    assert swapped.worst == (1, 1)


def test_fit_picks_the_worse_row():
    f = SWEEP
    Y = np.zeros((len(f), 2, 1), dtype=complex)
    Y[:, 0, 0] = 1e-3 + 2j * np.pi * f * 1e-12 * (1 + 0.1 * (f > 1e6))
    Y[:, 1, 0] = 1e-3 + 2j * np.pi * f * 1e-12 * (1 + 0.3 * (f > 1e6))
    for order in ([0, 1], [1, 0]):
        fit = poles.fit_admittance(f, Y[:, order, :], 1e4, 1e8)
        worse = order.index(1)
        assert fit.worst == (worse, 0)
        expected = 0.3 * TWO_PI * 1e8 * 1e-12 / abs(1e-3 + 1.3j * TWO_PI * 1e8 * 1e-12)
        assert fit.error == pytest.approx(expected, rel=1e-6)


def test_fit_needs_its_frequencies():
    Y = np.ones((len(SWEEP), 1, 1), dtype=complex)
    with pytest.raises(DataError, match="within 1% of 15000"):
        poles.fit_admittance(SWEEP, Y, 1.5e4, 1e7)
    with pytest.raises(DataError, match="two different"):
        poles.fit_admittance(SWEEP, Y, 1e4, 1.001e4)
    with pytest.raises(DataError, match="does not match"):
        poles.fit_admittance(SWEEP[1:], Y, 1e4, 1e7)
    Y[5, 0, 0] = np.nan
    with pytest.raises(DataError, match="not finite"):
        poles.fit_admittance(SWEEP, Y, 1e4, 1e7)
