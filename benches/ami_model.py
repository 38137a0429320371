"""AMI receiver model through pyibis-ami"""

import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "views" / "majolica_lock_rx_x86_64.so"
AMI_FILE = ROOT / "views" / "majolica_lock_rx.ami"
ROOT_NAME = "majolica_lock_rx"
SAMPLES_PER_BIT = 64
STATUS = re.compile(r'\(status\s+"([^"]*)"\)')


class AmiError(RuntimeError):
    pass


def load(library=LIBRARY):
    """The shared object bound through pyibis-ami."""
    from pyibisami.ami.model import AMIModel

    library = pathlib.Path(library)
    if not library.is_file():
        raise AmiError(f"no AMI model at {library}; build it with `make ami`")
    return AMIModel(str(library))


def status(parameters_out):
    """The status leaf of a parameter string the model returned."""
    text = parameters_out.decode() if isinstance(parameters_out, bytes) else str(parameters_out)
    found = STATUS.findall(text)
    if len(found) != 1:
        raise AmiError(f"the model returned no single status: {text!r}")
    return found[0]


def initialise(model, parameters, bit_time, samples_per_bit=SAMPLES_PER_BIT, channel=None):
    """AMI_Init with the given parameters; returns the impulse it gave back, per sample."""
    from pyibisami.ami.model import AMIModelInitializer

    initializer = AMIModelInitializer({"root_name": ROOT_NAME, **parameters})
    initializer.sample_interval = bit_time / samples_per_bit
    initializer.bit_time = bit_time
    if channel is not None:
        initializer.channel_response = list(np.asarray(channel, dtype=float))
    model.initialize(initializer)
    state = status(model.ami_params_out)
    if state != "ok":
        message = model.msg.decode() if isinstance(model.msg, bytes) else str(model.msg)
        raise AmiError(f"AMI_Init failed: {message}")
    return np.array(model.initOut)


def clock_instants(clock_times, bit_time):
    """Sampling instants from one AMI_GetWave call's clock times, which end at -1."""
    clock_times = np.asarray(clock_times, dtype=float)
    ends = np.flatnonzero(clock_times == -1)
    times = clock_times[:ends[0]] if ends.size else clock_times
    if times.size and (np.any(times < 0) or np.any(np.diff(times) <= 0)):
        raise AmiError("the model's clock times do not rise from zero")
    return times + bit_time / 2


def get_wave(model, wave, bit_time, samples_per_bit=SAMPLES_PER_BIT):
    """One AMI_GetWave call on the whole wave: the equalised wave and the sampling instants."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < samples_per_bit or not np.all(np.isfinite(wave)):
        raise AmiError("the input wave must be finite and at least one bit long")

    # pyibis-ami joins the clock buffers of several calls without their -1 ends, so a
    # wave goes in one call, and the buffer then holds every instant the model reports
    bits = -(-wave.size // samples_per_bit)
    output, clock_times, parameters_out = model.getWave(wave, bits_per_call=bits)
    if len(parameters_out) != 1:
        raise AmiError(f"expected one AMI_GetWave call, pyibis-ami made {len(parameters_out)}")
    state = status(parameters_out[0])
    if state != "ok":
        raise AmiError(f"AMI_GetWave failed: {state}")
    if output.size != wave.size or not np.all(np.isfinite(output)):
        raise AmiError("AMI_GetWave returned a wave of the wrong length or with values that are not finite")
    return output, clock_instants(clock_times, bit_time)
