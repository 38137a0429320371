"""AMI receiver model checks."""

import ctypes
import pathlib

import numpy as np
import pytest

from benches import ami_model, ctle_impulse

UI = 125e-12
STEP = UI / 8
CASES = pathlib.Path(__file__).resolve().parent / "cases"
THREE_TAPS = CASES / "ami_three_tap_impulse.txt"


@pytest.fixture(scope="module")
def library():
    if not ami_model.LIBRARY.is_file():
        pytest.fail(f"no AMI model at {ami_model.LIBRARY}; build it with `make ami`")
    return ami_model.LIBRARY


def parameters(**changes):
    values = {"corner": "tt", "boost": 1, "ctle_impulse_file": str(THREE_TAPS), "clock_delay": UI / 2,
              "ring_frequency_error": 0.0}
    values.update(changes)
    return values


def step_wave():
    """20 samples at -0.1 V, then 44 at +0.1 V, eight samples a bit."""
    return np.concatenate([np.full(20, -0.1), np.full(44, 0.1)])


def loaded(library, **changes):
    model = ami_model.load(library)
    ami_model.initialise(model, parameters(**changes), UI, samples_per_bit=8)
    return model


# Known answers

def test_ctle_taps_and_crossing_by_hand(library):
    print("three-tap CTLE on a step, one GetWave call")
    output, instants = ami_model.get_wave(loaded(library), step_wave(), UI, samples_per_bit=8)

    # Taps 0.6, 0.3 and -0.2 from rest
    expected = np.concatenate([[-0.06, -0.09], np.full(18, -0.07), [0.05, 0.11], np.full(42, 0.07)])
    assert output == pytest.approx(expected, abs=1e-12)

    # Crossing 5/12 of a sample before sample 20, realigned edge half a UI later
    crossing = (19 + 7 / 12) * STEP
    assert instants == pytest.approx(np.r_[UI, 2 * UI, crossing + UI / 2 + UI * np.arange(5)], abs=1e-16)


def test_ring_frequency_error_shortens_the_period(library):
    print("ring 10% fast between transitions")
    _, instants = ami_model.get_wave(loaded(library, ring_frequency_error=0.1), step_wave(), UI, samples_per_bit=8)
    period = UI / 1.1
    start = (19 + 7 / 12) * STEP + UI / 2
    assert instants == pytest.approx(np.r_[period, 2 * period, start + period * np.arange(6)], abs=1e-16)


def test_clock_delay_moves_the_realigned_edge(library):
    print("clock-path delay of 0.7 UI")
    _, instants = ami_model.get_wave(loaded(library, clock_delay=0.7 * UI), step_wave(), UI, samples_per_bit=8)
    start = (19 + 7 / 12) * STEP + 0.7 * UI
    assert instants == pytest.approx(np.r_[UI, 2 * UI, start + UI * np.arange(5)], abs=1e-16)


def test_split_getwave_gives_the_same_wave_and_clock(library):
    print("GetWave in one call and in two")
    whole_output, whole_instants = ami_model.get_wave(loaded(library), step_wave(), UI, samples_per_bit=8)
    model = loaded(library)
    first_output, first_instants = ami_model.get_wave(model, step_wave()[:28], UI, samples_per_bit=8)
    second_output, second_instants = ami_model.get_wave(model, step_wave()[28:], UI, samples_per_bit=8)
    assert np.concatenate([first_output, second_output]) == pytest.approx(whole_output, abs=1e-15)
    assert np.concatenate([first_instants, second_instants]) == pytest.approx(whole_instants, abs=1e-16)
    assert first_instants.size == 3


def test_init_convolves_the_channel(library):
    print("AMI_Init on an ideal channel")
    model = ami_model.load(library)
    channel = np.zeros(16)
    channel[1] = 1.0
    returned = ami_model.initialise(model, parameters(), UI, samples_per_bit=8, channel=channel)
    assert returned[:6] == pytest.approx([0, 0.6, 0.3, -0.2, 0, 0], abs=1e-12)


def test_finer_sampling_keeps_the_dc_gain(library):
    print("impulse resampled to half its step")
    model = ami_model.load(library)
    channel = np.zeros(16)
    channel[0] = 1.0
    returned = ami_model.initialise(model, parameters(), UI, samples_per_bit=16, channel=channel)
    assert returned[:7] == pytest.approx([0.45, 0.225, 0.15, 0.025, -0.1, -0.05, 0], abs=1e-12)
    assert returned.sum() == pytest.approx(0.7, abs=1e-12)


