import os
import sys
from pathlib import Path

# One thread a run, numpy's BLAS included
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import netlist  # noqa: E402
import spice_run  # noqa: E402
import ragnegrail_model as model  # noqa: E402

REGULATION_DECK = ROOT / "benches" / "regulation.sp"
CONTROL_IMAGE = ROOT / "build" / "ctrl" / "ragnegrail_ctrl.vvp"
CONTROL_IMAGE_NAMED = "$ROOT/build/ctrl/ragnegrail_ctrl.vvp"
LOAD = "100u"
WINDOW = ("6.5u", "7.5u")


class AgreementError(RuntimeError):
    pass


# TRANSISTOR RUN

def regulation_circuit(text):
    """The regulation bench's stimulus, load and solver, without its control block or its own include."""
    lines = text.splitlines()
    if ".control" not in lines or ".include spice/ragnegrail.sp" not in lines:
        raise AgreementError(f"{REGULATION_DECK} has no .control block or no include of the regulator")
    circuit = lines[1:lines.index(".control")]
    if sum(line.startswith(".param iload=") for line in circuit) != 1:
        raise AgreementError(f"{REGULATION_DECK} does not set iload once")
    return circuit


def own_cells():
    """The regulator's top level and its control logic, which the sign-off's netlist leaves to the bench.

    The control logic runs in Icarus from the image that make ctrl-vvp builds.
    """
    top = [line for line in (ROOT / "spice" / "ragnegrail.sp").read_text().splitlines()
           if not line.startswith(".include")]
    logic = (ROOT / "spice" / "ragnegrail_ctrl_cosim.sp").read_text()
    if CONTROL_IMAGE_NAMED not in logic:
        raise AgreementError(f"the control logic's cell no longer names its image as {CONTROL_IMAGE_NAMED}")
    if not CONTROL_IMAGE.is_file():
        raise AgreementError(f"{CONTROL_IMAGE} is missing; run make ctrl-vvp")
    return logic.replace(CONTROL_IMAGE_NAMED, str(CONTROL_IMAGE)) + "\n" + "\n".join(top)


def transistor_deck(env, text):
    """The whole regulator at 100 uA, with the regulation bench's stimulus, to the end of its window."""
    circuit = []
    for line in regulation_circuit(text):
        if line == ".include spice/ragnegrail.sp":
            line = blocks.includes(env) + "\n" + own_cells()
        elif line.startswith(".param iload="):
            line = f".param iload={LOAD}"
        circuit.append(line)
    start, stop = WINDOW
    body = "\n".join(circuit)
    return f"""ragnegrail agreement, the whole regulator at {LOAD}A
{body}

{blocks.CONTROL}
save v(vneg)
tran 1n {stop}
meas tran window_average avg v(vneg) from={start} to={stop}
echo "transistor_vout = $&window_average"
.endc

.end
"""


def transistor_output(env):
    folder = env["folder"] / "regulator"
    log = spice_run.run_ngspice(transistor_deck(env, REGULATION_DECK.read_text()), folder, "regulator")
    return spice_run.read_echoed(log, ["transistor_vout"])["transistor_vout"]


# MODEL RUN

def model_output(env):
    """The model's output at 100 uA, from block runs of its own in a folder of its own."""
    block_env = dict(env, folder=env["folder"] / "model")
    regulator, _ = model_bench.build(block_env)
    return model.operating_point(regulator, 100e-6)["output"]


def main():
    try:
        env = spice_run.environment()
        predicted = model_output(env)
        simulated = transistor_output(env)
    except (AgreementError, spice_run.SpiceError, model.ModelError, netlist.NetlistError,
            measure.MeasurementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"model_vout_v = {predicted:.6g}")
    print(f"transistor_vout_v = {simulated:.6g}")
    print(f"vout_error_mv = {1e3 * abs(predicted - simulated):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
