import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_controller_weights_match_sizing():
    with open(os.path.join(ROOT, "sizing", "weights.txt")) as handle:
        sized = [int(line) for line in handle if line.strip() and not line.startswith("#")]
    with open(os.path.join(ROOT, "rtl", "veldo_ctrl.sv")) as handle:
        text = handle.read()
    block = re.search(r"HIGH_WEIGHT = \{(.*?)\}", text, re.S)
    assert block, "no HIGH_WEIGHT parameter in the controller"
    coded = [int(value) for value in re.findall(r"8'd(\d+)", block.group(1))]
    assert len(sized) == 16
    assert list(reversed(coded)) == sized
