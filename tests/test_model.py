"""The phase-noise and frequency model against cases with a closed-form answer."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import write_cases as case  # noqa: E402
from model import frequency, isf, noise, phase_noise  # noqa: E402

OFFSET = 1e6
OMEGA = 2 * math.pi * OFFSET


def load(folder):
    folder = Path(folder)
    return (phase_noise.read_isf(folder / "isf.csv"), phase_noise.read_tank(folder / "tank.csv"),
            noise.read_table(folder / "noise.csv"))


@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory, kit_ngspice):
    """.noise of one kit MOSFET and one poly resistor, run here so that no waveform is committed."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw" / "two_devices.sp", folder)
    result = kit_ngspice(folder, "two_devices.sp")
    raw = folder / "point0_p_white.raw"
    if result.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice did not write {raw.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return raw


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def test_cases_are_as_written(tmp_path, monkeypatch):
    committed = {path.relative_to(CASES): path.read_text() for path in CASES.glob("*/*.csv")}
    monkeypatch.setattr(case, "HERE", tmp_path)
    case.write_all()
    written = {path.relative_to(tmp_path): path.read_text() for path in tmp_path.glob("*/*.csv")}
    assert written == committed


# Sinusoidal ISF

def sine_closed_form():
    """Common source: G = 2 dc / q. Differential source: G = 2 first cos(theta) / q."""
    q = case.SINE_CAPACITANCE * case.SINE_AMPLITUDE
    white = (4 * case.SINE_DC ** 2 * case.SINE_COMMON + 2 * case.SINE_FIRST ** 2 * case.SINE_DIFFERENTIAL) / q ** 2
    flicker = 4 * case.SINE_DC ** 2 * case.SINE_FLICKER / OFFSET / q ** 2
    corner = 4 * case.SINE_DC ** 2 * case.SINE_FLICKER / (white * q ** 2)
    return white / (2 * OMEGA ** 2), flicker / (2 * OMEGA ** 2), corner


def test_sine_lands_on_its_closed_form():
    white, flicker, corner = sine_closed_form()
    result = phase_noise.estimate(*load(CASES / "sine"), OFFSET)
    assert abs(phase_noise.dbc(result.total) - phase_noise.dbc(white + flicker)) < 0.5
    assert abs(phase_noise.dbc(result.white) - phase_noise.dbc(white)) < 0.01
    assert result.corner == pytest.approx(corner, rel=0.01)


def test_sine_with_dc_sign_swapped_misses(tmp_path):
    folder = copy_case("sine", tmp_path)
    table = phase_noise.read_isf(folder / "isf.csv")
    table.gamma_n = table.gamma_n - 2 * case.SINE_DC
    phase_noise.write_isf(folder / "isf.csv", table)
    white, flicker, _ = sine_closed_form()
    result = phase_noise.estimate(*load(folder), OFFSET)
    assert abs(phase_noise.dbc(result.total) - phase_noise.dbc(white + flicker)) > 0.5


def test_sine_with_density_doubled_misses(tmp_path):
    folder = copy_case("sine", tmp_path)
    lines = (folder / "noise.csv").read_text().splitlines()
    doubled = [lines[0]]
    for line in lines[1:]:
        cells = line.split(",")
        doubled.append(",".join(cells[:5] + [repr(2 * float(cell)) for cell in cells[5:]]))
    (folder / "noise.csv").write_text("\n".join(doubled) + "\n")
    white, flicker, _ = sine_closed_form()
    result = phase_noise.estimate(*load(folder), OFFSET)
    assert abs(phase_noise.dbc(result.total) - phase_noise.dbc(white + flicker)) > 0.5


def test_opposite_signs_add_before_squaring():
    """Into tankp and out of tankn, with antiphase ISFs: |2 Gamma|^2, not 2 |Gamma|^2."""
    q = case.SINE_CAPACITANCE * case.SINE_AMPLITUDE
    expected = 2 * case.SINE_FIRST ** 2 * case.SINE_DIFFERENTIAL / q ** 2 / (2 * OMEGA ** 2)
    result = phase_noise.estimate(*load(CASES / "opposite"), OFFSET)
    assert phase_noise.dbc(result.white) == pytest.approx(phase_noise.dbc(expected), abs=0.01)
    powers_alone = expected / 2
    assert abs(phase_noise.dbc(result.white) - phase_noise.dbc(powers_alone)) > 2.9


# Harmonic folding

def test_equal_densities_in_every_band_give_the_unfolded_answer():
    white, _, _ = sine_closed_form()
    unfolded = phase_noise.estimate(*load(CASES / "sine"), OFFSET)
    result = phase_noise.estimate(*load(CASES / "folded"), OFFSET)
    assert abs(phase_noise.dbc(result.white) - phase_noise.dbc(unfolded.white)) < 0.01
    assert abs(phase_noise.dbc(result.white) - phase_noise.dbc(white)) < 0.01
    assert sum(result.by_band) == pytest.approx(1)
    table = noise.read_table(CASES / "folded" / "noise.csv")
    assert sorted(phase_noise.unfolded(table).white) == [2.4e9]


def test_density_at_twice_f0_alone_lands_on_its_closed_form():
    """Only the common second harmonic folds down: G = 2 second cos(2 theta) sqrt(S) / q, so L = second^2 S / (q dw)^2."""
    q = case.SINE_CAPACITANCE * case.SINE_AMPLITUDE
    expected = case.SECOND ** 2 * case.SECOND_COMMON / (q * OMEGA) ** 2
    result = phase_noise.estimate(*load(CASES / "second"), OFFSET)
    assert phase_noise.dbc(result.white) == pytest.approx(phase_noise.dbc(expected), abs=0.01)
    assert result.by_band[2] == pytest.approx(1)
    # the 2 f0 densities taken for every band, as the model did before it folded
    unfolded = ((2 * case.SINE_DC ** 2 + case.SECOND ** 2) * case.SECOND_COMMON
                + case.SINE_FIRST ** 2 * case.SECOND_DIFFERENTIAL) / (q * OMEGA) ** 2
    assert abs(phase_noise.dbc(result.white) - phase_noise.dbc(unfolded)) > 10


def test_branch_transfers_keep_their_phase():
    """G = (dc + second cos 2 theta) e^(2j theta) sqrt(S) / q: only dc reaches the 2 f0 band, so L = dc^2 S / (2 (q dw)^2)."""
    q = case.SINE_CAPACITANCE * case.SINE_AMPLITUDE
    isf_table, tank, table = load(CASES / "rotating")
    transfers = phase_noise.read_transfers(CASES / "rotating" / "transfers.csv")
    result = phase_noise.estimate(isf_table, tank, table, OFFSET, transfers=transfers)
    expected = case.SINE_DC ** 2 * case.SECOND_COMMON / (2 * (q * OMEGA) ** 2)
    assert phase_noise.dbc(result.white) == pytest.approx(phase_noise.dbc(expected), abs=0.01)
    # from the densities alone the transfer's turn is lost, and the second harmonic folds instead
    alone = phase_noise.estimate(isf_table, tank, table, OFFSET)
    assert phase_noise.dbc(alone.white) == pytest.approx(phase_noise.dbc(case.SECOND ** 2 * case.SECOND_COMMON / (4 * (q * OMEGA) ** 2)), abs=0.01)


def test_white_density_off_the_harmonics_fails(tmp_path):
    folder = copy_case("folded", tmp_path)
    text = (folder / "noise.csv").read_text()
    (folder / "noise.csv").write_text(text.replace(",4800000000,", ",3600000000,"))
    with pytest.raises(phase_noise.ModelInputError, match="at no harmonic"):
        phase_noise.estimate(*load(folder), OFFSET)



# Sidebands of the pairs' common source

CARRIER = 2.4e9
TONE = 20e6
TOP_RESISTANCE = 50.0
KAPPA = 0.2e-12  # F/V, the slope of a capacitance between top and tankp against tankp's voltage


def lc_table():
    theta = np.array(case.phases())
    return phase_noise.IsfTable(theta, np.cos(theta) / 2, -np.cos(theta) / 2), phase_noise.Tank(4.2e-12, 4.2e-12, 0.36, 0.36)


def top_transfers(phase, frequencies, transfer):
    """Transfers of a current into top, {frequency: transfer(frequency)} with transfer giving (h_p, h_n, z_top)."""
    return phase_noise.Transfers(phase, {"top": {frequency: transfer(frequency) for frequency in frequencies}})


def moving_capacitance(phase, amplitude, transconductance=0.0):
    """Top with resistance R, a capacitance kappa v_p from top to tankp, and a transconductance into both nodes."""
    def transfer(frequency):
        omega = 2 * math.pi * frequency
        through = 1j * omega * KAPPA * amplitude * np.sin(phase) + transconductance
        return through * TOP_RESISTANCE, np.full(len(phase), transconductance * TOP_RESISTANCE, complex), np.full(len(phase), TOP_RESISTANCE, complex)
    return transfer


def test_a_steady_voltage_on_top_moves_the_frequency_through_a_moving_capacitance():
    """R I on top adds kappa R I to tankp's capacitance, so w0 moves by w0 kappa R I / (4 C) with C per node."""
    from model import tones
    table, tank = lc_table()
    transfers = top_transfers(table.phase, tones.sideband_frequencies(CARRIER, TONE),
                              moving_capacitance(table.phase, tank.amplitude_p))
    slope = phase_noise.sideband_row(table, tank, transfers, CARRIER, TONE)[0]
    expected = 2 * math.pi * CARRIER * KAPPA * TOP_RESISTANCE / (4 * tank.capacitance_p)
    assert abs(slope) == pytest.approx(expected, rel=1e-6)
    # Frozen transfers at the tone's frequency carry the capacitance's current at 20 MHz alone, and nothing of C' v.
    transfer_p, transfer_n, _ = transfers.at(TONE)["top"]
    assert abs(tones.coefficient(table, tank, transfer_p, transfer_n, 0)) < 1e-6 * expected


def test_top_sees_its_mean_conductance_when_its_capacitance_shorts_the_sidebands():
    """g = g0 (1 + a cos 2 theta), C large at 2 f0 and a memoryless path g_m into tankp: slope = dc g_m / (q (g0 + j dw C))."""
    from model import tones
    theta = np.array(case.phases())
    dc, conductance, depth, capacitance, transconductance = 0.05, 0.02, 0.5, 20e-12, 0.01
    table = phase_noise.IsfTable(theta, np.full(len(theta), dc), np.zeros(len(theta)))
    tank = phase_noise.Tank(4.2e-12, 4.2e-12, 0.36, 0.36)

    def transfer(frequency):
        impedance = 1 / (conductance * (1 + depth * np.cos(2 * theta)) + 2j * math.pi * frequency * capacitance)
        return transconductance * impedance, np.zeros(len(theta), complex), impedance

    transfers = top_transfers(theta, tones.sideband_frequencies(CARRIER, TONE), transfer)
    slope = phase_noise.sideband_row(table, tank, transfers, CARRIER, TONE)[0]
    expected = dc * transconductance / (tank.q_max_p * (conductance + 2j * math.pi * TONE * capacitance))
    assert slope == pytest.approx(expected, rel=0.01)
    # the frozen transfers average the impedance instead, 1/sqrt(1 - a^2) higher
    transfer_p, transfer_n, _ = transfers.at(TONE)["top"]
    frozen = tones.coefficient(table, tank, transfer_p, transfer_n, 0)
    assert abs(frozen) > 1.1 * abs(expected)


def test_flicker_at_top_takes_the_moving_capacitance():
    """The tail's flicker through kappa: L = (w0 kappa R / 4 C)^2 S(df) / (2 dw^2), next to a tank generator's closed form."""
    table, tank = lc_table()
    phase = table.phase
    transfer = moving_capacitance(phase, tank.amplitude_p, transconductance=0.004)
    transfers = top_transfers(phase, (*case.FLICKER_FREQUENCIES, CARRIER, 2 * CARRIER, 3 * CARRIER), transfer)
    zeros = np.zeros(len(phase))

    def at_top(frequency, density):
        transfer_p, transfer_n, _ = transfer(frequency)
        return noise.Source(np.abs(transfer_p) ** 2 * density, np.abs(transfer_n) ** 2 * density, np.abs(transfer_p + transfer_n) ** 2 * density)

    differential = noise.Source(np.full(len(phase), case.SINE_DIFFERENTIAL), np.full(len(phase), case.SINE_DIFFERENTIAL), zeros.copy())
    white = {CARRIER: {"onoise_differential_thermal": differential}}
    flicker = {frequency: {"onoise.m.tail.msky130_fd_pr__pfet_01v8.1overf": at_top(frequency, case.SINE_FLICKER / frequency)}
               for frequency in case.FLICKER_FREQUENCIES}
    result = phase_noise.estimate(table, tank, noise.NoiseTable(phase, white, flicker), OFFSET, transfers=transfers)
    slope = 2 * math.pi * CARRIER * KAPPA * TOP_RESISTANCE / (4 * tank.capacitance_p)
    assert result.flicker == pytest.approx(slope ** 2 * case.SINE_FLICKER / OFFSET / (2 * OMEGA ** 2), rel=1e-3)
    assert result.white == pytest.approx(2 * 0.5 ** 2 * case.SINE_DIFFERENTIAL / tank.q_max_p ** 2 / (2 * OMEGA ** 2), rel=1e-3)
    frozen = phase_noise.estimate(table, tank, noise.NoiseTable(phase, white, flicker), OFFSET, transfers=transfers, sidebands=False)
    assert frozen.flicker < 1e-6 * result.flicker


# Linear LC tank, its ISF read from charge-pulse waveforms

def lc_waveform(train, charge, time, clock=None):
    """v(tankp) - v(tankn) of a lossless tank kicked by charge at each pulse, tankp then tankn.

    clock(t) is the tank's free phase; by default it runs at the train's period.
    """
    capacitance, amplitude = case.TANK_CAPACITANCE, 2 * case.TANK_AMPLITUDE
    kicks = train.times() + isf.PULSE_CENTRE
    signs = np.where(np.arange(len(kicks)) % 2 == 0, 1.0, -1.0)
    if clock is None:
        def clock(at):
            return 2 * math.pi / train.period * (at - kicks[0])

    phases, amplitudes = [0.0], [amplitude]
    for kick, sign in zip(kicks, signs):
        psi = phases[-1] + clock(kick)
        x = amplitudes[-1] * math.sin(psi) + sign * charge / capacitance
        y = amplitudes[-1] * math.cos(psi)
        amplitudes.append(math.hypot(x, y))
        phases.append(math.atan2(x, y) - clock(kick))
    segment = np.searchsorted(kicks, time)
    return np.array(amplitudes)[segment] * np.sin(np.array(phases)[segment] + clock(time))


def lc_isf(train=None, clock=None):
    period = 2 * math.pi * math.sqrt(2e-9 * case.TANK_CAPACITANCE / 2)
    train = train or isf.PulseTrain(20e-9, isf.spacing_for(period), period, case.PHASES)
    q_max = case.TANK_CAPACITANCE * case.TANK_AMPLITUDE
    charge = 0.01 * q_max
    time = np.arange(17e-9, train.stop(), 1e-12)
    runs = [(time, lc_waveform(train, sign * charge, time, clock)) for sign in (1, -1)]
    response = isf.extract(train, charge, *runs)
    return phase_noise.IsfTable(response.phase, response.sensitivity_p * q_max, response.sensitivity_n * q_max)


def test_lc_tank_isf_is_half_a_cosine_at_each_node():
    table = lc_isf()
    assert np.max(np.abs(table.gamma_p - np.cos(table.phase) / 2)) < 0.005
    assert np.max(np.abs(table.gamma_n + np.cos(table.phase) / 2)) < 0.005
    assert table.rms(table.gamma_p) ** 2 == pytest.approx(1 / 8, rel=0.01)
    assert abs(table.dc(table.gamma_p)) < 1e-3


# In the tuning window (vtune 1.4 V, tt) the core's period still lengthens after 20 ns: 431.0,
# 431.7 and 431.9 ps over 8-12, 12-16 and 16-20 ns, and 432.05 ps under the pulses. The tank
# below relaxes the same way, 3.3 % short at 0 with a time constant of 3.8 ns.
SHORTFALL = 0.033
RELAXATION = 3.8e-9


def relaxing_clock(period):
    def clock(at):
        return 2 * math.pi / period * (at + SHORTFALL * RELAXATION * (1 - np.exp(-np.asarray(at) / RELAXATION)))
    return clock


def train_placed_from(quiet_stop):
    """The pulse train as the model bench places it, from the period over the last 8 ns of a quiet run."""
    period = 2 * math.pi * math.sqrt(2e-9 * case.TANK_CAPACITANCE / 2)
    time = np.arange(0, quiet_stop, 1e-12)
    read = isf.period_of(time, np.sin(relaxing_clock(period)(time)), quiet_stop - 8e-9)
    return isf.PulseTrain(20e-9, isf.spacing_for(read), read, case.PHASES), relaxing_clock(period)


def test_pulses_placed_after_a_long_quiet_run_land_on_a_relaxing_period():
    train, clock = train_placed_from(40e-9)
    table = lc_isf(train, clock)
    assert isf.largest_gap(table.phase) < 1.2 * 2 * math.pi / case.PHASES
    assert np.max(np.abs(table.gamma_p - np.cos(table.phase) / 2)) < 0.005
    assert np.max(np.abs(table.gamma_n + np.cos(table.phase) / 2)) < 0.01
    assert abs(table.dc(table.gamma_p)) < 1e-3
    assert abs(table.dc(table.gamma_n)) < 1e-3


def test_pulses_placed_from_the_period_at_20_ns_fail_with_their_reason():
    """As the bench placed them before: the period over 12 to 20 ns is about 0.08 % short."""
    train, clock = train_placed_from(20e-9)
    with pytest.raises(isf.IsfError, match=r"tankp pulses leave \d\.\d+ rad of the cycle without a pulse, because the period"):
        lc_isf(train, clock)


def test_lc_tank_noise_alone_lands_on_its_closed_form():
    """L = kT / (R C^2 A^2 dw^2) for a per-node C and A and the differential parallel loss R."""
    folder = CASES / "lc_tank"
    result = phase_noise.estimate(lc_isf(), phase_noise.read_tank(folder / "tank.csv"), noise.read_table(folder / "noise.csv"), OFFSET)
    closed = case.BOLTZMANN_T / (case.TANK_RESISTANCE * (case.TANK_CAPACITANCE * case.TANK_AMPLITUDE) ** 2 * OMEGA ** 2)
    assert phase_noise.dbc(result.total) == pytest.approx(phase_noise.dbc(closed), abs=0.1)
    assert result.corner == 0


# Large-signal capacitance and frequency

def test_step_capacitance_has_its_closed_form():
    low, high, step, centre, amplitude = 3e-12, 5e-12, 0.6, 0.5, 0.4
    voltage = np.linspace(0, 1, 200001)
    curve = frequency.CapacitanceCurve(voltage, np.where(voltage < step, low, high))
    edge = math.acos((step - centre) / amplitude)
    expected = low + (high - low) * 2 / math.pi * (edge / 2 - math.sin(2 * edge) / 4)
    assert frequency.effective_capacitance(curve, centre, amplitude) == pytest.approx(expected, rel=2e-4)
    small_signal = low
    assert abs(expected - small_signal) / expected > 0.05


def test_swing_outside_the_curve_fails():
    curve = frequency.CapacitanceCurve(np.linspace(0.2, 0.8, 11), np.full(11, 4e-12))
    with pytest.raises(frequency.FrequencyError, match="leaves the C-V"):
        frequency.effective_capacitance(curve, 0.5, 0.4)


def test_series_loss_lowers_the_frequency_as_the_admittance_says():
    inductor = frequency.Inductor(2e-9, 3.047)
    found = frequency.tank_frequency(4.3e-12, 4.3e-12, inductor)
    omega = 2 * math.pi * found
    admittance = 1j * omega * 2.15e-12 + 1 / (inductor.resistance + 1j * omega * inductor.inductance)
    assert abs(admittance.imag) < 1e-9 * omega * 2.15e-12 * 1e3
    assert found < 1 / (2 * math.pi * math.sqrt(2e-9 * 2.15e-12))


def test_node_capacitance_from_the_holding_currents():
    inductor = frequency.Inductor(2e-9, 3.047)
    omega = 2 * math.pi * 2.4e9
    level = np.linspace(0.1, 0.9, 9)
    wanted_p, wanted_n = 4e-12 + 1e-12 * level, 3.5e-12 + 0.5e-12 * level
    through_inductor = 2 * 0.5 / (inductor.resistance + 1j * omega * inductor.inductance)
    current_p = -(0.5 * (1j * omega * wanted_p + 1e-3) + through_inductor)
    current_n = -(-0.5 * (1j * omega * wanted_n + 1e-3) - through_inductor)
    curve_p, curve_n = frequency.node_capacitances(level, 1 - level, current_p, current_n, 0.5, 2.4e9, inductor)
    assert curve_p.at(level) == pytest.approx(wanted_p, rel=1e-9)
    assert curve_n.at(1 - level) == pytest.approx(wanted_n, rel=1e-9)


def test_inductor_is_read_from_its_netlist(tmp_path):
    found = frequency.read_inductor(ROOT / "cells" / "dalo_inductor.spice")
    assert found.inductance == pytest.approx(2e-9)
    assert found.resistance == pytest.approx(3.047)
    other = tmp_path / "cells.spice"
    other.write_text(".subckt dalo_inductor a b\nl1 a m 1.5nH\nr1 m c 2\nr2 c b 1.5\n.ends\n")
    assert frequency.read_inductor(other) == frequency.Inductor(pytest.approx(1.5e-9), pytest.approx(3.5))
    other.write_text(".subckt dalo_peak a b\n.ends\n")
    with pytest.raises(frequency.FrequencyError, match="no subcircuit dalo_inductor"):
        frequency.read_inductor(other)


def test_tank_path_adds_the_feed_on_both_sides(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "cells" / "dalo_inductor.spice").read_text() + (ROOT / "cells" / "dalo_feed.spice").read_text())
    feed = frequency._series(ROOT / "cells" / "dalo_feed.spice", "dalo_feed")[1]
    assert feed > 0
    found = frequency.read_tank_path(cells)
    assert found == frequency.Inductor(pytest.approx(2e-9), pytest.approx(3.047 + 2 * feed))
    with pytest.raises(frequency.FrequencyError, match="no subcircuit dalo_feed"):
        frequency.read_tank_path(ROOT / "cells" / "dalo_inductor.spice")


