"""Start-up measurement tests"""

import numpy as np
import pytest

from fluxsd import startup, waves

PERIOD = 390.625e-9
VDD = 1.8
RAMP = 2e-6
FIRST_CYCLE = 6 * PERIOD


def clock(time, edge=1e-9):
    phase = time % PERIOD
    return np.interp(phase, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, VDD, VDD, 0, 0])


def startup_waves(first_ready, second_ready, cycles=50, late=None, summing_ready=30):
    time = np.arange(0, FIRST_CYCLE + cycles * PERIOD, 0.5e-9)
    phase = time % PERIOD

    # settle each common mode at the start of its ready cycle
    first = np.where(time < FIRST_CYCLE + (first_ready + 0.5) * PERIOD, 0.6, 0.51)
    second = np.where(time < FIRST_CYCLE + second_ready * PERIOD, 0.4, 0.49)
    if late is not None:
        start = FIRST_CYCLE + late * PERIOD
        second[(time > start) & (time < start + PERIOD)] = 0.45

    # disturb each one just before the other's sampling edge
    first[(phase > PERIOD / 2 - 10e-9) & (phase < PERIOD / 2)] = 0.8
    second[phase > PERIOD - 10e-9] = 0.2

    # summing nodes reach vcm in the active phase of their ready cycle and float away while the clock is high
    summing = np.where(time < FIRST_CYCLE + (summing_ready + 0.5) * PERIOD, 0.37, 0.26)
    summing[(phase > 20e-9) & (phase < PERIOD / 2 - 20e-9)] = 0.45
    return {
        "time": time,
        "v(clk)": clock(time),
        "v(vdd)": np.minimum(time / RAMP, 1) * VDD,
        "v(x1p)": first + 0.1, "v(x1n)": first - 0.1,
        "v(x2p)": second - 0.05, "v(x2n)": second + 0.05,
        "v(vcmo)": np.full_like(time, 0.5),
        "v(sump)": summing + 0.03, "v(sumn)": summing - 0.03,
        "v(vcm)": np.full_like(time, 0.25),
    }


def measure(columns, reference=None, **options):
    time, vdd = columns["time"], columns["v(vdd)"]
    begin = startup.ramp_end(time, vdd)
    first = (columns["v(x1p)"] + columns["v(x1n)"]) / 2
    second = (columns["v(x2p)"] + columns["v(x2n)"]) / 2
    reference = columns["v(vcmo)"] if reference is None else reference
    errors = startup.cycle_errors(time, columns["v(clk)"], vdd / 2, first, second, reference, begin)
    return startup.ready_cycles(errors, **options)


def test_ramp_end():
    columns = startup_waves(3, 3)
    assert startup.ramp_end(columns["time"], columns["v(vdd)"]) == pytest.approx(0.99 * RAMP, abs=1e-9)


@pytest.mark.parametrize("first_ready, second_ready", [(12, 20), (20, 12), (0, 0)])
def test_ready_cycles(first_ready, second_ready):
    ready = measure(startup_waves(first_ready, second_ready))
    print(f"first ready at {first_ready}, second at {second_ready}: ready_cycles = {ready}")
    assert ready == max(first_ready, second_ready)


def test_late_excursion():
    assert measure(startup_waves(5, 5, late=30)) == 31


def test_fixed_reference():
    columns = startup_waves(7, 9)
    assert measure(columns, reference=0.5) == 9
    with pytest.raises(waves.MeasureError, match="within 25 mV"):
        measure(columns, reference=0.45)


def test_never_ready_fails():
    with pytest.raises(waves.MeasureError, match="within 25 mV"):
        measure(startup_waves(60, 5))


def test_short_hold_fails():
    with pytest.raises(waves.MeasureError, match="4 are needed"):
        measure(startup_waves(46, 5))
    assert measure(startup_waves(46, 5), hold=3) == 46


def test_supply_never_settles_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.MeasureError, match="final value"):
        startup.ramp_end(time, np.zeros_like(time))


@pytest.mark.parametrize("ready", [12, 33])
def test_summing_nodes_counted_at_active_phase_end(ready):
    columns = startup_waves(11, 17, summing_ready=ready)
    time = columns["time"]
    begin = startup.ramp_end(time, columns["v(vdd)"])
    summing = (columns["v(sump)"] + columns["v(sumn)"]) / 2
    errors = startup.active_end_errors(time, columns["v(clk)"], VDD / 2, summing, columns["v(vcm)"], begin)
    print(f"summing errors {errors[:3]} ... {errors[-3:]}")
    assert errors[0] == pytest.approx(0.12)
    assert errors[-1] == pytest.approx(0.01)
    assert startup.ready_cycles(errors) == ready
    assert measure(columns) == 17


def test_summing_nodes_never_ready_fail():
    columns = startup_waves(11, 17, summing_ready=60)
    time = columns["time"]
    begin = startup.ramp_end(time, columns["v(vdd)"])
    summing = (columns["v(sump)"] + columns["v(sumn)"]) / 2
    errors = startup.active_end_errors(time, columns["v(clk)"], VDD / 2, summing, 0.25, begin)
    with pytest.raises(waves.MeasureError, match="within"):
        startup.ready_cycles(errors)
