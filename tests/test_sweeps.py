import cmath
import math

import numpy as np
import pytest

from coquill import sweeps, ztransfer
from coquill.sweeps import Network, SweepError

CLOCK_HZ = 500e3
BOLTZMANN_300K = 1.380649e-23 * 300.15


def readings(freq_hz, cycles, size, amplitude=1.0, phase=0.0, mean=0.9, start=1.0025e-6):
    time = start + np.arange(size) / CLOCK_HZ
    return time, mean + amplitude * np.cos(2 * math.pi * freq_hz * time + phase)


def working_network(cpar=0.0):
    units = ztransfer.WORKING_SET
    return Network(units.ca, units.cb, units.c1, units.c2, units.c3, units.c4, cpar, cpar)


# COHERENT RECORDS

@pytest.mark.parametrize("target, expected", [
    (10e3, (4, 200, 10e3)),
    (100.0, (1, 5000, 100.0)),
    (250e3, (100, 200, 250e3)),
])
def test_record_holds_whole_cycles(target, expected):
    assert sweeps.coherent_record(target) == pytest.approx(expected)


def test_record_moves_an_awkward_frequency_only_a_little():
    cycles, size, freq = sweeps.coherent_record(7123.0)
    assert size >= 200 and cycles >= 1
    assert cycles * CLOCK_HZ / size == pytest.approx(freq, rel=1e-12)
    assert abs(freq - 7123.0) <= 2e-3 * 7123.0


@pytest.mark.parametrize("bad", [0.0, -5.0, 260e3])
def test_record_refuses_a_frequency_outside_the_band(bad):
    with pytest.raises(SweepError):
        sweeps.coherent_record(bad)


# PHASORS AND GAINS

def test_phasor_reads_amplitude_and_phase():
    time, signal = readings(10e3, 4, 200, amplitude=0.2, phase=-0.7)
    value = sweeps.phasor(time, signal, 10e3)
    assert abs(value) == pytest.approx(0.2, rel=1e-9)
    assert cmath.phase(value) == pytest.approx(-0.7, abs=1e-9)


def test_half_amplitude_is_minus_six_db_and_an_inversion_is_seen():
    time, vin = readings(10e3, 4, 200, amplitude=0.2)
    _, vout = readings(10e3, 4, 200, amplitude=0.1, phase=math.pi)
    gain = sweeps.response_gain(time, vin, vout, 10e3)
    assert 20 * math.log10(abs(gain)) == pytest.approx(-6.0206, abs=1e-4)
    assert gain.real == pytest.approx(-0.5, abs=1e-9)


def test_gain_at_half_the_clock_is_the_ratio_of_the_readings():
    time, vin = readings(250e3, 100, 200, amplitude=0.2, phase=0.3)
    _, vout = readings(250e3, 100, 200, amplitude=0.02, phase=0.3 + math.pi)
    assert sweeps.response_gain(time, vin, vout, 250e3) == pytest.approx(-0.1, abs=1e-9)


def test_phasor_survives_seven_digit_times():
    time, signal = readings(15 * CLOCK_HZ / 212, 15, 212, amplitude=0.2, start=0.26)
    rounded = np.array([float(f"{value:.6e}") for value in time])
    assert abs(sweeps.phasor(rounded, signal, 15 * CLOCK_HZ / 212)) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("bad", [
    ([0.0, 2e-6, 4e-6], [1.0, 0.0, -1.0]),                          # too few readings
    ([0.0, 2e-6, 6e-6, 8e-6], [1.0, 0.0, -1.0, 0.0]),               # uneven spacing
    ([0.0, 2e-6, 4e-6, 6e-6], [1.0, float("nan"), -1.0, 0.0]),
    ([0.0, 2e-6, 4e-6, 6e-6], ["a", "b", "c", "d"]),
    ([0.0, 2e-6, 4e-6, 6e-6], [1.0, 0.0, -1.0]),                    # lengths differ
])
def test_phasor_refuses_a_garbled_record(bad):
    with pytest.raises(SweepError):
        sweeps.phasor(bad[0], bad[1], 125e3)


def test_phasor_refuses_a_record_of_part_cycles():
    time, signal = readings(10e3, 4, 210)
    with pytest.raises(SweepError):
        sweeps.phasor(time, signal, 10e3)