def test_settled_waveform_reads_a_known_tone():
    time = np.arange(0, 10e-9, 1e-12)
    tone = 2.45e9
    tankp = 0.5 + 0.36 * np.sin(2 * math.pi * tone * time) + 0.01 * np.cos(4 * math.pi * tone * time)
    tankn = 0.5 - 0.36 * np.sin(2 * math.pi * tone * time) + 0.01 * np.cos(4 * math.pi * tone * time)
    wave = frequency.settled_waveform(time, tankp, tankn, np.full_like(time, 1.1))
    assert wave.frequency == pytest.approx(tone, rel=1e-6)
    assert wave.centre_p == pytest.approx(0.5, abs=1e-4)
    assert wave.amplitude_p == pytest.approx(0.36, rel=1e-3)
    assert wave.top == pytest.approx(1.1)


def test_a_still_tank_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(frequency.FrequencyError, match="not oscillating"):
        frequency.settled_waveform(time, np.full_like(time, 0.6), np.full_like(time, 0.5))


@pytest.mark.parametrize("model, transient, worst", [((2.44, 2.30), (2.45, 2.40), 1), ((2.30, 2.44), (2.40, 2.45), 0)])
def test_worst_sweep_error_in_both_orders(model, transient, worst):
    error, index = frequency.worst_error(model, transient)
    assert index == worst
    assert error == pytest.approx(100 * 0.10 / 2.40)