def test_corner_impulses_are_built_in(library):
    print("shipped impulses at every corner and boost code")
    for corner in ("tt", "ss", "ff"):
        for boost in range(4):
            model = ami_model.load(library)
            channel = np.zeros(4096)
            channel[0] = 1.0
            chosen = parameters(corner=corner, boost=boost, ctle_impulse_file="")
            returned = ami_model.initialise(model, chosen, UI, samples_per_bit=16, channel=channel)
            assert 0.3 < returned.sum() < 1.5, f"{corner} boost code {boost} CTLE DC gain {returned.sum()}"


def test_impulse_file_overrides_the_boost_code(library):
    print("impulse file with a boost code that has no impulse")
    model = ami_model.load(library)
    channel = np.zeros(16)
    channel[1] = 1.0
    returned = ami_model.initialise(model, parameters(boost=9), UI, samples_per_bit=8, channel=channel)
    assert returned[:4] == pytest.approx([0, 0.6, 0.3, -0.2], abs=1e-12)


# Refused parameters and input

@pytest.mark.parametrize("changes, words", [
    ({"clock_delay": -1e-12}, "clock_delay"),
    ({"ring_frequency_error": 0.9}, "ring_frequency_error"),
    ({"ctle_impulse_file": "/nonexistent/impulse.txt"}, "cannot open"),
    ({"corner": "nokit", "ctle_impulse_file": ""}, "nokit"),
    ({"boost": 4, "ctle_impulse_file": ""}, "boost code 4 has no CTLE impulse at tt"),
    ({"boost": "high"}, "boost is not a whole number"),
    ({"boost": 1.5}, "boost is not a whole number"),
    ({"clock_dealy": 60e-12}, "unknown parameter clock_dealy"),
])
def test_bad_parameter_is_refused_with_a_message(library, changes, words):
    print(f"refused: {changes}")
    model = ami_model.load(library)
    with pytest.raises(ami_model.AmiError, match=words):
        ami_model.initialise(model, parameters(**changes), UI, samples_per_bit=8)


def test_garbled_impulse_file_is_refused(library, tmp_path):
    print("garbled impulse file")
    path = tmp_path / "impulse.txt"
    path.write_text("0 1e10\n1.5625e-11 one\n")
    model = ami_model.load(library)
    with pytest.raises(ami_model.AmiError, match="impulse.txt:2"):
        ami_model.initialise(model, parameters(ctle_impulse_file=str(path)), UI, samples_per_bit=8)


def test_return_codes_through_the_c_interface(library):
    print("AMI_Init and AMI_GetWave return codes")
    handle = ctypes.CDLL(str(library))
    handle.AMI_Init.restype = ctypes.c_long
    handle.AMI_GetWave.restype = ctypes.c_long
    handle.AMI_Close.restype = ctypes.c_long
    impulse = (ctypes.c_double * 8)(1.0)
    clocks = (ctypes.c_double * 32)()
    memory, message, out = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()

    def init(text):
        return handle.AMI_Init(impulse, ctypes.c_long(8), ctypes.c_long(0), ctypes.c_double(STEP),
                               ctypes.c_double(UI), text.encode(), ctypes.byref(out), ctypes.byref(memory),
                               ctypes.byref(message))

    # A string cut short fails cleanly, and GetWave on that model fails without a crash
    assert init("(majolica_lock_rx (corner \"tt\")") == 0
    assert b"parameter string" in message.value
    wave = (ctypes.c_double * 16)(*([0.1] * 16))
    assert handle.AMI_GetWave(wave, ctypes.c_long(16), clocks, ctypes.byref(out), memory) == 0
    assert clocks[0] == -1
    assert b"error" in out.value
    handle.AMI_Close(memory)

    # A good model reports every pending instant beyond one call's room in the next call
    text = (f'(majolica_lock_rx (corner "tt") (boost 1) (ctle_impulse_file "{THREE_TAPS}") '
            f"(clock_delay {UI / 2!r}) (ring_frequency_error 0.25))")
    assert init(text) == 1
    wave = (ctypes.c_double * 64)(*step_wave())
    assert handle.AMI_GetWave(wave, ctypes.c_long(64), clocks, ctypes.byref(out), memory) == 1
    first = list(clocks[:10])
    assert first[9] == -1 and all(value > 0 for value in first[:9])
    wave = (ctypes.c_double * 8)(*([0.1] * 8))
    assert handle.AMI_GetWave(wave, ctypes.c_long(8), clocks, ctypes.byref(out), memory) == 1
    period = UI / 1.25
    expected = (19 + 7 / 12) * STEP + UI / 2 + 6 * period - UI / 2
    assert clocks[0] == pytest.approx(expected, abs=1e-16)
    handle.AMI_Close(memory)


def test_nan_in_the_wave_is_refused(library):
    print("NaN in the wave")
    model = loaded(library)
    wave = step_wave()
    wave[30] = np.nan
    _, _, parameters_out = model.getWave(wave, bits_per_call=8)
    assert "not finite at sample 30" in ami_model.status(parameters_out[0])
    with pytest.raises(ami_model.AmiError, match="finite"):
        ami_model.get_wave(loaded(library), wave, UI, samples_per_bit=8)


