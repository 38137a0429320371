"""IBIS and AMI views loaded together"""

import subprocess

import numpy as np
import pytest

from benches import ami_model, ami_views
from benches.blocks import BOOST_CODES

UI = 125e-12
SAMPLES_PER_BIT = 32


def views():
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ibis.file import IBISModel

    ibis = IBISModel(str(ami_model.ROOT / "views" / "majolica_lock_rx.ibs"))
    if not ibis.dll_path.is_file():
        pytest.fail(f"the IBIS file names {ibis.dll_path}, which is missing; build it with `make ami`")
    return ibis, AMIParamConfigurator(ibis.ami_path.read_text())


def test_ibis_names_the_views_beside_it():
    print("views: the IBIS file's executable line resolves to the built model and the .ami file")
    ibis, _ = views()
    assert ibis.dll_path == ami_model.LIBRARY
    assert ibis.ami_path == ami_model.AMI_FILE


@pytest.mark.parametrize("column, corner", [("typ", "tt"), ("min", "ss"), ("max", "ff")])
def test_model_runs_from_the_ibis_file_at_each_column(column, corner):
    print(f"views: the model named by the IBIS file runs with the .ami's {column} values")
    ibis, configurator = views()
    configurator.sim_corner = column
    values = {name: value for name, value in configurator.input_ami_params.items() if name != "root_name"}
    assert values["corner"] == corner

    # Drive a lone 1 after idle 0s, then hold
    bits = np.array([0] * 8 + [1] + [0] * 8 + [1] * 8)
    wave = np.repeat(0.1 * (2 * bits - 1), SAMPLES_PER_BIT).astype(float)
    model = ami_model.load(ibis.dll_path)
    ami_model.initialise(model, values, UI, samples_per_bit=SAMPLES_PER_BIT)
    output, instants = ami_model.get_wave(model, wave, UI, samples_per_bit=SAMPLES_PER_BIT)

    # Check the lone 1 is boosted above the long run's level and the clock follows its edge
    lone = output[8 * SAMPLES_PER_BIT:10 * SAMPLES_PER_BIT].max()
    settled = output[-SAMPLES_PER_BIT:].mean()
    assert settled > 0 and lone > 2 * settled
    edge = 8 * UI
    after = instants[instants > edge]
    assert after.size and 0.3 * UI < after[0] - edge < 0.9 * UI


# Impulse table by corner and boost code

def table_entries():
    """Two boost codes at tt whose impulses differ in gain and shape, and one code at ss."""
    tau = 1e-12 * np.arange(8)
    first = np.zeros(8)
    first[0] = 0.5e12
    third = np.zeros(8)
    third[:3] = [0.6e12, 0.4e12, -0.1e12]
    return {("tt", 1): (tau, first), ("tt", 3): (tau, third), ("ss", 1): (tau, 0.7 * first)}


@pytest.fixture(scope="module", params=["listed", "reversed"])
def table_library(request, tmp_path_factory):
    print(f"views: building the model on a two-code impulse table, {request.param} order")
    entries = list(table_entries().items())
    if request.param == "reversed":
        entries.reverse()
    folder = tmp_path_factory.mktemp(f"table_{request.param}")
    header = ami_views.impulse_header(dict(entries), ["test table"])
    (folder / "majolica_lock_rx_ctle.hpp").write_text(header)
    library = folder / "majolica_lock_rx_x86_64.so"
    sources = sorted(str(path) for path in (ami_model.ROOT / "ami").glob("*.cpp"))
    subprocess.run(["g++", "-O2", "-fPIC", "-shared", "-std=c++17", f"-I{ami_model.ROOT / 'ami'}", f"-I{folder}",
                    "-o", str(library)] + sources, check=True)
    return library


def table_response(library, corner, boost, file=""):
    channel = np.zeros(32)
    channel[0] = 1.0
    values = {"corner": corner, "boost": boost, "ctle_impulse_file": file, "clock_delay": UI / 2,
              "ring_frequency_error": 0.0}
    model = ami_model.load(library)
    return ami_model.initialise(model, values, UI, samples_per_bit=125, channel=channel)


def test_table_selects_by_corner_and_boost_code(table_library):
    print("views: each corner and boost code gets its own impulse from the table")
    first = table_response(table_library, "tt", 1)
    third = table_response(table_library, "tt", 3)
    slow = table_response(table_library, "ss", 1)
    assert first[:3] == pytest.approx([0.5, 0, 0], abs=1e-12)
    assert third[:3] == pytest.approx([0.6, 0.4, -0.1], abs=1e-12)
    assert slow[:3] == pytest.approx([0.35, 0, 0], abs=1e-12)


@pytest.mark.parametrize("corner, boost, words", [
    ("tt", 2, "boost code 2 has no CTLE impulse at tt; known: [13], [13]"),
    ("ss", 3, "boost code 3 has no CTLE impulse at ss; known: 1$"),
    ("nokit", 1, "corner .nokit. has no CTLE impulse; known: (tt, ss|ss, tt)$"),
])
def test_table_refuses_a_code_or_corner_it_lacks(table_library, corner, boost, words):
    print(f"views: {corner} at boost code {boost} is refused through the status")
    with pytest.raises(ami_model.AmiError, match=words):
        table_response(table_library, corner, boost)


def test_impulse_file_overrides_the_table(table_library, tmp_path):
    print("views: an impulse file serves a corner and code the table lacks")
    from benches import ctle_impulse

    path = tmp_path / "impulse.txt"
    ctle_impulse.write_impulse(path, [0, 1e-12, 2e-12], [0.2e12, 0.1e12, 0], ["file"])
    returned = table_response(table_library, "nokit", 2, str(path))
    assert returned[:3] == pytest.approx([0.2, 0.1, 0], abs=1e-12)


# Boost code in the .ami file

def test_ami_file_offers_every_boost_code():
    print("views: the .ami file's boost parameter read back through pyibis-ami")

    _, configurator = views()
    parameter = configurator.ami_param_defs["Model_Specific"]["boost"]
    assert (parameter.pusage, parameter.ptype, parameter.pformat) == ("In", "Integer", "List")
    assert parameter.pvalue == [0, 1, 2, 3]
    assert parameter.pdefault == BOOST_CODES["host"]
    assert "boost code" in parameter.pdescription
    for column in ("typ", "min", "max"):
        configurator.sim_corner = column
        assert configurator.input_ami_params["boost"] == BOOST_CODES["host"]


def test_generated_ami_text_matches_the_views():
    print("views: the .ami printer gives the boost code its Default")
    text = ami_views.ami_text(ami_views.ami_parameters({"tt": 60e-12, "ss": 58e-12, "ff": 62e-12}))
    assert "(List 0 1 2 3 )" in text
    block = text[text.index("(boost"):text.index("(ctle_impulse_file")]
    assert block.count(f"(Default {BOOST_CODES['host']} )") == 1
