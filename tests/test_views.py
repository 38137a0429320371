"""IBIS and AMI views loaded together"""

import numpy as np
import pytest

from benches import ami_model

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