def test_missing_library_names_the_make_target(tmp_path):
    print("missing shared object")
    with pytest.raises(ami_model.AmiError, match="make ami"):
        ami_model.load(tmp_path / "missing.so")


# Clock times and status strings

def test_clock_instants_stop_at_the_end_mark():
    print("clock times up to -1")
    times = ami_model.clock_instants([1e-10, 2e-10, -1, 0, 0], UI)
    assert times == pytest.approx([1e-10 + UI / 2, 2e-10 + UI / 2])
    assert ami_model.clock_instants([1e-10, 2e-10], UI) == pytest.approx([1e-10 + UI / 2, 2e-10 + UI / 2])


def test_clock_instants_must_rise():
    print("falling clock times")
    with pytest.raises(ami_model.AmiError):
        ami_model.clock_instants([2e-10, 1e-10, -1], UI)


def test_status_must_be_present_once():
    print("status strings")
    assert ami_model.status('(majolica_lock_rx (status "ok"))') == "ok"
    with pytest.raises(ami_model.AmiError):
        ami_model.status("(majolica_lock_rx )")
    with pytest.raises(ami_model.AmiError):
        ami_model.status('(majolica_lock_rx (status "ok") (status "ok"))')


def test_ami_file_parses_with_the_model_parameters():
    print("the .ami file through pyibis-ami's configurator")
    from pyibisami.ami.configurator import AMIParamConfigurator

    configurator = AMIParamConfigurator(ami_model.AMI_FILE.read_text())
    values = {}
    for corner in ("typ", "min", "max"):
        configurator.sim_corner = corner
        values[corner] = configurator.input_ami_params
    assert [values[corner]["corner"] for corner in ("typ", "min", "max")] == ["tt", "ss", "ff"]
    assert set(values["typ"]) == {"root_name", "corner", "boost", "ctle_impulse_file", "clock_delay",
                                  "ring_frequency_error"}
    for corner in ("typ", "min", "max"):
        assert 0.3 * UI < values[corner]["clock_delay"] < 0.7 * UI


# Impulse derivation

def known_filter(step):
    """Two real poles at 3 and 12 GHz with a zero at 1 GHz, DC gain near 0.8, on a grid of step."""
    tau = step * np.arange(int(round(ctle_impulse.IMPULSE_LENGTH / step)))
    a, b = 2 * np.pi * 3e9, 2 * np.pi * 12e9
    zero = 2 * np.pi * 1e9
    gain = 0.8 * a * b / zero

    # Partial fractions of gain (s + zero) / ((s + a)(s + b))
    first = gain * (zero - a) / (b - a)
    second = gain * (b - zero) / (b - a)
    return tau, first * np.exp(-a * tau) + second * np.exp(-b * tau)


def recorded_step(step, impulse):
    """A pad wave of one 10 ps step up and back in the bench's windows, and the output through the impulse."""
    up, down = ctle_impulse.STEP_UP, ctle_impulse.STEP_DOWN
    t = step * np.arange(int(round(ctle_impulse.STOP / step)))
    pad = np.interp(t, [0, up, up + 10e-12, down, down + 10e-12, t[-1] + step],
                    [-0.02, -0.02, 0.02, 0.02, -0.02, -0.02])
    steady = -0.02 * impulse.sum() * step
    out = np.convolve(pad + 0.02, impulse * step)[:t.size] + steady
    return t, pad, out


def test_derivation_recovers_a_known_filter():
    print("deconvolution of a known filter")
    tau, impulse = known_filter(1e-12)
    t, pad, out = recorded_step(1e-12, impulse)
    found_tau, found, figures = ctle_impulse.derive_impulse(t, pad, out)
    assert found_tau[1] == pytest.approx(1e-12)
    assert figures["dc_gain"] == pytest.approx(impulse.sum() * 1e-12, rel=0.01)
    assert figures["misfit"] < 0.01
    step_true = np.cumsum(impulse) * 1e-12
    step_found = np.cumsum(found) * 1e-12
    assert np.max(np.abs(step_found - step_true[:found.size])) < 0.02 * step_true.max()
    ctle_impulse.check_impulse(figures)


def test_derivation_keeps_the_sign():
    print("inverted output")
    tau, impulse = known_filter(1e-12)
    t, pad, out = recorded_step(1e-12, impulse)
    _, _, figures = ctle_impulse.derive_impulse(t, pad, -out)
    assert figures["dc_gain"] == pytest.approx(-impulse.sum() * 1e-12, rel=0.01)