# Zero crossings

def test_crossings_of_a_sine_on_an_uneven_grid():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.5e-12, 1.5e-12, 20000))
    tone, delay = 2.45e9, 37e-15
    rising, falling = isf.zero_crossings(time, np.sin(2 * math.pi * tone * (time - delay)))
    period = 1 / tone
    expected = delay + period * np.arange(math.ceil((time[0] - delay) / period), math.floor((time[-1] - delay) / period) + 1)
    assert rising == pytest.approx(expected, abs=1e-17)
    expected = delay + period / 2 + period * np.arange(math.ceil((time[0] - delay) / period - 0.5), math.floor((time[-1] - delay) / period - 0.5) + 1)
    assert falling == pytest.approx(expected, abs=1e-17)


# Unreadable inputs

def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseFileError, match="point0_p_white.raw is missing"):
        noise.collect(tmp_path, [0.0])
    with pytest.raises(noise.NoiseFileError, match="noise table .* is missing"):
        noise.read_table(tmp_path / "noise.csv")


def test_garbled_noise_file_fails(tmp_path, noise_raw):
    good = noise_raw.read_text()
    lines = good.splitlines()
    first_value = lines.index("Values:") + 2
    garbled = lines[:first_value] + [lines[first_value].replace("e", "x", 1)] + lines[first_value + 1:]
    path = tmp_path / "point0_p_white.raw"
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(noise.NoiseFileError, match="not a number"):
        noise.read_raw(path)
    path.write_text("\n".join(good.splitlines()[:-3]) + "\n")
    with pytest.raises(noise.NoiseFileError, match="values, not"):
        noise.read_raw(path)
    path.write_text(good.replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(noise.NoiseFileError, match="not noise spectral density"):
        noise.read_raw(path)


def test_garbled_noise_table_fails(tmp_path):
    folder = copy_case("sine", tmp_path)
    text = (folder / "noise.csv").read_text()
    (folder / "noise.csv").write_text(text.replace("2e-22,2e-22,8e-22", "2e-22,2e-22", 1))
    with pytest.raises(noise.NoiseFileError, match="line 2: not a row of 8 columns"):
        noise.read_table(folder / "noise.csv")
    (folder / "noise.csv").write_text(text.replace("2e-22,2e-22,8e-22", "2e-22,-2e-22,8e-22", 1))
    with pytest.raises(noise.NoiseFileError, match="negative"):
        noise.read_table(folder / "noise.csv")


def test_missing_or_garbled_isf_fails(tmp_path):
    folder = copy_case("sine", tmp_path)
    (folder / "isf.csv").unlink()
    with pytest.raises(phase_noise.ModelInputError, match="ISF table .* is missing"):
        load(folder)
    (folder / "isf.csv").write_text("phase_rad,gamma_p,gamma_n\n0,0.5,nan\n")
    with pytest.raises(phase_noise.ModelInputError, match="not finite"):
        load(folder)


def test_noise_held_at_other_phases_fails(tmp_path):
    folder = copy_case("sine", tmp_path)
    table = phase_noise.read_isf(folder / "isf.csv")
    table.phase = table.phase + 0.1
    phase_noise.write_isf(folder / "isf.csv", table)
    with pytest.raises(phase_noise.ModelInputError, match="not held at the phases"):
        phase_noise.estimate(*load(folder), OFFSET)


def test_raw_generators_add_up_to_the_total(noise_raw):
    vectors = noise.read_raw(noise_raw)
    names = noise.generators(vectors)
    assert "onoise.m.xm.msky130_fd_pr__nfet_01v8_lvt.id" in names
    assert "onoise.m.xm.msky130_fd_pr__nfet_01v8_lvt" not in names
    assert "onoise_r.xr.rbody" not in names
    total = sum(vectors[name] ** 2 for name in names)
    assert total == pytest.approx(vectors["onoise_spectrum"] ** 2, rel=1e-6)
    assert {noise.device(name) for name in names} == {"xm", "xr", "rin"}


# Decks

def test_deck_fills_every_placeholder_or_fails():
    from model import ngspice
    values = dict(SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice", ROOT="/root", CIRCUIT=".include vco.sp", PARAMETERS="p.spice", SUPPLY=1.8,
                  TUNE=0.9, STOP="30n", KEEP_FROM="19n", OUTPUT="wave.txt", BANK0=1.8, BANK1=0.0, BANK2=0.0)
    text = ngspice.deck("model_wave.sp", values)
    assert '.include "h.spice"' in text and "alter vtune dc = 0.9" in text and "alter vbank1 dc = 0.0" in text and "${" not in text
    del values["TUNE"]
    with pytest.raises(ngspice.SimulationError, match=r"no value for \$\{TUNE\}"):
        ngspice.deck("model_wave.sp", values)


def test_vtune_and_code_come_from_signoff_sim_at():
    from model import bench
    assert bench.tune_from({}, 1.8) == pytest.approx(0.9)
    assert bench.tune_from({"SIGNOFF_VTUNE": "1.25"}, 1.6) == pytest.approx(1.25)
    with pytest.raises(frequency.FrequencyError, match="outside 0 to vdd"):
        bench.tune_from({"SIGNOFF_VTUNE": "1.7"}, 1.6)
    assert bench.code_from({}) == 3
    assert bench.code_from({"SIGNOFF_CODE": "1.0"}) == 1
    assert bench.bank_levels(bench.code_from({"SIGNOFF_CODE": "1"}), 1.8) == {"BANK0": 1.8, "BANK1": 0.0, "BANK2": 0.0}
    assert bench.bank_levels(6, 1.6) == {"BANK0": 0.0, "BANK1": 1.6, "BANK2": 1.6}
    with pytest.raises(frequency.FrequencyError, match="not one of 0 to 7"):
        bench.code_from({"SIGNOFF_CODE": "8"})
    with pytest.raises(frequency.FrequencyError, match="not one of 0 to 7"):
        bench.code_from({"SIGNOFF_CODE": "1.5"})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_negative_levels_reach_ngspice_one_by_one(tmp_path):
    import subprocess
    from model import bench
    levels = [-0.065655, -0.038854, 0.014748]
    deck = tmp_path / "compose.sp"
    deck.write_text("compose\nv1 1 0 1\nr1 1 0 1\n.control\n"
                    f"compose levels values {bench.numbers(levels)}\n"
                    "let count = length(levels)\necho \"count $&count\"\n"
                    "let first = levels[0]\necho \"first $&first\"\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    assert "count 3" in output
    assert "first -0.065655" in output


# Tone check

def tone_runs(deviation, offset=20e6, carrier=2.62e9, stop=130e-9):
    """A reference run and a tone run whose phase differs by deviation sin(2 pi offset t + 0.7).

    Both carry the same slow phase error, as a simulator's would, and the tone run a little
    seeded jitter of its own.
    """
    generator = np.random.default_rng(11)
    time = np.cumsum(generator.uniform(0.8e-12, 2e-12, int(stop / 1.4e-12)))
    time = time[time < stop]
    error = 0.01 * np.sin(2 * math.pi * offset * time + 2.1) + 3e5 * time
    jitter = np.interp(time, np.linspace(0, stop, 400), generator.normal(0, 1e-4, 400))
    reference = 0.9 * np.sin(2 * math.pi * carrier * time + error)
    tone = 0.9 * np.sin(2 * math.pi * carrier * time + error + jitter + deviation * np.sin(2 * math.pi * offset * time + 0.7))
    return (time, tone), (time, reference)


def test_tone_sideband_is_read_within_a_tenth_of_a_db():
    from model import tones
    tone, reference = tone_runs(0.02)
    measured, residual = tones.sideband(tone, reference, 20e6, 26e-9, 126e-9)
    assert abs(tones.error_db(measured, 0.02)) < 0.1
    assert residual < 1e-3


def test_odd_part_of_opposite_tones_cancels_even_order_effects():
    from model import tones
    generator = np.random.default_rng(5)
    time = np.cumsum(generator.uniform(0.8e-12, 2e-12, 95000))
    time = time[time < 130e-9]
    swing = 0.012 * np.sin(2 * math.pi * 20e6 * time + 0.4)
    error = 0.01 * np.sin(2 * math.pi * 20e6 * time + 2.1) + 3e5 * time
    even = 0.03 * np.sin(2 * math.pi * 20e6 * time + 0.4) ** 2
    runs = [(time, 0.9 * np.sin(2 * math.pi * 2.62e9 * time + error + even + sign * swing)) for sign in (1, -1)]
    measured, _ = tones.odd_sideband(*runs, 20e6, 26e-9, 126e-9)
    assert abs(tones.error_db(measured, 0.012)) < 0.1
    # the same tone in both runs, a swapped sign, leaves nothing to read
    same = (time, 0.9 * np.sin(2 * math.pi * 2.62e9 * time + error + even + swing))
    measured, _ = tones.odd_sideband(runs[0], same, 20e6, 26e-9, 126e-9)
    assert measured < 1e-4


def tone_prediction(transfer_n):
    """Peak deviation that the model predicts for 10 uA at f0 + df into tankp and out of tankn."""
    from model import tones
    table = phase_noise.read_isf(CASES / "sine" / "isf.csv")
    tank = phase_noise.read_tank(CASES / "sine" / "tank.csv")
    ones = np.ones_like(table.phase)
    value = tones.coefficient(table, tank, ones, transfer_n * ones, 1)
    return tones.predicted_deviation(10e-6, value, 20e6)


def test_tone_check_catches_a_swapped_sign_and_a_factor_of_two():
    from model import tones
    right = tone_prediction(-1.0)
    q = case.SINE_CAPACITANCE * case.SINE_AMPLITUDE
    assert right == pytest.approx(10e-6 * case.SINE_FIRST / q / (2 * math.pi * 20e6), rel=1e-3)
    tone, reference = tone_runs(right)
    measured, _ = tones.sideband(tone, reference, 20e6, 26e-9, 126e-9)
    assert abs(tones.error_db(measured, right)) < 0.1
    assert abs(tones.error_db(measured, tone_prediction(1.0))) > 1
    doubled, _ = tones.sideband(*tone_runs(2 * right)[:1], reference, 20e6, 26e-9, 126e-9)
    assert abs(tones.error_db(doubled, right)) > 1


def test_tone_check_without_its_inputs_fails(tmp_path):
    from model import tones
    with pytest.raises(tones.ToneError, match="is missing"):
        tones.read_run(tmp_path / "tone_f0.txt")
    tone, reference = tone_runs(0.02)
    still = (tone[0], np.full_like(tone[1], 0.3))
    with pytest.raises((tones.ToneError, isf.IsfError)):
        tones.sideband(still, reference, 20e6, 26e-9, 126e-9)
    with pytest.raises(tones.ToneError, match="too few crossings"):
        tones.sideband(tone, reference, 20e6, 126e-9, 226e-9)


def test_swing_spread_tells_a_squegging_tank():
    time = np.arange(0, 8e-9, 1e-12)
    steady = 0.8 * np.sin(2 * math.pi * 2.6e9 * time)
    squegging = steady * (1 + 0.4 * np.sin(2 * math.pi * 77e6 * time + 1))
    assert frequency.swing_spread(time, steady) < 1e-3
    assert frequency.swing_spread(time, squegging) > 0.2


def test_spectrum_is_the_estimate_at_each_offset():
    # the sine case, which has white and flicker terms, at three offsets at once and one at a time
    isf, tank, table = load(CASES / "sine")
    offsets = [3e4, 1e6, 2e7]
    together = phase_noise.spectrum(isf, tank, table, offsets)
    for offset, one in zip(offsets, together):
        alone = phase_noise.estimate(isf, tank, table, offset)
        assert one.total == pytest.approx(alone.total, rel=1e-12)
        assert one.corner == pytest.approx(alone.corner, rel=1e-12)


def test_figures_print_only_when_every_one_is_a_number(capsys):
    from model import bench, frequency
    bench.print_figures({"pn_1mhz_dbc": -122.9, "corner_1f3_khz": 16.6})
    assert capsys.readouterr().out.splitlines() == ["pn_1mhz_dbc = -122.9", "corner_1f3_khz = 16.6"]
    with pytest.raises(frequency.FrequencyError, match="corner_1f3_khz is not a number"):
        bench.print_figures({"pn_1mhz_dbc": -122.9, "corner_1f3_khz": float("nan")})
    # nothing of a report with a hole in it reaches signoff
    assert capsys.readouterr().out == ""