def test_crossing_is_found_between_the_points():
    # -3 dB halfway between 1 and 100 kHz on a log scale
    assert sweeps.crossing([1e2, 1e3, 1e5], [0.0, -1.0, -5.0]) == pytest.approx(1e4, rel=1e-9)


@pytest.mark.parametrize("freqs, gains", [
    ([1e3, 1e2, 1e4], [0.0, -1.0, -5.0]),       # falling frequency
    ([1e3, 1e4], [0.0, -1.0]),                  # never reaches -3 dB
    ([1e3], [-5.0]),
])
def test_crossing_refuses_bad_points(freqs, gains):
    with pytest.raises(SweepError):
        sweeps.crossing(freqs, gains)


# NETWORK

def test_network_matches_the_ideal_transfer_a_period_later():
    network = working_network()
    freqs = np.array([100.0, 1e3, 10e3, 50e3, 250e3])
    response = network.transfer({"vin": 1.0}, freqs)
    for freq, value in zip(freqs, response):
        ideal = ztransfer.output_response(ztransfer.WORKING_SET, freq)
        assert value * cmath.exp(2j * math.pi * freq / CLOCK_HZ) == pytest.approx(ideal, rel=1e-9, abs=1e-12)


def test_white_gain_of_the_input_is_the_filters_noise_bandwidth():
    network = working_network()
    freqs = np.linspace(0.0, CLOCK_HZ / 2, 20001)
    power = [abs(ztransfer.output_response(ztransfer.WORKING_SET, freq)) ** 2 for freq in freqs]
    assert network.white_gain("vin") == pytest.approx(np.trapezoid(power, freqs) / (CLOCK_HZ / 2), rel=1e-4)


def test_reading_reaches_the_output_once_and_vgnd_cancels_at_dc():
    network = working_network(cpar=0.1)
    assert network.white_gain("reading") == pytest.approx(1.0, rel=1e-12)
    assert network.white_gain("reading", "charge1") == 0.0
    assert abs(network.transfer({"vgnd_rise": 1.0, "vgnd_fall": 1.0}, [1e-3])[0]) < 1e-6


def test_a_first_integrator_offset_doubles_at_the_output():
    # With C1 = C2 the first OTA's offset reaches the output as (C1 + C2) / C2
    network = working_network()
    gain = network.transfer({"ota1_integrate": 1.0, "ota1_hold": 1.0}, [0.01])[0]
    assert gain == pytest.approx(-2.0, rel=1e-6)


def test_settle_time_follows_the_pole_radius():
    network = working_network()
    periods = network.settle_periods(1e-5)
    assert network.radius ** periods <= 1e-5 < network.radius ** (periods - 1)


def test_an_unstable_network_is_refused():
    # A negative damping capacitor puts the poles outside the unit circle
    with pytest.raises(SweepError):
        Network(15, 15, 1, 1, 4, -1)


def test_ideal_ktc_of_a_reset_capacitor():
    params = {"c1": 150e-15, "c2": 150e-15, "c3": 600e-15, "c4": 450e-15}
    ktc = sweeps.ideal_ktc(params, 27.0)
    assert ktc["c1"]["reset1"] == pytest.approx(BOLTZMANN_300K / 150e-15, rel=1e-9)
    assert ktc["c1"]["charge1"] == pytest.approx(BOLTZMANN_300K / 150e-15 / 4, rel=1e-9)
    assert ktc["c3"]["reset34"] == pytest.approx((600 / 1050) ** 2 * BOLTZMANN_300K / 600e-15, rel=1e-9)


# NOISE FILES

RAW = """Title: noise
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{values}
"""


def rawfile(tmp_path, entries, name="noise.raw", plot="Integrated Noise"):
    variables = "\n".join(f"\t{index}\t{key}\tvoltage" for index, (key, _) in enumerate(entries))
    values = "\n\t".join(f"{value:e}" for _, value in entries)
    text = RAW.format(count=len(entries), variables=variables, values=values)
    path = tmp_path / name
    path.write_text(text.replace("Integrated Noise", plot))
    return path