def test_derivation_refuses_bad_records():
    print("bad records")
    tau, impulse = known_filter(1e-12)
    t, pad, out = recorded_step(1e-12, impulse)
    with pytest.raises(ValueError):
        ctle_impulse.derive_impulse(t, pad, out[:-5])
    garbled = out.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        ctle_impulse.derive_impulse(t, pad, garbled)
    with pytest.raises(ValueError):
        ctle_impulse.derive_impulse(t, np.full(t.size, 0.02), out)


def test_check_refuses_a_poor_fit_or_an_unsettled_tail():
    print("fit and tail limits")
    with pytest.raises(RuntimeError, match="fits"):
        ctle_impulse.check_impulse({"misfit": 0.05, "tail": 0.0})
    with pytest.raises(RuntimeError, match="still moves"):
        ctle_impulse.check_impulse({"misfit": 0.0, "tail": 0.05})


def test_impulse_file_round_trip_and_garbled_files(tmp_path):
    print("impulse files")
    path = tmp_path / "impulse.txt"
    ctle_impulse.write_impulse(path, [0, 1e-12, 2e-12], [1e11, 5e10, -2e10], ["a note"])
    tau, values = ctle_impulse.read_impulse(path)
    assert tau == pytest.approx([0, 1e-12, 2e-12])
    assert values == pytest.approx([1e11, 5e10, -2e10])
    for text in ("0 1\n1e-12\n", "0 1\n1e-12 x\n", "1e-12 1\n2e-12 1\n", "0 1\n1e-12 1\n3e-12 1\n", "0 1\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            ctle_impulse.read_impulse(path)


# AMI eye in the lane

def ideal_pad(schedule, step):
    """Bursts of ±0.1 V with 10 ps edges and no loss, on a grid of step."""
    from sim import stimulus

    points = np.array(stimulus.corner_points(schedule, edge=6e-12))
    t = step * np.arange(int((schedule["end"] + 1e-9) / step))
    return t, np.interp(t, points[:, 0], 0.2 * points[:, 1] - 0.1)


def lane_details(schedule):
    from benches import lane

    sent_times, _ = lane.sent_grid(schedule)
    slices, begin = [], 0
    for burst in schedule["bursts"]:
        slices.append((begin, begin + len(burst["bits"])))
        begin += len(burst["bits"])
    return {"slices": slices, "samples": sent_times + UI / 2}


def identity_impulse(path, step):
    ctle_impulse.write_impulse(path, [0, step], [1 / step, 0], ["identity"])
    return path


@pytest.mark.parametrize("delay_ui", [0.5, 0.6, 0.35])
def test_lane_ami_figures_on_a_lossless_wave(library, tmp_path, delay_ui):
    print(f"AMI eye of a lossless burst wave, clock delay {delay_ui} UI")
    from benches import lane
    from sim import stimulus

    step = UI / ami_model.SAMPLES_PER_BIT
    schedule = stimulus.schedule(lead_in=0.5e-9)
    t, pad = ideal_pad(schedule, step)
    parameters = {"corner": "tt", "boost": 1, "clock_delay": delay_ui * UI, "ring_frequency_error": 0.0,
                  "ctle_impulse_file": str(identity_impulse(tmp_path / "one.txt", step))}
    figures = lane.ami_figures(t, pad, schedule, lane_details(schedule), parameters, library=library)
    assert figures["ami_eye_height_mv"] == pytest.approx(200, abs=1)
    assert figures["ami_centring_ui"] == pytest.approx(abs(delay_ui - 0.5), abs=0.01)
    assert figures["ami_clock_offset_ui"] == pytest.approx(abs(delay_ui - 0.5), abs=0.01)


def test_lane_ami_figures_fail_on_a_garbled_wave(library, tmp_path):
    print("AMI eye of a garbled wave")
    from benches import lane
    from sim import stimulus

    step = UI / ami_model.SAMPLES_PER_BIT
    schedule = stimulus.schedule(lead_in=0.5e-9)
    t, pad = ideal_pad(schedule, step)
    pad[500] = np.nan
    parameters = {"corner": "tt", "boost": 1, "clock_delay": UI / 2, "ring_frequency_error": 0.0,
                  "ctle_impulse_file": str(identity_impulse(tmp_path / "one.txt", step))}
    with pytest.raises(ami_model.AmiError):
        lane.ami_figures(t, pad, schedule, lane_details(schedule), parameters, library=library)


def test_nearest_distance_takes_the_worst_in_either_order():
    print("nearest sampling edge")
    from benches import lane

    references = np.array([1.0, 2.0, 3.0]) * UI
    assert lane.nearest_distance_ui(np.array([1.1, 2.7]) * UI, references) == pytest.approx(0.3)
    assert lane.nearest_distance_ui(np.array([2.7, 1.1]) * UI, references) == pytest.approx(0.3)
    assert lane.nearest_distance_ui(np.array([0.5]) * UI, references) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        lane.nearest_distance_ui(np.array([]), references)
