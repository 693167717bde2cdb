import numpy as np
import pytest

from ormsense import measure

VDD = 1.8
LEVEL = VDD / 2


def ramp(t, start, rise, low=0.0, high=VDD):
    """A straight edge from low to high starting at start and lasting rise."""
    return np.clip(low + (high - low) * (t - start) / rise, min(low, high), max(low, high))


def test_crossing_interpolates_and_keeps_direction():
    t = np.linspace(0, 10e-9, 1001)
    v = ramp(t, 2e-9, 2e-9)
    assert measure.crossings(t, v, LEVEL, rising=True)[0] == pytest.approx(3e-9, abs=1e-12)
    assert measure.crossings(t, v, LEVEL, rising=False).size == 0
    falling = VDD - v
    assert measure.crossings(t, falling, LEVEL, rising=False)[0] == pytest.approx(3e-9, abs=1e-12)


def test_crossings_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], LEVEL)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], LEVEL)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], LEVEL)


def access_case(delays_ns, held=()):
    """Two reads; dout bit b changes delays_ns[b] after the second clock edge."""
    t = np.linspace(0, 40e-9, 40001)
    clk = ramp(t, 0.0, 0.1e-9) - ramp(t, 10e-9, 0.1e-9) + ramp(t, 20e-9, 0.1e-9) - ramp(t, 30e-9, 0.1e-9)
    douts = []
    for bit, delay in enumerate(delays_ns):
        first = ramp(t, 4e-9, 0.2e-9)  # every bit goes high on the first read
        if bit in held:
            douts.append(first)
        else:
            douts.append(first - ramp(t, 20e-9 + delay * 1e-9 - 0.1e-9, 0.2e-9))
    reads = [(0.0, 10e-9), (20e-9, 30e-9)]
    return t, clk, douts, reads


def test_access_known_answer():
    t, clk, douts, reads = access_case([3.0, 5.0])
    # first read: 4.1 ns (bits rise), second read: worst of 3 and 5 ns, less the clock's own half edge
    assert measure.access_ns(t, clk, douts, reads, LEVEL) == pytest.approx(5.0 - 0.05, abs=0.01)


def test_access_worst_in_both_orders():
    t, clk, douts, reads = access_case([5.0, 3.0])
    assert measure.access_ns(t, clk, douts, reads, LEVEL) == pytest.approx(4.95, abs=0.01)
    t, clk, douts, reads = access_case([3.0, 5.0])
    assert measure.access_ns(t, clk, douts, reads, LEVEL) == pytest.approx(4.95, abs=0.01)


def test_access_ignores_held_bit():
    # the held bit would read as a 0 ns or 20 ns access if it were timed
    t, clk, douts, reads = access_case([3.0, 7.0], held={1})
    assert measure.access_ns(t, clk, douts, reads, LEVEL) == pytest.approx(4.1 - 0.05, abs=0.01)


def test_access_counts_from_rising_edge_not_falling():
    t, clk, douts, reads = access_case([3.0])
    shifted = [(start + 10e-9, stop + 10e-9) for start, stop in reads]
    with pytest.raises(measure.MeasureError):
        measure.access_ns(t, clk, douts, shifted[1:], LEVEL)


def test_access_fails_when_nothing_changes():
    t, clk, douts, reads = access_case([3.0], held={0})
    with pytest.raises(measure.MeasureError):
        measure.access_ns(t, clk, douts, reads[1:], LEVEL)


def bl_case(differences_mv):
    """One read per entry; pair 0 shows differences_mv (bl - blb) when sae fires at 5 ns."""
    t = np.linspace(0, 10e-9 * len(differences_mv), 2001 * len(differences_mv))
    bl = np.full_like(t, LEVEL)
    blb = np.full_like(t, LEVEL)
    sae = np.zeros_like(t)
    reads = []
    for index, difference in enumerate(differences_mv):
        start = index * 10e-9
        window = (t >= start) & (t < start + 10e-9)
        bl[window] += difference * 1e-3 / 2
        blb[window] -= difference * 1e-3 / 2
        sae += ramp(t, start + 5e-9 - 0.05e-9, 0.1e-9) - ramp(t, start + 8e-9, 0.1e-9)
        reads.append((start, start + 10e-9))
    return t, [(bl, blb, sae)], reads


def test_bl_diff_signed_by_data():
    t, pairs, windows = bl_case([150.0, -120.0])
    reads = [(windows[0][0], windows[0][1], 1), (windows[1][0], windows[1][1], 0)]
    assert measure.bl_diff_mv(t, pairs, reads, LEVEL) == pytest.approx(120.0, abs=0.5)


def test_bl_diff_wrong_sign_is_negative():
    # a stored 1 read with -120 mV at sae is a failure, never 120 mV of margin
    t, pairs, windows = bl_case([-120.0])
    reads = [(windows[0][0], windows[0][1], 1)]
    assert measure.bl_diff_mv(t, pairs, reads, LEVEL) == pytest.approx(-120.0, abs=0.5)


def test_bl_diff_least_in_both_orders():
    for values in ([200.0, 110.0], [110.0, 200.0]):
        t, pairs, windows = bl_case(values)
        reads = [(start, stop, 1) for start, stop in windows]
        assert measure.bl_diff_mv(t, pairs, reads, LEVEL) == pytest.approx(110.0, abs=0.5)


def test_bl_diff_needs_sae():
    t, pairs, windows = bl_case([150.0])
    bl, blb, _ = pairs[0]
    with pytest.raises(measure.MeasureError):
        measure.bl_diff_mv(t, [(bl, blb, np.zeros_like(t))], [(windows[0][0], windows[0][1], 1)], LEVEL)


def test_bit_errors():
    assert measure.bit_errors([0xFF, 0x00], [0xFF, 0x01]) == 1
    assert measure.bit_errors([0xA5], [0x5A]) == 8
    with pytest.raises(measure.MeasureError):
        measure.bit_errors([0x00], [])


def test_power_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -1e-4, -3e-4)  # into the source's positive node
    voltage = np.full_like(t, 2.0)
    # 0.2 mW for half the window and 0.6 mW for the other half
    assert measure.mean_power_mw(t, [(voltage, current)], 0.0, 100e-9) == pytest.approx(0.4, rel=0.01)
    assert measure.mean_power_mw(t, [(voltage, current)], 50e-9, 100e-9) == pytest.approx(0.6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_mw(t, [(voltage, current)], 60e-9, 60e-9)


def test_power_back_flow_not_credited():
    t = np.linspace(0, 100e-9, 1001)
    voltage = np.full_like(t, 1.0)
    drawn = np.full_like(t, -2e-4)
    # a second source that takes 0.1 mW back for the first half, then gives 0.1 mW
    returned = np.where(t < 50e-9, 1e-4, -1e-4)
    total = measure.mean_power_mw(t, [(voltage, drawn), (voltage, returned)], 0.0, 100e-9)
    assert total == pytest.approx(0.25, rel=0.02)
    # the same two in the other order
    assert measure.mean_power_mw(t, [(voltage, returned), (voltage, drawn)], 0.0, 100e-9) == pytest.approx(total)