def test_integrated_noise_is_summed_by_device_group(tmp_path):
    ota, switch, bias = 3e-6, 4e-6, 12e-6
    entries = [
        ("v(inoise_total)", 1.0),
        ("v(onoise_total)", math.sqrt(ota ** 2 + switch ** 2 + bias ** 2)),
        ("v(onoise_total.m.xbq.xota1.xm1.msky130_fd_pr__pfet_01v8)", ota),
        ("v(onoise_total.m.xbq.xota1.xm1.msky130_fd_pr__pfet_01v8.id)", ota * 0.6),
        ("v(onoise_total.m.xbq.xota1.xm1.msky130_fd_pr__pfet_01v8.1overf)", ota * 0.8),
        ("v(onoise_total.m.xbq.xc1_in.xm1.msky130_fd_pr__nfet_01v8)", switch),
        ("v(onoise_total.m.xbq.xc1_in.xm1.msky130_fd_pr__nfet_01v8.rd)", switch),
        ("v(onoise_total_r.xbias.xr1.rbody)", bias),
        ("v(onoise_total_r.xbias.xr1.rbody_thermal)", bias),
    ]
    sources = sweeps.read_integrated(rawfile(tmp_path, entries))
    groups = sweeps.by_group(sources)
    assert groups["ota1"] == pytest.approx(ota ** 2, rel=1e-5)
    assert groups["switches"] == pytest.approx(switch ** 2, rel=1e-5)
    assert groups["bias"] == pytest.approx(bias ** 2, rel=1e-5)
    assert groups["ota2"] == 0.0


def test_integrated_noise_that_does_not_add_up_is_refused(tmp_path):
    entries = [("v(onoise_total)", 10e-6), ("v(onoise_total.m.xbq.xota2.xm1)", 5e-6)]
    with pytest.raises(SweepError):
        sweeps.read_integrated(rawfile(tmp_path, entries))


def test_a_spectrum_file_is_not_read_as_integrated_noise(tmp_path):
    entries = [("v(onoise_total)", 5e-6), ("v(onoise_total.m.xbq.xota2.xm1)", 5e-6)]
    with pytest.raises(SweepError):
        sweeps.read_integrated(rawfile(tmp_path, entries, plot="Noise Spectral Density Curves"))


def test_a_missing_noise_file_is_refused(tmp_path):
    with pytest.raises(SweepError):
        sweeps.read_integrated(tmp_path / "absent.raw")


def test_density_is_interpolated_on_log_scales():
    freqs = np.array([1e3, 1e5])
    density = np.array([100e-9, 10e-9])     # 1/f in power
    assert sweeps.density_on(np.array([1e4]), freqs, density)[0] == pytest.approx((100e-9) ** 2 / 10, rel=1e-9)


# PARAMETER AND RESULT FILES

PARAMS = "ca 2.25e-12\ncb 2.25e-12\nc1 1.5e-13\nc2 1.5e-13\nc3 6e-13\nc4 4.5e-13\ncpar1 2e-13\ncpar2 2e-13\n" \
         "cout1 6e-14\ncout2 1.06e-11\ntransfer 0 1.5e-01 -1.6e-05\n"


def test_parameter_file_is_read_without_its_tables(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text(PARAMS)
    params = sweeps.read_params(path)
    assert params["c3"] == 6e-13
    assert "transfer" not in params


@pytest.mark.parametrize("text", [PARAMS.replace("c4 4.5e-13\n", ""), PARAMS.replace("c4 4.5e-13", "c4 big")])
def test_a_garbled_parameter_file_is_refused(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(SweepError):
        sweeps.read_params(path)


def test_response_csv_round_trip(tmp_path):
    row = {"kind": "response", "freq_hz": 10e3, "output_hz": 10e3, "cycles": 4, "readings": 200,
           "gain_db": -2.9857, "phase_deg": -89.0, "ideal_db": -2.9856}
    sweeps.write_csv(tmp_path / "response.csv", [row])
    table = sweeps.read_csv(tmp_path / "response.csv")
    assert table[0]["kind"] == "response"
    assert table[0]["gain_db"] == pytest.approx(-2.9857)


@pytest.mark.parametrize("text", [
    "",
    "kind,freq_hz\nresponse,1e4\n",
    "kind,freq_hz,output_hz,cycles,readings,gain_db,phase_deg,ideal_db\nresponse,1e4,1e4,4,200,low,0,0\n",
    "kind,freq_hz,output_hz,cycles,readings,gain_db,phase_deg,ideal_db\nresponse,1e4,1e4,4,200,nan,0,0\n",
])
def test_a_garbled_response_csv_is_refused(tmp_path, text):
    path = tmp_path / "response.csv"
    path.write_text(text)
    with pytest.raises(SweepError):
        sweeps.read_csv(path)
